* ==============================================================================
* netlist_without_cdac.spice  Cell netlist that lacks the CDAC
* ==============================================================================

.subckt sar_comp VDD VSS INP INN CLK OUTP OUTN
XM1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM2 OUTN INN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends sar_comp
