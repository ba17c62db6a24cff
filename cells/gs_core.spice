* ==============================================================================
* gs_core.spice  Gain-stage capacitors, switches and common-mode feedback
* ==============================================================================

.subckt gs_core VDD VSS VINP VINN SUMP SUMN OUTP OUTN VCM CMC VBCM PH1E PH1 PH2
+ FB1 FB2 FB3

* ---- local phases ------------------------------------------------------------
* delay.csv 0.42/0.84 for the inverters, 1.68/3.36 for the drivers of wide switches
XIPH1AP   PH1X   PH1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XIPH1AN   PH1X   PH1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XIPH1BP   PH1D   PH1X   VDD    VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XIPH1BN   PH1D   PH1X   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XIPH1CP   PH1B   PH1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 AD=0.97 AS=0.97 PD=7.30 PS=7.30
XIPH1CN   PH1B   PH1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XIPH1EP   PH1EB  PH1E   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XIPH1EN   PH1EB  PH1E   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XIPH2P    PH2B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XIPH2N    PH2B   PH2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* feedback set: TOk = PH2 and FBk, TCk = PH2 and not FBk
XNA1P1    TO1B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1P2    TO1B   FB1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1N1    TO1B   PH2    NA1M   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA1N2    NA1M   FB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO1P    TO1    TO1B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO1N    TO1    TO1B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO1P1    NO1M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO1P2    TC1    FB1    NO1M   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO1N1    TC1    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO1N2    TC1    FB1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC1P    TC1B   TC1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC1N    TC1B   TC1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2P1    TO2B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2P2    TO2B   FB2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2N1    TO2B   PH2    NA2M   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA2N2    NA2M   FB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO2P    TO2    TO2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO2N    TO2    TO2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO2P1    NO2M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO2P2    TC2    FB2    NO2M   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO2N1    TC2    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO2N2    TC2    FB2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC2P    TC2B   TC2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC2N    TC2B   TC2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3P1    TO3B   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3P2    TO3B   FB3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3N1    TO3B   PH2    NA3M   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNA3N2    NA3M   FB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XITO3P    TO3    TO3B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITO3N    TO3    TO3B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XNO3P1    NO3M   PH2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO3P2    TC3    FB3    NO3M   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XNO3N1    TC3    PH2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNO3N2    TC3    FB3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XITC3P    TC3B   TC3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.49 AS=0.49 PD=3.94 PS=3.94
XITC3N    TC3B   TC3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.24 AS=0.24 PD=2.26 PS=2.26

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
* input switches scale with the unit: switch.csv 4 um, 1.9 kOhm at 0.9 V, 0.8 ns on 0.4 pF
XSI0PN    VINP   PH1D   B0P    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSI0PP    VINP   PH1B   B0P    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI1PN    VINP   PH1D   B1P    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSI1PP    VINP   PH1B   B1P    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI2PN    VINP   PH1D   B2P    VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI2PP    VINP   PH1B   B2P    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI3PN    VINP   PH1D   B3P    VSS  sky130_fd_pr__nfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI3PP    VINP   PH1B   B3P    VDD  sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* flip to the output in amplify
XSO0PN    B0P    PH2    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO0PP    B0P    PH2B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSO1PN    B1P    TO1    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSO1PP    B1P    TO1B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSO2PN    B2P    TO2    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSO2PP    B2P    TO2B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO3PN    B3P    TO3    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO3PP    B3P    TO3B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* units outside the feedback set go to VCM
XSV1PN    B1P    TC1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSV1PP    B1P    TC1B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSV2PN    B2P    TC2    VCM    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSV2PP    B2P    TC2B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV3PN    B3P    TC3    VCM    VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV3PP    B3P    TC3B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* autozero: unity feedback in track, opened first by PH1E
XSZPN     OUTP   PH1E   SUMP   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSZPP     OUTP   PH1EB  SUMP   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58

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
* input switches scale with the unit: switch.csv 4 um, 1.9 kOhm at 0.9 V, 0.8 ns on 0.4 pF
XSI0NN    VINN   PH1D   B0N    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSI0NP    VINN   PH1B   B0N    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI1NN    VINN   PH1D   B1N    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSI1NP    VINN   PH1B   B1N    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI2NN    VINN   PH1D   B2N    VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSI2NP    VINN   PH1B   B2N    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI3NN    VINN   PH1D   B3N    VSS  sky130_fd_pr__nfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSI3NP    VINN   PH1B   B3N    VDD  sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=9.28 AS=9.28 PD=64.58 PS=64.58
* flip to the output in amplify
XSO0NN    B0N    PH2    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO0NP    B0N    PH2B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XSO1NN    B1N    TO1    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSO1NP    B1N    TO1B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSO2NN    B2N    TO2    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSO2NP    B2N    TO2B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO3NN    B3N    TO3    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSO3NP    B3N    TO3B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* units outside the feedback set go to VCM
XSV1NN    B1N    TC1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSV1NP    B1N    TC1B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSV2NN    B2N    TC2    VCM    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSV2NP    B2N    TC2B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV3NN    B3N    TC3    VCM    VSS  sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSV3NP    B3N    TC3B   VCM    VDD  sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=4.64 AS=4.64 PD=32.58 PS=32.58
* autozero: unity feedback in track, opened first by PH1E
XSZNN     OUTN   PH1E   SUMN   VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSZNP     OUTN   PH1EB  SUMN   VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.15 AD=2.32 AS=2.32 PD=16.58 PS=16.58

* ---- switched-capacitor common-mode feedback -----------------------------------
* CC holds the level shift from the output common mode to CMC. CS sits between VCM
* and CMC in track and joins CC in amplify, so both carry the same charge at the
* change of phase.
XCCP  OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSP  CSP CMC sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSCVPN    CSP    PH1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCVPP    CSP    PH1X   VCM    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSCOPN    CSP    PH2    OUTP   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCOPP    CSP    PH2B   OUTP   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XCCN  OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCSN  CSN CMC sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XSCVNN    CSN    PH1    VCM    VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCVNP    CSN    PH1X   VCM    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSCONN    CSN    PH2    OUTN   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCONP    CSN    PH2B   OUTN   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* ---- track-state common-mode loop ----------------------------------------------
* While PH1 is high, a small pair compares the output common mode with VCM and
* drives CMC through a diode, so the common mode stays defined in a held reset,
* where the switched capacitors are never refreshed. The outputs are equal within
* the OTA offset in track, so one pair of gates senses their mean.
* gm/ID 10, L 1: nfet_01v8.csv; 4 uA tail, one finger of the VBCM diode
XMT       CMT    VBCM   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMAP      CMA    OUTP   CMT    VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMAN      CMA    OUTN   CMT    VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMB       CMB    VCM    CMT    VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMLA      CMA    CMA    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMLB      CMB    CMB    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMMA      CMX    CMA    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* diode: one finger of the OTA's CMC devices, which have seven, so the loop
* balances near the sink current that the OTA needs at both speeds
XMDX      CMX    CMX    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSCX      CMX    PH1    CMC    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* ---- wire loads ------------------------------------------------------------------
* summing-node and output routes, about 100 um each
CwSP SUMP VSS 20f
CwSN SUMN VSS 20f
CwOP OUTP VSS 30f
CwON OUTN VSS 30f

.ends gs_core
