Idle flop power
===============

OpenSTA gives the power of the routed pointer controller, and most of its flops and clock gates
see the clock while their data stays still. We compared OpenSTA's figure for one such flop with a
transistor run of the same cell.

How it was run
--------------

``benches/flop_power.sp`` is a plain ngspice deck, run as ``ngspice -b benches/flop_power.sp``.
It holds two sg13g2_dfrbpq_1 from the kit's SPICE netlist (schematic, no layout parasitics) at
tt, 1.2 V and 27 C, one storing 0 and one storing 1. Kit tie cells hold D and RESET_B, and a
kit sg13g2_buf_1 driven by a 0.2 ns edge clocks both at 10.4 MHz over 3 fF of wire. Each output
drives a kit inverter and 3 fF. Each flop has a supply of its own, so its current carries no
share of the clock buffer, the tie cells or the load, and its pin capacitance is charged by the
buffer, as a Liberty file counts it. The current is averaged over 20 whole periods after four
periods of settling, and the energy per clock cycle is that average times 1.2 V times the
period.

OpenSTA's figure comes from ``report_power`` on the same cell in the flow's typical Liberty
(sg13g2_stdcell_typ_1p20V_25C), clocked at 96.15 ns with a 0.1 ns input slew and the data and
reset held by ``set_power_activity`` with no transitions.

Results
-------

.. list-table::
   :header-rows: 1

   * - Stored value
     - ngspice, energy per cycle
     - ngspice, power
     - Liberty entry of the state, power
     - OpenSTA, power
   * - 0
     - 19.4 fJ
     - 0.202 uW
     - 0.22 uW
     - 0.557 uW
   * - 1
     - 19.5 fJ
     - 0.203 uW
     - 0.33 uW
     - 0.668 uW

The Liberty column is the CLK pin's rise and fall energy under the ``when`` condition that
holds (``!D * RESET_B * !Q`` and ``D * RESET_B * Q``) at 10.4 MHz. The CLK pin also carries an
entry without a condition, 31.7 fJ a cycle, or 0.33 uW.

What the comparison shows
-------------------------

- The transistors draw 0.20 uW whichever value the flop stores, about 10% under the Liberty
  entry of the state storing 0. The deck has no layout parasitics, which the Liberty tables
  include, so we take the two as agreeing.
- OpenSTA's figure is the state's entry plus the entry without a condition (0.22 + 0.33 and
  0.33 + 0.33 uW). It counts one clock edge twice and gives 2.8 to 3.3 times the transistor
  figure.
- The clock gate sg13g2_lgcp_1 has a single entry on its CLK pin (15.5 fJ a cycle), and
  OpenSTA's 0.169 uW for a closed gate is that entry, so only the flops are counted twice.
- The controller's power figure stays OpenSTA's report, which overstates every clocked flop by
  about 0.35 uW.
