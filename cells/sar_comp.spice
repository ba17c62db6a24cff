* ==============================================================================
* sar_comp.spice  StrongARM comparator with SR latch for the SAR
* ==============================================================================

.subckt sar_comp VDD VSS INP INN CLK OUTP OUTN

* ---- tail ----------------------------------------------------------------------

* A weak tail: about 40 uA, so the pair integrates for some 8 ns at high gm/ID.
* L 1: nfet_01v8.csv, 127 uA/um at VGS 1.78 V, far less at VDS 0.2 V
XM1  tail   CLK    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=1    AS=0.29   AD=0.29   PS=2.58  PD=2.58

* ---- input pair ----------------------------------------------------------------

* W*L 64 um2 a device: VT sigma 0.42 mV, 0.59 mV for the pair.
* gm/ID 17, L 2: nfet_01v8.csv, 0.58 uA/um at VGS 0.64 V with 20 uA a side
* Noise: 14 nV/rtHz at the input (.noise at that bias point, gm 334 uS a
* device) over the 62 MHz noise bandwidth of an 8 ns integration gives
* about 0.11 mV rms.
XM2  dp     INP    tail VSS  sky130_fd_pr__nfet_01v8 W=32   L=2    nf=4 AS=6.96 AD=4.64 PS=49.74 PD=33.16
XM3  dn     INN    tail VSS  sky130_fd_pr__nfet_01v8 W=32   L=2    nf=4 AS=6.96 AD=4.64 PS=49.74 PD=33.16

* The input channels form with dp and dn floating and draw part of their
* charge from them. About 130 fF of MOS capacitance a side keeps the jump
* above VDD small; it also lengthens the integration.
XM4  VSS    dp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=8    L=2    AS=2.32   AD=2.32   PS=16.58 PD=16.58
XM5  VSS    dn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=8    L=2    AS=2.32   AD=2.32   PS=16.58 PD=16.58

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

* Inverters load xn and xp alike whatever the latch holds.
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

* ---- wire loads ----------------------------------------------------------------

C1   dp     VSS    3f
C2   dn     VSS    3f
C3   xn     VSS    2f
C4   xp     VSS    2f
C5   OUTP   VSS    5f
C6   OUTN   VSS    5f

.ends sar_comp
