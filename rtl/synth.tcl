# ==============================================================================
# synth.tcl  dapra_ctrl to sky130_fd_sc_hd cells
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *tap* *fill* *decap* *diode* *conb*}

set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# ---- elaborate ---------------------------------------------------------------
read_slang rtl/dapra_ctrl.sv
hierarchy -check -top dapra_ctrl
synth -top dapra_ctrl -flatten

# ---- map ---------------------------------------------------------------------
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Two output ports on one net (AMP and SAMP) get a buffer each, so every
# port of the netlist is its own node.
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# ---- write -------------------------------------------------------------------
tee -o build/dapra_ctrl.stat.txt stat -liberty $liberty
write_json build/dapra_ctrl.json

# The benches simulate this netlist beside the RTL, so it takes a name of its own.
yosys rename dapra_ctrl dapra_ctrl_gates
write_verilog -noattr build/dapra_ctrl_gates.v
