Controller power, second attempt
================================

The first attempt drew 84.0 uW against 25 uW, most of it in the clock tree that CTS built behind
every gate and in the logic around the binary ring index.

What was changed
----------------

- Two levels of clock gates, so most gates sit behind a first-level gate and see no clock while
  their group is idle.
- A one-hot write pointer, and ring enables decoded from the ring index.
- CTS without insertion delay or dummy loads (``-no_insertion_delay -dont_use_dummy_load``), and
  buf_1 and buf_2 alone in CTS_BUF_LIST.
- Then the tree was built on SCLK alone (``-clk_nets SCLK``), so each gate drives its own flops
  with no tree of its own.

Run and figures
---------------

``signoff sim signoff/datpipe.toml flow --corner typical``, typical Liberty corner, simulated
activity:

.. list-table::
   :header-rows: 1

   * - Step
     - controller_power_uw
     - Flops, clock, logic (uW)
     - Setup slack, slow (ns)
   * - two levels, one-hot pointer, CTS options
     - 58.7
     - 17.7, 18.2, 22.8
     - −0.100
   * - tree on SCLK alone
     - 49.7
     - 15.5, 12.7, 21.4
     - −0.079

Why it missed
-------------

The tree behind every gate had 97 buffers (10.5 uW), and with it removed RSEL still arrived
0.08 ns late, because one lgcp_1 drove 16 flops behind the second-level gate. Synthesis merged
away the operand isolation written in the RTL (``TRIGGER ? ring_index : 0``), so the ring index
still drove the history multiplexers on every step.
