SHELL := /bin/bash
CONFIG := signoff/euclase.toml
JOBS := $(shell nproc)
BUILD := build
CORNER := tt
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all deps build rtl synth unit planted mutants logic-against signoff test loop loop-full loop-reference loop-steps vco vco-table tdc tdc-full div flow plots pending clean

all: build

deps:
	@tools/deps.sh

build: rtl synth $(BUILD)/model/oscillator.osdi

rtl: $(BUILD)/rtl/loop_harness

$(BUILD)/rtl/loop_harness: $(RTL) benches/cosim/loop_harness.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s loop_harness $(RTL) benches/cosim/loop_harness.sv

synth: $(BUILD)/rtl/synth.log

$(BUILD)/rtl/synth.log: $(RTL)
	@mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL) --top euclase_logic; synth -top euclase_logic; check -assert; stat"

$(BUILD)/model/oscillator.osdi: model/oscillator.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

unit: rtl
	for test in tests/*.test; do tclsh $$test || exit 1; done
	tests/rtl/run.sh $(BUILD)/rtl
	tools/planted.sh
	tools/mutants.sh

planted:
	tools/planted.sh

mutants:
	tools/mutants.sh

REV := 2bc4ab0
logic-against:
	tools/logic_against.sh $(REV)

signoff:
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: deps build unit
	signoff run -j $(JOBS) $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

loop: deps build
	signoff sim $(CONFIG) loop --corner tt

loop-full: deps build
	LOOP_FORM=one_run signoff sim $(CONFIG) loop --corner $(CORNER)

loop-reference: deps build
	LOOP_FORM=one_run LOOP_REFERENCE=1 signoff sim $(CONFIG) loop --corner $(CORNER)

loop-steps: deps build
	for step in behavioural detector divider ring; do tclsh benches/loop_steps.tcl $$step || exit 1; done

vco tdc div: deps
	signoff sim $(CONFIG) $@ --corner tt

# the logic through the stock flow, once
flow: deps
	signoff sim $(CONFIG) flow

# sim judges every row at every corner it is given, so the rows of one corner miss at
# the others; the recording step checks that each corner's bench ran to its end
vco-table: deps
	commit=$$(git rev-parse HEAD) && \
	{ VCO_TABLE=full signoff sim $(CONFIG) vco --corner tt,ss,ff -j 3 --out $(BUILD)/vco-table; \
	tclsh tools/record_tables.tcl $(BUILD)/vco-table $$commit; }

tdc-full: deps
	TDC_SWEEP=full signoff sim $(CONFIG) tdc --corner $(CORNER)

plots:
	tools/deps.sh gnuplot-nox
	tclsh tools/plots.tcl $(PLOTS)

clean:
	rm -rf $(BUILD)
