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
                                       │  ──── S_rst (ARST) ──────┤
                                   (−) │                          │
   VREF_AMP ───────────────────── (+) dp_amp folded cascode ──────┴── VOUT ── ADC 2 pF
   SCLK ── dp_clock_buffer ── SCLK, SCLK_D (≥ 3 ns later) to every cell
   dp_controller (SystemVerilog) ── kit buffers ── WSEL[15:0] RSEL[15:0] RTOP ARST
```

## Results

All figures below come from the schematic netlists with estimated wire loads (the array is not
drawn yet), simulated by `signoff sim signoff/datpipe.toml BENCH --corner CORNER`. Rows marked
pending are listed in `signoff/pending`.

RESULTS_TABLE

## Use

The main job runs the whole channel with the pointer controller at the typical corner. It
prints each read against its ideal value and writes `doc/channel_typical.png`, a plot of VIN,
VOUT and the ADC samples:

    make channel

The tests build everything from source, run the pytest suite, and then run `signoff run`
whole on each configuration in `signoff/`:

    make check

`.ci/run` installs the Python packages and calls `make check`.

## Tools

The project needs, on PATH: xschem, ngspice 45 with its XSPICE code models and the Icarus
bridge (ivlng), Icarus Verilog, GNU make, Python 3 with numpy, pytest and matplotlib, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. While any row of `signoff/pending` stands, the run
ends SIGNOFF OPEN.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: dp_sample_switch, dp_cell, dp_feedback_cap, dp_clock_buffer, dp_amp, dp_reset_switch |
| `spice/` | dp_array and dp_channel, and dp_pointer (controller, bridges and kit buffers) |
| `rtl/` | dp_controller and its cosimulation wrapper |
| `benches/` | ngspice decks, one per bench, with their generated stimulus files |
| `datpipe/` | measurements and stimulus generators (Python, numpy) |
| `tests/` | pytest suite, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design failures, attempt records |
