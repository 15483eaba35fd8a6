# ANSLO build, simulation and sign-off

SEQ := build/seq
FLOW := build/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise stab well sleep wake

LAYOUT := build/layout
MODEL := build/model
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all seq flow layout model model-cards plot plots sim test pytest signoff clean iip3-codes iip3-model two-tone-extracted crossings swing mixer

all: seq flow layout model

# Build the sequencer for co-simulation
seq: $(SEQ)/anslo_seq.vvp

$(SEQ)/anslo_seq.vvp: rtl/anslo_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ rtl/anslo_seq.sv

# Place and route the sequencer with the stock flow, check and time it, and write its routed netlist
# The script empties build/flow first and writes the netlist last, after every check has passed.
flow: $(FLOW)/anslo_seq.spice $(FLOW)/anslo_seq_extracted.spice

$(FLOW)/anslo_seq.spice: rtl/anslo_seq.sv flow/seq_flow.py flow/spice_netlist.py flow/kit_netlist.py flow/config.mk \
		flow/anslo_seq.sdc flow/keep_gate.tcl flow/connect_gate.tcl
	python3 flow/seq_flow.py build

# Extract the routed sequencer from its GDS with Magic, with its junction areas, for the sleep bench
$(FLOW)/anslo_seq_extracted.spice: $(FLOW)/anslo_seq.spice flow/extract_seq.py flow/kit_netlist.py
	python3 flow/extract_seq.py

# Draw each cell with the kit's device generators
# Magic leaves a script at its first Tcl error and still exits 0, so each script empties its own
# folder under build/layout first and the GDS must be there after it.
LAYOUT_CELLS := $(basename $(notdir $(filter-out layout/procs.tcl,$(wildcard layout/*.tcl))))

layout: $(LAYOUT_CELLS:%=$(LAYOUT)/%.gds)

$(LAYOUT)/%.gds: layout/%.tcl layout/procs.tcl
	$(MAGIC) layout/$*.tcl
	test -f $@

# Compile the behavioural model for ngspice
model: $(MODEL)/anslo_lna.osdi

$(MODEL)/anslo_lna.osdi: model/anslo_lna.va
	mkdir -p $(MODEL)
	openvaf model/anslo_lna.va -o $@

# Fit the model at every corner and write its cards at code 8 into model/cards.spice, run by hand
model-cards: all
	python3 model/cards.py

# Plot the drawn cells for the documents
plot: $(LAYOUT_CELLS:%=doc/%.png)

doc/%.png: $(LAYOUT)/%.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $*

# Simulate the datasheet's curves and draw them into doc/, run by hand
plots: all
	python3 doc/plot_datasheet.py

# Run every bench once at the typical corner, side by side
# Each bench has its own run folder, and each prints its time when it ends. The output of each
# bench stays in build/sim/BENCH.log until all have ended.
sim: all
	@mkdir -p build/sim; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at tt, started"; \
	  ( start=$$(date +%s); \
	    signoff sim signoff/anslo.toml $$bench --corner tt --samples 0 -j 2 > build/sim/$$bench.log 2>&1; \
	    status=$$?; echo $$status > build/sim/$$bench.status; \
	    echo "== $$bench at tt, ended with status $$status after $$(( $$(date +%s) - start )) s" ) & \
	done; \
	wait; \
	status=0; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; cat build/sim/$$bench.log; \
	  [ "$$(cat build/sim/$$bench.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# Test the measurement code
pytest: all
	python3 -m pytest -q tests

# Sign off every configuration, then print what is still open
# The largest configuration starts first, and the others once its spec check has printed its verdict
# (or it has ended), because its fault check that follows leaves most cores idle while the spec
# benches of all of them at once would share every core. Each output stays in build/test/NAME.log
# until all have ended, then prints in turn.
LARGEST := signoff/anslo.toml

signoff: all
	@mkdir -p build/test; \
	for config in $(CONFIGS); do rm -f build/test/$$(basename $$config .toml).log build/test/$$(basename $$config .toml).status; done; \
	start=$$(date +%s); \
	for config in $(LARGEST) WAIT $(filter-out $(LARGEST),$(CONFIGS)); do \
	  if [ $$config = WAIT ]; then \
	    largest=build/test/$$(basename $(LARGEST) .toml); \
	    until [ -f $$largest.status ] || grep -Eq '^[A-Z]+ +spec ' $$largest.log 2>/dev/null; do sleep 5; done; \
	    echo "== the other configurations start after $$(( $$(date +%s) - start )) s"; \
	    continue; \
	  fi; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; \
	    echo "== signoff run $$config took $$(( $$(date +%s) - start )) s" ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Test the measurement code beside the sign-off, then print the tests' output
test: all
	@mkdir -p build/test; \
	python3 -m pytest -q tests > build/test/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || status=1; \
	echo "== pytest"; cat build/test/pytest.log; \
	exit $$status

# Two-tone IIP3 at codes 0, 4, 8, 12 and 15 at tt and at codes 0, 8 and 15 at ss_cold and ff_hot, run by hand
iip3-codes: all
	python3 measure/iip3_codes.py

# Model IIP3 against code at every corner, recorded in doc/iip3_model.txt, run by hand
iip3-model: all
	python3 measure/iip3_record.py model

# Transistor two-tone at tt at the default and the model's best code, recorded in
# doc/iip3_extracted.txt beside the model, run by hand
two-tone-extracted: all
	python3 measure/iip3_record.py extracted

# Transistor two-tone at code 8 into a switching mixer at tt and ss_cold, recorded in
# doc/iip3_mixer.txt beside the static gate load, run by hand
mixer: all
	python3 measure/iip3_record.py mixer

# Device voltages, compression and the largest safe input at every corner, recorded in
# doc/swing.txt, run by hand
swing: all
	python3 measure/swing_record.py

# Every bench at the supply, temperature and passives crossings that the corners leave out, run by hand
crossings: all
	python3 measure/crossings.py

clean:
	rm -rf build
