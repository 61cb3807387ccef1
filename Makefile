CONFIG := signoff/subvane.toml
CORNER ?= tt
BENCHES := receive lna_noise s11 offset iq wakeup powerdown

.PHONY: all rtl test unit signoff pending blocks wakeup-long $(BENCHES)

all: rtl
	signoff sim $(CONFIG) receive --corner $(CORNER)

# LOGIC

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# TESTS

test: rtl unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ONE BENCH AT ONE CORNER

$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# BLOCK BENCHES, TT, BY HAND
# Each deck carries its own tt model lines and runs from a copy two levels
# below the root, so that its includes still reach spice/.

BLOCK_DECKS := $(wildcard benches/block/*.sp)

build/blocks/.spiceinit:
	mkdir -p build/blocks
	echo "set num_threads=1" > $@
	for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model" >> $@; done

blocks: build/blocks/.spiceinit
	for deck in $(BLOCK_DECKS); do \
	  name=$$(basename $$deck .sp); cp $$deck build/blocks/; \
	  (cd build/blocks && SPICE_USERINIT_DIR=. ngspice -b $$name.sp > $$name.log 2>&1) || exit 1; \
	  echo "$$name: build/blocks/$$name.log"; \
	done

# LONG WAKE-UP RECORD
# Runs to 5 us after EN at tt and ss_cold. The figures, drift_i_mv and
# drift_q_mv among them, go into runs/wakeup_long.txt, which is committed.

wakeup-long: rtl
	commit=$$(git rev-parse --short HEAD); \
	signoff sim runs/wakeup_long.toml wakeup --corner tt,ss_cold --at tstop=5.2u | tee build/wakeup_long.log; \
	{ echo "# make wakeup-long at commit $$commit, $$(date -u +%Y-%m-%d)"; \
	  grep -E '^wakeup (tt|ss_cold)' build/wakeup_long.log; } > runs/wakeup_long.txt
