SHELL := /bin/bash
CONFIG := signoff/euclase.toml
# the loop runs take longest and come last in the rows' order, so the sign-off run
# gets four slots more than the machine has cores, which starts them at once
JOBS := $(shell echo $$(( $$(nproc) + 4 )))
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
