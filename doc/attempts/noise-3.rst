Noise, attempt 3: tail shunt and read switches
==============================================

Change
------

Attempt 2 left the reset term at 161 uV, of which the reset switch gives its kT/Cf floor and
the amplifier the rest. The largest amplifier parts were the tail noise and the pair's induced
gate noise, both reaching READ through the pair's gate capacitance. This attempt keeps the
amplifier current of attempt 2.

- CT, a 5 pF cap_cmim from TAIL to VDD, shunts the tail noise current above about 60 MHz, so
  less of it moves TAIL and reaches READ.
- M1 and M2 go from w = 100 um to 150 um (L = 0.25 um). The pair gm at slow_hot rises to
  0.98 mS and the flicker noise falls. The read loop is faster with it, so COUT stays at
  11 pF. With 12.5 pF the settle bench gave 297.5 ns at slow_hot, which leaves no margin.
- The reset switch goes from w = 4 um to 6 um on both devices. A narrower one (2 um) raised
  the reset term by 3 uV.
- S_vb goes from w = 3 um to 6 um. Its resistance is in series with Cs during the read and
  its noise enters like input noise.
- S_r goes from w = 4 um, L = 0.3 um, two fingers, to w = 1.5 um, L = 0.2 um, one finger.
  At fast_hot the gate leakage of the selected S_r is large enough that its shot noise on READ
  gave 22 uV at the output (45 uV at the input). The smaller gate cuts it and also lowers the
  READ bus capacitance. A wider S_r (8 um) made the read term worse for the same reason.

S_w, the sample switch and the cell logic are unchanged. The write bench at slow_cold still
gives a write time constant of 1.66 ns (``signoff sim signoff/datpipe.toml write --corner
slow_cold``).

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
     - before attempt 1
     - 91.0
     - 161.4
     - 160.3
     - 245.0
     - 75.4
     - 180.4
     - 81.5
   * - typical
     - attempt 3
     - 91.0
     - 143.2
     - 113.6
     - 204.2
     - 72.6
     - 251.6
     - 130.7
   * - slow_hot
     - before attempt 1
     - 99.4
     - 171.4
     - 170.2
     - 261.2
     - 77.5
     - 223.3
     - 80.2
   * - slow_hot
     - attempt 3
     - 99.4
     - 153.1
     - 122.2
     - 219.6
     - 76.5
     - 263.2
     - 129.2
   * - slow_cold
     - attempt 3
     - 83.6
     - 129.0
     - 104.7
     - 186.0
     - 76.2
     -
     -
   * - fast_hot
     - before attempt 1
     - 99.4
     - 185.6
     - 187.2
     - 281.7
     -
     -
     - 84.2
   * - fast_hot
     - attempt 3
     - 99.4
     - 165.0
     - 136.6
     - 236.2
     - 67.9
     -
     - 135.1

Commands, from the project root, with ``--corner`` set to each corner of the table:

- ``signoff sim signoff/datpipe.toml noise --corner slow_hot``
- ``signoff sim signoff/datpipe.toml stability --corner slow_hot``
- ``signoff sim signoff/datpipe.toml settle --corner slow_hot``

The fast_hot row before attempt 1 and every amplifier current come from a copy of the noise
deck with a 0 V meter in the dp_amp supply, run on the same leaf netlists. An open-loop DC sweep
of dp_amp at slow_hot with 2 pF on OUT keeps at least 60 dB of gain from 0.29 V to 0.81 V.

Note that fast_hot, not slow_hot, is the worst corner for noise, before and after.

Conclusion
----------

The limit is still missed at typical (204 uV), slow_hot (220 uV) and fast_hot (236 uV), and
met at slow_cold (186 uV). We keep this design as the best reached. We consider 200 uV out of
reach with this architecture inside the power limit, for the reasons below.

Budget at 85 C:

- The write term is kT/Cs with the fixed 0.5 pF unit, 99.4 uV. The reset and read terms
  together may then reach 173.5 uV.
- The reset term cannot fall below the charge frozen by the reset switch, kT/Cf at the
  output, which is 70.3 uV or 140.6 uV at the input for Cf = 1 pF. A small-signal model of the
  reset loop gives this floor for any switch resistance. The switch alone now sits at 70.7 uV
  at the output, and the amplifier adds 29 uV to it in quadrature.
- With the reset term at its floor the read term must stay under 102 uV. With the reset term
  reached here (153 uV) it must stay under 82 uV.

Read term at slow_hot, by source (referred to the input):

.. list-table::
   :header-rows: 1

   * - Source
     - Input (uV)
   * - input pair, thermal
     - 64
   * - input pair, flicker
     - 55
   * - fold sinks M3 and M4
     - 48
   * - bias and boost devices
     - 41
   * - input pair, induced gate noise
     - 39
   * - cascodes and mirror
     - 30
   * - S_r and S_vb
     - 30
   * - bench source resistors
     - 15
   * - total
     - 122

The pair's own thermal and flicker noise give 84 uV, already over the 82 uV allowed beside
the present reset term, even if every other device were silent. The flicker part does not
fall with the load, and a larger pair gate to reduce it raises the reset term (attempt 2).
The thermal parts fall only as the square root of the load, and the load can only grow with
the pair gm to hold the settling. Bringing the non-flicker part from 109 uV to 60 uV needs
about 3.2 times the load and pair current. That is a tail of about 320 uA and an amplifier of
about 350 uA, which puts the channel far above the 300 uW limit at typical.

The best figure reached is 219.6 uV at slow_hot and 236.2 uV at fast_hot. A read with
correlated double sampling removes the reset term but counts the read term twice. With the
read term of this design that gives about 199 uV at slow_hot and 217 uV at fast_hot, so it
would not meet the limit by itself either.
