# Isebiq build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim trim check test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem wants its own folder under HOME, and runs started together share undo files
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# whole biquad at typical: ring-down, f0 and Q, a plot
sim: netlist
	set -o pipefail; signoff sim signoff/isebiq.toml ringdown --corner tt --out build/signoff/sim | tee build/sim.log
	$(PYTHON) -m isebiq.plot "$$(find build/signoff/sim -name ringdown.txt -print -quit)" build/ringdown.png
	@grep '^ringdown tt:' build/sim.log

# tester's trim at typical: estimate, code choice, confirmation
trim: netlist
	signoff sim signoff/isebiq.toml trim --corner tt --out build/signoff/trim

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/isebiq.toml

check: test signoff

clean:
	rm -rf build
