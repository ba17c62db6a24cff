* ==============================================================================
* dapra.spice  Floating-point SAR ADC, top level
* ==============================================================================
* Upper level: decks include it after gain_stage.spice and flash.spice.
* dapra_analog holds the analog blocks and their wiring; dapra adds the logic.
* The co-simulated bench (benches/path_cosim.sp) puts the logic's netlist in
* Icarus beside the same dapra_analog.

.subckt dapra_analog VDD VSS VINP VINN VREFP VREFN VCM CLK
+ FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 CMP TRACK AMP SAMP FB1 FB2 FB3
+ BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 IBSEL

* ---- reference decoupling ------------------------------------------------------
* 10 pF on each pin holds the CDAC's switching charge while the 10 Ohm pin
* resistance recharges it within a nanosecond
XCDREFP  VREFP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDREFN  VREFN VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=100
XCDVCM   VCM   VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=100

* ---- bias and clocks -----------------------------------------------------------
XBIAS  VDD VSS IBSEL VBN VBNC VBP VBPC VBCM bias
XCLK   VDD VSS CLK TRACK AMP SAMP PH1E PH1 PH2 FCLK SARS SCLK clkgen

* ---- exponent flash ------------------------------------------------------------
XFLASH VDD VSS VINP VINN VREFP VREFN FCLK FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 flash

* ---- gain stage ----------------------------------------------------------------
XGAIN  VDD VSS VINP VINN GOUTP GOUTN VCM VBN VBNC VBP VBPC VBCM PH1E PH1 PH2 FB1 FB2 FB3 gain_stage

* ---- SAR -----------------------------------------------------------------------
XDAC   VDD VSS GOUTP GOUTN TOPP TOPN VREFP VREFN VCM SARS
+      BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 cdac
XCMP   VDD VSS TOPP TOPN SCLK CMP CMPB sar_comp

* ---- wire estimates ------------------------------------------------------------
* top-level routes between blocks, about 100 um each
CwGOUTP GOUTP VSS 15f
CwGOUTN GOUTN VSS 15f
CwTOPP  TOPP  VSS 5f
CwTOPN  TOPN  VSS 5f
CwFCLK  FCLK  VSS 20f
CwSARS  SARS  VSS 20f
CwSCLK  SCLK  VSS 10f
CwPH1E  PH1E  VSS 20f
CwPH1   PH1   VSS 20f
CwPH2   PH2   VSS 20f
.ends dapra_analog

.subckt dapra VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N SPEED
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DRDY
XANA   VDD VSS VINP VINN VREFP VREFN VCM CLK
+      FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 CMP TRACK AMP SAMP FB1 FB2 FB3
+      BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 IBSEL dapra_analog

* ---- control -------------------------------------------------------------------
* The flip-flops take their clock from a buffer, as from a clock tree, and not
* from the pin, whose edge takes about 1 ns on the bench.
XCKBUF CLK VSS VSS VDD VDD CLKL sky130_fd_sc_hd__clkbuf_4
XCTRL  VDD VSS CLKL RST_N SPEED FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 CMP
+      TRACK AMP SAMP FB1 FB2 FB3 BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6
+      IBSEL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DRDY dapra_ctrl

.ends dapra
