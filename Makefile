# baftrack build and checks

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
LOGIC := build/logic
LAYOUT := build/layout
DETECTORS := peak_detector trough_detector
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic flow layout test signoff check channel crossings powerup plots area clean

all: logic layout flow

logic: $(LOGIC)/sequencer.spice $(LOGIC)/sequencer.vvp

# Compile the RTL for co-simulation in the whole-channel benches
$(LOGIC)/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

$(LOGIC)/cell_stubs.v: baftrack/logic_netlist.py
	mkdir -p $(LOGIC)
	$(PYTHON) -m baftrack.logic_netlist stubs $(CELL_SPICE) $@

$(LOGIC)/sequencer.raw.spice: rtl/sequencer.sv rtl/sequencer.tcl $(LOGIC)/cell_stubs.v
	LIBERTY=$(LIBERTY) BUILD=$(LOGIC) TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -c rtl/sequencer.tcl

$(LOGIC)/sequencer.spice: $(LOGIC)/sequencer.raw.spice baftrack/logic_netlist.py
	$(PYTHON) -m baftrack.logic_netlist finish $< $(LOGIC)/sequencer.json $(CELL_SPICE) $@ \
		--top sequencer --ports "clk rst_n cross mode boost freeze valid" --supplies "vddd vss"

# Place and route the sequencer and time it at the slow and fast corners
FLOW := build/flow
FLOW_NETLIST := $(FLOW)/results/ihp-sg13g2/sequencer/base/6_final.v

flow: $(FLOW_NETLIST)

# Drop the netlist when a later check fails, so that the next make runs again
$(FLOW_NETLIST): $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py) rtl/sequencer.sv
	$(PYTHON) flow/run.py --work $(FLOW) || { rm -f $@; exit 1; }

layout: $(foreach cell,$(DETECTORS),$(LAYOUT)/$(cell).gds)

$(LAYOUT)/%.gds: layout/detectors.py circuits/%.sp
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/detectors.py --out $(LAYOUT) $*

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# Print the events of the train even where a row misses
# signoff sim exits non-zero on a missed row, so its status is ignored; the
# event table fails by itself on a run that stopped before its events.
channel: all
	-signoff sim signoff/baftrack.toml channel_train --corner tt
	$(PYTHON) -m baftrack.events build/signoff/baftrack.sim.channel_train/spec/channel_train/tt/run.log

# Corner crossings outside the three signed-off corners, a record run outside CI
CROSSINGS := ss_cold:temp=70 ff_hot:vdd=1.14,vddd=1.14 ff_hot:temp=0 ss_cold:vdd=1.32,vddd=1.32 \
	ss_fastpassives: ff_slowpassives:
CROSSING_BENCHES := ac_spike ac_lfp psrr detector_loop comparator

crossings: all
	@mkdir -p build/crossings
	@: > build/crossings/summary.txt
	@status=0; for bench in $(CROSSING_BENCHES); do \
		for crossing in $(CROSSINGS); do \
			corner=$${crossing%%:*}; settings=$${crossing#*:}; \
			tag=$$bench-$$corner$$(echo $$settings | tr ',=' '__' | sed 's/^./-&/'); \
			at=$$(echo $$settings | tr ',' ' ' | sed 's/[^ ][^ ]*/--at &/g'); \
			echo "crossings: $$bench at $$corner $$settings"; \
			signoff sim benches/crossings.toml $$bench --corner $$corner $$at --samples 0 -j 2 \
				--out build/crossings/$$tag > build/crossings/$$tag.log 2>&1 || status=1; \
			grep '^row' build/crossings/$$tag.log | sed "s|^|$$corner $$settings: |" \
				>> build/crossings/summary.txt || status=1; \
		done; \
	done; cat build/crossings/summary.txt; exit $$status

# Power-up record at tt in both modes, outside CI
# Each mode's rest level comes from an operating point first, because the
# co-simulated deck runs one analysis, and the record's threshold sits 4 mV under it.
POWERUP_MODES := spike:1 lfp:0
POWERUP_RECORD := spike:0.3 lfp:0.6

powerup: all
	@mkdir -p build/powerup
	@: > build/powerup/summary.txt
	@status=0; for entry in $(POWERUP_MODES); do \
		name=$${entry%%:*}; level=$${entry#*:}; \
		record=$$(for r in $(POWERUP_RECORD); do [ "$${r%%:*}" = $$name ] && echo $${r#*:}; done); \
		echo "powerup: $$name mode, rest level"; \
		signoff sim benches/records.toml powerup_rest --corner tt --at spike_mode=$$level \
			--out build/powerup/rest_$$name > build/powerup/rest_$$name.log 2>&1 || status=1; \
		rest=$$(sed -n 's/^powerup_rest .*rest_v=\([0-9.e+-]*\).*/\1/p' build/powerup/rest_$$name.log); \
		if [ -z "$$rest" ]; then echo "powerup: no rest level for $$name mode"; status=1; continue; fi; \
		echo "powerup: $$name mode from 0 V, rest $$rest V, record $$record s"; \
		signoff sim benches/records.toml powerup --corner tt --at spike_mode=$$level \
			--at rest_level=$$rest --at record=$$record \
			--out build/powerup/up_$$name > build/powerup/up_$$name.log 2>&1 || status=1; \
		grep '^powerup ' build/powerup/up_$$name.log | sed "s|^|$$name: |" \
			>> build/powerup/summary.txt || status=1; \
	done; cat build/powerup/summary.txt; exit $$status

# Area of the undrawn blocks from their capacitors and devices
area:
	$(PYTHON) -m baftrack.area circuits/*.sp -- lna bias_bank vref_gen comparator

# Layout plots for the datasheet: doc/img/*_layout.png are this target's output
plots: layout
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/plot.py --layout $(LAYOUT) --out doc/img

clean:
	rm -rf build
