* ==============================================================================
* ota_fc.spice  Fully differential folded-cascode OTA, NMOS input
* ==============================================================================

.subckt ota_fc VDD VSS INP INN OUTP OUTN CMC VBN VBNC VBP VBPC

* ---- tail, 84 uA -------------------------------------------------------------
* gm/ID 10, L 1: nfet_01v8.csv, 4.5 uA/um
XM5   TAIL  VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=21 L=1 nf=21 AD=6.09 AS=6.09 PD=42.58 PS=42.58

* ---- input pair, 42 uA each --------------------------------------------------
* gm/ID 20, L 0.5, low Vt: 0.7 uA/um, so the tail keeps its VDSAT at 0.9 V input
XM1   FOLDN INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=1 AD=29 AS=29 PD=200.58 PS=200.58
XM2   FOLDP INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=100 L=1 AD=29 AS=29 PD=200.58 PS=200.58

* ---- top sources, 60 uA each -------------------------------------------------
* gm/ID 9.7, L 1: pfet_01v8.csv, 1.25 uA/um
XM3   FOLDN VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=48 L=1 nf=15 AD=13.9 AS=13.9 PD=96.58 PS=96.58
XM4   FOLDP VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 W=48 L=1 nf=15 AD=13.9 AS=13.9 PD=96.58 PS=96.58

* ---- PMOS cascodes, 16 uA ----------------------------------------------------
* gm/ID 13, L 0.5: pfet_01v8.csv, 0.9 uA/um
XM6   OUTN  VBPC  FOLDN VDD  sky130_fd_pr__pfet_01v8 W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58
XM7   OUTP  VBPC  FOLDP VDD  sky130_fd_pr__pfet_01v8 W=30 L=1 AD=8.7 AS=8.7 PD=60.58 PS=60.58

* ---- NMOS cascodes -----------------------------------------------------------
* gm/ID 15, L 0.5: nfet_01v8.csv, 3 uA/um
XM8   OUTN  VBNC  SINKN VSS  sky130_fd_pr__nfet_01v8 W=12 L=1  AD=3.48 AS=3.48 PD=24.58 PS=24.58
XM9   OUTP  VBNC  SINKP VSS  sky130_fd_pr__nfet_01v8 W=12 L=1  AD=3.48 AS=3.48 PD=24.58 PS=24.58

* ---- sinks: 4 uA fixed on VBN, about 14 uA on CMC -----------------------
XM10  SINKN VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM11  SINKN CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=1 nf=3 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM12  SINKP VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM13  SINKP CMC   VSS   VSS  sky130_fd_pr__nfet_01v8 W=3 L=1 nf=3 AD=0.87 AS=0.87 PD=6.58 PS=6.58

.ends ota_fc
