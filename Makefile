CORNER ?= tt
BENCHES := receive lna_noise s11 offset iq wakeup powerdown tia_loop startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout test unit signoff pending blocks crossed wakeup-long $(BENCHES)

all: rtl
	signoff sim signoff/subvane.toml receive --corner $(CORNER)

# LOGIC

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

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

test: rtl layout unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER

$(BENCHES): rtl
	signoff sim signoff/subvane.toml $@ --corner $(CORNER)

# BLOCK BENCHES AND CROSSED CORNERS

CROSSED := ff_bcs_low_hot ss_wcs_high_cold ss_bcs_low_cold ff_wcs_high_hot sf_low_cold fs_low_cold sf_high_hot fs_high_hot
BLOCK_BENCHES := $(patsubst benches/block/%.sp,block_%,$(wildcard benches/block/*.sp))
CROSSED_BENCHES := $(BLOCK_BENCHES) offset s11 lna_noise tia_loop startup
comma := ,
empty :=
space := $(empty) $(empty)

blocks:
	signoff sim runs/crossed.toml $(BLOCK_BENCHES) --corner $(CORNER) -j 2

crossed:
	commit=$$(git rev-parse --short HEAD); mkdir -p build/crossed; \
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim runs/crossed.toml $$bench --corner $(subst $(space),$(comma),$(CROSSED)) --samples 0 -j 2 > build/crossed/$$bench.log 2>&1; \
	done; \
	{ echo "# make crossed at commit $$commit, $$(date -u +%Y-%m-%d), schematic, no mismatch"; \
	  echo "# signoff sim runs/crossed.toml BENCH --corner $(subst $(space),$(comma),$(CROSSED)) --samples 0"; \
	  echo; echo "# VERDICTS"; \
	  for bench in $(CROSSED_BENCHES); do grep -E "^$$bench |^SIGNOFF" build/crossed/$$bench.log || echo "$$bench: no output"; done; \
	  echo; echo "# ROWS"; \
	  for bench in $(CROSSED_BENCHES); do grep -E "^\| [a-z]" build/signoff/crossed.sim.$$bench/spec/table.md | grep -v "^| Row"; done; \
	  echo; echo "# FIGURES"; \
	  for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	    log=build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/run.log; \
	    if [ -f $$log ]; then \
	      echo "$$bench $$corner: $$(awk '/^[A-Za-z_][A-Za-z0-9_]* += +[-+0-9.]/ { printf "%s%s=%s", sep, $$1, $$3; sep = ", " }' $$log)"; \
	    else echo "$$bench $$corner: no run log"; fi; \
	  done; done; } > runs/crossed.txt

# LONG WAKE-UP RECORD
# Runs to 5 us after EN at tt and ss_cold. The figures, drift_i_mv and
# drift_q_mv among them, go into runs/wakeup_long.txt, which is committed.

wakeup-long: rtl
	commit=$$(git rev-parse --short HEAD); \
	signoff sim runs/wakeup_long.toml wakeup_long --corner tt,ss_cold --at tstop=5.06u | tee build/wakeup_long.log; \
	{ echo "# make wakeup-long at commit $$commit, $$(date -u +%Y-%m-%d)"; \
	  grep -E '^wakeup_long (tt|ss_cold)' build/wakeup_long.log; } > runs/wakeup_long.txt
