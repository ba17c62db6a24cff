* ==============================================================================
* clkgen.spice  Gain-stage, flash and SAR phases from the logic's enables
* ==============================================================================
* Inverter sizes: design/tables/delay.csv rows (wn/wp 0.42/0.84 ... 3.36/6.72).
* Delay stages: pfet_01v8.csv, |VGS| 1.8 V, current per um at the named L.

.subckt clkgen VDD VSS CLK TRACK AMP SAMP PH1E PH1 PH2 FCLK SARS SCLK

* ---- input buffers -----------------------------------------------------------

* delay.csv 0.42/0.84
XM1  clkb   CLK    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM2  clkb   CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM3  clki   clkb   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM4  clki   clkb   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM5  trackb TRACK  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM6  trackb TRACK  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26

* ---- SARS --------------------------------------------------------------------

* delay.csv 0.84/1.68, then 3.36/6.72 as two fingers into about 0.3 pF
XM7  sampb  SAMP   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM8  sampb  SAMP   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM9  SARS   sampb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=2 AS=1.949 AD=0.9744 PS=14.6 PD=7.3
XM10 SARS   sampb  VDD  VDD  sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=2 AS=3.898 AD=1.949 PS=28.04 PD=14.02

* ---- PH2 = AMP or SARS held ---------------------------------------------------

* The fall of PH2 waits for the SARS pin itself, so the CDAC has sampled before
* the gain-stage output is released. Weak pull-up: L 0.5, 41 uA/um
XM11 sd1    SARS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM12 sd1    SARS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XC1  sd1    VSS    sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XM13 sarsd  sd1    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM14 sarsd  sd1    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26

* NOR2, series pfets at twice 1.68
XM15 ph2b   AMP    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM16 ph2b   sarsd  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM17 n2a    AMP    VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3
XM18 ph2b   sarsd  n2a  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3

* delay.csv 3.36/6.72 as two fingers into about 0.3 pF
XM19 PH2    ph2b   VSS  VSS  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=2 AS=1.949 AD=0.9744 PS=14.6 PD=7.3
XM20 PH2    ph2b   VDD  VDD  sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=2 AS=3.898 AD=1.949 PS=28.04 PD=14.02

* ---- PH1E = TRACK and not PH2 held ----------------------------------------------

* Non-overlap: the pull-up of pd1 is weak (L 1, 20 uA/um), so PH1E rises
* only about 4 ns after PH2 has fallen, and at least 2 ns at ff_cold.
XM21 pd1    PH2    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM22 pd1    PH2    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XC2  pd1    VSS    sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XM23 ph2d   pd1    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM24 ph2d   pd1    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26

* NOR2 of trackb and ph2d
XM25 ph1ei  trackb VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM26 ph1ei  ph2d   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM27 n1a    trackb VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM28 ph1ei  ph2d   n1a  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94

* delay.csv 0.84/1.68, then 3.36/6.72 as two fingers
XM29 ph1eb  ph1ei  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM30 ph1eb  ph1ei  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM31 PH1E   ph1eb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=2 AS=1.949 AD=0.9744 PS=14.6 PD=7.3
XM32 PH1E   ph1eb  VDD  VDD  sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=2 AS=3.898 AD=1.949 PS=28.04 PD=14.02

* ---- FCLK ----------------------------------------------------------------------

* One inverter from ph1ei, the node that the PH1E driver follows, so FCLK rises
* as ph1eb does, one driver delay before PH1E falls. The flash's own switches
* then open before the autozero switches, whose channel charge moves the pins'
* common mode by about 9 mV at ff_cold (doc/failures.md, entry 28). The strong
* pfet raises the trip point, so FCLK starts early in the fall of ph1ei.
XM33 FCLK   ph1ei  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM34 FCLK   ph1ei  VDD  VDD  sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=2 AS=3.898 AD=1.949 PS=28.04 PD=14.02

* ---- PH1 = PH1E with its fall held ---------------------------------------------

* Weak pull-up L 1, 20 uA/um: PH1 opens about 2 ns after PH1E
XM35 p1d1   PH1E   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM36 p1d1   PH1E   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XC3  p1d1   VSS    sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XM37 p1d2   p1d1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM38 p1d2   p1d1   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM39 ph1b   p1d2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM40 ph1b   p1d2   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM41 PH1    ph1b   VSS  VSS  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=2 AS=1.949 AD=0.9744 PS=14.6 PD=7.3
XM42 PH1    ph1b   VDD  VDD  sky130_fd_pr__pfet_01v8 W=13.44 L=0.15 nf=2 AS=3.898 AD=1.949 PS=28.04 PD=14.02

* ---- SCLK = not CLK, not SARS, PH1 ---------------------------------------------

* NOR3 of clki, SARS and ph1b, series pfets at 3.36
XM43 sclki  clki   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM44 sclki  SARS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM45 sclki  ph1b   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM46 n3a    SARS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3
XM47 n3b    ph1b   n3a  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3
XM48 sclki  clki   n3b  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3

* delay.csv 0.42/0.84, then 1.68/3.36 into one sar_comp
XM49 sclkb  sclki  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XM50 sclkb  sclki  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XM51 SCLK   sclkb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XM52 SCLK   sclkb  VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3  PD=7.3

* ---- wire loads ----------------------------------------------------------------

* Routes to the gain stage, CDAC and comparators, about 100 um each
CwPH1E PH1E VSS 15f
CwPH1  PH1  VSS 15f
CwPH2  PH2  VSS 15f
CwSARS SARS VSS 15f
CwFCLK FCLK VSS 15f
CwSCLK SCLK VSS 10f

.ends clkgen
