* ==============================================================================
* flash_comp.spice  Two-pair StrongARM comparator with SR latch
* ==============================================================================
* The pairs share one tail. With equal common modes on INP/INN and REFP/REFN
* the currents balance exactly at INP - INN = REFP - REFN, whatever the
* nonlinearity of each pair at a 0.25 V threshold.

.subckt flash_comp VDD VSS INP INN REFP REFN CLK OUTP OUTN

* ---- tail ----------------------------------------------------------------------

* A weak tail keeps the common source from slewing: the input gates, fed
* through 1 kOhm, then track their kick instead of lagging the taps' own.
* L 1: nfet_01v8.csv, 130 uA/um at VGS 1.8 V, about 60 uA peak
XM1  tail   CLK    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=1    AS=0.29   AD=0.29   PS=2.58  PD=2.58

* ---- input pairs ---------------------------------------------------------------

* W*L 10 um2 each for a VT sigma of 1.06 mV. At a threshold the pairs run far
* from balance, so mostly one device a side sets the offset.
* L stays short because the channel charge of a long device, drawn from dp
* and dn as the tail fires, works against the decision.
* gm/ID 20, L 0.5: nfet_01v8.csv, 0.6 uA/um at the start of a decision
XM2  dp     INP    tail VSS  sky130_fd_pr__nfet_01v8 W=20   L=0.5  nf=2 AS=5.8 AD=2.9 PS=41.16 PD=20.58
XM3  dp     REFN   tail VSS  sky130_fd_pr__nfet_01v8 W=20   L=0.5  nf=2 AS=5.8 AD=2.9 PS=41.16 PD=20.58
XM4  dn     INN    tail VSS  sky130_fd_pr__nfet_01v8 W=20   L=0.5  nf=2 AS=5.8 AD=2.9 PS=41.16 PD=20.58
XM5  dn     REFP   tail VSS  sky130_fd_pr__nfet_01v8 W=20   L=0.5  nf=2 AS=5.8 AD=2.9 PS=41.16 PD=20.58

* ---- latch ---------------------------------------------------------------------

* W*L 4 um2: VT sigma 1.7 mV (nfet) and 2.9 mV (pfet) before the input gain
XM6  xn     xp     dp   VSS  sky130_fd_pr__nfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58
XM7  xp     xn     dn   VSS  sky130_fd_pr__nfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58
XM8  xn     xp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58
XM9  xp     xn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58

* ---- reset ---------------------------------------------------------------------

XM10 xn     CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.5  AS=0.58   AD=0.58   PS=4.58  PD=4.58
XM11 xp     CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.5  AS=0.58   AD=0.58   PS=4.58  PD=4.58
XM12 dp     CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.5  AS=0.58   AD=0.58   PS=4.58  PD=4.58
XM13 dn     CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.5  AS=0.58   AD=0.58   PS=4.58  PD=4.58

* ---- SR latch ------------------------------------------------------------------

* Inverters give xn and xp the same load whatever the latch holds; the NAND
* inputs alone load them by its state and shift the trip point by many mV.
* delay.csv 0.42/0.84
XM14 sp     xn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM15 sp     xn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26
XM16 sn     xp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM17 sn     xp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26

* NOR pair: sp sets OUTP, sn sets OUTN, both low hold
XM18 OUTN   sp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM19 OUTN   OUTP   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM20 np1    sp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM21 OUTN   OUTP   np1  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM22 OUTP   sn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM23 OUTP   OUTN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM24 np2    sn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM25 OUTP   OUTN   np2  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94

.ends flash_comp
