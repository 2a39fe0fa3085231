PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

CTRL_RTL := rtl/wavdrop_ctrl.sv

.PHONY: build test-ctrl clean

build: build/wavdrop_ctrl_cosim.vvp build/ctrl/wavdrop_ctrl_gates.sp

build/wavdrop_ctrl_cosim.vvp: $(CTRL_RTL) rtl/wavdrop_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s wavdrop_ctrl_cosim -o $@ $^

build/ctrl/wavdrop_ctrl_gates.json: $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

build/ctrl/wavdrop_ctrl_gates.sp: build/ctrl/wavdrop_ctrl_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(STDCELL_SPICE) $@ --top wavdrop_ctrl --subcircuit wavdrop_ctrl_gates

test-ctrl:
	$(PYTHON) -m pytest -q tests/test_ctrl.py

clean:
	rm -rf build/wavdrop_ctrl_cosim.vvp build/ctrl
