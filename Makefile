PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/doubler.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

.PHONY: sim test check signoff bench filter-error contributors clean trim-mismatch crossings layout layout-plot \
	datasheet flow noise startup feedthrough-mismatch headroom-crossings

EXTRACTION := build/pex/doubler_core.spice

sim: $(EXTRACTION)
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER) --samples 0

bench: $(EXTRACTION)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Each drawn leaf is signed off on its own, three at a time, before the whole circuit. The whole
# circuit runs even when a leaf fails, and make then fails with the leaves' status.
LEAF_CONFIGS := doubler_core polyphase phase_shifter trim_dac offset_dac bias
LEAF_RUNS := $(addprefix signoff-,$(LEAF_CONFIGS))

.PHONY: $(LEAF_RUNS)
signoff: layout
	$(MAKE) --no-print-directory --output-sync=target -k -j 3 $(LEAF_RUNS); leaves=$$?; \
	$(SIGNOFF) run $(CONFIG) && exit $$leaves

$(LEAF_RUNS): signoff-%:
	$(SIGNOFF) run signoff/$*.toml

check: test signoff

filter-error:
	$(SIGNOFF) sim $(CONFIG) filter_error --corner $(CORNER)

contributors:
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --samples 30 -j 2 --schematic --out build/contributors/signoff
	$(PYTHON) benches/contributors.py --header-from build/contributors/signoff/spec/doubler/tt \
		--seeds-from build/contributors/signoff/spec/doubler --out build/contributors

clean:
	rm -rf build spec .pytest_cache

# VIEW=--schematic runs a recorded target on the core's schematic, into a folder of its own
VIEW ?=
VIEW_SUFFIX := $(if $(VIEW),_schematic,)

trim-mismatch: $(EXTRACTION)
	$(SIGNOFF) sim $(CONFIG) trim_mismatch --corner tt $(VIEW) --out build/trim_mismatch$(VIEW_SUFFIX)
	cat build/trim_mismatch$(VIEW_SUFFIX)/spec/trim_mismatch/tt/trim_mismatch.md

# KNOB TRIM ON MISMATCH SEEDS
# eight fixed seeds at each corner, two corners at a time with four ngspice runs each
feedthrough-mismatch: $(EXTRACTION)
	$(SIGNOFF) sim $(CONFIG) knob_mismatch --corner tt,ss_cold,ff_hot -j 2 --out build/knob_mismatch
	for corner in tt ss_cold ff_hot; do echo "$$corner"; cat build/knob_mismatch/spec/knob_mismatch/$$corner/knob_mismatch.md; done

# CROSSINGS
# signoff exits 1 when a crossing misses a row, so those exits are ignored and crossings.py
# fails instead on any run that left no figures. The passives-against-devices corners are not
# in the specification, so they come from a configuration in build/ that CI never reads.
CROSSINGS := build/crossings$(VIEW_SUFFIX)
CROSSING_FLAGS = --at fin_mhz=200.5,203.0 --samples 0 -j 3 $(VIEW)
CROSSING_RUNS := ss_cold_85c ff_hot_1v62 ff_hot_cold ss_cold_1v98 tt_1v62 ss_rc_low ff_rc_high

crossings:
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	-$(SIGNOFF) sim $(CONFIG) doubler --corner ss_cold --at temp=85 $(CROSSING_FLAGS) --out $(CROSSINGS)/ss_cold_85c
	-$(SIGNOFF) sim $(CONFIG) doubler --corner ff_hot --at vdd=1.62 $(CROSSING_FLAGS) --out $(CROSSINGS)/ff_hot_1v62
	-$(SIGNOFF) sim $(CONFIG) doubler --corner ff_hot --at temp=-20 --at vdd=1.62,1.98 $(CROSSING_FLAGS) --out $(CROSSINGS)/ff_hot_cold
	-$(SIGNOFF) sim $(CONFIG) doubler --corner ss_cold --at vdd=1.98 --at temp=-20,85 $(CROSSING_FLAGS) --out $(CROSSINGS)/ss_cold_1v98
	-$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at vdd=1.62 --at temp=27,85 $(CROSSING_FLAGS) --out $(CROSSINGS)/tt_1v62
	printf '%s\n' 'include = "$(CONFIG)"' \
	  '[[corner]]' 'name = "ss_rc_low"' 'process = "ss"' 'vdd = 1.62' 'temp = -20' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ff_rc_high"' 'process = "ff"' 'vdd = 1.98' 'temp = 85' 'res = "high"' 'cap = "high"' \
	  > $(CROSSINGS)/passives.toml
	-$(SIGNOFF) sim $(CROSSINGS)/passives.toml doubler --corner ss_rc_low --at temp=-20,85 $(CROSSING_FLAGS) --out $(CROSSINGS)/ss_rc_low
	-$(SIGNOFF) sim $(CROSSINGS)/passives.toml doubler --corner ff_rc_high --at vdd=1.62,1.98 $(CROSSING_FLAGS) --out $(CROSSINGS)/ff_rc_high
	$(PYTHON) benches/crossings.py $(addprefix $(CROSSINGS)/,$(CROSSING_RUNS))

# HEADROOM CROSSINGS
# The phase shifter bench at the process and passives corners that the margin rows leave out, at
# both supplies and three temperatures. Their corners are not in the specification, so they come
# from a configuration in build/ as for the crossings, and the table fails on any run without figures.
HEADROOM := build/headroom_crossings

headroom-crossings:
	rm -rf $(HEADROOM)
	mkdir -p $(HEADROOM)
	printf '%s\n' 'include = "$(CONFIG)"' \
	  '[[corner]]' 'name = "sf"' 'process = "sf"' 'vdd = 1.8' 'temp = 27' \
	  '[[corner]]' 'name = "fs"' 'process = "fs"' 'vdd = 1.8' 'temp = 27' \
	  '[[corner]]' 'name = "ss_rc_low"' 'process = "ss"' 'vdd = 1.62' 'temp = -20' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ff_rc_high"' 'process = "ff"' 'vdd = 1.98' 'temp = 85' 'res = "high"' 'cap = "high"' \
	  > $(HEADROOM)/passives.toml
	-$(SIGNOFF) sim $(HEADROOM)/passives.toml phase_shifter --corner sf,fs,ss_rc_low,ff_rc_high \
	  --at vdd=1.62,1.98 --at temp=-20,27,85 -j 2 --out $(HEADROOM)/runs
	$(PYTHON) benches/headroom_crossings.py $(HEADROOM)/runs

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# LAYOUT
# Every drawn cell has its script layout/CELL.tcl, and its flat extraction with merged fingers is
# what the benches simulate. Always remade, so that a fault's patched script is never hidden
# behind a newer GDS.
DRAWN := doubler_core polyphase phase_shifter trim_dac offset_dac bias
LAYOUT_CELLS := $(addprefix layout-,$(DRAWN))

.PHONY: $(LAYOUT_CELLS)
layout: $(LAYOUT_CELLS)

$(LAYOUT_CELLS): layout-%:
	mkdir -p build/gds build/pex
	rm -f build/gds/$*.gds build/pex/$*.raw.spice build/pex/$*.spice
	$(MAGIC) layout/$*.tcl </dev/null >build/gds/$*.log 2>&1
	test -s build/gds/$*.gds || { tail -40 build/gds/$*.log; exit 1; }
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >build/pex/$*.log 2>&1
	test -s build/pex/$*.raw.spice || { tail -40 build/pex/$*.log; exit 1; }
	$(PYTHON) layout/merged_netlist.py $* build/pex/$*.raw.spice build/pex/$*.spice cells/$*.spice

# the extraction that the benches need, made once on a fresh clone
$(EXTRACTION):
	$(MAKE) layout

layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout_plot.py

# DATASHEET CURVES
# the model and the trim search at every corner and the 32-code match at tt, then the plots
DATASHEET := build/datasheet

# The model bench leaves its knob rows unmeasured until the offset bench exists, and signoff then
# exits 1, so that exit is ignored and the plots fail instead on any corner without a model table.
datasheet:
	-$(SIGNOFF) sim $(CONFIG) model -j 2 --out $(DATASHEET)/model
	$(SIGNOFF) sim $(CONFIG) trim -j 2 --out $(DATASHEET)/trim
	$(SIGNOFF) sim $(CONFIG) model_match --corner tt --out $(DATASHEET)/model_match
	$(PYTHON) doc/plots/datasheet_plots.py $(DATASHEET)

# LOGIC FLOW
# trim_control through the stock OpenROAD flow into build/flow, as the flow bench runs it
flow:
	$(PYTHON) flow/flow.py

# NOISE FLOOR
# the .noise estimate at three corners, each corner's figures in build/noise/CORNER
noise:
	rm -rf build/noise
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/noise/tt
	$(SIGNOFF) sim $(CONFIG) noise --corner ss_cold --out build/noise/ss_cold
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot --out build/noise/ff_hot

# START-UP
# The wake-up at the corners that CI leaves out, then IREF arriving late and the supply ramp, each
# at tt and ff_hot, two runs at a time. A case that fails still lets the others run, and the last
# line fails unless all six left a figure.
STARTUP := build/startup

startup: layout
	rm -rf $(STARTUP)
	-$(SIGNOFF) sim $(CONFIG) wake_up --corner tt,ff_hot -j 2 --out $(STARTUP)/power_down
	-$(SIGNOFF) sim $(CONFIG) wake_up --corner tt,ff_hot --at start=1 -j 2 --out $(STARTUP)/late_iref
	-$(SIGNOFF) sim $(CONFIG) wake_up --corner tt,ff_hot --at start=2 -j 2 --out $(STARTUP)/supply_ramp
	for log in $(STARTUP)/*/spec/wake_up/*/post.log; do echo "$$log"; cat "$$log"; done
	test "$$(cat $(STARTUP)/*/spec/wake_up/*/post.log | grep -c '^wake_us')" -eq 6
