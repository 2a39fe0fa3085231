PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow

CTRL_RTL := rtl/wavdrop_ctrl.sv
CTRL_FLOW_RESULTS := build/ctrl/flow/results/ihp-sg13g2/wavdrop_ctrl/base
CTRL_GATES := $(CTRL_FLOW_RESULTS)/6_final.v
MODEL_PARAMETERS := tests/cases/model_tt.txt
STEP_RECORD := build/signoff/wavdrop.sim.step_up/spec/step_up/tt/step_up.txt
POWER_GDS := build/gds/wavdrop_power.gds
POWER_SCHEMATIC := ip/wavdrop_power.sp ip/ldo_fvf.sp ip/ldo_shift.sp ip/ldo_array.sp

.PHONY: build layout layout-check layout-plot extract python step test test-ctrl test-measure ctrl-flow ctrl-reset ctrl-bench signoff limit-cycles model-check datasheet-plots crossings single-event clean

build: build/wavdrop_ctrl_cosim.vvp ctrl-flow build/ctrl/wavdrop_ctrl_routed.sp build/ctrl/sg13g2_stdcell.sp extract

# controller for d_cosim
build/wavdrop_ctrl_cosim.vvp: $(CTRL_RTL) rtl/wavdrop_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s wavdrop_ctrl_cosim -o $@ $^

# controller through the stock flow, and its slow clock-to-output delay for d_cosim
ctrl-flow: $(CTRL_GATES) build/ctrl/cosim_delay.inc

$(CTRL_GATES) build/ctrl/cosim_delay.inc &: $(CTRL_RTL) $(wildcard flow/wavdrop_ctrl/*) scripts/ctrl_flow.sh scripts/ctrl_timing.tcl
	PDK_ROOT=$(PDK_ROOT) PYTHON=$(PYTHON) FLOW_HOME=$(FLOW_HOME) sh scripts/ctrl_flow.sh

# routed controller as kit cells for the iq bench
build/ctrl/wavdrop_ctrl_routed.sp: $(CTRL_GATES) scripts/ctrl_spice.tcl
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/ctrl/spice.log -c scripts/ctrl_spice.tcl

build/ctrl/sg13g2_stdcell.sp: $(STDCELL_SPICE)
	mkdir -p $(@D)
	cp $< $@

# drawn power stage
layout: $(POWER_GDS)

# The kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and removes it
# after loading, so two builds at once (planted faults) break each other. Each build gets a folder of its own.
$(POWER_GDS): layout/wavdrop_power.py
	folder=$$(mktemp -d) && TMPDIR=$$folder $(PYTHON_EXE) layout/wavdrop_power.py; status=$$?; rm -rf $$folder; exit $$status

# The kit's deck misses rules e and f of the metals where both lines are wide, so this check stands in for them.
layout-check: $(POWER_GDS)
	$(PYTHON) scripts/wide_metal_space.py $< wavdrop_power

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

test: test-measure test-ctrl layout-check

test-measure: python
	$(PYTHON) -m pytest -q tests/test_measure.py tests/test_plot.py tests/test_merge_fingers.py tests/test_spice_deck.py \
	  tests/test_model.py tests/test_loop_gain.py tests/test_pm_bench.py tests/test_single_event_table.py \
	  tests/test_wide_metal_space.py

test-ctrl: build python
	$(PYTHON) -m pytest -q tests/test_ctrl.py

# controller reset test on the RTL and the gate netlist, and its bench around the model
ctrl-reset: $(CTRL_GATES)
	sh scripts/ctrl_reset.sh $(CTRL_GATES)

ctrl-bench:
	sh scripts/ctrl_bench.sh $(MODEL_PARAMETERS)

signoff: build
	signoff run signoff/wavdrop.toml

# long light-load records of the model at each corner's block runs, outside CI; results in doc/limit_cycles.rst
MODEL_CORNERS := tt:1.20 slow_cold:1.08 fast_hot:1.32

limit-cycles: build python
	for entry in $(MODEL_CORNERS); do echo $${entry%%:*}; done | xargs -P 3 -I{} sh -c \
	  'signoff sim signoff/wavdrop.toml model_blocks --corner {} --out build/limit_cycles/blocks_{} > build/limit_cycles_{}.log 2>&1'
	$(PYTHON) scripts/limit_cycles.py --out build/limit_cycles/records --table doc/limit_cycles.rst --jobs 6 \
	  --runs "signoff sim signoff/wavdrop.toml model_blocks --corner CORNER, power stage extracted" \
	  $(foreach entry,$(MODEL_CORNERS),$(entry):build/limit_cycles/blocks_$(firstword $(subst :, ,$(entry)))/spec/model_blocks/$(firstword $(subst :, ,$(entry)))/blocks.txt)

# the model beside the extracted transistors on step_up and step_down at each corner, outside CI; results in
# doc/model_check.rst
# signoff sim exits non-zero when a row misses, which must not stop the comparison; a run that left no record
# fails model_check.py instead.
MODEL_CHECK_CORNERS := tt:1.20 slow_cold:1.08 fast_hot:1.32 slow_hot:1.08
MODEL_CHECK := build/model_check

model-check: build python
	mkdir -p $(MODEL_CHECK)
	for entry in $(MODEL_CHECK_CORNERS); do for bench in model_blocks step_up step_down; do echo $$bench $${entry%%:*}; \
	  done; done | xargs -P 4 -n 2 sh -c 'signoff sim signoff/wavdrop.toml $$0 --corner $$1 --out $(MODEL_CHECK)/$$0_$$1 \
	  > $(MODEL_CHECK)/$$0_$$1.log 2>&1 || tail -n 2 $(MODEL_CHECK)/$$0_$$1.log'
	$(PYTHON) scripts/model_check.py --out $(MODEL_CHECK)/records --table doc/model_check.rst \
	  --runs "Each corner's records come from signoff sim of model_blocks, step_up and step_down at that corner at commit $(shell git rev-parse --short HEAD), power stage extracted." \
	  $(foreach entry,$(MODEL_CHECK_CORNERS),$(call model_check_corner,$(firstword $(subst :, ,$(entry))),$(lastword $(subst :, ,$(entry)))))

model_check_corner = $(1):$(2):$(MODEL_CHECK)/model_blocks_$(1)/spec/model_blocks/$(1)/blocks.txt:$(MODEL_CHECK)/step_up_$(1)/spec/step_up/$(1)/step_up.txt:$(MODEL_CHECK)/step_down_$(1)/spec/step_down/$(1)/step_down.txt

# the datasheet's plots, from the records of a whole signoff run and of make limit-cycles
SPEC_RUN := build/signoff/wavdrop/spec

datasheet-plots: python
	$(PYTHON) scripts/plot_datasheet.py --title "step_up at tt: power stage extracted, and the model (model bench)" \
	  comparison $(SPEC_RUN)/model/tt/step_up.txt $(SPEC_RUN)/model/tt/model_step.txt --output doc/model_step_tt.png
	$(PYTHON) scripts/plot_step.py $(SPEC_RUN)/startup/tt_iload_0.02/startup.txt doc/startup_tt.png \
	  --title "startup at tt, 20 mA, 2 us VIN ramp from 0, power stage extracted"
	$(PYTHON) scripts/plot_datasheet.py --title "FVF loop at tt, power stage extracted (pm bench)" \
	  loop $(SPEC_RUN)/pm/tt_iload_0.0005/pm_fvf.txt $(SPEC_RUN)/pm/tt_iload_0.02/pm_fvf.txt --output doc/fvf_loop_tt.png
	$(PYTHON) scripts/plot_datasheet.py --title "array current into 0.60 V, VIN 1.08 V, extracted (array bench)" \
	  array $(foreach corner,tt slow_cold fast_hot slow_hot,$(corner)=$(SPEC_RUN)/array/$(corner)_vdd_1.08/array_code.txt) \
	  --output doc/array_code.png
	$(PYTHON) scripts/plot_datasheet.py --title "supply rejection at 20 mA, code frozen, power stage extracted (psr bench)" \
	  psr $(foreach corner,tt slow_cold fast_hot slow_hot,$(corner)=$(SPEC_RUN)/psr/$(corner)/psr.txt) --output doc/psr.png
	$(PYTHON) scripts/plot_datasheet.py --title "model at tt, 3.0 mA for 1 ms (make limit-cycles)" \
	  record build/limit_cycles/records/tt_3000ua.txt --output doc/light_load_tt.png

# crossing runs, once outside CI; four runs at a time, each in its own folder
# The headroom benches, step_up and pm run at both ends of VIN, pm at both ends of the load, the others at the
# corner's VIN. step_up lands its load at the clock phase where the low_vin rows undershoot most.
CROSSING_CORNERS := tt_cold tt_hot slow_cold slow_hot fast_cold fast_hot slow_passives_fast fast_passives_slow
CROSSING_BENCHES := reach array
CROSSING_VIN_BENCHES := sat sat_top
CROSSING_STEP_EDGE := 1.0745e-6

crossings: build python
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  echo pm $$corner 1.08,1.32 iload=0.0005,0.02; \
	  echo step_up $$corner 1.08,1.32 edge=$(CROSSING_STEP_EDGE); \
	  for bench in $(CROSSING_VIN_BENCHES); do echo $$bench $$corner 1.08,1.32 -; done; \
	  for bench in $(CROSSING_BENCHES); do echo $$bench $$corner corner -; done; done | \
	xargs -P 4 -n 4 sh -c 'at=$$( [ $$2 = corner ] || echo "--at vdd=$$2" ); \
	  more=$$( [ $$3 = - ] || echo "--at $$3" ); \
	  signoff sim crossings/wavdrop_crossings.toml $$0 --corner $$1 $$at $$more --out build/crossings/$$0_$$1 \
	  > build/crossings/$$0_$$1.txt 2>&1; grep -E "^$$0 " build/crossings/$$0_$$1.txt || tail -n 3 build/crossings/$$0_$$1.txt'

# single-event pulses at the pass gate, each corner, load and charge, SINGLE_EVENT_JOBS runs at a time in a fixed
# order
SINGLE_EVENT_JOBS ?= 2
SINGLE_EVENT_CORNERS := tt slow_cold fast_hot slow_hot
SINGLE_EVENT_LOADS := 0.0005 0.02
SINGLE_EVENT_CHARGES := 1e-13 3e-13 1e-12
SINGLE_EVENT_RUNS := $(foreach corner,$(SINGLE_EVENT_CORNERS),$(foreach load,$(SINGLE_EVENT_LOADS),\
  $(foreach charge,$(SINGLE_EVENT_CHARGES),$(corner):$(load):$(charge))))

single-event: build python
	mkdir -p build/single_event
	for run in $(SINGLE_EVENT_RUNS); do echo $$run; done | xargs -P $(SINGLE_EVENT_JOBS) -I{} sh -c \
	  'set -- $$(echo {} | tr : " "); name=build/single_event/$$1_$$2_$$3; start=$$(date +%s); \
	  signoff sim signoff/wavdrop.toml single_event --corner $$1 --at iload=$$2 --at charge=$$3 --out $$name \
	  > $$name.txt 2>&1; echo $$(( $$(date +%s) - start )) > $$name.time; git rev-parse --short HEAD > $$name.commit; \
	  tail -n 2 $$name.txt'
	$(PYTHON) scripts/single_event_table.py --output doc/single_event.rst \
	  $(foreach run,$(SINGLE_EVENT_RUNS),$(run):build/single_event/$(subst :,_,$(run)))

clean:
	rm -rf build/wavdrop_ctrl_cosim.vvp build/ctrl build/python.stamp $(POWER_GDS) build/extracted
