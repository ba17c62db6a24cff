* ==============================================================================
* cdac.spice  8-bit differential CDAC, bottom-plate sampling, VCM-based
* ==============================================================================

.subckt cdac VDD VSS VIP VIN TOPP TOPN VREFP VREFN VCM SARS
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6

* ---- direction --------------------------------------------------------------
* The sample reaches the top plates inverted: TOPP - TOPN = -(VIP - VIN) while every
* bottom plate sits at VCM. BPi high puts the P-side plate of capacitor i on VREFP and
* the N-side plate on VREFN, so TOPP - TOPN rises by (VREFP - VREFN) * 2^i / 128.
* BNi high does the opposite. BPi and BNi must be low while SARS is high.

* ---- sampling phases --------------------------------------------------------
* The top plates open on STOP; the bottom plates leave the inputs on SBOT, four
* gates later, so the sample is taken by the top-plate switches alone.
* inverters: delay.csv rows 1.68/3.36 and 0.84/1.68; L 0.5 stage for the lag
XMsan     stopb  SARS   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMsap     stopb  SARS   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMsbn     stop   stopb  VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMsbp     stop   stopb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMscn     lag1   stop   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMscp     lag1   stop   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMsdn     lag2   lag1   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMsdp     lag2   lag1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMsen     sbotb  lag2   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMsep     sbotb  lag2   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMsfn     sbot   sbotb  VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMsfp     sbot   sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58

* ---- top-plate switches -----------------------------------------------------
* transmission gate: switch.csv 4.0 um, 1.9 kOhm at 0.9 V
XMTPn     TOPP   stop   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMTPp     TOPP   stopb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XMTNn     TOPN   stop   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMTNp     TOPN   stopb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
CwTP      TOPP   VSS  8f     $ top-plate route to sar_comp
CwTN      TOPN   VSS  8f     $ top-plate route to sar_comp

* ---- capacitor 6, 64 units --------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC6P0   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P1   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P2   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P3   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P4   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P5   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P6   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P7   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P8   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P9   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P10  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P11  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P12  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P13  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P14  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P15  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P16  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P17  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P18  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P19  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P20  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P21  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P22  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P23  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P24  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P25  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P26  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P27  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P28  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P29  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P30  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P31  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P32  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P33  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P34  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P35  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P36  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P37  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P38  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P39  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P40  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P41  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P42  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P43  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P44  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P45  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P46  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P47  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P48  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P49  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P50  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P51  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P52  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P53  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P54  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P55  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P56  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P57  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P58  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P59  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P60  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P61  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P62  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6P63  TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N0   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N1   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N2   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N3   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N4   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N5   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N6   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N7   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N8   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N9   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N10  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N11  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N12  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N13  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N14  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N15  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N16  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N17  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N18  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N19  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N20  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N21  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N22  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N23  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N24  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N25  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N26  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N27  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N28  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N29  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N30  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N31  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N32  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N33  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N34  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N35  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N36  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N37  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N38  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N39  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N40  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N41  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N42  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N43  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N44  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N45  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N46  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N47  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N48  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N49  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N50  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N51  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N52  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N53  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N54  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N55  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N56  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N57  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N58  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N59  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N60  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N61  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N62  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC6N63  TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw6P      plp6   VSS  12f   $ bottom plate to substrate and route
Cw6N      pln6   VSS  12f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.84/1.68
XMu6an    upb6   BP6    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu6ap    upb6   BP6    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMu6bn    up6    upb6   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu6bp    up6    upb6   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMd6an    dnb6   BN6    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd6ap    dnb6   BN6    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMd6bn    dn6    dnb6   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd6bp    dn6    dnb6   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMc6n1    midb6  sbotb  c6x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc6n2    c6x1   upb6   c6x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc6n3    c6x2   dnb6   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc6pa    midb6  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc6pb    midb6  upb6   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc6pc    midb6  dnb6   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc6in    mid6   midb6  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc6ip    mid6   midb6  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
* input and VCM gates: switch.csv 4.0 um
XMI6Pn    plp6   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMI6Pp    plp6   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XMM6Pn    plp6   mid6   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMM6Pp    plp6   midb6  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XMI6Nn    pln6   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMI6Np    pln6   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
XMM6Nn    pln6   mid6   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMM6Np    pln6   midb6  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AS=2.32 AD=2.32 PS=16.58 PD=16.58
* reference switches: switch.csv nfet 1 um at 0.6 V, pfet 4 um at 1.2 V
XMR6Pp    plp6   upb6   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMR6Pn    plp6   dn6    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMR6Np    pln6   dnb6   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMR6Nn    pln6   up6    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* ---- capacitor 5, 32 units --------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC5P0   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P1   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P2   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P3   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P4   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P5   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P6   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P7   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P8   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P9   TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P10  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P11  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P12  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P13  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P14  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P15  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P16  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P17  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P18  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P19  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P20  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P21  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P22  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P23  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P24  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P25  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P26  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P27  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P28  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P29  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P30  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5P31  TOPP plp5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N0   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N1   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N2   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N3   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N4   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N5   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N6   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N7   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N8   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N9   TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N10  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N11  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N12  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N13  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N14  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N15  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N16  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N17  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N18  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N19  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N20  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N21  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N22  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N23  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N24  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N25  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N26  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N27  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N28  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N29  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N30  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC5N31  TOPN pln5 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw5P      plp5   VSS  7f   $ bottom plate to substrate and route
Cw5N      pln5   VSS  7f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.84/1.68
XMu5an    upb5   BP5    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu5ap    upb5   BP5    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMu5bn    up5    upb5   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu5bp    up5    upb5   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMd5an    dnb5   BN5    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd5ap    dnb5   BN5    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMd5bn    dn5    dnb5   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd5bp    dn5    dnb5   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
XMc5n1    midb5  sbotb  c5x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc5n2    c5x1   upb5   c5x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc5n3    c5x2   dnb5   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc5pa    midb5  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc5pb    midb5  upb5   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc5pc    midb5  dnb5   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc5in    mid5   midb5  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc5ip    mid5   midb5  VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AS=0.4872 AD=0.4872 PS=3.94 PD=3.94
* input and VCM gates: switch.csv 2.0 um
XMI5Pn    plp5   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMI5Pp    plp5   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMM5Pn    plp5   mid5   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMM5Pp    plp5   midb5  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMI5Nn    pln5   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMI5Np    pln5   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XMM5Nn    pln5   mid5   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMM5Np    pln5   midb5  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AS=1.16 AD=1.16 PS=8.58 PD=8.58
* reference switches: switch.csv nfet 0.5 um at 0.6 V, pfet 2 um at 1.2 V
XMR5Pp    plp5   upb5   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMR5Pn    plp5   dn5    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMR5Np    pln5   dnb5   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMR5Nn    pln5   up5    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* ---- capacitor 4, 16 units --------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC4P0   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P1   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P2   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P3   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P4   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P5   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P6   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P7   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P8   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P9   TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P10  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P11  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P12  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P13  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P14  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4P15  TOPP plp4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N0   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N1   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N2   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N3   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N4   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N5   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N6   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N7   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N8   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N9   TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N10  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N11  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N12  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N13  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N14  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC4N15  TOPN pln4 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw4P      plp4   VSS  4.5f   $ bottom plate to substrate and route
Cw4N      pln4   VSS  4.5f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.42/0.84
XMu4an    upb4   BP4    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu4ap    upb4   BP4    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu4bn    up4    upb4   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu4bp    up4    upb4   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd4an    dnb4   BN4    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd4ap    dnb4   BN4    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd4bn    dn4    dnb4   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd4bp    dn4    dnb4   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc4n1    midb4  sbotb  c4x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc4n2    c4x1   upb4   c4x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc4n3    c4x2   dnb4   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc4pa    midb4  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc4pb    midb4  upb4   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc4pc    midb4  dnb4   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc4in    mid4   midb4  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc4ip    mid4   midb4  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* input and VCM gates: switch.csv 1.0 um
XMI4Pn    plp4   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMI4Pp    plp4   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMM4Pn    plp4   mid4   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMM4Pp    plp4   midb4  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMI4Nn    pln4   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMI4Np    pln4   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XMM4Nn    pln4   mid4   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMM4Np    pln4   midb4  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 AS=0.58 AD=0.58 PS=4.58 PD=4.58
* reference switches: switch.csv nfet 0.42 um at 0.6 V, pfet 1 um at 1.2 V
XMR4Pp    plp4   upb4   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMR4Pn    plp4   dn4    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR4Np    pln4   dnb4   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMR4Nn    pln4   up4    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* ---- capacitor 3, 8 units ---------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC3P0   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P1   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P2   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P3   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P4   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P5   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P6   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3P7   TOPP plp3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N0   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N1   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N2   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N3   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N4   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N5   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N6   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC3N7   TOPN pln3 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw3P      plp3   VSS  3.3f   $ bottom plate to substrate and route
Cw3N      pln3   VSS  3.3f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.42/0.84
XMu3an    upb3   BP3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu3ap    upb3   BP3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu3bn    up3    upb3   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu3bp    up3    upb3   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd3an    dnb3   BN3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd3ap    dnb3   BN3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd3bn    dn3    dnb3   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd3bp    dn3    dnb3   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc3n1    midb3  sbotb  c3x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc3n2    c3x1   upb3   c3x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc3n3    c3x2   dnb3   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc3pa    midb3  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc3pb    midb3  upb3   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc3pc    midb3  dnb3   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc3in    mid3   midb3  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc3ip    mid3   midb3  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* input and VCM gates: switch.csv 1.0 um
XMI3Pn    plp3   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMI3Pp    plp3   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMM3Pn    plp3   mid3   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMM3Pp    plp3   midb3  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMI3Nn    pln3   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMI3Np    pln3   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XMM3Nn    pln3   mid3   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMM3Np    pln3   midb3  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 AS=0.29 AD=0.29 PS=2.58 PD=2.58
* reference switches: switch.csv nfet 0.42 um at 0.6 V, pfet 0.5 um at 1.2 V
XMR3Pp    plp3   upb3   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMR3Pn    plp3   dn3    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR3Np    pln3   dnb3   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58
XMR3Nn    pln3   up3    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* ---- capacitor 2, 4 units ---------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC2P0   TOPP plp2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2P1   TOPP plp2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2P2   TOPP plp2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2P3   TOPP plp2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2N0   TOPN pln2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2N1   TOPN pln2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2N2   TOPN pln2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC2N3   TOPN pln2 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw2P      plp2   VSS  2.6f   $ bottom plate to substrate and route
Cw2N      pln2   VSS  2.6f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.42/0.84
XMu2an    upb2   BP2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu2ap    upb2   BP2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu2bn    up2    upb2   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu2bp    up2    upb2   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd2an    dnb2   BN2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd2ap    dnb2   BN2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd2bn    dn2    dnb2   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd2bp    dn2    dnb2   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc2n1    midb2  sbotb  c2x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc2n2    c2x1   upb2   c2x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc2n3    c2x2   dnb2   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc2pa    midb2  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc2pb    midb2  upb2   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc2pc    midb2  dnb2   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc2in    mid2   midb2  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc2ip    mid2   midb2  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* input and VCM gates: switch.csv 0.42 um
XMI2Pn    plp2   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI2Pp    plp2   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM2Pn    plp2   mid2   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM2Pp    plp2   midb2  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMI2Nn    pln2   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI2Np    pln2   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM2Nn    pln2   mid2   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM2Np    pln2   midb2  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* reference switches: switch.csv nfet 0.42 um at 0.6 V, pfet 0.42 um at 1.2 V
XMR2Pp    plp2   upb2   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR2Pn    plp2   dn2    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR2Np    pln2   dnb2   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR2Nn    pln2   up2    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* ---- capacitor 1, 2 units ---------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC1P0   TOPP plp1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC1P1   TOPP plp1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC1N0   TOPN pln1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC1N1   TOPN pln1 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw1P      plp1   VSS  2.3f   $ bottom plate to substrate and route
Cw1N      pln1   VSS  2.3f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.42/0.84
XMu1an    upb1   BP1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu1ap    upb1   BP1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu1bn    up1    upb1   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu1bp    up1    upb1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd1an    dnb1   BN1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd1ap    dnb1   BN1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd1bn    dn1    dnb1   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd1bp    dn1    dnb1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc1n1    midb1  sbotb  c1x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc1n2    c1x1   upb1   c1x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc1n3    c1x2   dnb1   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc1pa    midb1  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc1pb    midb1  upb1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc1pc    midb1  dnb1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc1in    mid1   midb1  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc1ip    mid1   midb1  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* input and VCM gates: switch.csv 0.42 um
XMI1Pn    plp1   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI1Pp    plp1   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM1Pn    plp1   mid1   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM1Pp    plp1   midb1  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMI1Nn    pln1   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI1Np    pln1   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM1Nn    pln1   mid1   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM1Np    pln1   midb1  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* reference switches: switch.csv nfet 0.42 um at 0.6 V, pfet 0.42 um at 1.2 V
XMR1Pp    plp1   upb1   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR1Pn    plp1   dn1    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR1Np    pln1   dnb1   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR1Nn    pln1   up1    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* ---- capacitor 0, 1 units ---------------------------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XC0P0   TOPP plp0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XC0N0   TOPN pln0 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
Cw0P      plp0   VSS  2.2f   $ bottom plate to substrate and route
Cw0N      pln0   VSS  2.2f   $ bottom plate to substrate and route
* local drivers: delay.csv 0.42/0.84
XMu0an    upb0   BP0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu0ap    upb0   BP0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMu0bn    up0    upb0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMu0bp    up0    upb0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd0an    dnb0   BN0    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd0ap    dnb0   BN0    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMd0bn    dn0    dnb0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMd0bp    dn0    dnb0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc0n1    midb0  sbotb  c0x1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc0n2    c0x1   upb0   c0x2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc0n3    c0x2   dnb0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMc0pa    midb0  sbotb  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc0pb    midb0  upb0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc0pc    midb0  dnb0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc0in    mid0   midb0  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMc0ip    mid0   midb0  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* input and VCM gates: switch.csv 0.42 um
XMI0Pn    plp0   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI0Pp    plp0   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM0Pn    plp0   mid0   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM0Pp    plp0   midb0  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMI0Nn    pln0   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMI0Np    pln0   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMM0Nn    pln0   mid0   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMM0Np    pln0   midb0  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
* reference switches: switch.csv nfet 0.42 um at 0.6 V, pfet 0.42 um at 1.2 V
XMR0Pp    plp0   upb0   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR0Pn    plp0   dn0    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR0Np    pln0   dnb0   VREFP  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMR0Nn    pln0   up0    VREFN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42

* ---- last unit, held at VCM after sampling ----------------------------------
* MIM c1 (metal3, larger parasitic) on the driven plate, c0 on the top plate
XCdP0   TOPP plpd sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
XCdN0   TOPN plnd sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
CwdP      plpd   VSS  2.2f   $ bottom plate to substrate and route
CwdN      plnd   VSS  2.2f   $ bottom plate to substrate and route
* input and VCM gates: switch.csv 0.42 um
XMIdPn    plpd   sbot   VIP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMIdPp    plpd   sbotb  VIP    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMMdPn    plpd   sbotb  VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMMdPp    plpd   sbot   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMIdNn    plnd   sbot   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMIdNp    plnd   sbotb  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26
XMMdNn    plnd   sbotb  VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42
XMMdNp    plnd   sbot   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26

.ends cdac
