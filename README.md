# Dapra

Dapra is a floating-point SAR analog-to-digital converter on SKY130 for the
inductor-current sense path of a buck converter. A flash of six StrongARM
comparators picks a gain of 1, 2, 4 or 8 for a switched-capacitor gain stage at
the sampling instant, and an 8-bit SAR converts the amplified sample. Each
sample gives a 2-bit exponent and an 8-bit signed mantissa, so light-load and
full-load currents both keep eight bits of resolution across 62 dB.

Every analog block is a hand-written SPICE subcircuit on the kit's devices,
sized from gm/ID and delay tables that `design/gmid.py` sweeps in ngspice. The
sequencer, exponent latch and SAR register are SystemVerilog, synthesised by
Yosys into sky130_fd_sc_hd cells and simulated as the kit's transistors in
every whole-converter run. The gain stage (the OTA, its switches, the
common-mode loops and the common-centroid capacitor array) is drawn by
`layout/gain_stage.py`, and every bench that instantiates it simulates the
extracted layout. A behavioural model in numpy and scipy takes its parameters
from block runs at each corner and carries the figures that need long records.

The datasheet is `doc/datasheet.md`, with its curves.

## 1. Block diagram

The figure below shows the signal path and the clocking.

```
            +---------------------------------------------------------------+
 VINP ------+--> flash (ladder + 6 x flash_comp) --FLASH[5:0]--+            |
 VINN ------+                                                  v            |
            |                                          dapra_ctrl (logic)   |
            +--> gain_stage (gs_core + ota_fc) --+      |  |  |   |        |
                   ^ PH1E PH1 PH2  FB[3:1] <-----|------+  |  |   +--> D[9:0], DRDY
                   |                             v         |  |            |
                 clkgen <-- CLK, TRACK AMP SAMP  cdac <-- BP/BN            |
                   | FCLK SARS SCLK              |  TOPP/TOPN              |
                   +-----------------------> sar_comp --CMP--> dapra_ctrl  |
                 bias --> VBN VBNC VBP VBPC VBCM (IBSEL from the logic)    |
            +---------------------------------------------------------------+
```

The output word is D[9:0] = {E[1:0], M[7:0]}, and the decoded input is
(M + 1/2) q 2^E / 8 with q = 4.883 mV, the SAR step at the gain-stage output.

| E | Gain | Input magnitude | Input step |
|---|---|---|---|
| 3 | 1 | at least 250 mV | 4.883 mV |
| 2 | 2 | 125 to 250 mV | 2.441 mV |
| 1 | 4 | 62.5 to 125 mV | 1.221 mV |
| 0 | 8 | below 62.5 mV | 0.610 mV |

## 2. Blocks

The table below gives each leaf block and what sets its design.

| Block | File | Design |
|---|---|---|
| bias | `cells/bias.spice` | Constant-gm core on res_high_po with start-up. SPEED=0 cuts the OTA mirrors to one fifth. Cascode gates come from replica stacks that track process and temperature. |
| ota_fc | `cells/ota_fc.spice` | Folded cascode with a low-VT NMOS pair, top sources near weak inversion and a 0.4 pF MIM unit on each output for the gain-1 phase margin. |
| gs_core | `cells/gs_core.spice` | Units of 1, 1, 2 and 4 times 0.4 pF a side, bottom-plate and autozero switches, switched-capacitor CMFB, and a track-state common-mode loop that drives CMC from a one-eighth replica of the fold node. Every switch that passes a mid-supply level is low-VT, sized at ss, -40 C and 1.71 V. |
| gain_stage | `layout/gain_stage.py` | ota_fc with gs_core, drawn as one cell: a 6 by 6 common-centroid array with a dummy ring under a grounded met3 mesh, shielded bottom-plate routes, an interdigitated input pair and guard rings. |
| clkgen | `cells/clkgen.spice` | Phases in a fixed edge order from the logic's enables. FCLK rises one driver delay before PH1E falls, so the flash samples before the autozero switches open. |
| ladder | `cells/ladder.spice` | 20 equal res_high_po units, each tap on 2 pF. |
| flash_comp | `cells/flash_comp.spice` | Two-pair StrongARM that first samples its four inputs onto its own 0.4 pF capacitors through low-VT switches, then fires, so its kickback never reaches the input pins or the taps. |
| cdac | `cells/cdac.spice` | Binary array with bottom-plate sampling. |
| sar_comp | `cells/sar_comp.spice` | StrongARM with SR latch. |
| dapra_ctrl | `rtl/dapra_ctrl.sv` | Frame sequencer, exponent latch and SAR register. Every output that drives an analog net leaves through a kit buffer of its own (table below). |

No flip-flop of dapra_ctrl drives an analog net. Each such output leaves
through a kit buffer that the RTL instantiates with `keep`, so that synthesis
keeps it, and `flow/dont_touch.tcl` marks it dont_touch before the flow's
buffer removal, sizing and port buffering. A buffer also keeps the analog
load's kick off the flip-flop's internal nodes. The table below gives the
drivers, sized for the gate loads that they see in the cells.

| Nets | Load | Cell | Instances in `build/dapra_ctrl.spice` |
|---|---|---|---|
| TRACK | clkgen input inverter, 3 fF | sky130_fd_sc_hd__buf_1 | Xtrack_driver |
| AMP | clkgen PH2 gate, 8 fF | sky130_fd_sc_hd__buf_1 | Xamp_driver |
| SAMP | clkgen input inverter, 5 fF | sky130_fd_sc_hd__buf_1 | Xsamp_driver |
| IBSEL | bias SPEED inverter, 3 fF | sky130_fd_sc_hd__buf_1 | Xibsel_driver |
| FB1 to FB3 | gs_core feedback gates, 19 fF and the route to the gain stage | sky130_fd_sc_hd__buf_2 | Xfb_drivers_1_driver to Xfb_drivers_3_driver |
| BP0 to BP6, BN0 to BN6 | CDAC local drivers, 3 fF (bits 0 to 4) and 5 fF (bits 5 and 6) | sky130_fd_sc_hd__buf_1 | Xcdac_drivers_K_bp_driver, Xcdac_drivers_K_bn_driver (K = 0 to 6) |

The synthesised netlist holds 182 cells and 1,983 transistors, of which the
21 drivers take 90.

## 3. Results

The figures below were printed by `signoff run signoff/dapra.toml` in the
`.ci/run` of commit cd892da, in a fresh clone (report in
`build/signoff/dapra/`), at tt and at the corners ss_cold, ss_hot, ff_cold and
ff_hot. That run ended in SIGNOFF OPEN, with every failing item on
`signoff/pending`. Mismatch figures are from 20 fixed-seed samples at tt.
Every bench that instantiates gain_stage (path, monitor, gainstage, track,
thresholds, loop and the model's stage transient) simulated its extracted
layout, and those figures are marked (ext). The loop bench cuts the loops at
the OTA's gates inside a copy of the extracted netlist (`dapra/loop_bench.py`).
The ota bench ran the schematic of ota_fc, and every other block is a
schematic with junction areas and estimated wire loads (sch). The first table
gives the rows of the specification, with their status as `signoff/pending`
gives it.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| path_tt_error: worst decoded error, 500 kS/s (ext) | at most 2 LSB | 0 LSB | tt only | met |
| path_tt_monotonic (ext) | at least 0 LSB | 4.5 LSB | tt only | met |
| path_error, path_monotonic: the same with the logic co-simulated, every corner (ext) | at most 2 LSB, at least 0 LSB | 0 LSB, 4.5 LSB | 1 LSB (ss_hot), 4.5 LSB | met |
| monitor_tt_error: worst decoded error, 100 kS/s (ext) | at most 2 LSB | 1 LSB | tt only | met |
| power_500k (ext) | at most 0.85 mW | 0.332 mW | tt only | met |
| power_100k (ext) | at most 0.36 mW | 0.101 mW | tt only | met |
| gain_ratio_error (ext) | at most 0.5 % | 0.109 % | 0.129 % (ff_hot) | met |
| gain_ratio_error_mismatch (ext) | at most 0.5 % | 0.135 % (worst of 20) | tt only | met |
| ota_pm_gain1, both speeds (ext) | at least 55 deg | 64.96 deg | 62.23 deg (ss_cold) | met |
| cmfb_pm, both speeds (ext) | at least 55 deg | 60.38 deg | 57.73 deg (ff_cold) | met |
| bias_startup, both ramps (sch) | at most 10 us | 0 us | 0 us | met |
| model_dnl (model, mantissa bench) | at most 0.5 LSB | 0.047 LSB | 0.047 LSB (every corner) | met |
| model_sndr (model) | at least 45 dB | 47.7 dB | 47.7 dB (ff_hot) | met |
| model_dr (model) | at least 62 dB | 65.1 dB | 64.5 dB (ff_hot) | met |
| model_agreement (model and ext) | at most 0.1 pp | 0.045 pp | tt only | met |
| logic_bench, logic_reset (Icarus) | 0 | 0 failures, 0 unknown outputs | tt only | met |
| flow_violations, flow_setup_slack, flow_hold_slack (OpenROAD) | 0, at least 0 ns | 0, 4.010 ns, 0.166 ns | slow and fast with 5 % derate | met |

The stretch rows read 64.5 dB of dynamic range at ff_hot against 65 (missed,
listed in `signoff/pending`) and at least 47.7 dB of SNDR in monitor mode
against 47. The mantissa bench and the model bench read the same DNL at every
corner. path_error and path_monotonic read the bench path_cosim
(`benches/path_cosim.sp`), in which the analog blocks run on transistors
(extracted gain stage) and dapra_ctrl's synthesised netlist runs in Icarus
through one d_cosim instance, with its 21 output buffers and the 13 gates
that receive FLASH and CMP kept as transistors (`rtl/cosim.py`, written by
`make rtl`). In the `.ci/runs` of c736281 and 551eb77 it read all twelve
words ideal at tt, ss_cold, ff_cold and ff_hot, and four mantissas one LSB
nearer zero at ss_hot (path_error 1 LSB, least step 4.5 LSB at every corner); path, with every cell on
transistors, read the same twelve words as path_cosim at tt. Both decks bound
the solver's step through every SAR decision window and at both clock edges
(doc/failures.md, entry 38). That run failed one row, sdc_input_delay_margin
at ss_hot (FLASH at 8.22 ns against the constraint's 8.0), mended in the
constraint (entry 39). `make repro` reruns path_cosim at every corner and path
at tt with the SAR guards twice as dense and compares the words: run against
the `.ci/run` of c736281, and again against that of 551eb77 with the stage
as drawn now, every word was the same at every corner, and path and
path_cosim agreed at tt under both settings (doc/failures.md, entries 38 and
40). Before the rows moved to path_cosim, the
transistor path read 8 LSB at ff_cold, a word that a solver step had set
(doc/failures.md, entry 33). The monitor words have not been run under a
second solver setting. `doc/datasheet.md` gives every corner.

The project's own rows are in the next table.

| Project row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| ota_a0 (sch) | at least 76 dB | 85.7 dB | 78.1 dB (ss_hot) | met |
| clkgen_ph2_after_sars (sch) | at least 0.5 ns | 1.40 ns | 0.94 ns (ff_hot) | met |
| clkgen_ph1_after_ph2 (sch) | at least 2 ns | 5.22 ns | 3.45 ns (ff_cold) | met |
| clkgen_fclk_skew (sch) | at most 0.3 ns | 0.176 ns | 0.243 ns (ss_hot) | met |
| clkgen_sclk_after_sars (sch) | at least 0 ns | 49.97 ns | 49.87 ns (ss_hot) | met |
| loop_cm_offset (ext) | at most 20 mV | 4.6 mV | 7.2 mV (ss_cold) | met |
| loop_saturation (ext) | at least 0 mV | 46.7 mV | 41.0 mV (ss_cold) | met |
| track_lag, 500 kS/s (ext) | at most 5 ns | 3.97 ns | 5.56 ns (ss_cold) | open after three attempts |
| track_lag_monitor, 100 kS/s (ext) | at most 25 ns | 16.97 ns | 23.4 ns (ss_cold) | met |
| reset_cm_offset (ext) | at most 20 mV | 3.4 mV | 7.2 mV (ss_cold) | met |
| flash_threshold_error, both speeds (ext) | at most 2 mV | 0.19 mV | 0.31 mV (ff_cold) | met |
| flash_comp_offset_sigma (sch) | at most 1.8 mV | 1.67 mV | tt only | met |
| sar_comp_offset_sigma (sch) | at most 0.8 mV | 0.58 mV | tt only | met |
| sar_comp_offset (sch) | at most 1 mV | 0.002 mV | 0.002 mV | met |

track_lag stays open after three recorded attempts (doc/failures.md, entry
29). The rows marked open stand in `signoff/pending` with their figures, and
so do the misses of the crossings runs (`doc/crossings.rst`) and the CPU
goals of Section 5. The three planted faults of signoff/dapra.toml were
caught: the bias start-up fault by bias_startup, the SAR bit-order fault by
logic_bench and the CDAC fault by model_dnl through the mantissa bench. The
same CI run ran `signoff run signoff/gainstage.toml` side by side, which ended
in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic, an
LVS match, the ratio error 0.098 to 0.129 % extracted at the five corners,
and the planted layout fault caught. The drawn cell is 324.2 by 283.5 um, and
its extracted wiring adds 6.61 pF in all, with 78 fF (SUMP) and 130 fF (SUMN)
on the summing nodes.

## 4. Sign-off

The project needs the `signoff` tool, which judges every bench of
`signoff/dapra.toml` at the corners and limits of `signoff/dapra.limits.toml`
(the model, the logic's benches and its flow among them),
and holds the drawn gain stage of `signoff/gainstage.toml` to zero DRC errors
(the kit's KLayout deck and Magic), an LVS match in netgen and its ratio-error
row on the extracted netlist. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`, which lists each
row not yet met (with its figure and reason) and each cell, view and fault not
built yet.

## 5. Use

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | Synthesises the logic, draws the gain stage into `build/gds/`, and runs the whole converter at tt over the path inputs, printing the codes |
| `make test` | Runs pytest, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Further targets are `make tables` (the gm/ID, switch and delay tables of
`design/tables/`, regenerated from ngspice sweeps), `make rtl`, `make gds`,
`make layout_png` (the picture `doc/gain_stage_layout.png`, written by
`layout/plot_layout.py`), `make monitor` and `make crossings` (the block benches
at the supply and temperature crossings of `design/crossings.toml`, outside
CI, recorded in `doc/crossings.rst`). `make logic` and `make reset` are the
Icarus benches of dapra_ctrl, which signoff runs as the logic and reset benches.
Each simulates the RTL and its synthesised netlist (the kit's cell models) side
by side. `make flow` takes dapra_ctrl through the stock OpenROAD flow
(`flow/run.sh`), `make edges` runs the whole converter at tt through overrange
inputs and SPEED changes (outside CI), and `make curves` draws the datasheet's
curves (`dapra/curves.py`) from the last sign-off run. CI runs `.ci/run`,
which installs what it uses and calls `make test`.

The whole-converter runs are long. The table below gives the minutes of each
bench in the `.ci/run` of cd892da in a fresh clone, as `python3 -m
dapra.runtimes build/signoff/dapra build/signoff/gainstage` read them from the
run folders (first file written to last). signoff/dapra.toml ran on seven
cores with one run a core and signoff/gainstage.toml on the eighth, where
signoff keeps two runs going at a time; with every core busy for most of the
run, a run's minutes are longer than on an idle machine (path_cosim took 16.5
minutes at tt in a `signoff sim` of the same deck with two other runs beside
it, path about 43 by a cut, entry 38). The goals are those that a bench must
meet so that the CI stays within its time, and each one missed stands in
`signoff/pending`.

| Bench | Runs | Minutes in all | Least and most a run | Goal a run |
|---|---|---|---|---|
| path (tt, every cell on transistors, SAR guards) | 1 | 55.2 | 55.2 | |
| path_cosim (logic in Icarus) | 5 | 92.1 | 18.1 to 19.0 | 15 |
| monitor | 2 | 73.6 | 36.0 and 37.6 | 25 |
| model | 5 | 72.6 | 12.3 to 18.1 | 6 |
| gainstage (dapra.toml, corners and 20 samples) | 25 | 48.8 | 1.58 to 2.33 | 2.5 |
| gainstage (gainstage.toml) | 5 | 16.9 | 1.87 to 4.00 | 2.5 |
| thresholds | 10 | 30.7 | 2.25 to 4.68 | |
| clkgen | 5 | 21.4 | 3.89 to 4.91 | |
| loop (extracted gain stage, flash and SAR comparator) | 10 | 15.0 | 0.93 to 2.20 | |
| track | 10 | 13.8 | 0.78 to 2.29 | |
| flashcomp | 20 | 3.6 | 0.14 to 0.23 | |
| logic, flow, sarcomp, startup, mantissa, ota, reset | 48 | 7.5 | at most 2.08 | 3 for mantissa and startup, which faults rerun |

The whole `.ci/run` of cd892da took 66.4 minutes of wall time on eight cores,
signoff/dapra.toml 64.2 minutes for its rows and 2.0 for its three planted
faults, and signoff/gainstage.toml, beside it, 9.6 minutes for its rows and
9.1 for the layout fault. The benches above add up to about 450 minutes, so a
machine with four cores would need about two hours. The loop bench, which
runs the extracted gain stage with the flash and the SAR comparator from
665c6e5 on, took 15.0 minutes in all, against 5.0 for the bench of the
schematics in the `.ci/run` of c736281, which took 65 minutes of wall time.

## 6. Layout of the repository

The table below lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the upper levels gain_stage, flash and dapra |
| `layout/` | The gdstk script of the drawn gain stage and its picture generator |
| `rtl/` | dapra_ctrl in SystemVerilog, its synthesis script, the netlister and the Icarus benches (`rtl/tb/`) |
| `flow/` | The OpenROAD flow script of dapra_ctrl, its configuration and constraints |
| `benches/` | ngspice decks, one a bench |
| `dapra/` | Measurement code (output decoding, path error, monotonicity, power, SNDR, DNL, dynamic range), the behavioural model, its block runs, the mantissa bench, the datasheet curves and the run-time table of a sign-off run |
| `design/` | Sizing sweeps and their tables, and the crossings configuration |
| `signoff/` | Sign-off configurations (`dapra.toml`, and `gainstage.toml` for the drawn cell), the locked limits and the pending list |
| `tests/` | pytest cases, their inputs and planted faults |
| `doc/` | Datasheet and its curves, design review, failure records, crossings runs and the layout picture |
