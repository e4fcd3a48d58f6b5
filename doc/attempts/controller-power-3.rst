Controller power, third attempt
===============================

The second attempt drew 49.7 uW against 25 uW, with negative setup slack on RSEL.

What was changed
----------------

- The history ring holds how many held cells each of the last 12 steps of the write pointer
  skipped, in place of the cell written. The trigger's cell is the write pointer less 12 and
  that count, and its cell has been written again exactly when the count reaches four. The
  history multiplexer goes away.
- The ring index counts in a Gray sequence, so one bit moves a crossing.
- RSEL has a gate of its own on SCLK, and the flow buffers no port (``DONT_BUFFER_PORTS``).
- Two further steps were tried on top: the target isolated by kit AND gates, and WSEL gated in
  groups of four with a buf_1-only tree.

Run and figures
---------------

``signoff sim signoff/datpipe.toml flow --corner typical``, typical Liberty corner, simulated
activity over 40 reads back to back (38.5 us), 100% of 3577 pins annotated:

.. list-table::
   :header-rows: 1

   * - Step
     - controller_power_uw
     - Flops, clock, logic (uW)
     - Setup slack, slow (ns)
   * - skip-count history (kept)
     - 37.30
     - 11.5, 12.9, 12.9
     - +0.179
   * - with AND isolation of the target
     - 37.83
     - 11.4, 12.8, 13.6
     - +0.153
   * - with WSEL in groups of four
     - 37.51
     - 12.6, 11.5, 13.4
     - +0.032

The kept design has 90 flops and 40 clock gates, 17 of which see every SCLK edge, and a clock
tree of five buf_2. The gates draw 9.0 uW and the tree 3.9 uW. Of the flops, WSEL draws 3.2,
RSEL 1.9, the strobes about 1.7 and the ring 1.5 uW.

Why it missed
-------------

Under OpenSTA's figures the flops, gates and clock tree alone come to about 24 uW. OpenSTA adds
the clock pin's unconditional internal-power entry to the state's entry, so it counts one clock
edge twice: for an idle sg13g2_dfrbpq_1 it gives 0.557 and 0.668 uW where a transistor run of
the kit's netlist gives 0.202 and 0.203 uW (``doc/records/flop-power.rst``). The bottom-up
budget of 7 to 11 uW for the clocking took the Liberty's state entries alone. The remaining
12.9 uW of logic is spread over about 118 toggles a crossing with no single large part. The
figure that the row judges stays OpenSTA's, so the row stays in ``signoff/pending`` with 37.3 uW.
