# Dapra design failures

Each entry records a failure met during design, its cause and its fix. Figures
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
