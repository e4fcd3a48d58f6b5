Read memory, attempt 1: an amplifier with stiff bias lines and one boost
=========================================================================

Change
------

The amplifier of f37e796 remembered the previous read at the slow corners (0.72 mV at slow_cold
and 0.74 mV at slow_hot in the memory bench, 0.06 and 0.05 mV at typical and fast_hot). The
boost reference RN was filtered at about 40 kHz, so a kick from a reset stayed on it for
microseconds. This attempt removes every slow line from the amplifier:

- RN, its filter (RF, CF) and its power-on timer (MSW, MRT, CST, MI1P, MI1N) are gone, and so
  is the boost of the mirror-side cascode (MA0P to MA4P).
- The cascode gates sit on VBNC, the drain of the diode MCN at 2.5 uA (about 40 kΩ with a few
  hundred fF of gates, a few ns). VBPC keeps MCP and RP.
- The output cascode keeps one boost (MA0 to MA4, 1.5 units of MBP), because without it the DC
  gain at OUT 0.35 V fell to 55 to 60 dB. Its reference is SD, the drain of the sink replica
  (MSC, MSR), about 8 kΩ and no filter.
- The sinks go to W/L 37 in 39 fingers, matched finger for finger with MSR (three fingers).
- Two NMOS diodes (MKN, MKP, 2 x 1 um) clamp the fold nodes during the slewing part of a
  reset, when the pair puts the whole tail into one fold node.
- COUT is 110 um square (18.2 pF), so that the slow_hot read still settles within 270 ns.

The memory bench (one mid-scale cell after 5 us idle, after eight reads at 0.9 V and after
eight at 0.3 V) ran on commit 8a0cb2d with the extracted array and the amplifier and reset
switch as schematics:

    signoff sim signoff/datpipe.toml memory --corner slow_hot,slow_cold -j 2
    signoff sim signoff/datpipe.toml memory --corner typical,fast_hot -j 2

Results
-------

.. list-table:: memory_mv against 0.1 mV
   :header-rows: 1

   * - Amplifier
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - f37e796 (filtered RN, two boosts)
     - 0.06
     - 0.72
     - 0.74
     - 0.05
   * - 8a0cb2d
     - 0.015
     - 0.137
     - 0.350
     - not measured
   * - 8a0cb2d, clamps 4 x 0.5 um
     -
     -
     - 0.361
     -
   * - 8a0cb2d, clamps 8 x 0.5 um
     -
     -
     - 0.399
     -

At fast_hot the bench refuses its figure, because the idle read lands 3.3 mV from its ideal
value (0.5033 V against 0.5 V, where f37e796 gave 0.5014 V). The sinks sit 11 to 26 mV out of
triode there, FOLDN follows SD while FOLDP follows VBNC, and the sinks differ by about 1.4 uA,
an input offset near 1 mV. The reads after each train agree within 0.03 mV, so the memory
itself is small at fast_hot.

Every read of the memory bench after 0.9 V reads lands low. The settle bench's run at slow_hot
shows why: the reset level after a read at 0.65 V is 0.33 mV low with the clamps and 0.71 mV low
without them. At RTOP of that read, in the same amplifier without clamps, with a boost tail of half a
unit and 19.7 pF, the lines stood at:

.. list-table:: Offset from their values after a long reset (mV), slow_hot
   :header-rows: 1

   * - Line
     - offset
   * - VOUT
     - −0.71
   * - READ
     - +0.01
   * - FOLDN, FOLDP
     - +0.12, +0.74
   * - X
     - +2.14
   * - SG, SD
     - −0.22, +0.13
   * - VBNC, VBPC, VBP
     - +0.05, +0.18, −0.04

A variant with the boost's reference moved from SD to FOLDP (MA1's gate), so that FOLDN follows
the mirror-side fold node and the sinks see equal V_DS, ran on the same commit with the
schematic changed in a copy:

.. list-table:: Boost reference FOLDP against SD
   :header-rows: 1

   * - Figure
     - SD (8a0cb2d)
     - FOLDP
   * - memory_mv, slow_hot
     - 0.350
     - 0.234
   * - settle_ns, slow_hot
     - 266.8
     - 231.8
   * - input_noise_uv, slow_hot
     - 206.3
     - 210.2
   * - matching at fast_hot, sample 2, 0.9 V read from 0.65 V
     - 4.66 mV
     - 3.22 mV
   * - sink currents apart at fast_hot (dp_amp alone)
     - 1.4 uA
     - 0.3 uA
   * - DC gain, least over the swing
     - 67.6 dB
     - 68.3 dB
   * - boost loop margin
     - 62.5 to 69.6 deg
     - 61.9 to 67.6 deg

It halves the memory and the systematic offset at fast_hot and adds 8% to the read loop's
crossing, because FOLDN now copies the mirror side's signal, but it raises the noise and still
leaves one fast_hot sample outside the matching bench's 3 mV check. It was not taken, since
the other benches had not run on it.

Why it missed
-------------

The bias lines are no longer the carrier: each is back within a fraction of a millivolt, and
none has a time constant near the read period. The residue is on Cf. The reset after a 0.65 V
read starts with a 0.2 V step in the unity loop, so the amplifier slews for most of crossing 0
(about 80 uA into 22 pF at slow_hot). Meanwhile the pair puts the whole tail into FOLDP, M6 is
cut off, FOLDP rises toward the tail and X rises by 0.3 V. When the wide gate opens at the end of
crossing 0 the loop is still recovering from that, and the narrow switch (30 to 50 ns with Cf)
cannot take the rest out before it opens at the end of crossing 1. The clamps halve the fold
excursion and the residue, and stronger clamps gain nothing more. What is left needs a reset loop
that has settled within crossing 0 at slow_hot: a faster slew or a sink current that covers the
whole tail, or a reset that moves VOUT in two steps. Each of these costs power or belongs to the
reset switch, not the amplifier.
