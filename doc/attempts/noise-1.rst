Noise, attempt 1: input pair and output capacitor
=================================================

Where the noise comes from
--------------------------

We split both noise-bench terms into per-device contributions at slow_hot with ngspice's
integrated noise (``noise ... 1`` followed by ``print all`` in the integrated-noise plot).
For OSDI devices ngspice also prints a per-device total that does not match its own sources,
so only the named sources (``idid``, ``igig``, ``flicker`` and so on) were summed. Their sum
agrees with ``onoise_total`` within 0.5 %. The figures below are at the output, before the
division by the gain 0.5.

Reset term (85.7 uV at the output):

- The thermal noise of the reset switch NMOS gives 72.3 uV and its PMOS 12.8 uV. This is the
  kT/Cf floor (70.3 uV at 85 C for Cf = 1 pF) raised a little by the READ bus capacitance.
  A small-signal model of the reset loop gives the same floor for any switch resistance when
  the amplifier is faster than the switch.
- The amplifier adds about 44 uV. The largest parts are the induced gate noise of M1
  (22.6 uV) and the tail transistor MT (17.5 uV). Both reach READ through the gate
  capacitance of M1, which is 0.21 pF at L = 0.5 um.

Read-loop term (85.1 uV at the output):

- Drain noise of the input pair 49 uV, fold sinks M3 and M4 34 uV, mirror M7 and M8 25 uV.
- Induced gate noise of the pair 29 uV and pair flicker noise 25 uV.
- Bias and boost devices about 25 uV together, S_vb and S_r 15 uV, and the 100 Ω bench
  source resistor on VREF_AMP 10 uV.

The cell gate drivers contribute less than 3 uV to either term, so the noise is real and
comes from the amplifier and the reset switch. Most of the read term lies below 30 MHz, around
the read-loop crossover (5.5 MHz at slow_hot), so it behaves as kT/C_L times the noise factor
over the loop factor.

Change
------

This attempt keeps the supply current and goes after the terms that do not need power.

- M1 and M2 go from L = 0.5 um to 0.25 um at the same width. Cgs halves, so less tail noise
  and less induced gate noise reach READ. The pair flicker noise rises in return.
- COUT goes from 4 pF to 5 pF (57.7 um square), the top of the range of the amplifier's own
  output capacitor.

A first version also filtered the tail gate with 210 kΩ of rppd and 1.35 pF. It gained only
3 uV in the read term, and with that filter the bias had not settled when the settle bench
started its read, so the filter was removed (see the design failures).

Results
-------

All figures come from the schematic netlists (``make netlists``). Noise is an estimate from
.noise and kT/Cs. Amplifier current is the current into the dp_amp VDD pin from the operating
point, without the 5 uA fed into IBIAS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design
     - Write (uV)
     - Reset (uV)
     - Read loop (uV)
     - Input noise (uV)
     - Phase margin (deg)
     - Settle (ns)
     - Amplifier (uA)
   * - typical
     - before
     - 91.0
     - 161.4
     - 160.3
     - 245.0
     - 75.4
     - 180.4
     - 81.5
   * - typical
     - attempt 1
     - 91.0
     - 153.8
     - 147.5
     - 231.7
     - 75.5
     - 200.1
     - 81.5
   * - slow_hot
     - before
     - 99.4
     - 171.4
     - 170.2
     - 261.2
     - 77.5
     - 223.3
     - 80.2
   * - slow_hot
     - attempt 1
     - 99.4
     - 162.8
     - 158.3
     - 247.9
     - 77.5
     - 239.4
     - 80.2

The rows were made by these commands from the project root:

- ``signoff sim signoff/datpipe.toml noise --corner typical`` and ``--corner slow_hot``
- ``signoff sim signoff/datpipe.toml stability --corner typical`` and ``--corner slow_hot``
- ``signoff sim signoff/datpipe.toml settle --corner typical`` and ``--corner slow_hot``

The amplifier current was read from a copy of the noise deck with a 0 V meter in the dp_amp
supply.

Conclusion
----------

The shorter input pair takes 9 uV off the reset term and 12 uV off the read term at slow_hot,
with no power cost. The total is still 48 uV over the limit. The remaining read term is set
by the load capacitance, so the next attempt spends current on a larger load.
