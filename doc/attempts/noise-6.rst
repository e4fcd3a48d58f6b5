Noise, attempt 6: the reset term as charge, the groups of generators, and a quieter amplifier
==============================================================================================

Change
------

Bench
~~~~~

The design review's third round (R10 to R12) found that the bench overstated the reset term and
took the write term at 0.5 pF at every corner. The noise bench now:

- takes the reset term as the charge through the reset switch: a 0 V source in series with
  dp_reset_switch in dp_channel, its current integrated on 1 F by a current-controlled source,
  is the .noise output in the reset configuration, and the term at the input is that charge
  over Cs. The input pair's gate-leakage shot noise flows into READ and is counted in this
  charge although the loop returns it. It is the "pair gate" group of the reset configuration
  (igs and igd of M1 with its induced gate noise), 7 to 35 uV at the input in the tables below,
  which adds 0.2 to 3.6 uV to the reset term in quadrature;
- measures Cs and Cf at 100 kHz, as it measures C_READ/Cf: Cf from an AC current into READ with
  no cell selected, Cs from an AC drive on VB with cell 0 selected. The write term is kT/Cs at
  the run's Cs and temperature;
- splits each configuration into ten groups from ngspice's integrated summary (the .noise line
  ends with a points-per-summary argument): pair thermal, pair flicker, pair gate, sinks (M3 to
  M6), mirror (M7 to M10), boost (MA0 to MA4P), bias (every other amplifier device), array
  switches, reset switch and reference feed (the bench's source resistors and the channel's
  decoupling). For the kit's OSDI devices the groups add the component lines, not the device's
  own total. The bench fails when their quadrature sum is more than 2% from its own integral
  of the spectrum. The spectra have 100 points a decade: at 20, ngspice's summary of a
  resistor across a capacitor came out 2.8% under the integral;
- prints the floor, the write term and the reset switch's own group in quadrature, and the
  room that the floor leaves under 200 uV;
- no longer runs its power-up transient; the start-up bench does that at every corner.

The method is tested on a 10 kΩ switch across 0.5 pF at 85 C (``tests/test_noise.py``, run in
ngspice by the test), whose charge over C is kT/C, and the group code on a small summary with
known answers, a missing group and a garbled line.

Amplifier
~~~~~~~~~

The groups, per device, pointed at the changes below. Each device's reason stands beside it in
``xschem/dp_amp.sch``.

- Fold sinks M3 and M4 at W/L 18 (19 fingers of 3.77 um, L 4 um) in place of W/L 12, MSR to
  match. At W/L 12 they sat in triode at both hot corners, so the boost amplifiers' noise at
  the fold nodes moved their currents. At W/L 16 they were 13 mV out of triode at slow_hot and
  11 mV inside at fast_hot, with 0.22 V on FOLD; W/L 18 lowers their saturation voltage further.
- The boost reference is filtered: RN feeds the boost inputs through 500 kΩ of rhigh (RF) onto
  8 pF (CF), a corner near 40 kHz. AC drives on each gate of the VBP line showed that VBP noise
  reached VOUT at 0.19 V/V from the gate of MB2 (through RN and both boosts) up to 1 MHz, and at
  0.03 to 0.1 V/V through the tail. CF at 8 pF halves the noise of RF itself (kT/CF at RNF)
  against 4 pF. With the filter, the FOLD reference branch runs at half its
  current (MB2 1.5 units, 7.5 uA) into twice the resistance (RN 31 kΩ), which pays for two more
  tail units.
- Start-up path: an NMOS (MSW) shorts RF while a timer runs. A 1 to 2 MΩ long PMOS charges
  2 pF (CST) from 0 V, and an inverter of long devices opens MSW when STT crosses mid-supply,
  1.3 us (fast_hot) to 2.6 us (slow_hot) after power-up. No current flows after that.
- 2 pF on VBP to VSS (CBP), a low-pass near 2 MHz for the noise of MBP, MB1 and MB0 on the
  tail's gate. 6 pF gave 0.6 uV less input noise at slow_hot but delayed the bias after
  power-up, and the first linearity read landed 1.9 mV high (design failures).
- Tail 28 units (148 uA at fast_hot, 129 uA at slow_hot) in place of 26; MTR at 28/26 of a
  unit keeps the sinks at half the tail.
- Pair 240 x 0.22 um in place of 160 x 0.2 um, 1.65 times the gate for less flicker; at 0.25 um
  the lower gm cost more than the flicker gained. C_READ/Cf is printed at every corner below and
  stays inside the 0.35 pF of the budget.
- Mirror M7 and M8 at 12 x 2 um in place of 6 x 1 um: the same W/L and gm, four times the gate.
- COUT 114.5 um square, about 19.7 pF, in place of 14.5 pF. At 116.5 um the input noise at
  slow_hot was 0.5 uV lower but the slow_hot read settled in 274 ns, over the 270 ns target.
  The reset switch's charge noise rises with C_L (design failures).
- MF at 3 um in place of 2.6 um. With the wider sinks the fold current is still under the
  20 uA that the architecture asks for at the slow corners (figures below); the stability and
  settle benches hold there, and raising MF further would have added sink noise at slow_hot,
  which had no room left.

Tried and not kept (design failures): a 50 kΩ VBP filter, whose own noise matched the
diode's; a 500 kΩ VBP filter with a PMOS start-up switch, which the body effect left weak; a
1 pF timer, which opened the filter before RN settled at fast_hot; capacitors on the boost
outputs, which raised the boost group; and boost devices with four times the gate, which cost
the FOLDN boost loop about 20 deg of phase margin.

Results
-------

"Before" is the noise bench of this attempt run on the amplifier of c0bb722 (``signoff sim
signoff/datpipe.toml noise --corner typical,slow_cold,slow_hot,fast_hot``); "after" is the
sign-off run of ``.ci/run`` on a clean clone of ea1c731. Both hold the extracted array and the
amplifier and reset switch as schematics. Figures are input-referred estimates from .noise and
kT/Cs, in uV rms.

.. list-table:: Terms, floor and room (uV at the input), before → after
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Cs (pF)
     - 0.502 → 0.502
     - 0.551 → 0.551
     - 0.552 → 0.552
     - 0.452 → 0.452
   * - Cf (pF)
     - 1.003 → 1.003
     - 1.102 → 1.102
     - 1.103 → 1.103
     - 0.904 → 0.904
   * - C_READ/Cf
     - 0.234 → 0.264
     - 0.213 → 0.240
     - 0.212 → 0.238
     - 0.260 → 0.294
   * - write term
     - 90.9 → 90.9
     - 79.6 → 79.6
     - 94.7 → 94.7
     - 104.6 → 104.6
   * - reset switch charge
     - 132.6 → 134.7
     - 115.1 → 116.5
     - 137.7 → 139.7
     - 154.5 → 157.6
   * - floor
     - 160.7 → 162.4
     - 140.0 → 141.1
     - 167.1 → 168.7
     - 186.5 → 189.2
   * - room under 200 uV
     - 119.0 → 116.7
     - 142.9 → 141.7
     - 109.8 → 107.4
     - 72.1 → 65.0
   * - reset term
     - 138.5 → 138.9
     - 119.3 → 119.1
     - 142.2 → 142.9
     - 164.0 → 166.5
   * - read-loop term
     - 111.7 → 95.1
     - 101.3 → 86.8
     - 120.2 → 101.6
     - 139.9 → 118.2
   * - input noise
     - 199.8 → 191.3
     - 175.6 → 167.5
     - 208.9 → 199.3
     - 239.6 → 229.4

.. list-table:: Reset configuration, groups (uV at the input), before → after
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - pair thermal
     - 6.5 → 7.7
     - 4.6 → 5.5
     - 6.0 → 7.1
     - 9.1 → 10.9
   * - pair flicker
     - 8.4 → 8.3
     - 6.7 → 6.7
     - 8.4 → 8.3
     - 10.3 → 10.3
   * - pair gate
     - 13.0 → 15.5
     - 6.3 → 7.4
     - 7.8 → 9.2
     - 28.9 → 34.6
   * - sinks
     - 4.5 → 5.3
     - 3.3 → 3.8
     - 4.2 → 4.9
     - 6.3 → 7.5
   * - mirror
     - 3.5 → 3.0
     - 2.6 → 2.0
     - 3.6 → 2.9
     - 5.0 → 4.5
   * - boost
     - 10.8 → 15.0
     - 8.0 → 11.4
     - 10.7 → 14.2
     - 17.2 → 21.0
   * - bias
     - 30.7 → 17.4
     - 24.8 → 12.7
     - 26.6 → 15.7
     - 35.8 → 23.9
   * - array switches
     - 1.8 → 1.8
     - 0.6 → 0.6
     - 1.7 → 1.7
     - 5.4 → 5.4
   * - switch
     - 132.6 → 134.7
     - 115.1 → 116.5
     - 137.7 → 139.7
     - 154.5 → 157.6
   * - reference feed
     - 1.5 → 1.7
     - 1.1 → 1.3
     - 1.3 → 1.4
     - 1.9 → 2.3

.. list-table:: Read configuration, groups (uV at the input), before → after
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - pair thermal
     - 55.2 → 48.8
     - 46.3 → 41.0
     - 56.3 → 50.0
     - 64.2 → 57.1
   * - pair flicker
     - 51.8 → 41.6
     - 45.8 → 36.8
     - 57.7 → 46.1
     - 57.7 → 46.4
   * - pair gate
     - 35.6 → 33.1
     - 28.3 → 25.6
     - 35.0 → 31.7
     - 48.3 → 48.8
   * - sinks
     - 39.1 → 35.3
     - 32.9 → 29.4
     - 39.6 → 35.8
     - 46.1 → 41.7
   * - mirror
     - 27.6 → 19.4
     - 23.1 → 15.4
     - 29.9 → 20.7
     - 33.8 → 24.4
   * - boost
     - 31.5 → 29.7
     - 23.4 → 24.0
     - 39.5 → 31.6
     - 64.5 → 45.2
   * - bias
     - 36.7 → 24.9
     - 31.9 → 19.2
     - 31.6 → 23.1
     - 38.8 → 32.8
   * - array switches
     - 24.3 → 21.9
     - 42.9 → 40.3
     - 38.5 → 35.4
     - 23.0 → 21.2
   * - switch
     - 1.0 → 0.9
     - 0.7 → 0.6
     - 0.9 → 0.9
     - 2.2 → 2.1
   * - reference feed
     - 16.3 → 15.1
     - 14.3 → 13.3
     - 15.2 → 14.1
     - 17.9 → 16.5


Targets
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Target
     - Best figure
     - Result
     - Largest groups in the read configuration
   * - typical
     - 190 uV
     - 191.3 uV
     - missed by 1.3 uV; under 200 uV
     - pair thermal 48.8, pair flicker 41.6, sinks 35.3, pair gate 33.1
   * - slow_cold
     - 170 uV
     - 167.5 uV
     - met
     - pair thermal 41.0, array switches 40.3, pair flicker 36.8, sinks 29.4
   * - slow_hot
     - 200 uV
     - 199.3 uV
     - met, by 0.7 uV
     - pair thermal 50.0, pair flicker 46.1, sinks 35.8, array switches 35.4
   * - fast_hot
     - 225 uV
     - 229.4 uV
     - missed by 4.4 uV; out of reach under 200 uV as locked
     - pair thermal 57.1, pair gate 48.8, pair flicker 46.4, boost 45.2

The floor, write term and reset switch charge together, is 162.4, 141.1, 168.7 and 189.2 uV,
and the amplifier's share of the rest (the total and the floor in quadrature) is 101.1, 90.3,
106.0 and 129.8 uV against rooms of 116.7, 141.7, 107.4 and 65.0 uV. At typical the reset
switch's charge noise is 134.7 uV against kT/Cf of 128.5 uV; at kT/Cf the total would be
187.0 uV, so this excess, which rises with C_L, holds the 1.3 uV miss. At fast_hot the pair
alone (thermal, flicker and gate in the read configuration) takes 88 uV of the 65 uV of room, and the boost group is the largest that the design could still move; the row
stays printed as unmet there with its best figure.

The noise row is met at typical, slow_cold and slow_hot, and missed at fast_hot, where the lock
marks it out of reach.

Start-up
--------

The start-up bench powers the channel up in idle, the supply ramped in 100 ns and every node
from 0 V, and finds when VOUT (the reset level) stays within 0.1 mV of its final value and VBP
within 0.5 mV (``signoff sim signoff/datpipe.toml startup --corner
typical,slow_cold,slow_hot,fast_hot`` on ea1c731). No locked row holds it, so ``signoff run``
does not run it, and it stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - reset level settled (us)
     - 0.47
     - 0.42
     - 0.55
     - 0.58
   * - VBP settled (us)
     - 0.43
     - 0.39
     - 0.47
     - 0.46
   * - timer opens the RF bypass (us)
     - 1.57
     - 2.04
     - 2.56
     - 1.29
   * - RNF step when it opens (mV)
     - 0.29
     - 0.39
     - 0.21
     - 1.82
   * - VOUT range after 1 us (mV)
     - 0.002
     - 0.002
     - 0.003
     - 0.009

The benches start their first crossing 0.58 us after power-up. In the sign-off run the first
read of the channel bench at slow_hot (crossing 8, about 2.3 us after power-up, before the
timer opens) lands -0.009 mV from the run's mean pedestal, and the first linearity read
(1.2 us) lies within the INL of 0.084% at slow_hot.

Other figures
-------------

Before: the sign-off run of 24a5bb9 (the amplifier of the fifth attempt); after: the sign-off
run of ea1c731. Stability bench for C_L, ε, fold current, loop crossings, margins and DC gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - C_L (pF)
     - 16.5 → 21.7
     - 18.0 → 23.6
     - 18.0 → 23.7
     - 15.1 → 19.7
   * - ε
     - 0.61 → 0.62
     - 0.62 → 0.60
     - 0.59 → 0.61
     - 0.58 → 0.62
   * - fold current (uA)
     - 23.5 → 19.2
     - 21.2 → 15.0
     - 22.4 → 18.5
     - 26.5 → 23.7
   * - read loop crossing (MHz)
     - 7.81 → 6.61
     - 8.07 → 6.79
     - 6.03 → 5.10
     - 7.46 → 6.34
   * - phase margin, worst loop (deg), after
     - 73.8
     - 73.3
     - 73.8
     - 69.9
   * - boost loops, margin (deg)
     - 61, 67 → 61, 64
     - 61, 64 → 61, 62
     - 64, 78 → 63, 70
     - 68, 78 → 66, 73
   * - DC gain (dB)
     - 73.6 → 78.1
     - 75.6 → 80.8
     - 69.0 → 74.5
     - 65.9 → 71.1
   * - settling (ns)
     - 160.8 → 195.9
     - 186.6 → 237.7
     - 223.8 → 267.5
     - 148.5 → 175.2
   * - INL (%)
     - 0.006 → 0.024
     - 0.025 → 0.115
     - 0.010 → 0.084
     - 0.080 → 0.070
   * - read error, channel bench (mV)
     - 0.11 → 0.15
     - 0.08 → 0.29
     - 0.23 → 0.23
     - 0.51 → 0.48
   * - power, channel bench (uW)
     - 292.7 → 286.3
     -
     -
     -

The fifth attempt's worst phase margin over the four corners was 73.35 deg; its margin at each
corner is not on record here. The fold current now falls under the architecture's 20 uA at typical and at both slow
corners (15.0 uA at slow_cold); the phase margins, the settle bench and the linearity bench
hold there. Every other row is met at every corner in the sign-off run of ea1c731, and the
three planted faults are caught (sign-off summary in ``.ci/run``).

Commands, from the project root:

- ``signoff sim signoff/datpipe.toml noise --corner typical,slow_cold,slow_hot,fast_hot -j 4``
- the same for ``settle``, ``stability``, ``linearity`` and ``startup``
- ``signoff sim signoff/datpipe.toml channel --corner typical,slow_hot -j 2``
- ``.ci/run`` on a clean clone, with ../shared beside it and an empty HOME

Crossing runs
-------------

``make crossings`` was first run for the block benches only, on ea1c731, while the sign-off run
of ``.ci/run`` shared the machine; settling at ff_high_cold came out at 295.6 ns. After the
settle, matching, linearity and droop decks moved to a truncation tolerance of 20 (first
simulation-time attempt), the whole of ``make crossings`` was run again on 083a59f, block benches
and the sixteen matching samples, and doc/crossings.rst was regenerated from it. The amplifier
is the same in both.

- Settling is 150.7 to 213.8 ns at the six crossing corners. At ff_high_cold a run at
  reltol=1e-4 with 1 ns steps gives 152.0 ns: the 295.6 ns was integration error at a tolerance
  of 7 (design failures, 'Settling time doubled by integration error at ff_high_cold').
- Noise is missed at ff_low_hot (230.6 uV) and tt_bcs (204.1 uV), both with bcs passives,
  where the floors are 189.3 and 172.4 uV, and met at the other four (181.0 to 192.3 uV).
- write_tau, skew and stability hold at all six (phase margin 69.95 to 75.21 deg).
- Matching at slow_hot: gain spread 0.230 to 0.405%, one of eight samples over the 0.4% limit,
  and pedestal 0.071 to 0.124 mV rms. At fast_hot: 0.126 to 0.313% and 0.027 to 0.105 mV. The
  amplifier of c0bb722 gave 0.145 to 0.321% and 0.026 to 0.042 mV at slow_hot. In every slow_hot
  sample the first read of the 0.9 V pass lands 0.74 to 0.87 mV above the others: its reset
  follows a read at 0.35 V, and a read at 0.65 V leaves the next reset level 0.87 mV low
  through the bias lines (design failures, 'Reset level that
  remembers the last read at slow_hot'). A reference run at reltol=1e-4 with 1 ns steps gives
  the worst sample 0.406%. At typical, where the locked row runs, the first read of the 0.9 V
  pass shows no such offset (0.10 mV below the others on the mean of the eight samples of the
  sign-off run of ea1c731); the item stands in signoff/pending.

Waveforms
---------

Plotted from the runs of ea1c731 and of the crossing runs of 083a59f, not committed:

- Settle bench, all four corners: the rising read from 0.45 to 0.65 V ramps linearly (slope
  within 80% of its peak) for 97 ns at slow_hot at 1.69 V/us, 68 ns at slow_cold, 56 ns at
  typical and 51 ns at fast_hot (2.78 V/us), and then settles exponentially; the slewing is
  part of the 267.5 ns at slow_hot.
- Settle bench at ff_high_cold: the settled output moves by ±0.05 mV with the writes of every
  crossing and drifts down by about 0.15 mV over the 2 us reference read.
- Matching bench, sample 1 at typical, at the whole run's scale: 16 reads at 0.35 V and 16 at
  0.65 V, each from a 0.45 V reset, with no read out of line. At slow_hot (samples 2 and 8) the reads still creep up by about 0.1 mV in the
  last 50 ns before the ADC instant, and the first read of the 0.9 V pass starts from a reset
  level 0.9 mV above the others.
