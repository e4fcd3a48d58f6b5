Simulation time, second attempt
===============================

The sign-off's bench runs must sum to at most 10,800 s (Design review of the channel plan, third
round, R13). The run of 8db6806 summed to 8,991 s in 49 runs. The memory bench and the start-up
row came in with the fourth round, and the CI run of 3e370c1 on a clean clone, with nothing else
on the machine, summed to 11,820 s in 56 runs.

Where the time goes
-------------------

The sum of each bench's runs in that CI run (``signoff run signoff/datpipe.toml``, and the write
bench of ``signoff/dp_array.toml`` in the rest):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
   * - matching
     - 8
     - 3,352
   * - memory
     - 4
     - 2,100
   * - write, both configurations
     - 8
     - 2,302
   * - channel
     - 4
     - 1,090
   * - settle
     - 4
     - 595
   * - linearity
     - 4
     - 518
   * - startup
     - 4
     - 446
   * - droop
     - 4
     - 344
   * - flow
     - 1
     - 339
   * - stability
     - 4
     - 273
   * - model
     - 1
     - 249
   * - noise
     - 4
     - 138
   * - logic
     - 1
     - 74

The memory bench runs 23.65 us of the whole channel with writes running, which the schedule of
its three judged reads and two trains of eight reads needs at the controller's timing, so each
run costs about as much as a matching sample.

What was changed
----------------

The start-up deck ran both power-ups for 20 us. The fast ramp now runs 4.1 us and the slow ramp
14 us, 4 us past the end of each ramp. ``signoff sim signoff/datpipe.toml startup`` at the four
corners gives the same figures to the picosecond (406.22, 275.69, 501.83 and 526.82 ns), and
each run took 88 to 97 s against 109 to 115 s, with twelve runs sharing the machine. Most of a
run is the power-up itself.

Why it misses
-------------

The start-up change takes about 80 s off the sum, which leaves it near 11,700 s. The remaining
costs are the transient benches of the whole channel, whose schedules the rows fix: the
matching bench's 32 reads, the memory bench's 19, and the write bench's 0.2 ns steps, which hold
its time constant (at 1 ns steps it moved from 0.750 to 0.638 ns, first attempt). The item stays
in ``signoff/pending``.
