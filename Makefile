PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CTRL_RTL := rtl/wavdrop_ctrl.sv
STEP_RECORD := build/signoff/wavdrop.sim.step_up/spec/step_up/tt/step_up.txt
POWER_GDS := build/gds/wavdrop_power.gds
POWER_SCHEMATIC := ip/wavdrop_power.sp ip/ldo_fvf.sp ip/ldo_shift.sp ip/ldo_array.sp

.PHONY: build layout layout-plot extract python step test test-ctrl test-measure signoff crossings clean

build: build/wavdrop_ctrl_cosim.vvp build/ctrl/wavdrop_ctrl_gates.sp build/ctrl/sg13g2_stdcell.sp extract

# controller for d_cosim
build/wavdrop_ctrl_cosim.vvp: $(CTRL_RTL) rtl/wavdrop_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s wavdrop_ctrl_cosim -o $@ $^

# controller as kit cells for the iq bench
build/ctrl/wavdrop_ctrl_gates.json: $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

build/ctrl/wavdrop_ctrl_gates.sp: build/ctrl/wavdrop_ctrl_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(STDCELL_SPICE) $@ --top wavdrop_ctrl --subcircuit wavdrop_ctrl_gates

build/ctrl/sg13g2_stdcell.sp: $(STDCELL_SPICE)
	mkdir -p $(@D)
	cp $< $@

# drawn power stage
layout: $(POWER_GDS)

$(POWER_GDS): layout/wavdrop_power.py
	$(PYTHON_EXE) layout/wavdrop_power.py

layout-plot: $(POWER_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/wavdrop_power_layout.png

# Magic gives every finger a device of its own, which would make the transient benches three to four times slower.
extract: layout build/extracted/wavdrop_power_merged.spice

build/extracted/wavdrop_power.spice: $(POWER_GDS) $(POWER_SCHEMATIC) signoff/wavdrop_power.toml
	signoff extract signoff/wavdrop_power.toml wavdrop_power

build/extracted/wavdrop_power_merged.spice: build/extracted/wavdrop_power.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

# python packages of the measurements, tests and plot
python: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# main job: the typical load step and its plot
step: build python
	signoff sim signoff/wavdrop.toml step_up --corner tt
	$(PYTHON) scripts/plot_step.py $(STEP_RECORD) doc/step_up_tt.png --title "step_up at tt, 1.20 V, 27 C, power stage extracted"

test: test-measure test-ctrl

test-measure: python
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_plot.py tests/test_merge_fingers.py

test-ctrl: build python
	$(PYTHON) -m pytest -q tests/test_ctrl.py

signoff: build
	signoff run signoff/wavdrop.toml

# crossing runs, once outside CI; four runs at a time, each in its own folder
CROSSING_CORNERS := slow_hot fast_cold slow_passives_fast fast_passives_slow
CROSSING_BENCHES := sat reach array step_up

crossings: build python
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	xargs -P 4 -n 2 sh -c 'signoff sim crossings/wavdrop_crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 \
	  > build/crossings/$$0_$$1.txt 2>&1; grep -E "^$$0 " build/crossings/$$0_$$1.txt || tail -n 3 build/crossings/$$0_$$1.txt'

clean:
	rm -rf build/wavdrop_ctrl_cosim.vvp build/ctrl build/python.stamp $(POWER_GDS) build/extracted
