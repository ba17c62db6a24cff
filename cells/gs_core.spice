* ==============================================================================
* gs_core.spice  Gain-stage capacitors, switches and common-mode feedback
* ==============================================================================

.subckt gs_core VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCM CMC VBCM VBNC VBP VBPC
+ PH1E PH1 PH2 FB1 FB2 FB3

* ---- local phases ------------------------------------------------------------
* delay.csv 0.42/0.84 for the inverters, 3.36/6.72 for the drivers of the input
* switches, which load PH1D and PH1B with about 0.4 pF each
XIPH1AP   PH1X   PH1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XIPH1AN   PH1X   PH1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XIPH1BP   PH1D   PH1X   VDD    VDD  sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=2 AD=0.97 AS=1.95 PD=7.30 PS=14.6
XIPH1BN   PH1D   PH1X   VSS    VSS  sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XIPH1CP   PH1B   PH1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=2 AD=0.97 AS=1.95 PD=7.30 PS=14.6
XIPH1CN   PH1B   PH1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XIPH2P    PH2B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XIPH2N    PH2B   PH2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* feedback set: TOk = PH2 and FBk, TCk = PH2 and not FBk. Gates at three times
* delay.csv minimum, as they drive the low-VT flip and VCM switches.
XNA1P1    TO1B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1P2    TO1B   FB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1N1    TO1B   PH2    NA1M   VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1N2    NA1M   FB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO1P    TO1    TO1B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO1N    TO1    TO1B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO1P1    NO1M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO1P2    TC1    FB1    NO1M   VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO1N1    TC1    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO1N2    TC1    FB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC1P    TC1B   TC1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC1N    TC1B   TC1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2P1    TO2B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2P2    TO2B   FB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2N1    TO2B   PH2    NA2M   VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2N2    NA2M   FB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO2P    TO2    TO2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO2N    TO2    TO2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO2P1    NO2M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO2P2    TC2    FB2    NO2M   VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO2N1    TC2    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO2N2    TC2    FB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC2P    TC2B   TC2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC2N    TC2B   TC2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3P1    TO3B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3P2    TO3B   FB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3N1    TO3B   PH2    NA3M   VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3N2    NA3M   FB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO3P    TO3    TO3B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO3N    TO3    TO3B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO3P1    NO3M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO3P2    TC3    FB3    NO3M   VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO3N1    TC3    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO3N2    TC3    FB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC3P    TC3B   TC3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC3N    TC3B   TC3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* ---- P side: units U0 U1 U2 U3, top plates on SUMP ------------------------
* Cu = 0.4 pF: cap_mim_m3_1 2 fF/um2, (13.99 + 0.15) um square
XC0P   SUMP B0P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC1P   SUMP B1P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC2Pa  SUMP B2P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC2Pb  SUMP B2P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Pa  SUMP B3P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Pb  SUMP B3P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Pc  SUMP B3P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Pd  SUMP B3P sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
* input switches scale with the unit. switch.csv, low VT at ss, -40 C, 1.71 V: 8 um
* gives at most 1.05 kOhm over the input range, 0.42 ns on 0.4 pF
XSI0PN    VINP   PH1D   B0P    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI0PP    VINP   PH1B   B0P    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI1PN    VINP   PH1D   B1P    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI1PP    VINP   PH1B   B1P    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI2PN    VINP   PH1D   B2P    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI2PP    VINP   PH1B   B2P    VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XSI3PN    VINP   PH1D   B3P    VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XSI3PP    VINP   PH1B   B3P    VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* flip to the output in amplify. Low VT and scaled with the unit as the input
* switches, because at gain 1 they sit in the feedback path, and regular-VT devices
* near 0.9 V at ss_cold put a pole near the crossover.
XSO0PN    B0P    PH2    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO0PP    B0P    PH2B   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO1PN    B1P    TO1    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO1PP    B1P    TO1B   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO2PN    B2P    TO2    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO2PP    B2P    TO2B   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSO3PN    B3P    TO3    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSO3PP    B3P    TO3B   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=9.28 AS=9.28 PD=64.29 PS=64.29
* units outside the feedback set go to VCM
XSV1PN    B1P    TC1    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV1PP    B1P    TC1B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSV2PN    B2P    TC2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSV2PP    B2P    TC2B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSV3PN    B3P    TC3    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSV3PP    B3P    TC3B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=9.28 AS=9.28 PD=64.29 PS=64.29
* autozero: unity feedback in track, opened first by PH1E. It passes only the
* summing-node level near VCM, so it is an NMOS alone: in the hold cycle the
* outputs reach the rails, and a low-VT PMOS with its source at VDD leaked about
* 0.6 uA/um into the summing node at ff_hot. 1.3 kOhm at ss_cold keeps the pole
* that it makes with the output capacitance above 150 MHz.
XSZPN     OUTP   PH1E   SUMP   VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=4.64 PD=16.58 PS=33.16

* ---- N side: units U0 U1 U2 U3, top plates on SUMN ------------------------
* Cu = 0.4 pF: cap_mim_m3_1 2 fF/um2, (13.99 + 0.15) um square
XC0N   SUMN B0N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC1N   SUMN B1N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC2Na  SUMN B2N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC2Nb  SUMN B2N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Na  SUMN B3N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Nb  SUMN B3N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Nc  SUMN B3N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
XC3Nd  SUMN B3N sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99
* input switches scale with the unit. switch.csv, low VT at ss, -40 C, 1.71 V: 8 um
* gives at most 1.05 kOhm over the input range, 0.42 ns on 0.4 pF
XSI0NN    VINN   PH1D   B0N    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI0NP    VINN   PH1B   B0N    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI1NN    VINN   PH1D   B1N    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI1NP    VINN   PH1B   B1N    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI2NN    VINN   PH1D   B2N    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI2NP    VINN   PH1B   B2N    VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XSI3NN    VINN   PH1D   B3N    VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=9.28 AS=9.28 PD=64.58 PS=64.58
XSI3NP    VINN   PH1B   B3N    VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=18.56 AS=18.56 PD=128.58 PS=128.58
* flip to the output in amplify, sized as on the P side
XSO0NN    B0N    PH2    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO0NP    B0N    PH2B   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO1NN    B1N    TO1    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO1NP    B1N    TO1B   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO2NN    B2N    TO2    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSO2NP    B2N    TO2B   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSO3NN    B3N    TO3    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSO3NP    B3N    TO3B   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=9.28 AS=9.28 PD=64.29 PS=64.29
* units outside the feedback set go to VCM
XSV1NN    B1N    TC1    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV1NP    B1N    TC1B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSV2NN    B2N    TC2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=2.32 PD=16.29 PS=16.29
XSV2NP    B2N    TC2B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSV3NN    B3N    TC3    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 AD=4.64 AS=4.64 PD=32.29 PS=32.29
XSV3NP    B3N    TC3B   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=8 AD=9.28 AS=9.28 PD=64.29 PS=64.29
* autozero, as on the P side
XSZNN     OUTN   PH1E   SUMN   VSS  sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 AD=2.32 AS=4.64 PD=16.58 PS=33.16

* ---- switched-capacitor common-mode feedback -----------------------------------
* CC holds the level shift from the output common mode to CMC. CS sits between VCM
* and CMC in track and joins CC in amplify, so both carry the same charge at the
* change of phase.
XCCP  OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=13.84 L=6.92
XCSP  CSP CMC sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSCVPN    CSP    PH1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCVPP    CSP    PH1X   VCM    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSCOPN    CSP    PH2    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCOPP    CSP    PH2B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XCCN  OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=13.84 L=6.92
XCSN  CSN CMC sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSCVNN    CSN    PH1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCVNP    CSN    PH1X   VCM    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSCONN    CSN    PH2    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCONP    CSN    PH2B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ---- track-state common-mode loop ----------------------------------------------
* While PH1 is high, CMC is driven from CMX, the gate of a replica of one eighth of
* the OTA's fold node. XMR3 and XMRC copy a top source and its cascode at the same
* drain voltages, XMB takes one sixteenth of the tail current from RF as an input
* device does, and the cascoded diode XMNX, XMDX copies two of the sinks' sixteen
* fingers. The diode therefore carries one eighth of what the sinks need, at every
* corner and speed, once the output common mode equals VCM. A common mode above
* VCM starves XMB and raises CMC.
XMR3      RF     VBP    VDD    VDD  sky130_fd_pr__pfet_01v8 W=25.6 L=1 nf=8 AD=3.71 AS=4.64 PD=29.5 PS=37.12
XMRC      CMX    VBPC   RF     VDD  sky130_fd_pr__pfet_01v8 W=10 L=1.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58
* Two tail fingers, of which XMB takes three quarters at balance. The sensing pair
* is a third of XMB's width, which halves the loop gain against an even split and
* keeps the track-state margin above 55 deg at one fifth of the bias.
XMT       CMT    VBCM   VSS    VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 AD=0.29 AS=0.58 PD=2.58 PS=5.16
XMAP      VDD    OUTP   CMT    VSS  sky130_fd_pr__nfet_01v8_lvt W=2.1 L=1 AD=0.61 AS=0.61 PD=4.78 PS=4.78
XMAN      VDD    OUTN   CMT    VSS  sky130_fd_pr__nfet_01v8_lvt W=2.1 L=1 AD=0.61 AS=0.61 PD=4.78 PS=4.78
XMB       RF     VCM    CMT    VSS  sky130_fd_pr__nfet_01v8_lvt W=12.5 L=1 AD=3.63 AS=3.63 PD=25.58 PS=25.58
XMNX      CMX    VBNC   DX     VSS  sky130_fd_pr__nfet_01v8 W=4.5 L=3 AD=1.31 AS=1.31 PD=9.58 PS=9.58
XMDX      DX     CMX    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2 L=2 nf=2 AD=0.29 AS=0.58 PD=2.58 PS=5.16
XSCX      CMX    PH1    CMC    VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends gs_core
