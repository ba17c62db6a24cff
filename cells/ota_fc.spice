* ==============================================================================
* ota_fc.spice  Fully differential folded-cascode OTA, NMOS input
* ==============================================================================

.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPC

* ---- tail, 94 uA at SPEED=1 ---------------------------------------------------
* gm/ID 10, L 1: nfet_01v8.csv row VGS 0.76, 3.9 uA/um, 24 fingers of the VBN diode.
* The tail takes most of the top current because the pair's gm sets the track lag.
XM5   TAIL  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=24 L=1 nf=24 AD=6.96 AS=6.96 PD=48.58 PS=48.58

* ---- input pair, 47 uA each ---------------------------------------------------
* gm/ID 20, L 1: nfet_01v8.csv row VGS 0.6, 0.47 uA/um; low Vt keeps the tail's VDS at 0.35 V
XM1   FOLDN INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=1 AD=29 AS=29 PD=200.58 PS=200.58
XM2   FOLDP INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=1 AD=29 AS=29 PD=200.58 PS=200.58

* ---- top sources, 64 uA each --------------------------------------------------
* 64 fingers of the VBP diode's 3.2 um. At 1.71 V the source and the cascode above
* share 0.5 V when the output sits 0.31 V above VCM, so the top source runs near
* weak inversion (VSD sat about 0.15 V at 125 C) to leave the cascode its margin.
XM3   FOLDN VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=204.8 L=1 nf=64 AD=29.7 AS=30.2 PD=211.3 PS=215.0
XM4   FOLDP VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=204.8 L=1 nf=64 AD=29.7 AS=30.2 PD=211.3 PS=215.0

* ---- PMOS cascodes, 16 uA -------------------------------------------------------
* L 1.5 keeps gm/gds near 100 at 130 mV of margin, where the swing leaves it at
* 125 C. Longer or wider puts more Cgs on the fold node and costs phase margin.
XM6   OUTN  VBPC  FOLDN VDD  sky130_fd_pr__pfet_01v8 W=80 L=1.5 nf=4 AD=11.6 AS=17.4 PD=81.16 PS=121.74
XM7   OUTP  VBPC  FOLDP VDD  sky130_fd_pr__pfet_01v8 W=80 L=1.5 nf=4 AD=11.6 AS=17.4 PD=81.16 PS=121.74

* ---- NMOS cascodes -------------------------------------------------------------
* L 3 for the same reason at the bottom, where the sink leaves 0.59 V
XM8   OUTN  VBNC  SINKN VSS  sky130_fd_pr__nfet_01v8 W=36 L=3 nf=2 AD=5.22 AS=10.44 PD=36.58 PS=73.16
XM9   OUTP  VBNC  SINKP VSS  sky130_fd_pr__nfet_01v8 W=36 L=3 nf=2 AD=5.22 AS=10.44 PD=36.58 PS=73.16

* ---- sinks on CMC, 16 uA ---------------------------------------------------------
* The whole sink current is on CMC, so the track loop's replica in gs_core sees
* the same fold-node balance. Sixteen 1 um fingers, of which its diode copies two.
XM10  SINKN CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=16 L=2 nf=16 AD=2.32 AS=2.61 PD=18.32 PS=20.9
XM11  SINKP CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=16 L=2 nf=16 AD=2.32 AS=2.61 PD=18.32 PS=20.9

* ---- output compensation ---------------------------------------------------------
* One 0.4 pF unit on each output lowers the gain-1 crossover below the fold pole
XCOP  OUTP  VSS   sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XCON  OUTN  VSS   sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99

.ends ota_fc
