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
# The kit cells are read first as black boxes, for the analog drivers that the
# RTL instantiates.
read_liberty -lib $liberty
read_slang rtl/dapra_ctrl.sv
hierarchy -check -top dapra_ctrl
synth -top dapra_ctrl -flatten

# ---- map ---------------------------------------------------------------------
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# One port a bit, for the SPICE netlist and the netlist benches. AMP and SAMP
# have a driver each in the RTL, so no two ports share a node.
splitnets -ports
opt_clean -purge

# ---- write -------------------------------------------------------------------
tee -o build/dapra_ctrl.stat.txt stat -liberty $liberty
write_json build/dapra_ctrl.json

# The benches simulate this netlist beside the RTL, so it takes a name of its own.
yosys rename dapra_ctrl dapra_ctrl_gates
write_verilog -noattr build/dapra_ctrl_gates.v
