Dapra path_cosim bench: whole converter at 500 kS/s, the logic co-simulated in Icarus
* ==============================================================================
* path_cosim.sp  Whole converter, 500 kS/s, twelve DC inputs; analog blocks on
*                transistors, dapra_ctrl's flip-flops and gates in Icarus
* ==============================================================================
* The same supply ramp, reset, discarded frame and inputs as path. dapra_ctrl
* runs as build/cosim/dapra_ctrl_cosim.spice (rtl/cosim.py, built by make rtl):
* its output buffers and the cells that receive FLASH and CMP stay kit
* transistors, the rest runs in build/cosim/dapra_ctrl_logic.vvp through one
* d_cosim instance. The logic clock enters Icarus from the clock buffer's
* output, as it reaches the flip-flops in path.
*
* The bench of path_error, path_monotonic, capture_margin and
* sdc_input_delay_margin at every corner (signoff/dapra.toml). Its post-
* processor prints the words, then the decisions' margins to the CLKL edges
* that take them and the CMP and FLASH arrivals (dapra/capture.py).

.param speed_pin = {vdd}

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/dapra.spice
.include $ROOT/build/cosim/dapra_ctrl_cosim.spice
.include $ROOT/benches/harness.inc

* ---- converter with the co-simulated logic -----------------------------------
.subckt dapra_cosim VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N SPEED
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DRDY
XANA   VDD VSS VINP VINN VREFP VREFN VCM CLK
+      FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 CMP TRACK AMP SAMP FB1 FB2 FB3
+      BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 IBSEL dapra_analog
XCKBUF CLK VSS VSS VDD VDD CLKL sky130_fd_sc_hd__clkbuf_4
XCTRL  VDD VSS CLKL RST_N SPEED FLASH0 FLASH1 FLASH2 FLASH3 FLASH4 FLASH5 CMP
+      TRACK AMP SAMP FB1 FB2 FB3 BP0 BP1 BP2 BP3 BP4 BP5 BP6 BN0 BN1 BN2 BN3 BN4 BN5 BN6
+      IBSEL D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 DRDY dapra_ctrl_cosim
.ends dapra_cosim

XDUT vdd 0 vinp vinn vrefp vrefn vcm clk rst_n speed
+    d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy dapra_cosim

* ---- bridges and the logic -----------------------------------------------------
* Into Icarus at half the supply, 10 ps after the crossing. Out of Icarus as
* edges of 100 ps, about a kit flip-flop's into one gate; every such net drives
* a kit cell, never an analog block. Each output of the logic leaves d_cosim
* 0.3 ns after the event in Icarus, about a dfrtp_1's clock to output at the
* typical corner; the flip-flops in Icarus take one 1 ps tick (rtl/rtl.mk).
* With the delay here rather than in Icarus, ngspice, which steps back from a
* rejected step, never lands before an output that Icarus has already made
* (doc/failures.md, entry 38).
.model cosim_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model dapra_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dapra_ctrl_logic.vvp"] delay=0.3n

* XSPICE devices would cut trtol to 1 (signoff-notes, ngspice item 17); keep the
* harness's value.
.option xtrtol=7

.include $ROOT/benches/path_inputs.inc
.include $ROOT/benches/sar_guards.inc

.control
set wr_vecnames
set wr_singlescale
save xp xn clk drdy d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd xdut.clkl xdut.cmp
+ xdut.flash0 xdut.flash1 xdut.flash2 xdut.flash3 xdut.flash4 xdut.flash5
+ xdut.xana.xcmp.sp xdut.xana.xcmp.sn
+ xdut.xana.xflash.xc0.sp xdut.xana.xflash.xc0.sn xdut.xana.xflash.xc1.sp xdut.xana.xflash.xc1.sn
+ xdut.xana.xflash.xc2.sp xdut.xana.xflash.xc2.sn xdut.xana.xflash.xc3.sp xdut.xana.xflash.xc3.sn
+ xdut.xana.xflash.xc4.sp xdut.xana.xflash.xc4.sn xdut.xana.xflash.xc5.sp xdut.xana.xflash.xc5.sn
tran 2n 28.3u 0 20n
wrdata path_cosim.txt v(xp) v(xn) v(clk) v(drdy) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(vdd)
+ v(xdut.clkl) v(xdut.cmp) v(xdut.flash0) v(xdut.flash1) v(xdut.flash2) v(xdut.flash3) v(xdut.flash4) v(xdut.flash5)
+ v(xdut.xana.xcmp.sp) v(xdut.xana.xcmp.sn)
+ v(xdut.xana.xflash.xc0.sp) v(xdut.xana.xflash.xc0.sn) v(xdut.xana.xflash.xc1.sp) v(xdut.xana.xflash.xc1.sn)
+ v(xdut.xana.xflash.xc2.sp) v(xdut.xana.xflash.xc2.sn) v(xdut.xana.xflash.xc3.sp) v(xdut.xana.xflash.xc3.sn)
+ v(xdut.xana.xflash.xc4.sp) v(xdut.xana.xflash.xc4.sn) v(xdut.xana.xflash.xc5.sp) v(xdut.xana.xflash.xc5.sn)
.endc
.end
