* ==============================================================================
* flash_comp.spice  Two-pair StrongARM comparator on sampled inputs
* ==============================================================================
* The pairs share one tail. With equal common modes on the held input and
* reference nodes the currents balance exactly at INP - INN = REFP - REFN,
* whatever the nonlinearity of each pair at the threshold.

.subckt flash_comp VDD VSS INP INN REFP REFN CLK OUTP OUTN

* ---- local clocks --------------------------------------------------------------

* CLK opens the sampling switches through one inverter (smp) and two (smpb), and
* fires the tail two inverters later, so the input gates draw their channel
* charge from the held capacitors and never from the pins or the taps.
* delay.csv 0.42/0.84, then 1.68/3.36 into the tail and reset gates
XMK1 smp    CLK    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XMK2 smp    CLK    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26
XMK3 smpb   smp    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XMK4 smpb   smp    VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26
XMK5 fireb  smpb   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XMK6 fireb  smpb   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26
XMK7 fire   fireb  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XMK8 fire   fireb  VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AS=0.9744 AD=0.9744 PS=7.3   PD=7.3

* ---- input sampling ------------------------------------------------------------

* Pins and taps go through the same switch onto the same capacitor, so at a
* threshold, where the INP and REFP nodes sit at one voltage and the INN and
* REFN nodes at another, switch charge and the gates' kickback move each held
* node by the same amount as its partner. The pins and taps see only the
* switches' own charge as they open.
* Low-VT transmission gates: the nodes lie between 0.65 and 1.15 V, where
* regular-VT devices nearly stop conducting at ss_cold.
* switch.csv 2 um, low VT: 1.2 kOhm at 0.9 V at tt and 4.7 kOhm at ss_cold
* (131 kOhm with regular VT), so under 2 ns on 0.4 pF
XSIPN ip     smp    INP  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 AS=0.58   AD=0.58   PS=4.58  PD=4.58
XSIPP ip     smpb   INP  VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 AS=1.16   AD=1.16   PS=8.58  PD=8.58
XSINN in     smp    INN  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 AS=0.58   AD=0.58   PS=4.58  PD=4.58
XSINP in     smpb   INN  VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 AS=1.16   AD=1.16   PS=8.58  PD=8.58
XSRPN rp     smp    REFP VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 AS=0.58   AD=0.58   PS=4.58  PD=4.58
XSRPP rp     smpb   REFP VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 AS=1.16   AD=1.16   PS=8.58  PD=8.58
XSRNN rn     smp    REFN VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 AS=0.58   AD=0.58   PS=4.58  PD=4.58
XSRNP rn     smpb   REFN VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 AS=1.16   AD=1.16   PS=8.58  PD=8.58

* 0.4 pF MIM a node, the met3 plate on VSS. The gates' kickback pulls the held
* nodes down by about 130 mV in common mode, and kT/C is 0.1 mV a node.
XCIP  ip     VSS    sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCIN  in     VSS    sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCRP  rp     VSS    sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCRN  rn     VSS    sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* ---- tail ----------------------------------------------------------------------

* A switch: the input pairs, not the tail, set the current, so the pairs run
* in moderate inversion at about 50 uA each.
* L 1: nfet_01v8.csv, 127 uA/um at VGS 1.78 V
XM1  tail   fire   VSS  VSS  sky130_fd_pr__nfet_01v8 W=6    L=1    AS=1.74   AD=1.74   PS=12.58 PD=12.58

* ---- input pairs ---------------------------------------------------------------

* At a threshold one device a side carries most of the current. In weak
* inversion it alone sets the offset, at twice its VT error. In moderate
* inversion both devices count and the factors drop to about 1.3 and 0.7.
* W*L 24 um2 each: VT sigma 0.70 mV, about 1.45 mV for the four.
* gm/ID 7.3, L 2: nfet_01v8.csv, 4.5 uA/um at VGS 0.82 V
XM2  dp     ip     tail VSS  sky130_fd_pr__nfet_01v8 W=12   L=2    nf=2 AS=3.48 AD=1.74 PS=25.16 PD=12.58
XM3  dp     rn     tail VSS  sky130_fd_pr__nfet_01v8 W=12   L=2    nf=2 AS=3.48 AD=1.74 PS=25.16 PD=12.58
XM4  dn     in     tail VSS  sky130_fd_pr__nfet_01v8 W=12   L=2    nf=2 AS=3.48 AD=1.74 PS=25.16 PD=12.58
XM5  dn     rp     tail VSS  sky130_fd_pr__nfet_01v8 W=12   L=2    nf=2 AS=3.48 AD=1.74 PS=25.16 PD=12.58

* The input channels form with dp and dn floating and draw part of their
* charge from them. About 80 fF of MOS capacitance a side keeps the jump
* above VDD near 0.25 V instead of 0.9 V.
XM6  VSS    dp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=5    L=2    AS=1.45   AD=1.45   PS=10.58 PD=10.58
XM7  VSS    dn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=5    L=2    AS=1.45   AD=1.45   PS=10.58 PD=10.58

* ---- latch ---------------------------------------------------------------------

* W*L 6 um2 nfet, 4 um2 pfet: VT sigma 1.4 mV and 2.9 mV before the input gain
XM8  xn     xp     dp   VSS  sky130_fd_pr__nfet_01v8 W=6    L=1    AS=1.74   AD=1.74   PS=12.58 PD=12.58
XM9  xp     xn     dn   VSS  sky130_fd_pr__nfet_01v8 W=6    L=1    AS=1.74   AD=1.74   PS=12.58 PD=12.58
XM10 xn     xp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58
XM11 xp     xn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    AS=1.16   AD=1.16   PS=8.58  PD=8.58

* ---- reset ---------------------------------------------------------------------

* Small devices: 50 ns of reset is ample
XM12 xn     fire   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 AS=0.29   AD=0.29   PS=2.58  PD=2.58
XM13 xp     fire   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 AS=0.29   AD=0.29   PS=2.58  PD=2.58
XM14 dp     fire   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM15 dn     fire   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42

* ---- SR latch ------------------------------------------------------------------

* Inverters give xn and xp the same load whatever the latch holds; the NAND
* inputs alone load them by its state and shift the trip point by many mV.
* delay.csv 0.42/0.84
XM18 sp     xn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM19 sp     xn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26
XM20 sn     xp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM21 sn     xp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26  PD=2.26

* NOR pair: sp sets OUTP, sn sets OUTN, both low hold
XM22 OUTN   sp     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM23 OUTN   OUTP   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM24 np1    sp     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM25 OUTN   OUTP   np1  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM26 OUTP   sn     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM27 OUTP   OUTN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42  PD=1.42
XM28 np2    sn     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94
XM29 OUTP   OUTN   np2  VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94  PD=3.94

.ends flash_comp
