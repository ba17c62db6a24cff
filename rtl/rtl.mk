# ==============================================================================
# rtl.mk  dapra_ctrl synthesis, SPICE netlist and Icarus benches
# ==============================================================================

.PHONY: rtl logic reset
rtl: build/dapra_ctrl.spice build/cosim/dapra_ctrl_cosim.spice build/cosim/dapra_ctrl_logic.vvp

build/dapra_ctrl.json build/dapra_ctrl_gates.v &: rtl/dapra_ctrl.sv rtl/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/dapra_ctrl.yosys.log -c rtl/synth.tcl

build/dapra_ctrl.spice: build/dapra_ctrl.json rtl/netlist.py
	python3 rtl/netlist.py

# ---- Icarus benches on the RTL and the netlist ---------------------------------
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ICARUS      := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1
LOGIC_DUTS  := rtl/dapra_ctrl.sv build/dapra_ctrl_gates.v rtl/tb/dapra_ctrl_netlist.sv
CELL_FILES  := $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

# ---- co-simulation split for path_cosim ----------------------------------------
build/cosim/dapra_ctrl_cosim.spice build/cosim/dapra_ctrl_logic.v &: build/dapra_ctrl.json rtl/cosim.py rtl/netlist.py
	python3 rtl/cosim.py

# The flip-flops take one 1 ps tick from clock to output, only to order their
# updates; the gates take none. The 0.3 ns of a dfrtp_1's clock to output at the
# typical corner (Liberty) is the d_cosim delay in benches/path_cosim.sp, so
# that ngspice never steps back across an output that Icarus has already made
# (doc/failures.md, entry 38). The logic's timing at the corners is the flow's
# to judge.
build/cosim/dapra_ctrl_logic.vvp: build/cosim/dapra_ctrl_logic.v $(CELL_FILES) rtl/rtl.mk
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.001 -s dapra_ctrl_logic -o $@ $(filter %.v,$^)

build/logic/dapra_ctrl_tb.vvp: rtl/tb/dapra_ctrl_tb.sv $(LOGIC_DUTS) $(CELL_FILES)
	mkdir -p build/logic
	$(ICARUS) -s dapra_ctrl_tb -o $@ $^

build/reset/dapra_ctrl_reset_tb.vvp: rtl/tb/dapra_ctrl_reset_tb.sv $(LOGIC_DUTS) $(CELL_FILES)
	mkdir -p build/reset
	$(ICARUS) -s dapra_ctrl_reset_tb -o $@ $^

logic: build/logic/dapra_ctrl_tb.vvp
	vvp -n $<

reset: build/reset/dapra_ctrl_reset_tb.vvp
	vvp -n $<
