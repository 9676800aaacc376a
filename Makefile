# hubpinscaler build and checks

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog

.PHONY: all rtl layout pictures datasheet model-fault typical quiescent crossings flow test-benches check clean

all: rtl layout

# Sequencer for ngspice's d_cosim
rtl: $(BUILD)/rtl/scaler_sequencer.vvp

$(BUILD)/rtl/scaler_sequencer.vvp: rtl/scaler_sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# Drawn blocks, from their Magic scripts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# The macro reads its blocks from the build folder
$(BUILD)/layout/scaler_top.gds: $(BUILD)/layout/scaler_core.gds $(BUILD)/layout/scaler_bias.gds $(BUILD)/layout/scaler_buffer.gds

# Pictures of the drawn core and macro for the documents, outside CI
PYTHON_EXE ?= python3

pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py scaler_core
	$(PYTHON_EXE) layout/plot_layout.py scaler_top

# Datasheet curves, outside CI
VENV := $(BUILD)/venv

datasheet: rtl layout $(VENV)/bin/python
	$(VENV)/bin/python doc/make_plots.py

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib

# Model bench on a copy with the buffer's tail fault, outside CI
FAULT_COPY := $(BUILD)/model-fault

model-fault: rtl layout
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)/copy/build
	git archive HEAD | tar -x -C $(FAULT_COPY)/copy
	cp -r $(BUILD)/layout $(BUILD)/rtl $(FAULT_COPY)/copy/build/
	cd $(FAULT_COPY)/copy && patch -p1 < tests/faults/tail_one_finger.patch
	$(MAKE) -C $(FAULT_COPY)/copy layout
	signoff sim signoff/hubpinscaler.toml model --corner tt --out $(FAULT_COPY)/design -j 1
	cd $(FAULT_COPY)/copy && signoff sim signoff/hubpinscaler.toml model --corner tt --out ../fault -j 1

# Whole circuit at the typical corner
typical: all
	signoff sim signoff/hubpinscaler.toml system --corner tt

# Quiescent current of the output stage on the schematic, outside CI
quiescent: all
	signoff sim benches/design.toml quiescent --schematic

# Shortest benches at the crossings of the specification's ranges, outside CI
crossings: rtl layout
	python3 crossings/run_crossings.py

# Sequencer through the stock OpenROAD flow
flow:
	python3 flow/run_flow.py

# Testbench measurements against stand-ins with known answers
test-benches: rtl layout
	python3 tests/test_noise_devices.py
	python3 tests/test_benches.py
	python3 tests/test_capacitor_list.py
	python3 tests/test_logic_bench.py
	python3 tests/test_model_waveform.py
	python3 tests/test_model_bench.py
	python3 tests/test_model_noise.py
	python3 tests/test_flow_reports.py
	python3 tests/test_divider_order.py

# Sign-off of every configuration
check: all test-benches
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "Running signoff on $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
