Simulation time, first attempt
==============================

The sign-off's bench runs must sum to at most 10,800 s, printed by ``make simulation-time`` in
CI (Design review of the channel plan, third round, R13). The run of ea1c731 summed to 23,333 s
in 49 runs.

Where the time goes
-------------------

Each run's time is the span of its log, so it counts the time that the run waited for a core.
The run of ea1c731 shared the machine with ``make crossings`` for part of its hour. The same
decks run by hand on this machine, with three to seven runs sharing its eight cores, took 2.2 to
2.3 times less than in that run:

.. list-table::
   :header-rows: 1

   * - Run at typical
     - In the CI run of ea1c731 (s)
     - By hand (s)
   * - matching, sample 1
     - 1305
     - 577
   * - settle
     - 428
     - 183
   * - linearity
     - 352
     - 162

ngspice's ``rusage all`` on the first 4 us of the matching deck (sample 1, typical, three runs
sharing the machine) gives 101.6 s of analysis: 85.1 s loading the matrix, 11.0 s factoring it
and 2.4 s solving it. Loading is the model equations of about 900 transistors (843 in the
extracted array, whose multi-finger switches extract as one transistor a finger), at 3.6
Newton iterations a time point. There are about 115 time points a crossing; most follow the
clock and select edges, where the truncation error holds the step under 0.5 ns for 5 to 10 ns.

Options tried
-------------

On the first 4 us of the matching deck, against a run at reltol=1e-4 with 1 ns steps (231.0 s).
The two reads are cells 0 and 1 at 0.3 V.

.. list-table::
   :header-rows: 1

   * - Setting
     - Analysis (s)
     - Accepted points
     - Rejected points
     - Iterations
     - Reads against the reference (uV)
   * - gear, trtol 7 (signed off before)
     - 101.6
     - 4801
     - 1136
     - 21514
     - -159, -141
   * - the same with KLU
     - 94.8
     - 4801
     - 1136
     - 21514
     - -159, -141
   * - the same with bypass=1
     - 103.8
     - 4801
     - 1136
     - 21514
     - -159, -141 (the option does nothing for the kit's OSDI models)
   * - trapezoidal, trtol 7
     - 79.5
     - 3844
     - 735
     - 16460
     - -114, -82
   * - gear, trtol 20
     - 74.2
     - 3482
     - 602
     - 15138
     - -96, -65
   * - gear, trtol 50
     - 58.0
     - 2925
     - 190
     - 11613
     - +231, +262

The whole matching deck, sample 1 at typical, four to seven runs sharing the machine. The read
columns give the mean of the 32 reads less the reference's and their spread over the cells,
peak to peak, at 0.3 V and at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Setting
     - Analysis (s)
     - Accepted points
     - Gain spread (%)
     - Pedestal (mV rms)
     - Reads against the reference (uV)
   * - reltol=1e-4, 1 ns steps (reference)
     - 1280.5
     - 66177
     - 0.1521
     - 0.0282
     -
   * - trtol 7 (signed off before)
     - 577.1
     - 28094
     - 0.1434
     - 0.0268
     - -141.7; 43.2 and 77.3
   * - trtol 20
     - 409.1
     - 20865
     - 0.1420
     - 0.0362
     - -54.7; 90.7 and 97.7
   * - trtol 20 with KLU
     - 358.1
     - 20865
     - 0.1420
     - 0.0362
     - the same to 0.1 uV
   * - trtol 30 with KLU
     - 318.0
     - 19379
     - 0.1459
     - 0.0366
     - -114.1; 108.2 and 100.4
   * - trtol 50
     - 314.2
     - 17916
     - 0.1437
     - 0.0381
     - +277.6; 79.4 and 87.3

The other 5 ns decks at typical, with trtol 7, with trtol 20 and KLU, and at reltol=1e-4 with
1 ns steps:

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - trtol 7
     - trtol 20, KLU
     - Reference
   * - settle
     - settle_ns; analysis (s)
     - 195.87; 183.2
     - 195.45; 116.7
     - 196.08; 423.5
   * - settle
     - adc_error_mv
     - 0.0139
     - 0.0188
     - 0.0201
   * - linearity
     - inl_pct; analysis (s)
     - 0.0237; 162.4
     - 0.0105; 99.7
     - 0.0099; 344.2
   * - droop (typical, 85 C)
     - droop_mv, droop_hold_mv; analysis (s)
     - 0.03307, 0.02980; 118.0
     - 0.03307, 0.02974; 75.0
     - not run

The settle deck at the crossing corner ff_high_cold (ff, 1.32 V, −20 C, bcs passives), where the
crossing record of ea1c731 gave 295.6 ns against 192.5 to 237.7 ns elsewhere, was run the same
three ways on 083a59f:

.. list-table::
   :header-rows: 1

   * - Figure
     - trtol 7
     - trtol 20, KLU
     - Reference
   * - settle_first_ns
     - 150.10
     - 149.97
     - 151.19
   * - settle_following_ns
     - 295.61
     - 150.66
     - 152.04
   * - following_error_mv
     - 0.200
     - 0.119
     - 0.116
   * - adc_error_mv
     - 0.144
     - 0.062
     - 0.060

The settled output moves by ±0.05 mV with the writes of every crossing and drifts down by about
0.15 mV over the 2 us reference read, so a read that lands 0.05 mV lower than it should sits on
the edge of the 0.2 mV band. At trtol 7 the read after the opposite extreme landed there, and
its settling time doubled; the reference and trtol 20 agree within 1.4 ns. The 295.6 ns of the
earlier crossing record was that integration error, not the circuit.

The write deck's 0.2 ns step was also tried at 1 ns and 2 ns on the extracted array at
typical: 147.3 s and 141.6 s in place of 277.8 s, but tau_ns moved from 0.750 to 0.638 and
0.653 ns and skew_ns from 0.0017 to 0.0024 and 0.0135 ns, so the write deck keeps its step.

Change
------

The matching, settle, linearity and droop decks run at trtol=20 with KLU, each with the
comparison above in a comment beside the option. KLU is left out of the noise deck, where it
breaks .noise. The matching figures stay within 0.010% (gain spread, against 0.4%) and
0.008 mV (pedestal, against 1 mV) of the reference; the numerical spread of the reads over
the cells doubles to about 0.1 mV peak to peak, and the pedestal figure reads 28% above the
reference. The linearity and settling figures come closer to the reference than before.

Result
------

``.ci/run`` on a clean clone of 8db6806, on 8 cores with nothing else running, exited 0 after
1629 s and printed a summed simulation time of 8,991 s in 49 runs, within the 10,800 s budget:

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Sum (s)
   * - matching
     - 8
     - 3238
   * - write, dp_array configuration
     - 4
     - 1106
   * - write, datpipe configuration
     - 4
     - 1058
   * - channel
     - 4
     - 1023
   * - settle
     - 4
     - 519
   * - linearity
     - 4
     - 441
   * - droop
     - 4
     - 280
   * - fold_current_width fault (channel at typical)
     - 1
     - 263
   * - model
     - 1
     - 222
   * - output_cap_width fault (stability)
     - 4
     - 213
   * - flow
     - 1
     - 200
   * - stability
     - 4
     - 189
   * - noise
     - 4
     - 140
   * - hold_one_crossing_late fault (logic)
     - 1
     - 52
   * - logic
     - 1
     - 47

The ``simulation_time`` item left signoff/pending. On a 2-core machine, with two runs at a time,
the same sum would be about 75 minutes of simulation; no 2-core run was made.
