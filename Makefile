CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell tclsh scripts/benches.tcl signoff/subvane.toml)
ifneq ($(.SHELLSTATUS),0)
$(error scripts/benches.tcl found no bench list in signoff/subvane.toml)
endif

# The sequencer and flow benches keep the targets of the same names below,
# which run the logic testbench and the whole ORFS flow.
CORNER_BENCHES := $(filter-out sequencer flow,$(BENCHES))

.PHONY: all rtl layout test unit signoff pending blocks crossed wakeup-long two-tone $(CORNER_BENCHES)

all: rtl
	signoff sim signoff/subvane.toml receive --corner $(CORNER)

# LOGIC

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

.PHONY: sequencer flow

sequencer:
	tclsh scripts/sequencer.tcl

# The flow starts from an empty folder every time, because ORFS does not
# rerun its steps when only the SDC or the configuration has changed. Its
# gate-level netlist then becomes a subcircuit of the kit's cells for the
# powerdown bench.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

flow:
	rm -rf build/flow
	mkdir -p build/flow
	MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow > build/flow/flow.log 2>&1 \
	  || { tail -40 build/flow/flow.log; exit 1; }
	tclsh scripts/verilog_to_spice.tcl $(FLOW_RESULTS)/6_final.v $(STDCELL_SPICE) sequencer_cells "CLK EN BIAS_EN LNA_EN CLAMP READY" > build/flow/sequencer_cells.tmp
	mv build/flow/sequencer_cells.tmp build/flow/sequencer_cells.sp

# LAYOUT

layout: build/extracted/rx_core_merged.spice

build/gds/rx_core.gds: layout/rx_core.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rx_core.tcl

# Magic extracts every finger as a device of its own, which made a receive
# run 1.6 times as long as on the schematic. Parallel fingers are merged into
# one device with m, and the kit then draws each merged device's mismatch
# once, as it does for one device of the schematic.
build/extracted/rx_core_merged.spice: build/gds/rx_core.gds scripts/merge_fingers.tcl
	signoff extract layout/extract.toml rx_core
	tclsh scripts/merge_fingers.tcl build/extracted/rx_core.spice > $@

# TESTS
# Every configuration runs whole, and the target fails if any of them fails.

test: rtl layout flow unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER

$(CORNER_BENCHES): rtl
	signoff sim signoff/subvane.toml $@ --corner $(CORNER)

# BLOCK BENCHES AND CROSSED CORNERS

CROSSED := ff_bcs_low_hot ss_wcs_high_cold ss_bcs_low_cold ff_wcs_high_hot sf_low_cold fs_low_cold sf_high_hot fs_high_hot
BLOCK_BENCHES := $(patsubst benches/block/%.sp,block_%,$(wildcard benches/block/*.sp))
CROSSED_BENCHES := $(BLOCK_BENCHES) offset s11 lna_noise tia_loop startup receive
CROSSED_JOBS ?= 2
comma := ,
empty :=
space := $(empty) $(empty)

blocks:
	signoff sim runs/crossed.toml $(BLOCK_BENCHES) --corner $(CORNER) -j 2

# A bench that fails at a crossing is recorded with the rest, so the runs'
# exit codes are ignored. Where a log, a table or a run's figures are
# missing, the script still writes the record with the gap in it, and fails.
# The old logs and run folders go first, so that none of them is recorded
# for a run that stopped early.
crossed: rtl layout
	rm -rf build/crossed $(addprefix build/signoff/crossed.sim.,$(CROSSED_BENCHES))
	mkdir -p build/crossed
	commit=$$(git rev-parse --short HEAD); \
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim runs/crossed.toml $$bench --corner $(subst $(space),$(comma),$(CROSSED)) --samples 0 -j $(CROSSED_JOBS) > build/crossed/$$bench.log 2>&1; \
	done; \
	tclsh scripts/crossed.tcl runs/crossed.txt $$commit $$(date -u +%Y-%m-%d) build/crossed build/signoff "$(CROSSED)" "$(CROSSED_BENCHES)"

# LONG WAKE-UP RECORD
# Runs to 5 us after EN at tt and ss_cold. The figures, drift_i_mv and
# drift_q_mv among them, go into runs/wakeup_long.txt, which is committed.
# The bench reads the extracted core, so the layout comes first. A corner
# whose figures are missing stays in the record as signoff's own line, and
# the target fails.

wakeup-long: rtl layout
	commit=$$(git rev-parse --short HEAD); \
	signoff sim runs/wakeup_long.toml wakeup_long --corner tt,ss_cold --at tstop=5.06u | tee build/wakeup_long.log; \
	{ echo "# make wakeup-long at commit $$commit, $$(date -u +%Y-%m-%d)"; \
	  grep -E '^wakeup_long (tt|ss_cold)' build/wakeup_long.log; } > runs/wakeup_long.txt; \
	test $$(grep -c 'drift_q_mv=' runs/wakeup_long.txt) -eq 2

# TWO-TONE RECORD
# Two tones 4.0 and 4.5 MHz above the LO at LOW and HIGH dBm each, on
# transistors with the extracted core, at tt and ss_hot. Each run carries
# about 1 us of running LO, so this stays out of make test. The runs' exit
# codes are ignored, and the script writes runs/two_tone.txt with any missing
# run or figure in it, and then fails. At -40 dBm the IM3 products (35 to
# 150 uV) were as small as the transient's own integration error, and at
# -28 dBm the two-tone peaks clip the outputs, so the IIP3 is read at -34 dBm.

LOW ?= -34
HIGH ?= -28
TWO_TONE_RUNS := build/signoff/two_tone.sim.two_tone/spec/two_tone

two-tone: layout
	rm -rf build/signoff/two_tone.sim.two_tone
	commit=$$(git rev-parse --short HEAD); \
	signoff sim runs/two_tone.toml two_tone --corner tt,ss_hot --at tone_dbm=$(LOW),$(HIGH) -j 4; \
	tclsh scripts/two_tone.tcl runs/two_tone.txt $$commit $$(date -u +%Y-%m-%d) $(TWO_TONE_RUNS) "tt ss_hot" "$(LOW) $(HIGH)"

# DATASHEET
# RUN is the folder that a signoff run leaves. It records no commit or date,
# so the caller gives both (COMMIT= and DATE=). The results table is also
# written into README.md, between its two marker lines.

.PHONY: datasheet
RUN ?= build/signoff/subvane
RUN_CONFIG ?= signoff/subvane.toml
PYTHON_EXE ?= python3
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

datasheet: build/gds/rx_core.gds
	tclsh scripts/datasheet.tcl $(RUN) $(RUN_CONFIG) "$(COMMIT)" "$(DATE)" doc/results.rst README.md build/datasheet
	rm -f doc/images/gain.png doc/images/baseband.png doc/images/wakeup.png
	gnuplot -c doc/plots.gp build/datasheet doc/images
	$(PYTHON_EXE) scripts/render_layout.py build/gds/rx_core.gds $(LAYER_PROPERTIES) doc/images/rx_core_layout.png

# MODEL PARAMETERS
# The sequencer's bench reads each corner's baseband parameters from
# tests/cases. MODEL_CONFIG is named by its file, as its run folder is.

.PHONY: model-params
MODEL_CONFIG ?= signoff/subvane.toml
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
MODEL_RUNS = build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model_offset/spec/model_offset

model-params: rtl
	rm -rf $(MODEL_RUNS)
	signoff sim $(MODEL_CONFIG) model_offset --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 2
	commit=$$(git rev-parse --short HEAD); \
	for corner in $(MODEL_CORNERS); do \
	  test -f $(MODEL_RUNS)/$$corner/baseband.params || { echo "no baseband parameters at $$corner"; exit 1; }; \
	  { echo "# Written by the model_offset bench at $$corner on commit $$commit. Rewrite with make model-params."; \
	    cat $(MODEL_RUNS)/$$corner/baseband.params; } > tests/cases/baseband_$$corner.params; \
	done
