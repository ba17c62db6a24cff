# Dapra

Dapra is a floating-point SAR analog-to-digital converter on SKY130 for the
inductor-current sense path of a buck converter. A flash of six StrongARM
comparators picks a gain of 1, 2, 4 or 8 for a switched-capacitor gain stage at
the sampling instant, and an 8-bit SAR converts the amplified sample. Each
sample gives a 2-bit exponent and an 8-bit signed mantissa, so light-load and
full-load currents both keep eight bits of resolution across 62 dB.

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

## 2. Results

RESULTS_TABLE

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

## 5. Layout of the repository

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
