* ==============================================================================
* bias.spice  Constant-gm bias with start-up and speed select
* ==============================================================================

.subckt bias VDD VSS SPEED VBN VBNC VBP VBPC VBCM

* ---- constant-gm core, 4 uA a branch ----------------------------------------
* gm/ID 12, L 2: nfet_01v8.csv, 1.8 uA/um
XMN1  NG   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=2  AD=0.58 AS=0.58 PD=4.58 PS=4.58
* K = 4
XMN2  PG   NG   NR   VSS  sky130_fd_pr__nfet_01v8 W=8   L=2  AD=2.32 AS=2.32 PD=16.58 PS=16.58
* gm/ID 13, L 1: pfet_01v8.csv, 0.5 uA/um, five fingers of 1.6 um
XMP1  PG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=8   L=1 nf=5 AD=1.16 AS=1.62 PD=8.58 PS=11.2
XMP2  NG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=8   L=1 nf=5 AD=1.16 AS=1.62 PD=8.58 PS=11.2
* R sets gm of XMN1: about 22 kOhm
XR1   NR   VSS  VSS  sky130_fd_pr__res_high_po W=0.69 L=46

* ---- start-up ----------------------------------------------------------------
* XMST pulls the PMOS gates low until XMN1 conducts and XMSD pulls SU low
* weak pull-up: it draws its current for as long as the supply is up
XMSU  SU   VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.5  L=16 AD=0.15 AS=0.15 PD=1.58 PS=1.58
XMSD  SU   NG   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=1  AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMST  PG   SU   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- speed select ------------------------------------------------------------
XMIP  SPEEDB SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMIN  SPEEDB SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* ---- root current into VBN: 0.8 uA always, 3.2 uA more at SPEED=1 ------------
* Every device on PG has fingers of 1.6 um, so the SPEED=0 root is one fifth
* exactly. Unequal widths left narrow-width error that set the ratio near 3.5.
XML0  VBN  PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6 L=1  AD=0.46 AS=0.46 PD=3.78 PS=3.78
XML1  LS   PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=4 AD=0.93 AS=1.39 PD=6.98 PS=10.5
XMSW  VBN  SPEEDB LS VDD  sky130_fd_pr__pfet_01v8 W=2   L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ---- VBN: tail and sink mirrors, 4.2 uA/um ----------------------------------
* gm/ID 10, L 1: nfet_01v8.csv row VGS 0.76, 4.2 uA/um
XMBN  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- VBP: top-source mirror --------------------------------------------------
XMNP  VBP  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58
* four fingers of 3.2 um, as in the OTA's top sources and the track loop's replica
XMBP  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=12.8 L=1 nf=4 AD=1.86 AS=2.78 PD=14.96 PS=22.44
* The start-up leg also pulls VBP low, because the top sources' gates follow a fast
* supply ramp and the root current alone takes microseconds to discharge them.
XMSP  VBP  SU   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58

* ---- VBPC: PMOS cascode gate ----------------------------------------------------
* XMPCB is the OTA cascode at its own current density and source level, and XMPCA
* below VDD drops what the top source needs. The pair tracks the cascode's VSG and
* body effect over temperature, where one long diode did not.
XMNPC VBPC VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=2  AD=0.15 AS=0.15 PD=1.58 PS=1.58
* starts low, so that the diodes charge it after the supply ramp
XCPC  VBPC VSS  sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMPCA PX   VBPC VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=2  AD=0.15 AS=0.15 PD=1.58 PS=1.58
XMPCB VBPC VBPC PX   VDD  sky130_fd_pr__pfet_01v8 W=6.5 L=1.5 AD=1.89 AS=1.89 PD=13.58 PS=13.58

* ---- VBNC: NMOS cascode gate ----------------------------------------------------
* XMNCB is the OTA cascode at its own current density, XMNCA in triode sets the
* sink's drain-source voltage
XMPNC VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=6.4 L=2 nf=4 AD=0.93 AS=1.39 PD=7.98 PS=11.97
* starts high, for the same reason
XCNC  VDD  VBNC sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMNCA NX   VBNC VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=6 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNCB VBNC VBNC NX   VSS  sky130_fd_pr__nfet_01v8 W=2.7 L=3 AD=0.78 AS=0.78 PD=6.98 PS=6.98

* ---- VBCM: tail gate of the track CM amplifier, root current -----------------
* A copy of the root source into a copy of the VBN diode, so that VBCM equals VBN.
* The track loop's replica tail needs that within a millivolt: a mirror through
* VBP left VBCM 6 mV high at ff_hot in the monitor mode, 19 mV of output offset.
XMLC0 VBCM PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6 L=1  AD=0.46 AS=0.46 PD=3.78 PS=3.78
XMLC1 LSC  PG   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=4 AD=0.93 AS=1.39 PD=6.98 PS=10.5
XMSWC VBCM SPEEDB LSC VDD sky130_fd_pr__pfet_01v8 W=2   L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMBCM VBCM VBCM VSS  VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends bias
