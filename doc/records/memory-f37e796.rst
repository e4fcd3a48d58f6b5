Read memory of the amplifier of f37e796
=======================================

This record holds the memory bench run on the amplifier of commit f37e796, which has both
cascode boost loops and the boost reference RN filtered at about 40 kHz, with the power-on
timer that shorts the filter. The netlists of the amplifier, the reset switch and the array are
those of f37e796. The array is its extracted layout (capacitance only), and the amplifier and
the reset switch are schematics. It is a record, not a CI run.

The bench writes every crossing, skipping held cells as the pointer controller does, and reads
cell 0, freshly written at 0.6 V, three times at the controller's timing: after 5.7 us idle in
reset from power-up (5.1 us from the first crossing), right after eight back-to-back reads of
cells written at 0.9 V, and right after eight at 0.3 V. Each read is taken at the ADC instant,
and memory_mv is the largest difference between the three. The limit is 0.1 mV at the output at every corner (datpipe channel architecture,
Budgets).

The runs were made with::

    signoff sim signoff/datpipe.toml memory --corner typical,slow_hot -j 2
    signoff sim signoff/datpipe.toml memory --corner slow_cold,fast_hot -j 2

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - After idle (V)
     - After 0.9 V reads (V)
     - After 0.3 V reads (V)
     - memory_mv
   * - typical
     - 0.501105
     - 0.501164
     - 0.501110
     - 0.059
   * - slow_cold
     - 0.500780
     - 0.500061
     - 0.500778
     - 0.719
   * - slow_hot
     - 0.500633
     - 0.499889
     - 0.500606
     - 0.744
   * - fast_hot
     - 0.501402
     - 0.501453
     - 0.501418
     - 0.052

The amplifier misses the memory limit at slow_hot and at slow_cold. At both slow corners the
read after the 0.9 V train lands 0.72 to 0.74 mV below the other two, which agree within
27 uV. The reset level before that read (VOUT just before RTOP rises) sits 0.72 to 0.76 mV below
the one after idle, so the read inherits it. It is already there after the first 0.9 V read of
the train (449.895 mV against 450.673 mV at slow_hot) and grows by no more than 20 uV over the
next seven, so one full-scale read is enough to set it. The 0.3 V train moves the reset level
by 30 uV at most. This is the failure seen in the crossing runs and in the shaped-pulse case (Design
review of the channel plan, fourth round, R17), where a full-scale read after a low read lands
about 0.47 mV above one after full-scale reads at slow_hot. Typical and fast_hot meet the
limit with 0.059 and 0.052 mV.

In every run the three judged reads lie within 1.5 mV of their ideal 0.5 V, and they are taken
on the flat part of the transfer. The train reads settle at 0.649 to 0.651 V and 0.350 to
0.352 V.

Each run simulates 23.65 us. With two runs sharing the machine with other work, a run took 451 s
at typical, 515 s at slow_cold, 405 s at slow_hot and 523 s at fast_hot.
