# nonius-pole build and test

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/nonius_pole.toml

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/np_*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
GENERATOR := build/rtl/np_dutygen.vvp
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/np_*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists rtl layout step test pytest signoff clean

all: netlists rtl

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

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# Step response at typical, the filter's main figure
step: all
	signoff sim $(CONFIG) step --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# What CI runs: the measurement tests, then every check, then the open items
test: all pytest
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
