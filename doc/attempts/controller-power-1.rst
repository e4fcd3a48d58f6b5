Controller power, first attempt
===============================

The routed pointer controller must draw at most 25 uW at typical, from report_power with the
activity of its routed netlist simulated over the channel's schedule (writing every crossing,
reads back to back), with at least 95% of its pins annotated (Design review of the channel plan,
fourth round, R14 and R16). The controller of f37e796 drew 164 uW with that activity: 136 flops
clocked every crossing through 41 buf_8 and buf_16 clock buffers.

What was changed
----------------

- Every register but WSEL, the strobes and the ring index sits behind a kit sg13g2_lgcp_1,
  instantiated in the RTL and enabled only when the register's next value differs, so it acts as
  a register clocked on every edge.
- The held mask is decoded from the read cell and the queue and is no longer stored.
- The history is a ring written in place, one entry a crossing, each entry behind its own gate.

Run and figures
---------------

``signoff sim signoff/datpipe.toml flow --corner typical`` on the routed design, typical
Liberty corner, simulated activity:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - controller_power_uw
     - 84.0 uW
   * - flops, clock, logic
     - 14.0, 26.0, 44.0 uW
   * - setup slack, slow
     - +0.059 ns

Why it missed
-------------

CTS balanced each gated clock against SCLK with delay buffers and dummy loads, and those
buffers clock on every edge. The binary ring index drove a 12 to 1 multiplexer, comparators and
an encoder, which switched about 300 nets a crossing.
