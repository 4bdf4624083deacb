# leamatch: layouts, netlists and sign-off
export PDK := ihp-sg13g2
SHELL := /bin/bash

VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := cap_array_r5 cap_array_r4 cap_array_min_unit cap_array_max_unit \
	input_pair cascode_mirror cascode_mirror_p ring_substrate ring_nwell transmission_gate \
	shielded_route
# cells for the kit's antenna deck: every cell with MOS gates, and the rings, which hold none but cost little
ANTENNA_CELLS := input_pair cascode_mirror cascode_mirror_p ring_substrate ring_nwell transmission_gate
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# cells drawn as schematics that have no layout yet
SCHEMATIC_CELLS := ota
BENCHES := ota_ac ota_powerup

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATIC_CELLS:%=build/netlist/%.spice)
BENCH_DECKS := $(BENCHES:%=build/bench/%.spice)

.DELETE_ON_ERROR:
.PHONY: all venv layout netlist views extracted unit check-layout check-guards antenna characterise \
	signoff test model-report clean

all: characterise signoff

$(VENV)/installed: pyproject.toml
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

layout: venv
	$(PYTHON) -m leamatch.build $(CELLS)

# xschem needs $HOME/.xschem, and each run gets its own so that runs never share one.
# xschem exits 0 on a missing symbol or an open pin, so the netlist is searched for both.
build/netlist/%.spice: xschem/%.sch
	rm -rf build/xschem-home/$*
	mkdir -p build/xschem-home/$*/.xschem $(@D)
	HOME=$(CURDIR)/build/xschem-home/$* xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	awk '/IS MISSING|(^|[^[:alnum:]_])net[0-9]+/ { print FILENAME ": " $$0; bad = 1 } END { exit bad }' $@
	grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# A testbench is a plain deck that finds the cells' symbols in xschem/. xschem writes an empty
# .subckt for a symbol whose schematic is missing and still exits 0, so every sch_path must exist.
build/bench/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	rm -rf build/xschem-home/bench-$*
	mkdir -p build/xschem-home/bench-$*/.xschem $(@D)
	HOME=$(CURDIR)/build/xschem-home/bench-$* xschem --rcfile $(XSCHEMRC) -n -s -q -x \
		--tcl 'set undo_type memory; set top_is_subckt 0; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(@D) -N $(@F) $<
	awk '/IS MISSING|(^|[^[:alnum:]_])net[0-9]+/ { print FILENAME ": " $$0; bad = 1 } END { exit bad }' $@
	awk '/^\*\* sch_path: / && system("test -f \"" $$3 "\"") { print FILENAME ": no schematic " $$3; bad = 1 } \
		END { exit bad }' $@

netlist: $(NETLISTS) $(BENCH_DECKS)

views: layout netlist

# signoff's own extraction, the netlist that characterisation reads; the rings hold no device,
# which signoff's match refuses, so they are left out
EXTRACTED := $(filter-out ring_%,$(CELLS))

extracted: views
	signoff extract signoff/leamatch.toml $(EXTRACTED)

unit: extracted
	$(PYTHON) -m pytest -q

# finger patterns, centroids, rings and substrate ties read back from the MOS cells' GDS
check-layout: layout
	$(PYTHON) -m leamatch.checks.mos_layout

# the rings and shields of layout/guards.toml, which RC extraction cannot see
check-guards: layout
	$(PYTHON) -m leamatch.checks.guards

# the kit's antenna rules, which signoff does not run
antenna: layout
	$(PYTHON) -m leamatch.checks.antenna $(ANTENNA_CELLS)

# on-resistance and charge of the switch, the route's capacitance and the pair's gate balance, on
# signoff's extracted netlists
characterise: extracted
	rm -rf build/runs/characterise build/characterise
	mkdir -p build/characterise
	$(PYTHON) -m leamatch.measure.switch build/extracted/transmission_gate.spice build/runs/characterise \
		> build/characterise/transmission_gate.part
	mv build/characterise/transmission_gate.part build/characterise/transmission_gate.txt
	$(PYTHON) -m leamatch.measure.route_caps build/extracted/shielded_route.spice \
		> build/characterise/shielded_route.part
	mv build/characterise/shielded_route.part build/characterise/shielded_route.txt
	$(PYTHON) -m leamatch.measure.pair_caps build/extracted/input_pair.spice \
		> build/characterise/input_pair.part
	mv build/characterise/input_pair.part build/characterise/input_pair.txt
	cat build/characterise/transmission_gate.txt build/characterise/shielded_route.txt \
		build/characterise/input_pair.txt

signoff: views
	signoff run signoff/leamatch.toml

test: unit check-layout check-guards antenna characterise signoff

# cost of each non-ideality in the behavioural model, the table that doc/model.rst includes
model-report: venv
	OMP_NUM_THREADS=1 $(PYTHON) -m leamatch.model.report doc/model_figures.rst

clean:
	rm -rf build
