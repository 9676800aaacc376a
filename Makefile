# hubpinscaler build and checks

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
IVERILOG ?= iverilog

.PHONY: all rtl typical test-benches check clean

all: rtl

# Sequencer for ngspice's d_cosim
rtl: $(BUILD)/rtl/scaler_sequencer.vvp

$(BUILD)/rtl/scaler_sequencer.vvp: rtl/scaler_sequencer.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# Whole circuit at the typical corner
typical: rtl
	signoff sim signoff/hubpinscaler.toml system --corner tt

# Testbench measurements against stand-ins with known answers
test-benches: rtl
	python3 tests/test_benches.py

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
