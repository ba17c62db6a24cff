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
* gm/ID 9.7, L 1: pfet_01v8.csv, 1.25 uA/um
XMBP  VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.2 L=1  AD=0.93 AS=0.93 PD=7.98 PS=7.98

* ---- VBPC: PMOS cascode gate, quarter current -----------------------------------
XMNPC VBPC VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=2  AD=0.15 AS=0.15 PD=1.58 PS=1.58
* long diode drops VSG of the cascode plus 0.3 V at SPEED=1 and 0.15 V at SPEED=0
XMBPC VBPC VBPC VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=7  AD=0.17 AS=0.17 PD=1.78 PS=1.78

* ---- VBNC: NMOS cascode gate, quarter current ------------------------------------
XMPNC VBNC VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6 L=2  AD=0.46 AS=0.46 PD=3.78 PS=3.78
* long diode lifts VGS of the cascode plus 0.35 V at SPEED=1 and 0.17 V at SPEED=0
XMBNC VBNC VBNC VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=11 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* ---- VBCM: tail gate of the track CM amplifier, root current -----------------
* one finger of the VBP diode into one of the VBN diode, so VBCM scales with SPEED as the OTA does
XMPCM VBCM VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=3.2 L=1  AD=0.93 AS=0.93 PD=7.98 PS=7.98
XMBCM VBCM VBCM VSS  VSS  sky130_fd_pr__nfet_01v8 W=1   L=1  AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends bias
