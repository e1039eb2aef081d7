SHELL := /bin/bash
CONFIG := signoff/euclase.toml
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all deps build rtl synth unit signoff test loop loop-steps vco tdc div plots pending clean

all: build

deps:
	@tools/deps.sh

build: rtl synth

rtl: $(BUILD)/rtl/loop_harness

$(BUILD)/rtl/loop_harness: $(RTL) benches/cosim/loop_harness.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s loop_harness $(RTL) benches/cosim/loop_harness.sv

synth: $(BUILD)/rtl/synth.log

$(BUILD)/rtl/synth.log: $(RTL)
	@mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL) --top euclase_logic; synth -top euclase_logic; check -assert; stat"

unit: rtl
	tclsh tests/measure.test
	tclsh tests/tdc_decode.test
	tclsh tests/loop.test
	tests/rtl/run.sh $(BUILD)/rtl

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: deps build unit
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

loop: deps build
	signoff sim $(CONFIG) loop --corner tt

loop-steps: deps build
	for step in behavioural detector divider ring; do tclsh benches/loop_steps.tcl $$step || exit 1; done

vco tdc div: deps
	signoff sim $(CONFIG) $@ --corner tt

plots:
	tclsh tools/plots.tcl

clean:
	rm -rf $(BUILD)
