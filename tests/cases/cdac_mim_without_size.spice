* ==============================================================================
* cdac_mim_without_size.spice  CDAC whose MSB capacitor has no L
* ==============================================================================

.subckt cdac VDD VSS VIP VIN TOPP TOPN VREFP VREFN VCM SARS
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6
XC6P0   TOPP plp6 sky130_fd_pr__cap_mim_m3_1 W=1.85
XC6N0   TOPN pln6 sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85
CwTP    TOPP VSS  8f
CwTN    TOPN VSS  8f
.ends cdac
