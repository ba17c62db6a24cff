# Dapra datasheet

Dapra is a floating-point SAR analog-to-digital converter on SKY130 for the
inductor-current sense path of a buck converter. A flash of six StrongARM
comparators on a res_high_po ladder picks a gain of 1, 2, 4 or 8 for a
switched-capacitor gain stage at the sampling instant, and an 8-bit SAR with a
binary CDAC converts the amplified sample. Each sample gives a 2-bit exponent
and an 8-bit signed mantissa, so small and large load currents both keep eight
bits of resolution. Every figure below is untrimmed.

## 1. Features

- 2-bit exponent and 8-bit two's complement mantissa, 62 dB and more of dynamic range
- 500 kS/s, or 100 kS/s in monitor mode with the OTA bias cut to one fifth
- 1.0 V peak-to-peak differential full scale, driven from 1 kOhm a leg
- Supply 1.71 to 1.89 V, temperature -40 to 125 C
- Gain stage drawn and simulated extracted at every corner

## 2. Block diagram

The figure below shows the signal path and the clocking.

```
 VINP/VINN --+--> flash: ladder + 6 x flash_comp --FLASH[5:0]--> dapra_ctrl --> D[9:0], DRDY
             |                                                     |   ^
             +--> gain_stage (OTA, switches, CMFB, array) <--FB----+   | CMP
                     |  PH1E PH1 PH2 <-- clkgen <-- TRACK AMP SAMP -+   |
                     v                                              |   |
                   cdac <-- BP[6:0] BN[6:0], SARS -------------------+   |
                     | TOPP/TOPN                                        |
                     +--> sar_comp (SCLK) ------------------------------+
 bias --> OTA and comparator currents (IBSEL, SPEED)
```

## 3. Pins

The table below lists the pins of the top cell, dapra.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VINP, VINN | analog in | Differential input, 1.0 V pp full scale around VCM |
| VREFP, VREFN, VCM | analog in | References from the bench through 10 Ohm: 1.2125, 0.5875 and 0.9 V, decoupled on chip by 10 pF each |
| CLK | in | 10 MHz clock |
| RST_N | in | Asynchronous reset, active low. Reset puts the stage into tracking, so the first clock edge after release samples |
| SPEED | in | 1 for 500 kS/s, 0 for 100 kS/s. Synchronised by two flip-flops and read at a frame boundary |
| D[9:0] | out | {E[1:0], M[7:0]}, held for one frame |
| DRDY | out | One-clock pulse that marks a new word |

## 4. Number format

The exponent E picks the gain G of the stage. The mantissa M is two's
complement, -128 to 127, and the decoded input is (M + 1/2) q 2^E / 8 with
q = 4.883 mV, one SAR step at the gain-stage output. The SAR spans 125% of the
stage's range, so a flash comparator's offset only moves a range boundary and
never clips a code. The table below gives the ranges.

| Input magnitude at the sampling instant | E | G | Input step |
|---|---|---|---|
| at least 250 mV | 3 | 1 | 4.883 mV |
| 125 to 250 mV | 2 | 2 | 2.441 mV |
| 62.5 to 125 mV | 1 | 4 | 1.221 mV |
| below 62.5 mV | 0 | 8 | 0.610 mV |

## 5. Timing

A frame has 20 clocks at 500 kS/s and 100 at 100 kS/s. The table below gives
the events in clock cycles of 100 ns.

| Event | 500 kS/s | 100 kS/s |
|---|---|---|
| Sampling instant: PH1E falls, flash fires | start of cycle 0 | start of cycle 0 |
| Exponent latched, feedback set chosen | falling edge of cycle 0 | falling edge of cycle 0 |
| Amplify (PH2), CDAC bottom plates track the stage | cycles 1 to 10 | cycles 1 to 50 |
| CDAC samples (SARS falls) | start of cycle 11 | start of cycle 51 |
| SAR decisions, sign first | cycles 11 to 18 | cycles 51 to 58 |
| D and DRDY updated | cycle 19 | cycle 59 |
| Stage tracks the next input | cycles 11 to 19 | cycles 51 to 99 |

DRDY stays low until a whole frame has run after a reset or a change of SPEED.

## 6. Characteristics

Each figure below names its source: (ext) is a transistor run with the drawn
gain stage extracted, (sch) a schematic run with junction areas and estimated
wire loads, and (model) the behavioural model with parameters from block runs
at the same corner. The transistor figures marked (a) were printed by
`signoff sim signoff/dapra.toml path --corner C` and `... monitor --corner tt`
on the tree of commit dacb4a6, whose logic has the SPEED synchroniser; those
marked (b) by `signoff run signoff/dapra.toml` in the `.ci/run` of commit
05ef4ba, before it; those marked (c) by `signoff run signoff/dapra.toml` in
the `.ci/run` of commit 7b9b2b2, whose logic drives every analog net through
a kit buffer; those marked (d) by `signoff run signoff/dapra.toml` in the
`.ci/run` of commit c736281, whose whole-converter decks bound the solver's
step through every SAR decision; those marked (f) by `signoff run
signoff/dapra.toml` in the `.ci/run` of commit cd892da, whose loop bench cuts
the loops inside the extracted gain stage and whose drawn stage joins the
replica's RF and CMX by short trunks; (e) marks a run of path_cosim, the logic
co-simulated in Icarus; unmarked transistor figures come from the run of
05ef4ba.
The model figures were
printed by `signoff sim signoff/dapra.toml model --corner CORNER` at each
corner on the sources of the commit that added the model, before its CI run.
The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V,
125 C), ff_cold (1.89 V, -40 C) and ff_hot (1.89 V, 125 C), with passives
high at the slow corners and low at the fast ones.

The table below gives the rows of the specification.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Decoded error, DC inputs 5 mV from each boundary, 500 kS/s | at most 2 LSB | 0 (d) | 0 (d, e) | 1 (d, e) | 0 (d, e) | 0 (d, e) | ext |
| Least step between neighbouring inputs (monotonic) | at least 0 LSB | 4.5 (d) | 4.5 (d, e) | 4.5 (d, e) | 4.5 (d, e) | 4.5 (d, e) | ext |
| Decoded error, 100 kS/s, one input a range | at most 2 LSB | 1 (c) | | | | | ext |
| Power at 500 kS/s | at most 0.85 mW | 0.332 mW (c) | | | 0.360 mW (a) | | ext |
| Power at 100 kS/s | at most 0.36 mW | 0.101 mW (f) | | | | | ext |
| Ratio error between adjacent gains | at most 0.5 % | 0.109 % (f) | 0.098 % (f) | 0.111 % (f) | 0.120 % (f) | 0.129 % (f) | ext |
| Ratio error, 20 fixed-seed mismatch samples | at most 0.5 % | 0.135 % (f) | | | | | ext |
| OTA phase margin at gain 1, both speeds | at least 55 deg | 64.96 (f) | 62.23 (f) | 66.96 (f) | 62.40 (f) | 63.20 (f) | ext |
| CMFB phase margin, both speeds | at least 55 deg | 60.38 (f) | 63.00 (f) | 65.69 (f) | 57.73 (f) | 60.28 (f) | ext |
| Bias start-up, 10 us and 1 ms ramps | at most 10 us | 0 us | 0 us | 0 us | 0 us | 0 us | sch |
| Mantissa DNL, worst range and worst of 10 draws (mantissa bench) | at most 0.5 LSB | 0.047 (c) | 0.047 (c) | 0.047 (c) | 0.047 (c) | 0.047 (c) | model |
| SNDR at -1 dBFS, 248.9 kHz, worst of 10 draws | at least 45 dB | 47.7 | 47.8 | 47.7 | 47.7 | 47.7 | model |
| Dynamic range, worst of 3 draws | at least 62 dB | 65.1 | 65.5 | 65.0 | 65.2 | 64.5 | model |
| Dynamic range, stretch | 65 dB | 65.1 | 65.5 | 65.0 | 65.2 | 64.5 (missed) | model |
| SNDR at -1 dBFS, 100 kS/s, stretch | 47 dB | 47.7 | 47.8 | 47.7 | 47.7 | 47.7 | model |
| Gain-step agreement, model against transistors | at most 0.1 pp | 0.045 pp (f) | | | | | model and ext |

Empty cells are corners that the row does not name, or figures that the run
printed only as the worst corner. At every corner the two path rows read
the bench path_cosim, in which the analog blocks run on transistors and the
logic as its synthesised netlist in Icarus, with its output buffers and the
gates that receive FLASH and CMP kept as transistors; at tt they also read
path, every cell on transistors, which gave the same twelve words. At ss_hot
four mantissas read one LSB nearer zero than ideal (-120, -57.5, 57.5 and 120 mV). Before the rows
moved to path_cosim, the transistor path read +245 mV at
ff_cold as M = 108 for 100 in a `signoff sim` run of dacb4a6's tree: a step
of the solver flipped the flip-flop of BP2 while the SAR comparator
regenerated, with no input of the flip-flop moving (doc/failures.md, entry
33); both decks now bound the step through every SAR decision (entry
38). The DNL is limited by the ramp's step of 1/64 LSB at gain 8, so it reads
the same at every corner, and the mantissa bench, which runs the model's SAR
alone on the corner's CDAC and comparator, reads what the model reads.

The project's own rows, on which the budgets rest, are in `README.md`,
Section 3. The figures below are those of the model's block runs at each
corner in the `.ci/run` of cd892da.

| Block figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| OTA DC gain, worst over +/-0.31 V a side | 85.7 dB | 87.3 dB | 78.1 dB | 86.0 dB | 78.9 dB | sch |
| Loop unity-gain frequency in amplify, from the G8 settling | 42.3 MHz | 31.1 MHz | 31.3 MHz | 55.3 MHz | 51.9 MHz | ext |
| G8 settling error left at 150 ns | -1.83 % | -5.63 % | -5.24 % | -0.42 % | -0.51 % | ext |
| Sample lag in track, 500 kS/s | 3.97 ns | 5.56 ns | 5.38 ns | 2.97 ns | 3.05 ns | ext |
| Sample lag in track, 100 kS/s | 16.97 ns | 23.40 ns | 22.74 ns | 12.33 ns | 11.61 ns | ext |
| Worst flash threshold error in situ, 500 kS/s | 0.19 mV | 0.19 mV | 0.13 mV | 0.31 mV | 0.31 mV | ext |
| Input-referred thermal noise at G8, estimate | 85 uV | 65 uV | 90 uV | 84 uV | 114 uV | ext and sch |

## 7. Model

The model in `dapra/model.py` converts an input as the circuit does. The flash
picks the exponent from the input that it sees, with the six thresholds found
in situ by the bisection of the thresholds bench and a random offset of
1.8 mV sigma a comparator (the limit of the flash_comp_offset_sigma row). The
gain stage holds the input of one track lag earlier and maps it through its
gain table, which a transient of the extracted stage gives at each gain at
-0.6, +0.2 and +0.6 V of output, so gain error, offset and the gain's fall
with output level are carried. The gain-stage units and the CDAC units are
read from the corner's netlist with their extracted wiring, and each draw
scatters every unit by the kit's matching coefficient (0.47 % um). The SAR
makes its eight decisions with those capacitors, the comparator's systematic
offset from the sarcomp bench's bisection and a random offset of 0.8 mV sigma
(the sar_comp_offset_sigma row). Draws use fixed seeds 1 to 10.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every noise figure is an estimate. The OTA's noise in track is
the `.noise` density of ota_fc with the loop opened at AC, shaped by the
closed unity-gain loop into the summing nodes' load and integrated (59 uV rms
at tt). The amplify-phase share scales that figure by the load and the
feedback factor, kT/C comes from the netlist's capacitors at the corner's
temperature, and the SAR comparator's noise is its input device's `.noise`
density over the noise bandwidth of its integration time, measured in a
transient of sar_comp (119 uV rms a decision at tt).

The gain-step error of the model is computed from the block figures alone: the
capacitor ratios with the wiring from each summing node to its own output
(0.69 fF), the finite gain, and the settling from the hold-cycle drift with
the loop bandwidth fitted to the G8 frames. At tt, in the `.ci/run` of
cd892da, the model read -0.107 % for G8/G4 at the nominal 1 us window, against
-0.112 % from the transistors, and -1.832 % against -1.875 % with the window
cut to 150 ns, where G8 is still about 1.8 % short. The worst agreement of the
three steps at both windows was 0.045 pp. The monitor mode takes the 500 kS/s
gain table and thresholds with its own track lag (doc/failures.md, entry 32).

## 8. Logic

dapra_ctrl is synthesised by Yosys to sky130_fd_sc_hd cells, and every
whole-converter run simulates those cells as the kit's transistors. Every
output that drives an analog net (TRACK, AMP, SAMP, FB, BP, BN and IBSEL)
leaves through a kit buffer of its own, instantiated in the RTL and kept
dont_touch through the flow, so no flip-flop drives an analog load. The
table below gives its own checks, each run by the command that it names on
the sources of commit 7b9b2b2, and again by signoff in its `.ci/run`.

| Check | Figure | Command |
|---|---|---|
| Self-checking bench, RTL and gate netlist against a reference model, resets at cycles 5 and 15, SPEED changes at every cycle of a frame, all 64 flash patterns, random comparator decisions | 0 failures in 947,008 checks | `make logic` |
| Reset test, unknown outputs after reset | 0 of 25,600 output bits | `make reset` |
| Stock OpenROAD flow on sky130hd, routing DRC, open nets and antenna | 0 violations | `make flow` |
| Worst setup slack, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate | 4.010 ns (RST_N recovery, slow) | `make flow` |
| Worst hold slack, same corners | 0.166 ns (SPEED synchroniser, fast) | `make flow` |

FLASH and CMP are constrained with input delays that hold the arrivals which
path_cosim measured from the rising clock edge at every corner in the `.ci/run`
of c736281 (extracted gain stage): FLASH settles 3.85 (ff_cold) to 8.22 ns
(ss_hot) after it, bounded by 3 and 10 ns, and CMP 54.7 (ff_cold) to 71.9 ns
(ss_hot), bounded by 52 and 80 ns (`flow/constraint.sdc`). The least time from
a comparator decision to the buffered clock edge that takes it is 28.9 ns
(SAR comparator, ss_hot; row capture_margin).

## 9. Behaviour at the edges

`make edges` runs the whole converter at tt (`signoff sim signoff/dapra.toml
edges --corner tt`, extracted gain stage) through the inputs of the table
below, then a SPEED change in each direction with +20 mV held. It took 54
minutes of wall time.

| Input | E | M | Ideal M | Error |
|---|---|---|---|---|
| +600 mV (120 %) | 3 | 123 | 122 | 1 LSB |
| +20 mV | 0 | 33 | 32 | 1 LSB |
| -600 mV | 3 | -124 | -123 | 1 LSB |
| -20 mV | 0 | -34 | -33 | 1 LSB |
| +750 mV (150 %) | 3 | 127 | 127 | 0 |
| -20 mV | 0 | -34 | -33 | 1 LSB |
| -750 mV | 3 | -128 | -128 | 0 |
| +20 mV | 0 | 33 | 32 | 1 LSB |

The codes saturate with the right sign and never wrap, and the sample after
each overrange input is within 1 LSB. SPEED fell 1 ns before the clock edge
at a frame boundary and rose inside a SAR phase. In each direction one frame
carried no DRDY and the next carried a correct word (+20 mV read as M = 33).

## 10. Curves

The curves are drawn by `make curves` (`dapra/curves.py`) from the run folders
that signoff leaves. The SNDR and DNL curves are from the model runs named in
Section 6. The transfer around each boundary is from the path runs of the
`.ci/run` of 87f87cd (extracted gain stage), before the SPEED synchroniser was
added.

![SNDR against input level, model](sndr_vs_level.png)

![Mantissa DNL in the four ranges, model](dnl.png)

![Transfer around each exponent boundary, path runs](path_transfer.png)

## 11. Layout

The gain stage is drawn by `layout/gain_stage.py`: a 6 by 6 common-centroid
array with a dummy ring under a grounded met3 mesh, shielded bottom-plate
routes and an interdigitated input pair, 324.2 by 283.5 um. The track-state
replica ends the two lower device rows, where its RF and CMX nodes join them by
short trunks of their own. signoff/gainstage.toml
holds it to zero DRC errors and an LVS match and judges its ratio error
extracted at every corner. The picture is drawn by `make layout_png`.

![Drawn gain stage](gain_stage_layout.png)

## 12. Open items

The items below are not met and stand in `signoff/pending` with their figures:
track_lag at ss_cold (5.56 ns) and ss_hot (5.375 ns) against 5 ns after three
recorded attempts, the three crossings cases (OTA gain at ff, 125 C and 1.71
V, track lag at ff, 125 C, 1.89 V with capacitors high, and the OTA phase
margin of 51.35 deg in track at ss, -40 C, 1.71 V with resistors and
capacitors low), the stretch dynamic range at ff_hot, the CPU time of the
path, monitor and model runs against their goals, and the CI's wall time
against its aim of 30 minutes.
