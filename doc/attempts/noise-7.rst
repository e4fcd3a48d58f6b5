Noise, attempt 7: the amplifier without the filtered boost reference
====================================================================

Change
------

The power row of the whole channel leaves the analog supply 265 uW at typical, and the read
memory must stay under 0.1 mV, so the two boost amplifiers (about 22 uA), the filtered boost
reference RN and its timer had to go. The plan expected the noise to fall with them, by about
32 and 14 uV of the read-loop term at the output, and set 196 uV at slow_hot to leave room for
the layout's C_READ. The amplifier of this attempt is the one of the first read-memory attempt
(``doc/attempts/memory-1.rst``): one boost on the output cascode at 1.5 units of MBP, fed from
SD, the cascode gates on the diode line VBNC at 2.5 uA, W/L 37 sinks, fold clamps and 18.2 pF on
OUT. Its supply is 262.1 uW at typical (channel bench).

The noise bench ran on commit 8a0cb2d with the extracted array and the amplifier and reset
switch as schematics:

    signoff sim signoff/datpipe.toml noise --corner typical,slow_cold,slow_hot,fast_hot -j 4

Results
-------

.. list-table:: Input-referred noise (uV rms), an estimate from .noise and kT/Cs
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - write, reset, read terms
     - 90.9, 141.6, 106.7
     - 79.6, 120.6, 95.5
     - 94.7, 145.1, 112.0
     - 104.6, 169.8, 131.3
   * - input_noise_uv
     - 199.2
     - 173.2
     - 206.3
     - 238.7
   * - 8db6806 (two boosts, filtered RN)
     - 191.3
     - 167.5
     - 199.3
     - 229.4
   * - limit of this step
     - 200
     - 200
     - 196
     - out of reach

.. list-table:: Groups (uV at the input), read configuration, then reset configuration
   :header-rows: 1

   * - Group
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - pair thermal
     - 49.0, 7.7
     - 41.0, 5.4
     - 49.9, 7.1
     - 56.6, 10.9
   * - pair flicker
     - 41.3, 8.2
     - 36.4, 6.6
     - 45.8, 8.3
     - 46.2, 10.2
   * - pair gate
     - 33.4, 15.8
     - 25.6, 7.6
     - 31.7, 9.3
     - 49.0, 35.2
   * - sinks
     - 39.5, 5.9
     - 33.0, 4.2
     - 39.8, 5.4
     - 45.8, 8.4
   * - mirror
     - 20.6, 3.1
     - 16.9, 2.2
     - 21.7, 3.0
     - 25.7, 4.6
   * - boost
     - 48.0, 23.2
     - 39.4, 17.2
     - 48.7, 21.6
     - 67.9, 33.1
   * - bias
     - 33.7, 27.4
     - 26.4, 19.7
     - 32.6, 25.2
     - 37.3, 31.1
   * - array switches
     - 22.3, 1.8
     - 40.6, 0.6
     - 35.8, 1.7
     - 21.3, 5.5
   * - reset switch
     - 0.9, 134.5
     - 0.6, 116.4
     - 0.9, 139.5
     - 2.1, 157.6
   * - reference feed
     - 15.1, 1.6
     - 13.3, 1.2
     - 14.0, 1.4
     - 16.3, 2.2

Variants run at slow_hot on the way, each with the noise bench at that corner alone:

.. list-table::
   :header-rows: 1

   * - Amplifier
     - input_noise_uv
     - boost group, read and reset
   * - no boost at all (M5 on VBNC), 19.7 pF; the DC gain at slow_cold is then 55 to 61 dB (dp_amp alone)
     - 199.8
     - 1.6, 0.2
   * - boost at half a unit, M5 64 um, 19.7 pF
     - 205.6
     - 50.9, 26.4
   * - the same with 0.5 pF on VG5
     - 202.6
     - 40.8, 23.0
   * - boost at half a unit, M5 32 um, clamps, 19.7 pF
     - 208.7
     - 61.3, 27.5
   * - 8a0cb2d with 2 pF on VBNC and 1 pF on SD
     - 205.1
     - 48.7, 21.7
   * - 8a0cb2d with 0.5 pF on VG5
     - 204.5
     - 41.9, 20.5
   * - 8a0cb2d with both
     - 203.0
     - 42.0, 20.6
   * - 8a0cb2d with MA3 and MA4 at 1 x 4 um
     - 204.9
     - 44.1, 19.3

Why it missed
-------------

Without any boost the amplifier comes to 199.8 uV at slow_hot, and even that needs a filtered
or quieter bias to reach 196 uV. The floor there is 168.6 uV, which leaves 100 uV for all
amplifier noise in quadrature. The amplifier takes 119 uV. The boost and bias groups together
are 67 uV of it, and they were what the 4 us filter on RN kept small in 8db6806: the boost now
passes the noise of SD, MSC, MSR and the VBNC diode to FOLDN at full bandwidth, and its own
thermal noise reaches VOUT through the fold capacitance above the read loop's crossing. The
sinks at W/L 37 raise ε from 0.61 to 0.76 to 0.79 (sinks group 39.8 against 35.8 uV), and the
smaller COUT (18.2 against 19.7 pF), which the settling row needs once the mirror side is
unboosted, raises the read-loop term. Capacitors on the boost output slow its recovery after the
slewing of a reset, which brings the read memory back, and a filter on VBNC or SD longer than a
few tens of ns would be a memory line itself. The trade left is between a filtered bias, which
remembers, and an unfiltered one, which is loud.
