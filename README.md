# datpipe

datpipe is one channel of a 16-cell switched-capacitor analog pipeline for calorimeter readout,
on IHP SG13G2 at 1.2 V. It samples a shaped photomultiplier signal once per 96.15 ns bunch
crossing (10.4 MHz), keeps each sample until the first-level trigger decides, and reads the
chosen cell through a folded-cascode charge amplifier into an ADC at 1.04 MHz while writing
goes on.

The figures that decide the part are the cell-to-cell pedestal and gain spread. The channel
uses parasitic-insensitive charge transfer with bottom-plate sampling. The top plate of every
0.5 pF cap_cmim is switched only between VREF (writing) and the amplifier's virtual ground
(reading), so it sits at the same potential at both instants that set its charge. The bottom
plate goes to the input, to VDD while held, and to VB when read. Storage and feedback
capacitors are the same unit, and every cell is drawn identically. The transfer is

    VOUT = VREF_AMP + (Cs/Cf)(VIN − VB) = 0.45 V + 0.5 (VIN − 0.5 V)

which maps the input range 0.3 to 0.9 V onto 0.35 to 0.65 V.

```
                 dp_sample_switch (x16)
   VIN ────┬──────/ ──────┬─────────── ...                     dp_channel
           │          BOT ├── S_hold ── VDD (held)
           │              ├── S_vb ──── VB  (read)
           │             ═╪═ Cs 0.5 pF          dp_cell (x16, two end dummies)
           │          TOP ├── S_w ───── VREF (write)
           │              └── S_r ─┐
   READ bus ───────────────────────┴───┬────── Cf 2 x 0.5 pF ─────┐
                                       │  ─ S_rst (ARSTW, ARST) ──┤
                                   (−) │                          │
   VREF_AMP ───────────────────── (+) dp_amp folded cascode ──────┴── VOUT ── ADC 2 pF
   SCLK ── dp_clock_buffer ── SCLK, SCLK_D (≥ 3 ns later) to every cell
   dp_controller (SystemVerilog) ── kit buffers ── WSEL[15:0] RSEL[15:0] RTOP ARST ARSTW
```

The charge amplifier is a PMOS-input folded cascode with a 138 uA tail (typical, 129 uA at
slow_hot) and an 18.2 pF output capacitor, so the load is 18 to 22 pF with the ADC and the read
loop crosses at 5.0 MHz at slow_hot. The pair is 240 x 0.22 um, sized against C_READ. Its fold
sinks (W/L 37, matched finger for finger with their replica) carry half the tail plus a fixed
fold current, taken from a replica of the tail at the tail's own V_SD, so each fold branch keeps
16 to 22 uA at every corner. The sinks and the PMOS mirror add 0.76 to 0.79 of the pair's gm.
The cascodes are biased from stiff lines with no filter: the mirror-side cascode from the diode
line VBNC, and the output cascode from one small boost amplifier (1.5 units of the bias mirror)
whose reference is the sink replica's drain SD. Without that boost the DC gain at VOUT = 0.35 V
falls to 55 to 61 dB at slow_cold; with it the DC gain is at least 67.6 dB over the 0.35 to
0.65 V swing at every corner. The boost loop crosses at 42 to 54 MHz, 6.9 to 8.5 times above the
read loop, with at least 62.5 degrees of margin. Two NMOS diodes clamp the fold nodes while a
reset slews. The reset is made in two steps. A wide gate on ARSTW clears the previous read in
crossing 0, and a 32 to 44 kΩ switch on ARST opens last, at the end of crossing 1, slowly enough
that the amplifier follows most of its noise.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 4644c86
(`signoff run signoff/datpipe.toml`, each bench at each corner, the matching rows over 8
fixed-seed mismatch samples at typical, the droop row at 85 C). The array is its extracted
layout (capacitance only) in every bench, and the amplifier, the reset switch and the kit
buffers are schematics. The signoff values name a row's source "schematic" where any schematic
block took part and "configured" where the extracted array, the RTL or the routed controller
stood alone. The table was generated from that run's `spec/values.csv` by
`python3 -m datpipe.results VALUES signoff/datpipe.limits.toml,signoff/datpipe.toml`, so it holds
the locked rows and, below flow_hold, the project's own rows. A cell holds the worst value at
that corner. The model, logic and flow rows run once, under typical. Noise is an estimate from
.noise and kT/Cs. The datasheet, `doc/datasheet.md`, gives the same figures with their sources,
and the model's parameters.

| Row | Bench figure | Limit | typical | slow_cold | slow_hot | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| function_typical | channel.read_error_mv | ≤ 3 mV | 0.0857 |  |  |  | schematic | met |
| function | channel.read_error_mv | ≤ 3 mV | 0.0857 | 0.0896 | 0.1785 | 0.4851 | schematic | met |
| settling | settle.settle_ns | ≤ 300 ns | 190.3 | 223.7 | 266.8 | 177.4 | schematic | met |
| gain_spread | matching.gain_spread_pct | ≤ 0.4 % | 0.3126 |  |  |  | schematic | met |
| pedestal_spread | matching.pedestal_rms_mv | ≤ 1 mV | 0.05037 |  |  |  | schematic | met |
| linearity | linearity.inl_pct | ≤ 0.25 % | 0.005373 | 0.02442 | 0.03844 | 0.08674 | schematic | met |
| noise | noise.input_noise_uv | ≤ 200 uV | 199.2 | 173.2 | 206.3 | 238.7 | schematic | missed |
| write_tau | write.tau_ns | ≤ 4 ns | 0.7498 | 1.696 | 1.477 | 0.5849 | configured | met |
| power | channel.power_uw | ≤ 300 uW | 262 |  |  |  | schematic | met |
| droop | droop.droop_mv | ≤ 0.2 mV | 0.03307 | 0.02855 | 0.02855 | 0.02939 | schematic | stretch, met |
| skew | write.skew_ns | ≤ 0.5 ns | 0.001725 | 0.002703 | 0.002534 | 0.001914 | configured | stretch, met |
| stability | stability.phase_margin_deg | ≥ 60 deg | 64.1 | 62.47 | 64.2 | 69.56 | schematic | met |
| startup | startup.startup_ns | ≤ 1000 ns | 406.2 | 275.7 | 501.8 | 526.8 | schematic | met |
| model_agreement | model.max_error_mv | ≤ 1 mV | 0.1361 |  |  |  | schematic | met |
| logic_bench | logic.failures | ≤ 0 | 0 |  |  |  | configured | met |
| logic_reset | logic.unknown_outputs | ≤ 0 | 0 |  |  |  | configured | met |
| flow_route | flow.route_violations | ≤ 0 | 0 |  |  |  | configured | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.179 |  |  |  | configured | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.0835 |  |  |  | configured | met |
| power_analog | channel.power_uw | ≤ 273 uW | 262 |  |  |  | schematic | met |
| power_buffers | channel.buffer_power_uw | ≤ 2 uW | 0.9684 |  |  |  | schematic | met |
| power_controller | flow.controller_power_uw | ≤ 25 uW | 37.3 |  |  |  | configured | missed |
| power_annotation | flow.annotated_pct | ≥ 95 % | 100 |  |  |  | configured | met |
| memory | memory.memory_mv | ≤ 0.1 mV |  |  |  |  |  | not measured |

The memory row has no value in the table because its fast_hot run gave no figure (below). Its
runs printed 0.015 mV at typical, 0.137 mV at slow_cold and 0.350 mV at slow_hot.

The droop row is for a sample held at 0.9 V. Lower samples hold their top plate higher and droop
more.

The locked power row holds the analog supply alone, so its status in the table is the analog
supply's. The power row is missed for the whole channel, 300.2 uW at typical with reads back to
back (262.0 uW on the analog supply, 0.97 uW in the kit buffers and 37.3 uW in the routed
controller), because the controller draws 37.3 uW against its 25 uW row (pending). The analog
supply alone, 262 uW, meets its own 273 uW row.

The run ends SIGNOFF OPEN for the spec rows, which stand in `signoff/pending`:

- Noise is met at typical and slow_cold and missed at slow_hot (206.3 uV) and at fast_hot, where
  the lock marks it out of reach. Without the filtered boost reference, the bias and boost noise
  reach the output at full bandwidth, and slow_hot rose from the 199.3 uV of 8db6806 (seventh
  noise attempt, `doc/attempts/noise-7.rst`).
- The controller draws 37.3 uW against its 25 uW row after three recorded attempts (see Pointer
  controller).
- The read memory is 0.137 and 0.350 mV at slow_cold and slow_hot against 0.1 mV. The bias lines
  recover, and the residue is the charge that the reset after a 0.65 V read leaves on Cf (first
  memory attempt). At fast_hot the bench gives no figure, because the idle read lands 3.3 mV
  from its ideal value. FOLDN follows the boost reference while FOLDP follows VBNC, so the fold
  currents differ there, and in the crossing runs of 39b849d four of eight fast_hot matching samples read
  0.9 V 3.19 to 4.66 mV from 0.65 V, outside the matching bench's 3 mV check
  (`matching_hot_corners` in the pending list). The eight slow_hot samples give a gain spread of
  0.187 to 0.315%, where the amplifier of 8db6806 reached 0.405%.

The planted faults were run in the same sign-off: the output capacitor typed at a tenth of its
sides (stability), the tail typed at a tenth of its width (function at typical), the hold
registered one crossing late (logic bench) and the RTOP track drawn into the dummy columns (LVS
of dp_array) are caught. The fold-current source typed at a tenth of its width is no longer
caught: the settle bench misses at fast_hot but gives no figure at the slow corners, so the row
errs, and the fault stands in `signoff/pending`. `signoff run signoff/dp_array.toml` ended
SIGNOFF PASS.

Figures from the same runs that no row holds:

| Figure | typical | slow_cold | slow_hot | fast_hot | Note |
|---|---|---|---|---|---|
| memory_mv (memory) | 0.015 | 0.137 | 0.350 | no figure | largest difference of three reads of cell 0 at 0.6 V: after 5 us idle, after eight 0.9 V reads, after eight 0.3 V reads |
| read_idle_v (memory) | 0.50130 | 0.50045 | 0.50063 | 0.50332 | the idle read, against 0.5 V ideal |
| dc_gain_min_db (stability) | 76.1 | 77.3 | 67.6 | 69.2 | least DC gain with VOUT held at 0.35, 0.45 and 0.65 V |
| dc_gain_db (stability) | 76.7 | 78.8 | 74.2 | 71.2 | at the reset level |
| pm_read_deg, pm_reset_deg, pm_boost_deg (stability) | 87.3, 73.9, 64.1 | 91.4, 74.5, 62.5 | 89.2, 74.8, 64.2 | 86.5, 70.1, 69.6 | phase_margin_deg is the least of the three |
| ugf_read, ugf_boost (stability, MHz) | 6.60, 51.2 | 6.78, 54.4 | 5.02, 42.5 | 6.17, 42.5 | the boost loop crosses 6.9 to 8.5 times above the read loop |
| fold_current_ua (stability) | 18.9 | 16.4 | 17.5 | 22.1 | least fold-branch current at the operating point |
| epsilon (stability) | 0.79 | 0.77 | 0.76 | 0.79 | gm of the fold sink and mirror over the pair's, worse side |
| c_load_pf (stability) | 20.2 | 22.0 | 22.0 | 18.4 | output capacitor and ADC load |
| write, reset and read-loop noise terms (uV) | 91, 142, 107 | 80, 121, 95 | 95, 145, 112 | 105, 170, 131 | input-referred; the reset term is the charge through the reset switch over Cs |
| floor and room under 200 uV (noise, uV) | 162, 117 | 141, 142 | 169, 108 | 189, 65 | write term and the reset switch's own charge noise, and what it leaves for the amplifier |
| adc_error_mv (settle) | 0.008 | 0.053 | 0.049 | 0.094 | output at the ADC instant against the reference, swept 0 to 3 ns after the edge |
| following_error_mv (settle) | 0.039 | 0.010 | 0.017 | 0.142 | the read after the opposite extreme, at its end, against the reference |
| dr1_disturb_mv (write) | 0.017 | 0.016 | 0.022 | 0.109 | previously written cell with WSEL up to 2 ns late |
| power_uw, buffer_power_uw (channel) | 262.0, 0.97 | 209.5, 0.76 | 220.4, 0.77 | 318.1, 1.50 | the rows hold typical only |
| startup_fast_ramp_ns, startup_slow_ramp_ns (startup) | 406, −2109 | 276, −74 | 502, 17 | 527, 159 | from the supply reaching its level; negative where the reset level has settled before |
| read_tau (model, ns), slew (V/us) | 23.2, 2.7 |  |  |  | characterised read settling |
| controller_flops_uw, controller_clock_uw, controller_logic_uw (flow) | 11.5, 12.9, 12.9 |  |  |  | routed controller, simulated activity |
| controller_power_default_uw, power_slow_uw (flow) | 7126, 5590 |  |  |  | OpenSTA's default activity, far too high for a gated design |
| cell_count (flow) | 1001 |  |  |  | 90 flops, 40 clock gates, five buf_2 in the clock tree |

## Use

The main job runs the whole channel with the pointer controller at the typical corner. It
prints each read against its ideal value and writes `doc/channel_typical.png`, a plot of VIN,
VOUT and the ADC samples:

    make channel

![VIN, VOUT and the ADC samples of the channel bench](doc/channel_typical.png)

The plot above was made by `make channel` at the typical corner, with the extracted array and
the schematic amplifier. The four reads are of crossings 8, 9, 10 and 19, triggered in crossings 20, 21, 22 and 31; the
trigger in 23 came while three cells were held and was rejected.

The tests build everything from source, run the pytest suite, and then run `signoff run`
whole on each configuration in `signoff/`:

    make check

`.ci/run` installs the Python packages, checks the tools, calls `make check` and prints the
wall time and the summed simulation time against its 10,800 s budget. On 8 cores, with nothing
else running and an empty HOME, the run of 3e370c1 took 1958 s and its bench runs summed to
11,820 s in 56 runs, over the budget: 3,352 s for the eight matching samples, 2,100 s for the
memory bench, 2,302 s for the write bench in both configurations, 1,090 s for the channel bench
and 2,976 s for the rest (`doc/attempts/simulation-time-2.rst`, and `signoff/pending`). That
run's faults check failed on the fold-current fault, which now stands in the pending list. The
run of 4644c86, whose figures the tables above give (its values file equals that of 3e370c1),
exited 0 after 3323 s and summed 20,911 s, because the crossing runs shared the machine. The
matching, settle, linearity, droop and memory decks run at a truncation tolerance of 20 with
the KLU solver (`doc/attempts/simulation-time-1.rst`).

`make crossings` runs the shortest bench of each block at the corners that the specification's
ranges allow beyond the four locked ones (ff at 1.08 V and 85 C, ff at 1.32 V and −20 C, sf and
fs at 1.2 V and 27 C, typical transistors with wcs and with bcs passives) and the matching
samples at slow_hot and fast_hot, outside CI. `doc/crossings.rst` is written from its runs. The
runs of 39b849d meet settling, write_tau, skew, stability and memory (0.007 to 0.068 mV) at all
six corners. Noise is 187.9 to 239.1 uV and misses at three of them, and four of the eight
fast_hot matching samples fall outside the bench's check.

`make datasheet` writes `doc/datasheet.md`, its plots in `doc/plots/` and the model records in
`doc/records/model.rst` from the runs that the last sign-off of both configurations left in
`build/signoff/`, and names them by `COMMIT` (the checked-out commit unless given). The committed
datasheet and plots were made so from the CI run of 4644c86, copied into `build/signoff/`.

## Tools

The project needs, on PATH: xschem, ngspice 45 with its XSPICE code models and the Icarus
bridge (ivlng), Icarus Verilog, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Magic, Netgen, KLayout, GNU make, Python 3 with numpy, pytest and matplotlib, the klayout Python module (in `$PYTHON_EXE`, or installed by `.ci/run`), the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. While any row of `signoff/pending` stands, the run
ends SIGNOFF OPEN.

## Ports of dp_channel

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | analog in | shaped input, 0.3 to 0.9 V |
| VREF | analog in | 0.45 V, write bus of the top plates, 100 Ω feed, 5 pF on chip |
| VREF_AMP | analog in | 0.45 V, amplifier reference, own pin and feed, 5 pF on chip |
| VB | analog in | 0.5 V, bottom plate of the cell being read, 5 pF on chip |
| IBIAS | analog in | 5 uA pushed in, sunk by the amplifier's bias mirror |
| CLK | digital in | 10.4 MHz crossing clock, samples on the falling edge |
| WSEL0 to WSEL15 | digital in | one-hot write select, changes after the rising edge |
| RSEL0 to RSEL15 | digital in | read select, moves the bottom plate to VB |
| RTOP | digital in | closes S_r of the selected cell |
| ARST | digital in | closes the narrow reset switch while high, opens last |
| ARSTW | digital in | closes the wide reset gate while high |
| VOUT | analog out | to the ADC: at most 2 pF, connected to VOUT throughout the read (a static or buffered ADC input). A sampling capacitor that is switched onto VOUT only while ADC_SAMPLE is high fails the 0.1% settling at the sampling edge |

A cell closes S_w only while WSEL, SCLK and SCLK_D are high, and its sample switch only while
WSEL and SCLK_D are high. SCLK_D is SCLK delayed by an rppd and MIM RC, 3.5 ns at fast_hot and
7.1 ns at slow_cold, so a late WSEL never reopens the cell written before. On the falling
edge S_w opens first at a fixed potential, then the sample switch, then S_hold parks the
bottom plate at VDD.

## Pointer controller

`rtl/dp_controller.sv` runs on SCLK with an asynchronous reset. The write pointer visits the
cells in a circle and skips every held cell. A trigger present in crossing t holds the cell
written in crossing t − 12 on the very edge that ends crossing t, so that cell is skipped in
crossing t + 1. At most three cells are held. A trigger is rejected and counted (REJECTS) when
it would hold a fourth cell, when it comes in the first 12 crossings after reset, or when its
cell has been written again since crossing t − 12. The last case arises because releases and
new holds within one lap of the pointer can skip four cells.

A read takes ten crossings: ARSTW in 0, ARST in 0 and 1, RSEL from 2 to 8, RTOP from 3 to 7,
ADC_SAMPLE in 6 (the ADC samples on its falling SCLK edge), and the cell is released at the
start of crossing 10. Both reset lines stay high while no read runs. In the channel bench the
controller runs in Icarus through ngspice's d_cosim, and every WSEL, RSEL, RTOP, ARST, ARSTW
and ADC_SAMPLE line is driven by a kit sg13g2 buffer.

The controller clocks only what moves. Most registers sit behind kit clock gates
(sg13g2_lgcp_1, instantiated in the RTL), each opened only in a crossing in which its register's
next value differs, and the groups that change rarely sit behind a second gate, so 17 of the 40
gates see every SCLK edge. The held mask is decoded from the read cell and the queue, and the
read phase from the strobes and two step bits. The history is a ring of twelve two-bit entries,
one written a crossing in a Gray sequence, that holds how many held cells each step of the write
pointer skipped. The cell written in crossing t − 12 is then the write pointer less 12 and the
skipped count, and it has been written again exactly when that count reaches four. Every line
that reaches an analog switch (WSEL, RSEL, RTOP, ARST, ARSTW) is the output of a flop. Icarus and
Verilator simulate the clock gates from the kit's own Verilog models.

The logic bench (`python3 -m datpipe.logic`) runs the controller against the real-number model
in Icarus and in Verilator and checks every trigger decision against the three rules, the write
pointer, every control line of every read, and every read's output against the sample of its
crossing within 1 mV. Its cases are the sweep of a fourth trigger from 23 to 60 after triggers
in 20, 21 and 22, the sequence 20, 24, 25, 31, 41, 51 (the trigger in 51 is refused), triggers
in the first 12 crossings, a reset in the middle of a read, and a random run of 20,000
crossings. A reset test in Icarus counts every output bit that is unknown after reset. The
controller also goes through the stock OpenROAD-flow-scripts flow for sg13g2 (`flow/`, `make
flow`) on a 200 um die, with the clock tree built on SCLK alone from buf_1 and buf_2, and the
routed design is timed at the slow and fast Liberty corners, one at a time, with a 5% derate.
Every output must arrive within 1.8 ns of the rising SCLK edge, because WSEL must settle before
SCLK_D closes the sample switches.

The flow bench reports the routed controller's power at the typical Liberty corner with the
activity of its own routed netlist, simulated in Icarus with the kit's models over the
channel's schedule (writing every crossing, 40 reads back to back) and read from a VCD of every
pin. It prints the share of pins so annotated and, beside it, the power with OpenSTA's default
activity, which is far too high for a gated design because it gives each gated clock many more
transitions than SCLK has. The controller draws 37.3 uW against its 25 uW row, which stands in
`signoff/pending` after three recorded attempts (`doc/attempts/controller-power-1.rst` to
`-3.rst`). OpenSTA counts the clock edge of an idle flop twice, which a transistor run of the
kit's sg13g2_dfrbpq_1 shows (`doc/records/flop-power.rst`), and the figure stays OpenSTA's.

## Real-number model

`rtl/dp_channel_model.sv` has real-valued VIN and VOUT and follows WSEL, RSEL, RTOP, ARST and
ARSTW as the transistors do, so a read that finds a rewritten cell returns the new sample. A
cell tracks VIN with the write time constant while WSEL, SCLK and the delayed clock are high and
keeps the value it has when SCLK falls. A read moves VOUT toward

    offset + gain_k (sample − VB) + pedestal_k

by slewing and then with the read loop's time constant, and a held sample droops at one fixed
rate for every level, the rate that the model bench measures on a sample held at 0.6 V. Lower
samples hold their top plate higher and droop more. The write, reset and loop noise terms are a
seeded Gaussian, off unless `+noise=1`. The parameters come from a file (`+model=FILE`), with
nominal values otherwise.

The model bench (`python3 -m datpipe.model`) characterises that file from a 4.1 us transistor
run of the channel through the sign-off's own models and netlists. Each cell's gain follows its
drawn Cs in the extracted array, each cell's pedestal follows the charge it holds after a write
at 0.6 V, and the write time constant, the slew rate, the settling and the droop come from the
waveforms. The common gain and offset come from two reads at 0.9 V and 0.3 V. The noise terms
come from the noise bench's deck, run by the model bench. The model then runs in Icarus on the
same schedule with its noise off, and max_error_mv is the worst difference at the ADC instants
of three other reads, each of another cell.

`make records` runs the full-range linearity on 256 levels and the spread of 2000 noisy reads
on the model with the parameters of the last sign-off, and `make record-triggers` runs 100,000
crossings of random triggers through the controller and the model. Their results are in
`doc/records/`.

## Benches

| Bench | Holds | Figures |
|---|---|---|
| channel | dp_channel with the controller, a staircase of 37.5 mV a crossing, triggers in 20, 21, 22, 23 and 31 | read_error_mv, power_uw, buffer_power_uw |
| settle | dp_channel with writes running: cell 0 read after a long reset with a 2 us transfer, then read again right after a read of the opposite extreme, both against the first read's value 2 us into its transfer | settle_ns (the worse), adc_error_mv |
| matching | dp_channel, every cell written and read at 0.3 V and 0.9 V at the controller's timing, 8 mismatch samples | gain_spread_pct, pedestal_rms_mv |
| linearity | dp_channel, cell 0 at nine levels at the controller's timing | inl_pct |
| noise | dp_channel in the reset (narrow switch alone) and read configurations, .noise, an estimate. The reset term is the charge through the reset switch (a 0 V source in series, its current integrated on 1 F) over Cs, the write term kT/Cs with Cs measured in the bench, and each configuration is split into ten groups of generators from ngspice's integrated summary, which must add up to the integrated spectrum within 2% | input_noise_uv and its three terms; Cs, Cf, C_READ/Cf; the groups; floor_uv (write term and the reset switch's own charge noise) and room_uv under 200 uV |
| startup | dp_channel powered up in idle twice, with the supply ramped in 100 ns and in 10 us and IBIAS rising with it, every node from 0 V, 20 us each | startup_ns (the worse ramp, from the supply reaching within 1 mV of its level until the reset level stays within 0.1 mV of its final value), each ramp's figure, vbp_settle_ns |
| memory | dp_channel at the controller's timing with writes running and held cells skipped: cell 0, written at 0.6 V, read after 5 us idle in reset, right after eight back-to-back reads of cells at 0.9 V and right after eight at 0.3 V | memory_mv (largest difference of the three reads at the ADC instant), the reads and their differences |
| write | dp_array alone, 1 ns steps swept against the switch opening, a ramp through the falling edge for every cell, WSEL up to 2 ns late; it probes only ports and the TOP and BOT nets | tau_ns, skew_ns, dr1_disturb_mv |
| droop | dp_channel, a 0.9 V sample held 3.5 us | droop_mv, for a sample held at 0.9 V; lower samples hold their top plate higher and droop more |
| stability | dp_channel around the amplifier, read loop, reset loop with each reset state and the boost loop, from a DC operating point; DC gain with VOUT held at 0.35, 0.45 and 0.65 V by a small current into READ | phase_margin_deg (the worst loop), fold_current_ua, dc_gain_min_db |
| model | command: dp_channel for 4.1 us with writes running and five reads, the noise bench's deck, then the model in Icarus on the same schedule | max_error_mv and the model's parameters |
| logic | command: the controller and the model in Icarus and Verilator, and the reset test in Icarus | failures, unknown_outputs |
| flow | command: the controller through the stock sg13g2 flow, timed at the slow and fast corners with a 5% derate; the routed netlist simulated in Icarus over 40 back-to-back reads and its VCD read into report_power at typical | route_violations, setup_slack_ns, hold_slack_ns, controller_power_uw, annotated_pct |

A read in the settle, matching and linearity benches follows the controller: two crossings of
reset, RSEL a crossing before RTOP, and the sample on the falling edge 3.5 crossings after RTOP
rises. Their first crossing starts 0.58 us after power-up. The matching bench fails when a read at 0.9 V lies more than 3 mV from 0.65 V, which
would mean it samples before the read has settled. The skew is the spread of the instants at
which the cells sample a 50 mV/ns ramp. The noise, stability and write benches reach a true DC
operating point with a 1 TΩ shunt on every node (`.option rshunt`), since the held top plates
float behind off switches.

Stimulus files in `benches/` are generated by the module of the same name
(`python3 -m datpipe.matching --stimulus` and so on) and are committed with it.

## Layout

`make layout` runs `layout/dp_array.tcl` in Magic and writes `build/layout/dp_array.gds`. The
array is one row of twenty identical columns (a dummy, Cf unit A, cells 0 to 15, Cf unit B, a
dummy) with the clock buffer at the right end. Each column holds its 0.5 pF unit, the cell
switches and gates in two device rows below it, and the sample switch. READ runs along the row
between VSS lines over a VSS plane, and the top plates, the feedback links and VOUT are
shielded from the clocks and the bottom plates. Every port and the TOP0 to TOP15 and BOT0 to
BOT15 nets are labelled on metal.

![Layout of dp_array](doc/dp_array_layout.png)

`signoff/dp_array.toml` signs off the drawn array alone: DRC in the kit's KLayout deck, LVS
against the schematic, capacitance extraction, and the write bench at the four corners. In
`signoff/datpipe.toml` the extracted array stands in for its leaves, so every channel bench
holds it.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: dp_sample_switch, dp_cell, dp_feedback_cap, dp_clock_buffer, dp_amp, dp_reset_switch |
| `spice/` | dp_array and dp_channel, and dp_pointer (controller, bridges and kit buffers) |
| `rtl/` | dp_controller, its cosimulation wrapper, and the real-number model dp_channel_model |
| `benches/` | ngspice decks, one per bench, with their generated stimulus files; the model's replay testbench; the controller benches in `benches/logic/` |
| `flow/` | configuration, constraints and script of the controller's trip through the sg13g2 flow |
| `datpipe/` | measurements and stimulus generators (Python, numpy) |
| `tests/` | pytest suite, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | Magic script of dp_array, the GDS fix-up and the layout plot |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | configuration of the crossing corners, run by `make crossings` outside CI |
| `doc/` | datasheet, design review, design failures, attempt records, crossing runs, model records, plots |
