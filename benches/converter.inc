* ==============================================================================
* converter.inc  Whole-converter harness shared by path, monitor and edges
* ==============================================================================
* The deck drives speed_s, xp and xn.

.include $ROOT/cells/gain_stage.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/dapra.spice
.include $ROOT/benches/harness.inc

* ---- converter ---------------------------------------------------------------
XDUT vdd 0 vinp vinn vrefp vrefn vcm clk rst_n speed
+    d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy dapra

