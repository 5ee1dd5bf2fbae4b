# nonius-pole build and test

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/nonius_pole.toml
# cores for the runs outside CI (crossings, offset records)
JOBS ?= $(shell nproc)

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/np_*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
GENERATOR := build/rtl/np_dutygen.vvp
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/np_*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists rtl layout layout-plot step test pytest signoff crossings crossings-again offset-records clean

all: netlists rtl layout

netlists: $(NETLISTS)

rtl: $(GENERATOR)

# Netlist one leaf cell
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# Compile the generator for d_cosim
$(GENERATOR): rtl/np_dutygen.sv rtl/np_dutygen_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Draw each laid-out cell in Magic, GDS and .mag into build/layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# The core places the other cells' built layouts
build/layout/np_core.gds: $(filter-out build/layout/np_core.gds,$(LAYOUT_CELLS:%=build/layout/%.gds))

build/layout/%.gds: layout/%.tcl $(filter-out layout/np_%.tcl,$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# Layout plots of the transconductor and the core for the documentation, by KLayout
layout-plot: doc/np_gm_layout.png doc/np_core_layout.png

doc/np_core_layout.png: build/layout/np_core.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@ --width 500 --height 1400

doc/np_gm_layout.png: build/layout/np_gm.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@ --width 400 --height 1600

# Step response at typical, the filter's main figure
step: all
	@echo "step: whole filter on transistors at tt, a 22 ms transient on the extracted core with the generator in Icarus; about 5 minutes on one core"
	signoff sim $(CONFIG) step --corner tt

# Crossings of the ranges, once outside CI; the logs go to build/crossings and the record to
# doc/crossings.md, missed rows included
CROSSINGS := crossings/crossings.toml
CROSS_EDGES := ss_1v32_0c,ff_1v08_70c,ss_1v08_0c_bcs,ff_1v32_70c_wcs
CROSS_SKEW := sf_1v08_0c,sf_1v08_70c,fs_1v08_0c,fs_1v08_70c
CROSS_FC := ff_1v32_0c_bcs,ss_1v08_70c_wcs

crossings: all
	@mkdir -p build/crossings
	-set -o pipefail; signoff sim $(CROSSINGS) gm gm_temp stab_out stab_hold ron start --samples 0 \
	  --corner $(CROSS_EDGES) -j $(JOBS) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	-set -o pipefail; signoff sim $(CROSSINGS) start start_release ron --samples 0 \
	  --corner $(CROSS_SKEW) -j $(JOBS) --out build/crossings/skew 2>&1 | tee build/crossings/skew.log
	-set -o pipefail; signoff sim $(CROSSINGS) step --samples 0 \
	  --corner $(CROSS_FC),$(CROSS_EDGES) -j $(JOBS) --out build/crossings/step 2>&1 | tee build/crossings/step.log
	$(PYTHON) analysis/crossings_table.py --runs build/crossings --out doc/crossings.md

# The step again at the crossings in AGAIN (commas between them), where a run of `make crossings`
# gave no value; the record then holds both runs
crossings-again: all
	@test -n "$(AGAIN)" || { echo "crossings-again: name the corners in AGAIN"; exit 1; }
	-set -o pipefail; signoff sim $(CROSSINGS) step --samples 0 --corner $(AGAIN) -j $(JOBS) \
	  --out build/crossings/step_again 2>&1 | tee build/crossings/step_again.log
	$(PYTHON) analysis/crossings_table.py --runs build/crossings --out doc/crossings.md blocks skew step step_again

# Offset sigma at the slow and fast corners and with the track phase doubled, outside CI
offset-records: all
	@mkdir -p build/records
	set -o pipefail; signoff sim records/offset.toml offset -j $(JOBS) --out build/records/offset 2>&1 | tee build/records/offset.log

# The generator's bench and flow, the model, the 10 mHz record and the datasheet plots
include $(sort $(wildcard mk/*.mk))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# What CI runs: the measurement tests, then every check of every configuration, then the open items
test: all pytest
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=$$?; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
