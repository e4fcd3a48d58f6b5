Noise, attempt 5: amplifier on the planned load and epsilon
===========================================================

Change
------

Attempt 4 left two figures outside the plan: C_L was 14.2 pF against 15 to 18 pF, and ε, the
gm of the fold sink and mirror over the pair's, was 0.8 against about 0.6. This attempt moves
both into the plan within the 225 uA supply current. The topology of attempt 4 is kept.

- COUT goes from 90 um to 98.3 um square, 14.5 pF. With the 2 pF ADC load C_L is 16.5 pF,
  18.0 pF with wcs capacitors and 15.1 pF with bcs, so it stays inside 15 to 18 pF at every
  corner.
- The pair goes from 120 x 0.25 um to 160 x 0.2 um in 12 fingers, 7% more gate area. Its gm per
  current rises by about 10%. Fingers of 15 um and wider raise |Vth| by up to 60 mV (165 x 0.2
  um in 8 fingers), which the tail cannot spare at slow_cold, so the fingers are 13.3 um.
- The tail grows from 24 to 26 units of MBP: 127 uA at typical, 120 uA at slow_hot. Pair gm is
  1.25 mS at slow_hot.
- The sink reference drops from 21 to 6.6 uA at typical. MTR is one tail unit (tail/26), MPR
  is M2 at 1/13 of its width, and the wide-swing mirror copies the reference 13 times into
  each sink (M3 and M4 in 13 fingers of 3.77 um, MSR one finger). MF is 0.33 units, so the
  fold branches carry 21.0 to 26.9 uA.
- The mirror M7 and M8 goes from W/L 24 to W/L 6, which takes its part of ε from 0.22 to 0.09.
  Its cascodes M9 and M10 widen from 16 um to 32 um to stay in weak inversion, so OUT still
  reaches 0.65 V at 1.08 V. RP goes to 270 um (about 120 kΩ at 2.5 uA, half the former
  branch current), which gives M7 and M8 about 0.28 V.
- The boost tail MA0 goes from 2 to 3 units (15 uA). With the faster read loop the boost
  loop would otherwise cross at only 8 times the read loop at fast_hot. MA3 and MA4 go to
  1 x 1.2 um (see the input offset below).
- The FOLD reference branch carries 15 uA (MB2 three units, MCN 25.5 um) into a 15.5 kΩ RN
  (29.3 um). The reference voltage is unchanged, and its noise, which the boost passes to
  FOLDN, is lower.

Supply current is 223 uA at typical, the current into the VDD pin plus the 5 uA fed into
IBIAS (operating point of dp_amp alone with an ideal feedback that holds VOUT).

Results
-------

The figures come from the sign-off run of ``.ci/run`` on commit c809899 (boost loop from a deck of
dp_amp alone), with the array extracted and the amplifier and reset switch as schematics.
Noise is an estimate from .noise and kT/Cs. C_L, ε, fold current, crossing and phase margin
are from the stability bench, where ε is the worse of the two sides.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - C_L (pF)
     - 16.51
     - 17.96
     - 17.96
     - 15.06
   * - ε
     - 0.614
     - 0.616
     - 0.583
     - 0.581
   * - Fold current (uA)
     - 23.4
     - 21.0
     - 22.0
     - 26.6
   * - Read loop crossing (MHz)
     - 7.33
     - 7.81
     - 5.45
     - 6.67
   * - Phase margin, worst loop (deg)
     - 78.3
     - 80.7
     - 80.2
     - 74.9
   * - Boost loop crossing (MHz)
     - 126
     - 144
     - 97
     - 88
   * - Settling (ns)
     - 174.4
     - 201.2
     - 260.9
     - 177.2
   * - Reset term (uV)
     - 153.6
     - 135.2
     - 153.7
     - 170.7
   * - Read-loop term (uV)
     - 107.9
     - 100.0
     - 117.1
     - 131.9
   * - Input noise (uV)
     - 208.6
     - 187.8
     - 217.4
     - 237.5
   * - INL (%)
     - 0.006
     - 0.027
     - 0.021
     - 0.081

The read loop crossing at slow_hot is 5.45 MHz, a time constant of 29 ns. Attempt 4, with
the reset switch and S_r of this attempt, gave an input noise of 210.3, 188.7, 219.7 and
240.7 uV, with read-loop terms of 117.4, 107.6, 125.7 and 141.8 uV.

The boost loop was measured with a series injection at the gate of MA2 in a deck of dp_amp
alone, with its phase margin 58 to 69 degrees. The DC gain in the read loop is 65 to 75 dB at
the reset level (stability bench).

The channel bench gives a power of 283.5 uW at typical, and a read error of 0.12 and 0.55 mV
at typical and fast_hot.

Input offset
------------

The first cut of this attempt had MA3 and MA4 at 1 x 2.4 um and MCN at 24 um. Its read
offset at the reset level was -0.3 mV at typical, -1.3 mV at slow_hot, -1.5 mV at fast_hot
and -2.8 mV at ff, 1.08 V, 85 C (READ against VREF_AMP in the stability bench, input-referred).
The crossing run of the matching bench then read 0.9 V 3.2 mV low in one slow_hot sample.

The sinks run near triode at the hot corners, so their currents follow the fold-node voltages.
FOLDN sat up to 19 mV above V(RN), because MA1 neared triode against the diode MA3, and FOLDP
sat 14 mV under V(RN), because MCN ran at a lower current density than M6. MA3 and MA4 at
1 x 1.2 um bring FOLDN to V(RN), and the boost loop gains phase margin. The shorter boost
mirror costs about 4 uV of input noise at fast_hot.

MCN then sets where the offset lands. At 22.5 um the offset was -0.44 to +0.48 mV at the four
corners and -0.15 to +0.32 mV in the crossing runs. The matching samples still read 0.9 V
with a common shift that grows with VDD, as the channel charge of S_w does (S_w opens at a
fixed potential). Their mean was +1.2 mV at typical, +0.2 mV at slow_hot and +2.0 mV at
fast_hot, and one fast_hot sample read 4.1 mV high. At 25.5 um the offset is -0.28, -0.41,
-1.06 and -0.37 mV at typical, slow_cold, slow_hot and fast_hot. At 1.5 times the input change
this moves the reads by -0.5, -0.9 and -1.3 mV at typical, slow_hot and fast_hot. A smaller
S_w would shrink the shift itself, but at 2 um the write time constant at slow_cold grew from
1.7 to 6.9 ns.

Commands, from the project root:

- ``signoff sim signoff/datpipe.toml stability --corner typical,slow_cold,slow_hot,fast_hot -j 3``
- the same for ``noise``, ``settle`` and ``linearity``
- ``signoff sim signoff/datpipe.toml channel --corner typical,fast_hot -j 2``
- ``signoff sim crossings/datpipe.toml stability --corner ff_low_hot,ff_high_cold,sf,fs,tt_wcs,tt_bcs``

What moved the reset term
-------------------------

The split of the noise by source (summed from the named sources, as in attempt 4) showed
that the reset term rises with any change that lets the FOLDN voltage drive more current. The
boost holds FOLDN at V(RN), so the noise of RN, of the FOLD reference current and of the boost
pair reaches the output through the pair's output conductance and the FOLDN capacitance.

- On the attempt 4 amplifier with the larger COUT, a 180 x 0.18 um pair raised the reset term
  by 7 uV at slow_hot and a 150 x 0.22 um pair by 3 uV. With this attempt's currents the
  150 x 0.22 um pair leaves ε at 0.64. Of the pairs tried, 160 x 0.2 um is the widest that
  leaves the input noise below attempt 4 at every corner.
- Twice the current in the FOLD reference branch, with half the RN, took 1.5 uV off the reset
  term at typical, and three times the current with a third of RN took 2.5 uV off.
- Longer MA3 and MA4 (2.4 um) took another 0.5 uV off the input noise at typical. At 3 um the
  DC gain at 0.35 V fell to 54 dB at fast_hot.

After this attempt
------------------

The matching reads at the hot corners later needed a boost on the mirror-side cascode (M6) as
well, and S_r at 1.25 um (see the design failures, "Matching reads shifted between the hot
corners"). That is not a noise attempt, and it costs noise. From ``signoff sim
signoff/datpipe.toml noise --corner typical,slow_cold,slow_hot,fast_hot -j 4`` on the changed
design:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Reset term (uV)
     - 155.1
     - 136.6
     - 155.1
     - 172.2
   * - Read-loop term (uV)
     - 111.8
     - 101.4
     - 120.3
     - 140.0
   * - Input noise (uV)
     - 211.7
     - 189.5
     - 220.0
     - 243.2

With the new boost's mirror at 1 x 2.4 um in place of 1 x 1.2 um the input noise was within
0.3 uV of these figures, so the boost's own noise is not the cost. The regulated FOLDP passes
the sink's noise current on to the mirror, as it passes the signal, and C_READ is about 2%
higher with the wider S_r.
