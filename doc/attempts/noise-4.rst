Noise, attempt 4: amplifier redesign and two-step reset
=======================================================

Change
------

The amplifier was redesigned to the budget of the datpipe channel architecture (sections
Budgets and Blocks), and the reset switch now resets in two steps.

Amplifier (dp_amp), PMOS-input folded cascode:

- Tail MT, 24 units of the PMOS bias unit: 117 uA at typical, 110 uA at slow_hot, 104 uA at
  slow_cold and 127 uA at fast_hot. Pair M1 and M2 at 120 um x 0.25 um, gm 1.06 mS at
  slow_hot. C_READ is 0.28 to 0.29 pF (C_READ/Cf from the noise bench), so beta is 0.56.
- The fold sinks track the tail. Their reference is a replica of three tail units (MTR) held
  at the tail's own V_SD by a quarter of a pair device with its gate on INP (MPR), plus a
  fixed current from 1.25 bias units (MF). A wide-swing cascode mirror (MSC, MSR) copies it
  four times into each sink, so every sink carries half the tail plus four times I(MF). The
  fold branches carry 23.6 to 29.0 uA at the four corners.
- Sinks at W/L 3 (L = 4 um) with 0.22 to 0.24 V on FOLD, the highest overdrive that VOUT of
  0.35 V at 1.08 V allows. Mirror M7 and M8 at W/L 24. Epsilon, the sinks' and mirror's gm
  over the pair's, is 0.78 to 0.84.
- Output capacitor 90 um x 90 um, 12.2 pF, so C_L is 14.2 pF with the 2 pF ADC load (15.4 pF
  with wcs capacitors). The read loop crosses at 5.4 MHz at slow_hot, a time constant of
  30 ns.
- The slow boost of the first cut is gone. A boost on the output cascode M5 alone (MA0 to MA4,
  11 uA) holds FOLDN at the bias reference. Its loop crosses at 65 to 110 MHz with 56 to 69
  degrees, ten times the read loop, and gives 16 to 23 dB. This was measured with a series
  injection at the boost input in a private copy of the stability deck.
- Supply current 215 uA at typical into the VDD pin, 220 uA with the 5 uA of IBIAS (operating
  point of dp_amp alone in a feedback loop). DC gain 58 to 77 dB over VOUT 0.35 to 0.65 V at
  the four corners (the same private deck), and 63 to 76 dB at 0.45 V in the stability bench.

Reset switch (dp_reset_switch):

- ARSTW closes a wide transmission gate (6 um, L = 0.3 um, 0.4 to 0.8 kOhm) in crossing 0.
- ARST closes the narrow switch through crossing 1: a 1 um transmission gate (L = 0.5 um) in
  series with a 66 um rppd, 34 to 45 kOhm at every corner. A MOS alone spreads by 1.5 to 2
  times over the corners. The time constant with Cf is 34 to 45 ns. Each gate has its own
  inverter.

Benches:

- Stability and noise reach a true DC operating point. READ and VOUT have nodesets, and the
  held top plates get a 1 TOhm DC path (``.option rshunt=1e12``). Without it the slow_cold
  operating point failed gmin and source stepping and fell back to a transient. No run log
  below has a stepping failure or a transient fallback.
- The stability bench prints the key nodes from each operating point and from a power-up
  transient. It also prints fold_current_ua, the least of the M5 and M6 currents in the reset
  and read operating points. The reset loop is checked with the narrow switch alone and with
  both switches, and phase_margin_deg is the worst of the three loops.
- The noise bench takes the reset term with the narrow switch alone (ARST high, ARSTW low).

Results
-------

All figures come from the schematic netlists. Noise is an estimate from .noise and kT/Cs,
referred to the input. Phase margins are in degrees: the read loop, then the reset loop with
the narrow switch alone and with both switches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write (uV)
     - Reset (uV)
     - Read loop (uV)
     - Input noise (uV)
     - Phase margin read / narrow / both
     - Fold (uA)
     - DC gain (dB)
     - Settle (ns)
   * - typical
     - 91.0
     - 150.7
     - 118.7
     - 212.3
     - 88.4 / 76.5 / 81.4
     - 25.9
     - 73.5
     - 164.3
   * - slow_cold
     - 83.6
     - 132.1
     - 105.4
     - 188.5
     - 90.1 / 80.2 / 81.2
     - 23.6
     - 75.7
     - 176.5
   * - slow_hot
     - 99.4
     - 152.6
     - 126.3
     - 221.6
     - 89.2 / 77.3 / 81.7
     - 24.7
     - 67.7
     - 220.9
   * - fast_hot
     - 99.4
     - 169.3
     - 145.3
     - 244.3
     - 88.0 / 73.6 / 81.2
     - 29.0
     - 63.3
     - 160.5

Attempt 3 had an input noise of 204.2, 186.0, 219.6 and 236.2 uV at the same corners.

The settle bench gives step_mv 200.2 to 200.9 and adc_error_mv 0.001 to 0.005 at typical and
the slow corners, and 0.032 at fast_hot. In the read the output ramps at about 3 V/us for
45 to 50 ns at slow_hot (4 V/us for 30 ns at typical and fast_hot), then settles
exponentially.

Other rows on this design: linearity.inl_pct is 0.009, 0.004, 0.009 and 0.115% at typical,
slow_cold, slow_hot and fast_hot. channel.read_error_mv is 0.12 mV at typical, 0.19 mV at
slow_hot and 0.68 mV at fast_hot, and channel.power_uw is 273 uW at typical. The matching bench
at typical gives a gain spread of 0.13 to 0.28% and a pedestal spread of 0.03 to 0.05 mV rms
over its 8 samples.

Commands, from the project root, with ``--corner`` set to each corner of the table:

- ``signoff sim signoff/datpipe.toml noise --corner slow_hot``
- ``signoff sim signoff/datpipe.toml stability --corner slow_hot``
- ``signoff sim signoff/datpipe.toml settle --corner slow_hot``
- ``signoff sim signoff/datpipe.toml linearity --corner slow_hot`` and ``channel --corner
  slow_hot`` (typical, slow_hot and fast_hot), ``matching --corner typical``

Where the noise comes from
--------------------------

Both terms were split by device at slow_hot and fast_hot with ngspice's integrated noise
(``noise ... 1`` and ``print all`` in the integrated-noise plot) on the bench's own deck. The
named sources of the PSP devices are V rms and add in quadrature to onoise_total. The
per-device figures of the rppd resistors (r3_cmc through OSDI) are far above the whole output
noise and cannot be used, so the resistors' part is taken as what the named sources leave.
It is almost all the narrow reset resistor. Figures are input-referred, in uV.

.. list-table::
   :header-rows: 1

   * - Source
     - Read, slow_hot
     - Read, fast_hot
     - Reset, slow_hot
     - Reset, fast_hot
   * - input pair, thermal
     - 61.5
     - 68.1
     - 23.5
     - 24.3
   * - input pair, flicker
     - 60.6
     - 59.3
     - 9.1
     - 9.5
   * - input pair, induced gate noise
     - 36.5
     - 40.2
     - 30.4
     - 35.2
   * - input pair, gate leakage
     - 6.5
     - 26.1
     -
     -
   * - fold sinks M3 and M4
     - 45.2
     - 50.6
     - 18.9
     - 19.6
   * - mirror M7 and M8
     - 43.7
     - 49.0
     - 5.7
     - 7.2
   * - boost MA0 to MA4
     - 32.3
     - 52.1
     - 30.2
     - 34.8
   * - tail, bias and sink reference
     - 29.3
     - 38.0
     - 31.6
     - 35.3
   * - S_r and S_vb of the read cell
     - 29.1
     - 27.5
     -
     -
   * - bench source resistors
     - 14.9
     - 17.2
     - 3.1
     - 4.4
   * - reset switch, its MOS
     - 7.9
     - 14.8
     - 59.2
     - 49.3
   * - reset switch, its resistor (remainder)
     - 4.6
     - 8.8
     - 125.5
     - 145.7
   * - total
     - 126.2
     - 145.3
     - 152.5
     - 169.2

The narrow switch puts the reset term near its floor at slow_hot. Its own part is 138.7 uV
against kT/Cf of 140.6 uV, and the amplifier adds 63 uV in quadrature. A loop of an ideal gm
with this C_L, R and C_READ gives 146 uV at 34 kOhm and 143 uV at 100 kOhm, and a wider range
of R moved the bench figure by under 1 uV. At fast_hot the switch part is 153 uV, because the
reset loop is slower there against the switch and C_READ is larger.

Conclusion
----------

The redesign meets the fold-branch, phase-margin, settling and supply-current budgets at the
four corners. Noise is missed at typical (212 uV), slow_hot (222 uV) and fast_hot (244 uV), and
met at slow_cold (189 uV). It is 2 to 8 uV worse than attempt 3, because the fold sinks now
carry a real fold current of 24 to 29 uA where the first cut had 1.5 to 7 uA. Their gm, and that
of the wider mirror that the rising slew needs, holds epsilon at 0.8 where the plan has 0.6.

The read term is 126 uV at slow_hot against the 85 uV of the plan. The pair alone gives 94 uV
(thermal 62, flicker 61, induced gate noise 37). Its flicker noise is twice the plan's 30 uV,
and it does not fall with a longer or wider pair. L = 0.35 and 0.5 um and W = 90 and 160 um
were tried; each moved the total by under 3 uV and raised the reset term. C_L cannot grow
without more pair gm, because the read loop is at its 30 ns time constant at slow_hot, and the
supply current is at 220 of the 225 uA allowed at typical. Filter caps on the bias lines
took 2 to 4 uV off and were removed again, because they delayed the bias after power-up (see
the design failures).
