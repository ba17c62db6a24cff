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

* ---- top sources, 63 uA each --------------------------------------------------
* gm/ID 9.5, L 1: pfet_01v8.csv, 1.24 uA/um, 16 fingers of the VBP diode
XM3   FOLDN VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=51.2 L=1 nf=16 AD=14.85 AS=14.85 PD=103.0 PS=103.0
XM4   FOLDP VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=51.2 L=1 nf=16 AD=14.85 AS=14.85 PD=103.0 PS=103.0

* ---- PMOS cascodes, 16 uA ------------------------------------------------------
* gm/ID 12.6, L 1.5: between the pfet_01v8.csv L 1 and L 2 rows, 0.4 uA/um. Longer
* or wider puts more Cgs on the fold node and costs phase margin at gain 1.
XM6   OUTN  VBPC  FOLDN VDD  sky130_fd_pr__pfet_01v8 W=40 L=1.5 nf=2 AD=5.8 AS=11.6 PD=41.16 PS=82.32
XM7   OUTP  VBPC  FOLDP VDD  sky130_fd_pr__pfet_01v8 W=40 L=1.5 nf=2 AD=5.8 AS=11.6 PD=41.16 PS=82.32

* ---- NMOS cascodes -------------------------------------------------------------
* gm/ID 16, L 2: nfet_01v8.csv row VGS 0.66, 0.7 uA/um, gm/gds 200
XM8   OUTN  VBNC  SINKN VSS  sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 AD=3.48 AS=6.96 PD=24.58 PS=49.16
XM9   OUTP  VBNC  SINKP VSS  sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 AD=3.48 AS=6.96 PD=24.58 PS=49.16

* ---- sinks: 4 uA fixed on VBN, about 12 uA on CMC --------------------------------
* VBN share: one finger of the VBN diode. CMC share: gm/ID 10.5, L 2, nfet_01v8.csv
* row VGS 0.72, 1.75 uA/um, seven fingers of the track loop's diode in gs_core.
* L 2 halves the sinks' gds against L 1.
XM10  SINKN VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM11  SINKN CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=7 L=2 nf=7 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XM12  SINKP VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM13  SINKP CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=7 L=2 nf=7 AD=1.16 AS=1.16 PD=8.58 PS=8.58

.ends ota_fc
