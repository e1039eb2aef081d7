SHELL := /bin/bash
CONFIG := signoff/euclase.toml
JOBS := $(shell nproc)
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
	for test in tests/*.test; do tclsh $$test || exit 1; done
	tests/rtl/run.sh $(BUILD)/rtl

signoff:
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: deps build unit
	signoff run -j $(JOBS) $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

loop: deps build
	signoff sim $(CONFIG) loop --corner tt

loop-steps: deps build
	for step in behavioural detector divider ring; do tclsh benches/loop_steps.tcl $$step || exit 1; done

vco tdc div: deps
	signoff sim $(CONFIG) $@ --corner tt

plots:
	tools/deps.sh gnuplot-nox
	tclsh tools/plots.tcl

clean:
	rm -rf $(BUILD)
