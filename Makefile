# ANSLO build, simulation and sign-off

SEQ := build/seq
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stab well sleep wake

.PHONY: all seq sim test pytest signoff clean iip3-codes crossings

all: seq

# Build the sequencer for co-simulation and for the sleep bench
seq: $(SEQ)/anslo_seq.spice $(SEQ)/anslo_seq.vvp

$(SEQ)/anslo_seq.spice: rtl/anslo_seq.sv rtl/synth.tcl rtl/synth.py
	python3 rtl/synth.py

$(SEQ)/anslo_seq.vvp: rtl/anslo_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ rtl/anslo_seq.sv

# Run every bench once at the typical corner
sim: all
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/anslo.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Test the measurement code
pytest: all
	python3 -m pytest -q tests

# Sign off every configuration, then print what is still open
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

# Two-tone IIP3 at every well code at tt and at codes 0, 8 and 15 at ss_cold and ff_hot, run by hand
iip3-codes: all
	python3 measure/iip3_codes.py

# Every bench at the supply, temperature and passives crossings that the corners leave out, run by hand
crossings: all
	python3 measure/crossings.py

clean:
	rm -rf build
