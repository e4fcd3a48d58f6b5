Noise, attempt 2: twice the pair current for a larger load
==========================================================

Change
------

After attempt 1 the read term is mostly thermal noise of the amplifier integrated over the
read-loop bandwidth, so it falls only with a larger load capacitance. A larger load needs more
pair gm to keep the read settling, and we spend the power room on that.

- The tail MT goes from 9 to 18 units of MBP (w = 144 um), so the pair runs at 50 uA a side.
  The pair keeps w = 100 um and L = 0.25 um from attempt 1. Its gm at slow_hot rises from
  0.46 mS to 0.90 mS.
- The fold sinks M3 and M4 go from 6 to 11 units (w = 88 um) so that the output branch keeps
  its 5 uA.
- COUT goes from 5 pF to 11 pF (85.6 um square). The read-loop crossover at slow_hot is then
  4.9 MHz, against 5.5 MHz before attempt 1.

A wider pair at the same current was tried first (w = 200 um, L = 0.25 um). It lowered the read
term by only 0.6 uV and raised the reset term by 11 uV, because its gate capacitance carries
more tail noise into READ.

Note that COUT is now above the 3 to 5 pF given for the amplifier's own output capacitor.

Results
-------

All figures come from the schematic netlists. Noise is an estimate from .noise and kT/Cs.
Amplifier current is the current into the dp_amp VDD pin without the 5 uA fed into IBIAS.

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
     - attempt 1
     - 91.0
     - 153.8
     - 147.5
     - 231.7
     - 75.5
     - 200.1
     - 81.5
   * - typical
     - attempt 2
     - 91.0
     - 152.5
     - 118.0
     - 213.3
     - 75.7
     - 260.0
     - 130.7
   * - slow_hot
     - attempt 1
     - 99.4
     - 162.8
     - 158.3
     - 247.9
     - 77.5
     - 239.4
     - 80.2
   * - slow_hot
     - attempt 2
     - 99.4
     - 161.4
     - 126.7
     - 228.0
     - 78.2
     - 275.5
     - 129.2

Commands, from the project root:

- ``signoff sim signoff/datpipe.toml noise --corner typical`` and ``--corner slow_hot``
- ``signoff sim signoff/datpipe.toml stability --corner typical`` and ``--corner slow_hot``
- ``signoff sim signoff/datpipe.toml settle --corner typical`` and ``--corner slow_hot``

The amplifier current was read from a copy of the noise deck with a 0 V meter in the dp_amp
supply. An open-loop DC sweep of dp_amp at slow_hot with 2 pF on OUT keeps at least 60 dB of
gain from 0.29 V to 0.80 V, so the 0.35 to 0.65 V swing holds.

Conclusion
----------

The read term falls by 32 uV at slow_hot for 49 uA more current, close to the square root of
the load ratio. The reset term hardly moves, and the total is still 28 uV over the limit.
The settle margin at slow_hot is down to 25 ns, so the load cannot grow much further at this
current. The channel power bench was not rerun. The added 49 uA is about 59 uW at 1.2 V.
