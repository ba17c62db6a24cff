# ==============================================================================
# rtl.mk  dapra_ctrl synthesis and SPICE netlist
# ==============================================================================

.PHONY: rtl
rtl: build/dapra_ctrl.spice

build/dapra_ctrl.json: rtl/dapra_ctrl.sv rtl/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/dapra_ctrl.yosys.log -c rtl/synth.tcl

build/dapra_ctrl.spice: build/dapra_ctrl.json rtl/netlist.py
	python3 rtl/netlist.py
