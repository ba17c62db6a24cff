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
every whole-converter run.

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

## 2. Results

Every figure below comes from the schematic, with junction areas and estimated
wire loads, since no block is drawn yet. They were printed by the run
`signoff run signoff/dapra.toml` of this revision (report in
`build/signoff/dapra/`), at tt and at the four corners ss_cold, ss_hot, ff_cold
and ff_hot; mismatch figures are from 20 fixed-seed samples at tt. The first
table gives the rows of the specification, the second the project's own rows.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| path_tt_error, path_error: worst decoded error, 500 kS/s | at most 2 LSB | 0.25 LSB | 1 LSB (ss_hot, ff_hot) | met |
| path_tt_monotonic, path_monotonic: least step between neighbouring inputs | at least 0 LSB | 4 LSB | 4 LSB | met |
| monitor_tt_error: worst decoded error, 100 kS/s | at most 2 LSB | 17.75 LSB | tt only | open |
| power_500k | at most 0.85 mW | 0.316 mW | tt only | met |
| power_100k | at most 0.36 mW | 0.097 mW | tt only | met |
| gain_ratio_error | at most 0.5 % | 0.035 % | 0.093 % (ss_hot) | met |
| gain_ratio_error_mismatch | at most 0.5 % | 0.063 % (worst of 20) | tt only | met |
| ota_pm_gain1 | at least 55 deg | 63.1 deg | 0 deg (ss_cold, ss_hot, ff_cold) | open |
| cmfb_pm | at least 55 deg | 81.4 deg | 0 deg (ss_cold, ss_hot, ff_cold) | open |
| bias_startup | at most 10 us | 0 us | 0 us | met |
| model_dnl, model_sndr, model_dr, model_agreement | see the limits file | | | model not built |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | see the limits file | | | not built |

The loop bench prints a phase margin of 0 deg where its operating-point check
fails (output common mode more than 20 mV from VCM), so the zeros of the table
above belong to the common-mode offset rows below.

| Project row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| ota_a0 | at least 76 dB | 78.3 dB | 51.4 dB (ss_hot) | open |
| clkgen_ph2_after_sars | at least 0.5 ns | 1.33 ns | 0.87 ns (ff_hot) | met |
| clkgen_ph1_after_ph2 | at least 2 ns | 4.91 ns | 3.21 ns (ff_cold) | met |
| clkgen_fclk_skew | at most 0.3 ns | 0.18 ns | 0.23 ns (ss_cold) | met |
| clkgen_sclk_after_sars | at least 0 ns | 50.0 ns | 49.9 ns | met |
| loop_cm_offset | at most 20 mV | 6.0 mV | 31.8 mV (ss_cold) | open |
| loop_saturation | at least 0 mV | 75.9 mV | 49.0 mV (ff_cold) | met |
| track_lag, 500 kS/s | at most 6 ns | 4.25 ns | 21.5 ns (ss_cold) | open |
| track_lag_monitor, 100 kS/s | at most 30 ns | 15.5 ns | 35.5 ns (ss_cold) | open |
| reset_cm_offset | at most 20 mV | 6.0 mV | 31.8 mV (ss_cold) | open |
| flash_comp_offset_sigma | at most 1.8 mV | 1.62 mV | tt only | met |
| sar_comp_offset_sigma | at most 0.8 mV | 0.58 mV | tt only | met |
| sar_comp_offset | at most 1 mV | 0.002 mV | 0.002 mV | met |

The rows marked open stand in `signoff/pending` with their figures. In the
monitor run the exponent came out one step low for three of the four inputs,
so those mantissas clipped, and the cause is still open. At every
corner the flash chose the higher gain for the inputs 5 mV above a boundary,
which the overrange of the SAR absorbs, and which shows a systematic flash
threshold shift of more than 5 mV in the whole converter against 0.2 mV in the
comparator's own bench.

## 3. Sign-off

The project needs the `signoff` tool, which judges every bench of
`signoff/dapra.toml` at the corners and limits of `signoff/dapra.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`, which lists each
row not yet met (with its figure and reason) and each cell, view and fault not
built yet.

## 4. Use

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | Synthesises the logic and runs the whole converter at tt over the path inputs, printing the codes |
| `make test` | Runs pytest, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Further targets are `make tables` (the gm/ID, switch and delay tables of
`design/tables/`, regenerated from ngspice sweeps), `make rtl` and
`make monitor`. CI runs `.ci/run`, which installs what it uses and calls
`make test`.

The whole-converter runs are long. The table below gives the time of each run
of `signoff run` above, one ngspice thread each with eight running at once.
Before the benches were written, a 2 us slice of the whole converter (schematic,
`signoff sim` of a copy of the path deck) took 213 s at tt with the default
solver. The limits of 15 minutes (path, every corner)
and 25 minutes (monitor, tt) are not met and stand in `signoff/pending`.

| Run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| path, 28.3 us | 31 min | 34 min | 29 min | 34 min | 29 min |
| monitor, 48.3 us | 48 min | | | | |

## 5. Layout of the repository

The table below lists the folders.

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the upper levels gain_stage, flash and dapra |
| `rtl/` | dapra_ctrl in SystemVerilog, its synthesis script and the netlister |
| `benches/` | ngspice decks, one a bench |
| `dapra/` | Measurement code: output decoding, path error, monotonicity, power |
| `design/` | Sizing sweeps and their tables |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs and planted faults |
| `doc/` | Design review and failure records |
