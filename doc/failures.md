# Dapra design failures

Each entry records a failure met during design, its cause and its fix. Trial
figures in entries 28 to 30 are from `signoff sim signoff/dapra.toml BENCH
--corner C` runs on the trial netlists unless a CI run is named. Figures
are from schematic runs at tt unless another corner is named.

## 1. Flash comparator offset sigma of 3.1 mV

The flashcomp bench gave 3.12 mV over 20 samples against a 1.8 mV budget. At a
threshold the input pairs ran in weak inversion, so the INP and REFP devices
carried almost all of the current and their threshold errors counted about 1.9
times. The tail is now a switch, so that the pairs set the current and run in
moderate inversion, and the input devices are 24 um2 each. The sigma is 1.62 mV.

## 2. StrongARM drain nodes above the supply

In both comparators dp and dn rose to about 2.6 V as the tail fired. Long input
devices with floating drains take part of their channel charge from those nodes,
which forward-biased the reset devices' drains. MOS capacitors of 80 fF (flash)
and 130 fF (SAR) on dp and dn hold the peak near 2.0 V.

## 3. Flash systematic offset of -3 to -8 mV

After the move to moderate inversion, the reference gates drew channel charge
from the taps as the tail fired, more from the higher tap, and the 2 pF tap
capacitors held the error through the decision. Two MOS capacitors from CLK to
REFP and REFN return the charge in the same proportion. The nominal offset is
within 0.16 mV at all three taps.

## 4. Loop bench measured nothing

The AC operating point took the piecewise-linear sources at time zero, with the
supply at 0 V and every phase low, so no unity-gain crossing was found. Every
source now carries a DC value, and the summing nodes and CMC are held through
bench inductors at the values of the settled transient.

## 5. OTA current ratio of 3.5 in place of 5 at SPEED=0

Narrow-width error between 1.6 um and 8 um PMOS on the same gate made the monitor
current 38 uA in the ota bench. Every device on that gate now has 1.6 um
fingers (25.8 uA).

## 6. OTA gain of 75.2 dB at the edge of the swing

At +/-0.31 V per side the cascode and sink devices lost drain-source voltage.
The PMOS cascodes are now L 1.5 and the NMOS cascodes and CMC sinks L 2, which
gives 78.3 dB in the ota bench. L 2 on the PMOS cascodes reached 79 dB but cut the phase margin
to 51 degrees through their gate capacitance on the folding node.

## 7. Saturation margin of 29 mV at SPEED=0

At one fifth of the current the cascode bias diodes lost their extra drop. They
are now L 7 (PMOS) and L 11 (NMOS), and the loop bench's least margin is
76 mV.

## 8. Track common-mode offset of 24 mV at SPEED=0

The tail bias of the track-state common-mode loop did not scale with SPEED. It
now comes from one finger of the switched VBP mirror, and the loop bench
reads 6.0 mV.

## 9. Gain bench read its input on the wrong side of the source

The gainstage bench read the input at the switch side of the 1 kOhm legs at the
fall of PH1E, where the node moves by up to 0.6 mV with the input. It reads the
source now. The ratio error went from 0.219 % to 0.035 %.

## 10. Start-up bench passed a dead bias at ss_cold

With the start-up path cut, the core leaks 1.8 uA at ss_cold and the bench's
bar of 1 uA took that as a started bias. The bar is 10 uA, against about 100 uA
of OTA tail current.

## 11. Whole-converter runs over their CPU budget

A 2 us slice of the whole converter (a copy of the path deck run with
`signoff sim` to 6.1 us and to 4.1 us) took 213 s at tt, so path would have taken
about 52 CPU minutes against 15. About three quarters of the 12,700 equations
belong to the logic's cells, and the time went into loading and factoring the
matrix at each of about four Newton iterations a step. KLU halves the time, and
reset is now released at 2.07 us, since bias settles within the supply ramp at
every corner. The step guards of entry 13 cost part of the gain back, so the
CPU limits of path and monitor stay open (Section 4 of the README gives the
times).

## 12. Reset released on a clock edge

Path released RST_N at the falling clock edge, which the exponent latch uses.
Two runs that differed only in solver options placed the frame one clock apart.
The release is now in the low half of the clock, 30 ns before the rising edge.

## 13. Logic state lost at a clock edge in simulation

The first whole-converter run at tt converted seven frames correctly and then
the counter went from 15 to 20, with AMP held high, so later frames were cut
short and their words were read against the wrong inputs. The solver had
crossed the clock edge at the flip-flops in steps of 0.2 to 0.4 ns, longer than
their clock-to-output delay, and converged on the old state of two of them.
Looser step control (the trapezoidal method, trtol of 12 or 30, or a 20 ns
largest step) made the same fault appear within four frames. Bench-only step
guards now place breakpoints every 0.1 ns for 1.6 ns after each clock edge. With
them the 20 ns largest step and the trtol of 12 both gave the right frames, where
each had failed before. A clock buffer also drives the logic's flip-flops, so
that their hold margin does not rest on the bench's 1 ns clock edge.

## 14. Track lag read against the generator

The first track bench timed the stored sample against the generator, before
the 1 kOhm legs, and printed 7.69 ns against the 6 ns limit. The flash compares
the input pins, which already lag the generator by 3.7 ns through the same RC,
so the disagreement between flash and sample is the lag behind the pins. The
bench now reads that, with the flash on the pins as their second load, and
prints apart how far the generator leads the pins (source_lag_ns). The lag
behind the pins is 4.25 ns at 500 kS/s and 15.5 ns at 100 kS/s.

## 15. Monitor mode picks a gain one step too high

The monitor run at tt converted 30 mV exactly but read -90, 180 and -400 mV
with an exponent one step low, so their mantissas clipped (17.75 LSB). The
thresholds bench, which runs the flash as the converter drives it (ladder,
tracking gain stage, clkgen, bias, CDAC and 1 kOhm source), placed every
threshold 47 to 67% outward at tt: +1/2 of full scale 166.9 mV high, +1/4
64.6 mV and +1/8 29.6 mV, the negative side mirrored (168.9 mV at SPEED=0).
At 100 kS/s the thresholds fell at -92.2, +190.1 and -418.9 mV, which explains
the three monitor words.

When FCLK rose, each comparator's tail fell from about Vg - VT to ground under
six input gates a pin, and their channel charge came from the pins. The pins
are driven through 1 kOhm and the gain stage's top plates open on the same
edge, so the pins fell by 142 mV in common mode while the taps, on 2 pF each,
hardly moved. A two-pair comparator balances only at equal common modes of
pins and taps, so every decision moved outward. The flashcomp bench drives a
stiff source and showed 0.2 mV.

Each flash_comp now samples its four inputs onto its own 0.4 pF MIM capacitors
through low-VT transmission gates, and fires its tail two inverter delays after
the gates open. The kickback lands on the held nodes, which move in pairs at a
threshold, so the decision stays put. The worst threshold error is now 0.69 mV
over the five corners and both speeds (thresholds bench, schematic), the
flash_comp offset sigma 1.67 mV over 20 samples at tt (flashcomp), and the
comparator alone still moves its threshold by 14.4 mV for a 20 mV common-mode
step of the pins against the taps (figure cm_shift_mv), which the sampling keeps
out of the converter.

## 16. Whole-converter runs over their CPU goal, third attempt

A 6.3 us copy of the path deck at tt (the landed design) took 334 CPU s for
10,410 time points and 40,526 Newton iterations. Device evaluation took 74% of
it and factoring 12%. About 170 of the 236 time points of each clock cycle lay
within 5 ns of a clock edge, where the step guards of entry 13 placed a
breakpoint every 0.1 ns, and ngspice cuts the step to a tenth of the spacing
after each breakpoint. The variants below were run on the same slice, and each
was compared with the first on the sequencer's state before every clock edge
and on the converted word.

| Variant | CPU s | Time points | Iterations | States |
|---|---|---|---|---|
| guards every 0.1 ns (landed) | 334 | 10,410 | 40,526 | reference |
| no guards | 246 | 5,329 | 29,684 | counter wrong from cycle 13 |
| guards every 0.4 ns | 246 | 6,433 | 29,430 | idle comparator state differs |
| guards every 0.2 ns | 252 | 7,444 | 31,886 | same |
| device bypass, guards every 0.1 ns | 260 | 10,366 | 40,655 | same |
| guards every 0.2 ns, bypass | 217 | 7,514 | 32,341 | same |
| as above, vntol 1e-5, abstol 1e-10 | 197 | 7,497 | 31,879 | same |
| as above, trtol 12 | 187 | 6,365 | 27,506 | flash start-up states differ |

The decks took the seventh line at first, and a whole path run at tt of the
landed design took 18.8 CPU minutes (31 before). Entry 27 shows why the decks
now take the sixth line. path_cpu_time stays open after three recorded
attempts (entries 11, 13 and this one).

## 17. OTA gain collapsed at the hot corners at the edge of the swing

ota_a0 read 51.4 dB at ss_hot and 59.6 dB at ff_hot at +/-0.31 V per side
(ota bench, schematic). The cascode gates came from long diodes sized for VGS
plus 0.3 V at tt. At 125 C their overdrive grew with the lower mobility, so at
ss_hot the NMOS cascode had 118 mV of VDS against 148 mV of VDSAT at an output
of 0.59 V, and the PMOS cascode 118 mV against 169 mV at 1.21 V. At 1.71 V the
top source and its cascode share only 0.5 V. A sweep of VBNC and VBPC from
ideal sources found no bias point above 69 dB at ss_hot with the old sizes. The
cascode gates now come from replica stacks (the cascode at its own current
density over a device that sets the margin), the top sources are 64 fingers
of 3.2 um so that they run near weak inversion, and the cascodes are W 80 L 1.5
(PMOS) and W 36 L 3 (NMOS). ota_a0 is 78.05 dB at ss_hot, 78.93 dB at ff_hot
and 85.7 dB at tt.

## 18. Larger cascodes cost the gain-1 phase margin

A first cut with PMOS cascodes of W 108 L 2 put about 1.2 pF of gate
capacitance on each fold node, and the amplify-state margin fell to 34.7 deg at
tt, SPEED=1 (loop bench, schematic). W 80 L 1.5, low-VT flip switches and one
0.4 pF MIM unit on each OTA output bring it to 62.0 deg.

## 19. Regular-VT switches in the gain-1 feedback path at ss_cold

The input, autozero, flip and VCM switches pass about 0.9 V, where regular-VT
devices nearly stop conducting at ss_cold and 1.71 V. They added about 17 ns
of track lag (track_lag 21.5 ns, track_lag_monitor 35.5 ns) and held the
amplify-state margin at 40.1 deg at ss_cold. Every such switch is now low-VT
(nfet_01v8_lvt L 0.15, pfet_01v8_lvt L 0.35), 8/16 um a unit, sized from the
switch table swept at ss, -40 C and 1.71 V (at most 1.05 kOhm over the input
range). track_lag is 4.90 ns and track_lag_monitor 20.4 ns at ss_cold, and the
margin 57.7 deg (track and loop benches, schematic).

## 20. Autozero leakage at ff_hot

With a low-VT transmission gate as the autozero switch, gain_ratio_error read
0.746% at ff_hot (gainstage bench, schematic). In the hold cycle the outputs
sit near the rails, and the low-VT PMOS leaked about 0.6 uA/um into the
summing node. The autozero switch is now a low-VT NMOS alone (W 16), which
passes the summing-node level of 0.9 V at every corner. The ratio error is
0.068% at ff_hot.

## 21. Track-state common-mode loop off by 22 to 32 mV at the corners

The loop balanced where a diode carried a fixed share of its own tail, one
seventh of what the OTA's CMC devices carried, while the OTA needs the top
source's current less half its tail. Mirror errors between drain voltages of
0.25 and 1 V moved that difference by tens of percent across the corners, and
loop_cm_offset read 31.8 mV at ss_cold, SPEED=0. The loop now drives CMC from
a replica of one eighth of a fold node (top source, cascode, an input-device
share of the tail and a cascoded copy of the sinks), so it balances at VCM at
every corner and speed. A first replica drained its input device under the
replica cascode, which then ran at four times the OTA's density and left the
common mode 16 mV high. The worst offset is now 9.49 mV at ff_cold, SPEED=0
(loop and track benches, schematic).

## 22. Monitor-mode tail bias of the common-mode loop 6 mV high

VBCM came from a mirror of the VBP diode into a copy of the VBN diode. The two
mirrors' drain voltages differ by several hundred millivolts, which moved the
replica tail by 10% in weak inversion and the output common mode by 18.7 mV at
ff_hot, SPEED=0. VBCM is now a copy of the root current source into a copy of
the VBN diode (7.1 mV).

## 23. Bias lines slow in the monitor mode after the supply ramp

At SPEED=0 the top-source and cascode gate lines, several pF, follow the
supply ramp and are discharged by 0.2 to 0.8 uA, so VBP settled only after
about 3 us and the loop bench read the output common mode 141 mV from VCM
after 4 us of track. The start-up leg now pulls VBP low too, VBPC starts low
and VBNC high through 0.8 pF MIM units, and the loop bench tracks 8 us at
SPEED=0 (the converter holds DRDY for a whole 10 us frame after reset or a
speed change). The offset is 7.8 mV.

## 24. Autozero switch wiring added a feedback capacitor

In the first drawn gain stage the autozero switches' drain (OUTP) and source
(SUMP) stripes ran side by side at 0.28 um over the whole finger, which put
about 3 fF from each output onto its own summing node. That parasitic feedback
capacitor lowers G8 twice as much as G4, and gain_ratio_error read 0.319% at
tt (gainstage bench, extracted, against 0.037% on the schematic). The switches
are now drawn with 1 um source and drain stripes and a grounded strip over each
gate, and the summing tracks run between grounded tracks. The coupling is
0.73 fF.

## 25. Routing tracks coupled switching nets into the replica loop

The layout script placed its met2 trunks and channel tracks in alphabetical
order at 1.2 um pitch, so quiet nodes ran beside phases and bottom plates for
100 to 200 um (RF to PH2B 22 fF, CMX to CSN 19 fF, OUTP to PH1 29 fF). With the
replica common-mode loop of entry 21 the output common mode fell to 0.70 V in
track and every gain collapsed (ratio error 73% at tt, extracted). Quiet nets
(outputs, CMC, replica nodes, bias lines, fold and sink nodes, inputs) now run
between grounded tracks, away from the switching nets, and the largest coupling
of RF to a switching net is below 2 fF.

## 26. Fingers of other widths than the schematic broke the replica loop

The layout drew the top sources as 16 fingers of 12.8 um and their one-eighth
replica as 4 fingers of 6.4 um, where the schematic has 3.2 um fingers in both.
The kit's models are binned by finger width, so the replica no longer carried
one eighth of the fold current. The track-state loop then held CMC near 0.06 V,
and the ratio error read 74.9% at tt, 79.6% at ss_cold and 62.8% at ff_cold
while both hot corners worked (gainstage bench, extracted). Every device is now
drawn with the schematic's nf. The one exception is the input pair, drawn as 20
fingers of 5 um a side for interdigitation against nf=1 in ota_fc.spice, which
LVS accepts because the widths agree. The ratio error is 0.098 to 0.129% at the
five corners.

## 27. Solver tolerances corrupted one frame at ff_cold

The first CI run with the drawn gain stage read -245 mV at ff_cold as M = +30
in place of -101 (path bench, extracted gain stage), while every other corner
converted it. A copy of the path deck cut to 8.3 us, with the control lines,
phases and gain-stage outputs saved, gave the same word. The logic's state was
right at every clock edge, but in amplify at G = 2 the gain-stage output
settled to +0.146 V where it should have reached -0.49 V. The same deck with
the landed solver settings (guards every 0.1 ns, no bypass, default vntol and
abstol) read -101 in 714 CPU s, and with guards every 0.2 ns and device bypass
but default vntol and abstol it read -102 in 463 CPU s (425 s with the looser
tolerances). The decks keep the bypass and the sparser guards and return vntol
and abstol to their defaults.

## 28. Flash thresholds moved outward by the autozero switches' charge

After the gain stage's switches became low-VT and wider, flash_threshold_error
read 2.44 mV at ff_cold and 1.88 mV at ff_hot against 2 (thresholds bench,
extracted gain stage, CI run of 57f1089). At ff_cold the six errors were
+2.31, +1.06, +0.56 mV and their mirror images, nearly in proportion to the
thresholds, which points at a common-mode difference between the held pins
and taps: the two-pair comparator turns it into a threshold move that grows
with the differential level. A copy of the thresholds deck at ff_cold, run
once at the +1/8 threshold with the pins, taps, PH1E, FCLK and the held nodes
of comparator 0 saved, showed PH1E at 50% 0.04 ns before FCLK and 0.09 ns
before the flash's sampling gate: by then the autozero switches had opened and
their channel charge had pulled the summing nodes down by 10.9 mV and, through
the array, the pins by 9.1 mV in common mode, while the taps moved 0.6 mV. The
held common-mode difference was 1.6 mV.

FCLK is now one inverter from ph1ei, the node that the PH1E driver follows,
so it rises one driver delay before PH1E falls (clkgen_fclk_skew 0.15 to 0.24
ns over the five corners, limit 0.3; clkgen bench, schematic, CI run of
5e6eb9b). The same copy
of the deck then held a common-mode difference of 0.2 mV, and
flash_threshold_error reads 0.31 mV at ff_cold and ff_hot at both speeds
(`signoff sim signoff/dapra.toml thresholds --corner ff_cold,ff_hot`, and the
CI run of 5e6eb9b at all five corners, extracted gain stage). The flash now samples about 0.15 ns
before the gain stage does, which shortens the disagreement that track_lag
measures by as much.

## 29. Track lag over 5 ns at the slow corners, three attempts (open)

With the gain stage drawn, track_lag read 5.56 ns at ss_cold and 5.37 ns at
ss_hot against 5 (track bench, extracted gain stage, CI run of 57f1089). The
track bench now also prints how far the bottom plates lag the pins: 0.58 ns at
ss_cold (extracted), so the summing nodes carry the rest. In track the array's
charging current flows through the autozero switches into the OTA outputs,
which the unity feedback holds at an impedance of 1/gm of the input pair, so
the lag is about C/gm: 3.2 pF over 0.72 mS is 4.4 ns at ss_cold.

- Attempt 1, an input pair 1.5 times wider: 4.66 ns against 4.90 ns at ss_cold
  (track bench, schematic). The pair runs near weak inversion, where width adds
  little gm. Not adopted (about 5.3 ns extracted by the same wiring share).
- Attempt 2, autozero switches twice as wide (32 um, four fingers), drawn and
  extracted, DRC and LVS clean: 5.56 ns extracted and 4.90 ns on the schematic
  at ss_cold, the same as before to 0.01 ns, which shows that the switch is not
  in the lag. Not adopted.
- Attempt 3, 25% more tail current (30 fingers), top sources of 72 fingers, the
  pair 1.5 times wider and the replica scaled with them (XMR3 nine fingers, XMT
  W 2.5): 4.09 ns at ss_cold and 3.96 ns at ss_hot (schematic), but the fold
  branch falls to 13.5 uA, which lowers the fold pole: ota_pm_gain1 read 47.4
  deg and cmfb_pm 31.4 deg at ss_cold and 100 kS/s, and loop_cm_offset 17.3 mV
  (loop bench, schematic). Not adopted.

The row stays in signoff/pending at 5.56 ns. A fix needs more OTA current with
the fold branch kept at its 16 uA, so the top sources, the sinks and the
replica all scale, the gain-1 compensation is set again, and the stage is
redrawn.

## 30. One word wrong at ss_cold: device bypass flipped a SAR flip-flop

The CI run of 5e6eb9b read 67.5 mV at ss_cold as M = 48 in place of 55
(path_error 7 LSB, path bench, extracted gain stage), and the CI run of
aaad02d read the same word, while the other eleven inputs at ss_cold and every
input at the other corners converted within 1 LSB. Two copies of the deck run
with four threads of device evaluation (a 10.3 us slice and the whole deck)
converted every input within 1 LSB, so the fault hung on the rounding of the
solve.

The whole deck was then run as signoff runs it (its `.spiceinit`, one
thread), first with the CDAC tops, comparator output, SCLK, the SAR register
and the logic clock saved, then again with the inner nodes of the flip-flop
that drives BP2. Both gave M = 48 on the same 36,418 time points as CI. In
that frame the comparator decided every bit as its input said (+2.3 mV to 0,
which the next three decisions make up for, as a SAR without redundancy
does), and the register held BP = 1011100, BN = 0100011 before the last
decision, which is the word 56. Then, 10 ns into the last comparison, with the
logic clock low for 9 ns and no input of the flip-flop moving, BP2's slave
latch (node a_1108_47# of sky130_fd_sc_hd__dfrtp_1, held at 1.71 V by two
conducting pfets) fell to 0.02 V in one step from 19,959.8 to 19,961.3 ns,
the step in which the SAR comparator regenerated. Q fell with it, the word was
taken at the next edge with bit 2 cleared, and 56 became 48. No current in
the circuit can do that: it is a solution of the solver's equations, not of
the circuit.

The path and monitor decks ran with device bypass (entries 16 and 27), which
reuses a device's last evaluation while its terminals move less than the
tolerances. The same deck with bypass off (`bypass=0`, one thread) converted
all twelve inputs at ss_cold to their ideal words, 0 LSB, where the bypass run
also read two other inputs 1 LSB off; it took 32.8 CPU minutes where the run
with bypass took 20.3 (user time, with at most three other runs on the
machine). Fix: the harness benches/converter.inc sets
`bypass=0`. With it, path read 0 LSB at tt and 1 LSB at ff_cold and monitor
1 and 0 LSB in its two groups (`signoff sim signoff/dapra.toml path --corner
tt,ff_cold` and `... monitor --corner tt`, extracted gain stage, six runs on
the eight cores), in 28.3 and 31.8 minutes of wall time for path and 25.0 and 25.2 for
monitor, about as many CPU minutes. To keep the whole CI run under 90 minutes with the longer runs,
`make signoff` then gave signoff/dapra.toml six cores and
signoff/gainstage.toml two, so that no run shares a core (seven and one since
the CI run of dacb4a6 passed 109 minutes on a slower machine; see the README). The CI run of 05ef4ba then
read path_error at most 1 LSB at every corner and 0 LSB at ss_cold, in 59
minutes in all.

## 31. Model against transistors at the cut amplify window: the previous sample

The first model run at tt (`signoff sim signoff/dapra.toml model --corner tt`,
extracted gain stage) read model_agreement 0.235 pp against 0.1. At the
nominal 1 us window the model and the transistors agreed within 0.003 pp on
every gain step (-0.107 against -0.110 % for G8/G4), once the 0.69 fF of
extracted wiring from each summing node to its own output was counted in the
feedback set. At the cut window the transistors read -1.845 % for G8/G4 and
the model -1.610 %, the value that the nominal frames' own waveform gives at
the same time.

The saved waveforms showed why. Each cut frame at +0.6 V followed the cut
frame at -0.6 V, while its nominal twin followed the frame at +0.2 V. Both left
the hold cycle from the same drift, and 10 ns into amplify the first output
stood at -0.154 V and the second at -0.015 V. The CDAC's top plates still hold
the previous sample when amplify starts (its bits are reset to VCM after the
last decision, in the converter as in the bench), and the bottom plates meet
the OTA output with that charge, so the first step of amplify follows the
previous sample. The model takes its settling from the nominal frames, so it
could not see the cut frames' other history.

Fix: the transient measures each gain between a frame at -0.6 V that follows
one at +0.6 V and a frame at +0.6 V that follows one at -0.6 V, in both
windows, so that the model's settling and the cut frames start from the same
kind of history. A converter with a sine input meets every history, but at
the nominal window the kick has decayed by exp(-32) and is not seen.

## 32. Model bench too slow for CI

The first model runs took 16 to 18 minutes a corner (`signoff sim
signoff/dapra.toml model`, ss_hot and ff_hot 16.1 minutes, ss_cold 17.8) and
21 at tt with the cut frames. CI runs the bench at five corners and again at
five under the CDAC fault, about 180 CPU minutes, which would have taken the
whole CI past 85 minutes on eight cores. At ss_hot the time went to the
gain-stage transient (8.6 minutes), the threshold bisection at both speeds
(2.5 minutes each) and the track runs (2.3 minutes).

Fix: the transient runs with a 2 ns step limit in place of 0.5 ns. A copy of
the ss_hot transient took 188 s in place of 515 s, the four gains moved by at
most 6e-5 relative and the gain steps by 0.006 pp, while 5 ns moved the G4/G2
step by 0.023 pp and was not taken. The bisection runs at 500 kS/s only and
the monitor mode takes the same thresholds: the runs at tt, ss_hot and ff_hot
had found both speeds' six thresholds equal to the bench's 0.25 mV bracket.

## 33. One word wrong at ff_cold: a solver step flipped a SAR flip-flop (answered by entry 38)

The lost CI run of dacb4a6 read +245 mV at ff_cold as M = 108 in place of
100 (path_error 8 LSB, path_monotonic -3.5 LSB, path bench, extracted gain
stage), where the CI run of 05ef4ba read at most 1 LSB. `signoff sim
signoff/dapra.toml path --corner ff_cold` on dacb4a6's tree gave the same
word and figures in 43.0 minutes. A copy of the deck cut to 8.3 us, with
+130 mV and then +245 mV at the input, converted both words right, so the
fault hangs on the run's history, as in entry 30.

Two copies of the whole deck, run as signoff runs it (its `.spiceinit`, one
thread), saved the comparator, SCLK, the logic clock, the CDAC tops, the SAR
register and then the inner nodes of the flip-flop that drives BP2 (X111, a
sky130_fd_sc_hd__dfrtp_1). Both gave M = 108 on the same 36,448 time points
as the signoff sim run. In that frame the comparator decided every bit as its input said, and the register
held the word 100 before the last decision. The last decision had 1.4 mV
across the CDAC tops and began to regenerate 11 ns after SCLK rose, with the
logic clock low. The solver stepped over it in one step of 0.8 ns, from
25,962.018 to 25,962.820 ns, and in that step CMP went to 0.14 V and CMPB to
1.78 V, the wrong way, while X111's slave latch (a_1108_47#) rose from 0 to
1.75 V and BP2 from 0 to 1.80 V. Its clock nodes (a_27_47# at 1.89 V,
a_193_47# at 0), its data input and its master latch did not move, so the
slave's transmission gate was off and nothing drove it. 1 ns later the
comparator regenerated the right way (CMP 1.89 V), but BP2 stayed set, and
the word was taken with bit 2 set: 100 became 108. As in entry 30, this is a
solution of the solver's discrete equations and not of the circuit; there
device bypass let it through, and here bypass was already off.

The attempts below are copies of the ff_cold deck run by ngspice with the
same `.spiceinit`, one run a core, each word judged by `dapra.bench`.

Attempt 1: step guards every 0.5 ns from 3 to 21 ns after each falling clock
edge, where the SAR comparator decides (a repeating PWL source through 1 kOhm,
like the guards of entry 13). All twelve words read 0 LSB of error (+245 mV
read M = 100, least step 4.5 LSB, power 0.3595 mW), but the run took 78,687
time points and 60.5 minutes in place of 36,448 and 43.0, past path's
60-minute limit, and every whole-converter run of CI would grow with it.

The attempts after it are copies cut to 26.1 us, just past the wrong word; the
cut copy with no other change (41.4 minutes, 33,425 time points) read the same
M = 108, so the cut does not hide the fault.

Attempt 2: truncation-error tolerance trtol = 1 in place of 7. Stopped after
57.7 CPU minutes, 40% past the whole cut copy's time, before it reached the
word: a whole run would pass path's 60-minute limit.

Attempt 3: largest step 0.5 ns in place of 20 ns. Stopped at the same time as
attempt 2, for the same reason.

Attempt 4: trapezoidal integration in place of gear. The word came out
M = 99 and the run was faster (35.4 minutes, 27,978 time points), but every
one of the eleven words was 1 LSB off where gear reads 0 or 1, and entry 13
had seen the same method lose logic state at clock edges, so it was not
taken.

Attempt 5: the guards of attempt 1 every 2 ns in place of 0.5 ns (45.0
minutes, 42,957 time points). The word came out M = 100, but -130 mV read
M = -24 in place of -54 (30 LSB): sparser guards moved the fault to another
frame.

Only guards as dense as attempt 1's fixed the fault without moving it, at
1.4 times the CPU time of a run that already misses its goal
(path_cpu_time) and past its 60-minute limit.

path_error and path_monotonic stay in `signoff/pending` at ff_cold with the
figures above, after these recorded attempts.

Since 7b9b2b2 no flip-flop of dapra_ctrl drives an analog net: BP2 leaves
through a sky130_fd_sc_hd__buf_1 of its own (Xcdac_drivers_2_bp_driver), and
X111 names the flip-flop of the netlist before that change. The two rows now
read path_cosim, which is not built yet, and path runs at tt alone (entry
35). Whether the buffer alone keeps the solver from setting the flip-flop at
ff_cold was not run.

## 34. Gain-stage bench too slow for CI

Each gainstage run took 7.4 to 8.4 minutes on the present machine (`signoff
sim -j 3 signoff/dapra.toml gainstage ...`, extracted gain stage; 6.7 at
ss_cold for the drawn cell's deck, `signoff sim signoff/gainstage.toml
gainstage --corner ss_cold`). signoff/dapra.toml runs the bench at five
corners and at 20 mismatch samples, and signoff/gainstage.toml at five corners
and again at five under the layout fault, about 35 runs and 260 CPU minutes,
which with the seven whole-converter runs took the CI run past 90 minutes.
The transient ran with ngspice's default step limit, the 0.5 ns print step.

Fix: the transient takes a 2 ns step limit, as the model's stage transient
does (entry 32). The drawn cell's deck at ss_cold read ratio_error_pct
0.097858 in place of 0.097892 and gain8 7.9847 in place of 7.98467, and under
the layout fault at tt 0.534058 in place of 0.534091 (a copy of the tree with
the fault's patch, `make gds`), so the fault is still caught by the same
margin; a run took 3.6 to 4.0 minutes in place of 6.7 to 7.4.

## 35. CI run past the limit at which a submission lands

A fresh clone of 9a2fc6e took 130 minutes of wall time (746 CPU minutes) in
`.ci/run` on eight cores. The seven whole-converter runs took 40 to 53
minutes each, and then the CDAC fault reran the model bench, which model_dnl
read, at five corners two at a time, 39 minutes at the end of the run.

Fix: model_dnl reads a command bench of its own, mantissa
(`dapra/mantissa_bench.py`), which runs the model's SAR alone on the corner's
CDAC, with the capacitors read from the netlist, the kit's matching
coefficient in the same fixed-seed draws as the model, and sar_comp's
systematic offset and noise from its own block runs. A random offset of the
comparator moves every code alike, so none is drawn. Under the CDAC fault it
reads 1 LSB at tt (`signoff sim signoff/dapra.toml mantissa --corner tt` on a
copy of the tree with the fault's patch). path_error and path_monotonic now
read path_cosim, which is not built yet, so path runs at tt alone, and the
gainstage runs were cut as entry 36 gives.

The `.ci/run` of 7b9b2b2 in a fresh clone then took 38.9 minutes of wall time
on eight cores. The mantissa and model benches both read 0.046875 LSB at every
corner (model), a mantissa run took 5 CPU seconds, and the three planted
faults of signoff/dapra.toml took 105 s in all, the CDAC fault caught through
the mantissa bench. The longest runs were path at tt (33.9 minutes) and the
two monitor groups (28.7 minutes each).

## 36. Gain-stage bench still near four minutes a run

After entry 34 a gainstage run took 3.6 to 4.0 CPU minutes. At tt it took
16,300 time points and 60,000 Newton iterations on 3,946 equations, of which
the extracted wiring adds only 62 nodes. Outside breakpoints every step sat
at the 2 ns limit. The free-running clock's edges each cut the step to 0.1 ns
and took a third of the points, although CLK reaches only SCLK, which the
bench leaves open. The 4 us lead-in and the unread first frame took another
quarter. KLU was slower (258.6 s against 194.8 s at tt) and was not taken.

Fix: the control section of `benches/gainstage.inc` drives the clock only for
the cycle before and after each fall of TRACK and the cycle before each fall
of AMP, and holds it high otherwise, its level at those edges. The first
frame starts at 1.5 us with a 200 ns window, the sources keep only their real
corners, and the run ends 50 ns after the last fall of AMP. A run takes
10,600 points and 34,400 iterations, 86 CPU seconds in place of 149 at tt
(ngspice on copies of signoff's run folders, old and new side by side,
extracted gain stage). The ratio error moved by at most 0.0001 pp at tt, at ss_cold and under the layout
fault (0.534058 to 0.534025 %), and gain1 by up to 0.0044 % in one mismatch
sample, inside the 2 ns step's own error of 0.007 % against a 0.5 ns step.
A clock held high throughout had moved gain8 by 0.011 %, and two clock cycles
a frame moved gain2 by 0.0023 %, so neither was taken. The model's stage
transient keeps the free-running clock. In the `.ci/run` of 7b9b2b2 the 25
runs of signoff/dapra.toml took 1.33 to 1.72 minutes each, one run a core, and
read the ratio error (extracted) 0.098 to 0.129 % at the corners and at most 0.137 % under
mismatch, as before.

## 37. The co-simulated path deck stalled at its first time steps

The first cut of path_cosim (`benches/path_cosim.sp`: the analog blocks on
transistors, extracted gain stage, 34 kit cells of dapra_ctrl kept as
transistors, the other 148 in Icarus through one d_cosim instance, 16 bridges
in and 50 out) was copied from `signoff sim signoff/dapra.toml path_cosim
--corner tt` and `--corner ff_cold` run folders, cut to 8.3 us (reset, the
discarded frame and two words) and run with ngspice, signoff's `.spiceinit`,
one run a core. Neither had finished after 137 CPU minutes, where the
all-transistor path deck of 7b9b2b2 runs 3.3 us in 2.9 CPU minutes (2,984
time points). Copies cut to 20 ns did not finish in 300 s.

What was read and run:

- With the d_cosim instance removed (bridges kept), the 20 ns copy finished
  in 1 s (17 time points); with all the XSPICE devices removed, in 3.4 s. So
  the analog circuit and the bridges were not the cause.
- gdb on the stalled process: ngspice's main thread spun in ivlng's `step()`
  while the vvp thread waited in `next_advance_cb`, at every sample taken.
- Integration method, KLU, `xtrtol`, d_cosim's `delay` (10 ps or 1 ns), its
  `queue_size` and a Verilog precision of 1 fs in place of 1 ps each left the
  stall as it was. With d_cosim's `irreversible=0` the run went on (8.3 us in
  3.8 CPU minutes) but Icarus never drove an output: TRACK, AMP and the rest
  stayed at 0 and DRDY never rose.
- A plain harness (16 inputs, a counter module in Icarus, outputs into
  resistors) ran with an output port of 2 or 31 bits and stalled with 33 or
  50. With the same 50 outputs as two ports of 32 and 18 bits it ran and
  every output moved.

Cause: an output port of the Verilog module wider than 32 bits stalls the
hand-over between d_cosim and Icarus. Fix: `rtl/cosim.py` gives the module
one input vector (16 bits) and output vectors of at most 32 bits (OUT0 of
32, OUT1 of 18), each MSB first in the SPICE list; d_cosim keeps its default
`irreversible=1`. The deck cut to 3.5 us then ran in 1.46 CPU minutes with
the SAR decision guards, and TRACK, AMP, SAMP, FB1 and IBSEL took the levels
of reset, sampling and amplify at the cycles that the frame gives them.

Whole runs after the fix, outside signoff and not yet judged by it: copies of
the tt and ff_cold run folders of `signoff sim signoff/dapra.toml path_cosim`
(a5586bb's deck with the .vvp file of a5586bb, SAR decision guards every
0.5 ns, extracted gain stage), run whole (28.3 us) by ngspice with signoff's
`.spiceinit` while a `.ci/run` shared the machine. Both read all twelve words
ideal (0 LSB of error, least step 4.5 LSB), the words of path at tt in the
`.ci/run` of 7b9b2b2, and at ff_cold +245 mV read M = 100, the word that
entry 33 lost. tt took 22.3 CPU minutes (65,415 time points), ff_cold 22.4
(65,516), against the goal of 15 (path_cpu_time). The least decision-to-capture
margin, by `dapra.capture`, read 27.5 ns at tt and 24.2 ns at ff_cold (SAR;
the flash 44.8 and 45.6 ns).

Not yet read: ngspice printed "Error: time reversal (...) in Icarus Shim
VPI!" three times at tt (at 0.3 ns and at 2.101 us, the first sampling edge)
and once at ff_cold (0.3 ns): the ivlng shim met a time step that ngspice
rejected after Icarus had run to it. signoff voids a run on an ngspice
error, so the bench cannot stand until that is mended or shown harmless. The
arrivals that `dapra.capture` measured are not yet understood either: CMP
read from 0.56 to 78.5 ns after the rising CLK edge at ff_cold, outside the
56.01 to 65.38 ns that flow/constraint.sdc takes from path, so either the
measurement counts changes that are not decisions or the constraint is wrong;
its margin row is not added. The second solver setting (make repro) has not
been run.

## 38. Icarus shim errors and counted kicks in path_cosim; SAR guards in path

Entry 37 left two things unread in the whole path_cosim runs: the shim's
"Error: time reversal" lines, which void a run under signoff, and CMP
arrivals (0.56 to 78.5 ns after the rising CLK edge) outside the constraint's.

**Time reversal.** A copy of the tt run folder of entry 37, cut to 3.5 us
(a5586bb's deck and .vvp file), printed the same three errors as the whole
run: Icarus at 0.3 ns asked back to 0.2285 ns, and at 2.101168 us asked back
to 2.101141 and 2.101165 us. Read against ngspice's d_cosim code model and
the ivlng VPI module (imr/ngspice, src/xspice/icm/digital/d_cosim/cfunc.mod
and src/xspice/verilog/vpi.c): on an accepted step d_cosim runs Icarus up to
the step's end; if Icarus makes an output more than d_cosim's `delay` before
that end, d_cosim sets a breakpoint just after the output and ngspice redoes
the step. If the redone step is cut again (it fails to converge or its
truncation error is too large), ngspice accepts a time before the output
that Icarus has already passed, and the shim, which cannot step back, prints
the error and waits. With the flip-flops' 0.3 ns clock-to-output in Icarus
(UNIT_DELAY) and a 10 ps `delay`, nearly every clock edge needed such a redo
of up to 0.3 ns, across the edge's own activity; at 0.3 ns it met the supply
start, at 2.101 us the first sampling edge. Each error held back any input
in the skipped tens of picoseconds to Icarus's time: harmless to the words
here, but a voided run.

Fix: the 0.3 ns moves out of Icarus into d_cosim's `delay` (0.3 ns), and the
flip-flops in Icarus take one 1 ps tick (`-DUNIT_DELAY=#0.001`, only to order
their updates). An output now comes 1 ps after the input event at which
ngspice already stands, and leaves d_cosim 0.3 ns later without a redo
unless ngspice stepped more than 0.3 ns past it; a redo then starts from the
input event and would have to be cut five times over to land before the
output. The flip-flops' outputs leave at the same time as before (about
0.31 ns after CLKL crosses half the supply); outputs of gates in Icarus now
leave 0.3 ns after their inputs where they left 10 ps after. The same cut
with the new .vvp file and delay printed no error, in 56.4 CPU s against
55.6, and CMP and FLASH3 settled within 1.4 ps and 59 ps of the old cut's.
The whole run of `signoff sim signoff/dapra.toml path_cosim --corner tt`
of this tree (extracted gain stage) then printed no error and read all twelve
words ideal (0 LSB of error, least step 4.5 LSB), with a SAR capture margin
of 35.34 ns and a flash margin of 44.80 ns, in 16.5 minutes of wall time
(62,843 time points; two other ngspice runs shared the machine).

**Arrivals.** The samples around the four early CMP "arrivals" at tt (1.50,
1.80, 2.00 and 2.10 us) show CMP kicked to 0.18 V and back when the SAR
comparator resets on a rising edge: `dapra.capture` counted any crossing of
10 % of the supply as a settling. The 74 to 78 ns arrivals at ff_cold came
before 2.1 us, while reset holds the logic and the references still settle.
Fix: a change counts only once the output swings through half the supply,
and decisions and arrivals count from the sampling edge of frame 0, the
first after reset. Read again this way, entry 37's records give CMP 56.19 to
64.81 ns at tt and 54.72 to 62.30 ns at ff_cold, FLASH 4.65 to 5.73 ns and
3.89 to 4.89 ns, and SAR capture margins of 35.4 and 38.2 ns.
flow/constraint.sdc now bounds FLASH by 3 and 8 ns and CMP by 52 and 80 ns,
and the row sdc_input_delay_margin checks each corner's arrivals against
them.

**SAR guards in path.** path now includes benches/sar_guards.inc, like
path_cosim. A copy of `signoff sim signoff/dapra.toml path --corner tt`'s run
folder on the same tree (extracted gain stage), cut to 6.3 us (reset, frame 0 and one word) took 560.2 CPU s with the
guards and 460.5 without (+22 %; 9,523 time points after 2.1 us against
5,930), and both read the same word (971). The whole run should take about
43 minutes at tt (33.9 in the `.ci/run` of 7b9b2b2); path's `minutes` key is
75. The clock-edge guards of both decks now place breakpoints every 0.2 ns
from 0.2 to 1.6 ns after each edge at the pin, rising and falling; at the
falling edge they used to end 1.2 ns after its start (design review,
finding 26).

**path_cosim's CPU time.** Every flip-flop of dapra_ctrl runs in Icarus in
path_cosim, so its clock-edge guards guard only the analog blocks' own
latches and the kit gates. A copy of the run folder of `signoff sim
signoff/dapra.toml path_cosim --corner tt` on the tree committed as c736281
(extracted gain stage), cut to 6.3 us, took
198.3 CPU s with the guards every 0.2 ns and 183.5 s with them every 0.4 ns
(-7.5 %, the same word); that is not enough to reach the goal of 15 minutes,
so the guards stay as in path, and path_cpu_time stays in signoff/pending.

**Whole runs in CI.** In the `.ci/run` of c736281 (fresh clone, eight
cores, extracted gain stage) path_cosim printed no ngspice error at any
corner and read all twelve words ideal at tt, ss_cold, ff_cold and ff_hot;
at ss_hot four mantissas read one LSB nearer zero (path_error 1 LSB, least
step 4.5 LSB at every corner). +245 mV read M = 100 at ff_cold. The least
capture margin was 28.9 ns (SAR, ss_hot), and each run took 18.1 to 20.2
minutes with every core busy. path at tt, with the SAR guards, read the same
twelve words as path_cosim at tt in 53.0 minutes. The run failed one row,
sdc_input_delay_margin at ss_hot (entry 39).

**Second solver setting.** `make repro REPRO_RUN=<the clone of c736281>/build/signoff/dapra/spec`
reran path_cosim at the five corners and path at tt in a copy of the tree of
04e2d73 (the same decks, .vvp file and netlists) with the SAR decision guards
every 0.25 ns in place of 0.5. path_cosim gave the same twelve words as in
the `.ci/run` at every corner, in 21.7 to 23.3 minutes of wall time a run
(86,002 to 87,967 time points, against 61,132 to 63,353), and its capture
margins and arrivals moved by at most 0.4 ns. path at tt gave the same twelve
words too (65.7 minutes of wall time, 86,147 time points against 61,073, the
machine shared with the other runs and a `.ci/run`), so path and path_cosim
agree at tt under both settings. `dapra.repro` wrote "All agree." in
build/repro/repro.md, eight comparisons of eight, and exited 0.

## 39. The constraint's FLASH bound missed at ss_hot

In the `.ci/run` of c736281 the row sdc_input_delay_margin read -0.22 ns at
ss_hot: path_cosim measured FLASH up to 8.22 ns after the rising CLK edge
there, past the 8.0 ns that entry 38 had set as the latest bound in
flow/constraint.sdc, from tt and ff_cold alone (the earlier ss_cold figure,
6.31 ns, came from path). The other corners read 0.85 to 1.67 ns, and every
CMP arrival (54.69 to 71.92 ns) lay inside 52 to 80 ns.

Cause: a bound set before the slow hot corner was measured; the latch that
takes FLASH on the falling edge (50 ns) has 40 ns to spare, so nothing in
the converter failed. Fix: the latest FLASH input delay is now 10.0 ns, with
every corner's arrivals of that run written beside it. A later bound is the
stricter one for the flow's setup check, so no timing check was eased.

## 40. Common-mode loop margin below 55 deg at ff_cold, gain stage extracted

With the gain stage extracted, the track-state common-mode loop read 54.36
deg at ff_cold and 500 kS/s against the 55 deg of cmfb_pm (unity gain 5.80
MHz, 29.3 dB at 1 kHz), and 56.24 deg at 100 kS/s (`signoff sim
signoff/dapra.toml loop --corner ff_cold` of 665c6e5). The differential loops
and the amplify-state common-mode loop kept 62.4 deg or more there.

The loop bench had not seen it. It broke the loops between the schematics of
ota_fc and gs_core and loaded only the summing nodes and the outputs with
extracted capacitance, so the wiring of the replica's inner nodes never
reached it. The bench is now a command (dapra/loop_bench.py) that writes
gain_stage_cut, a copy of the netlist's gain_stage in which the gates of the
input pair and of the two CMC sinks sit on ports of their own, and runs
benches/loop.sp around it with the converter's flash, SAR comparator, wire
estimates and reference decoupling. Every wire of the drawn stage stays on
the side that drives it. With `--schematic` the same cut is made at the pins
of ota_fc.

Cause: the lower rows held the replica in their middle, and RF and CMX, each
in both rows' channels, ran out to met2 trunks on the spine at the far right
of the cell, 200 to 245 um in each channel between grounded tracks. That put
126 fF of wiring on RF and 112 fF on CMX (extracted, `signoff extract
signoff/gainstage.toml gain_stage` of c2212c8), which added phase lag at the
loop's 5.8 MHz crossover.

Fix (first attempt): the replica ends both lower rows, and RF and CMX join
the two rows by met2 trunks of their own just beyond it (layout/gain_stage.py,
cf4570f). Extracted wiring (the same command on cf4570f) is now 63 fF on RF, 53 fF on CMX and 190 fF on CMC
(200 before); the whole cell carries 6.61 pF of wiring (6.75 before), the
summing nodes keep 78 and 130 fF to VSS, and the cell is 324.2 by 283.5 um.
DRC and LVS are clean. `signoff sim` of the loop bench on that tree read
cmfb_pm 57.73 deg at ff_cold and 500 kS/s (59.44 at 100 kS/s), 57.05 deg at
ff, -40 C and 1.71 V (a corner given to that one run in a configuration
outside the tree), and 60.28 deg or more at tt, ss_cold, ss_hot and ff_hot.
The track bench read track_lag 5.56 ns at ss_cold, as before.

In the `.ci/run` of cd892da (fresh clone, exit 0) the loop bench printed the
same figures: cmfb_pm 57.73 deg at worst (ff_cold, 500 kS/s) and
ota_pm_gain1 62.23 deg at worst (ss_cold, 500 kS/s), with loop_cm_offset at
most 7.2 mV and loop_saturation at least 41.0 mV. Every other row held where
it held before; track_lag read 5.56 ns at ss_cold and 5.375 ns at ss_hot, the
listed miss, and gain_ratio_error 0.098 to 0.129 %. The ten loop runs took
15.0 minutes in all, against 5.0 for the bench of the schematics, and the
whole run 66.4 minutes of wall time. The `.ci/run` of 551eb77, whose changes
after cd892da are documents and comments, printed the same value for every
row and the same path_cosim words at every corner, and exited 0 in 59.6
minutes. `make repro REPRO_RUN=<the clone of 551eb77>/build/signoff/dapra/spec`
reran path_cosim at the five corners and path at tt in a copy of 551eb77's
tree with the SAR decision guards every 0.25 ns: `dapra.repro` wrote "All
agree." (eight comparisons of eight) and exited 0, so the words of the stage
as drawn now hold under the second setting.

The extracted bench also found ota_pm_gain1 at 51.35 deg in the track state
at the crossing ss_cold_rclow (ss, -40 C, 1.71 V, passives low, 500 kS/s),
where the former bench read 56.0 deg. The layout before cf4570f reads 51.41
deg there, so the move of the replica does not set it; it stands in
signoff/pending. The five corners hold ota_pm_gain1 at 62.23 deg or more. At
the same crossing cmfb_pm read 54.60 deg at 100 kS/s on the layout before
cf4570f and reads 58.14 deg on the present one (`signoff sim
design/crossings.toml loop --corner ss_cold_rclow` of both trees).
