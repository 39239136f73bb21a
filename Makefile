# Isebiq build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist venv sim trim check test signoff clean layout layout-png crossings

all: netlist

netlist: $(NETLISTS) build/xschem/leaves.spice

# xschem wants its own folder under HOME, and runs started together share undo files
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# Every leaf as a subcircuit in one file, written here from xschem's netlists, for a bench whose cell list
# names only the drawn int_bp and takes the rest on schematics (signoff/int_bp.toml's trim)
build/xschem/leaves.spice: $(NETLISTS)
	{ echo "* leaves.spice: written by make from build/xschem/*.spice; do not edit"; \
	  for n in $^; do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $$n; done; } > $@
	@test "$$(grep -ci '^\.subckt ' $@)" = "$(words $(NETLISTS))" || { echo "leaves.spice: not one .subckt a leaf"; rm -f $@; exit 1; }

# Python for the tests and plots, beside the system's NumPy
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q pytest matplotlib

# whole biquad at typical: ring-down, f0 and Q, a plot
sim: netlist venv
	set -o pipefail; signoff sim signoff/isebiq.toml ringdown --corner tt --out build/signoff/sim | tee build/sim.log
	$(PYTHON) -m isebiq.plot "$$(find build/signoff/sim -name ringdown.txt -print -quit)" build/ringdown.png
	@grep '^ringdown tt:' build/sim.log

# tester's trim at typical: estimate, code choice, confirmation
trim: netlist
	signoff sim signoff/isebiq.toml trim --corner tt --out build/signoff/trim

# drawn int_bp: batch Magic writes its GDS and cells into build/layout; GDS and .mag are never committed
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/int_bp.gds

build/layout/int_bp.gds: layout/int_bp.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int_bp.tcl > int_bp.log 2>&1 < /dev/null
	@if grep -q '^Error' $(@D)/int_bp.log || [ ! -s $@ ]; then tail -5 $(@D)/int_bp.log; rm -f $@; exit 1; fi

layout-png: build/layout/int_bp.gds
	$${PYTHON_EXE:-$(PYTHON)} layout/png.py $< build/layout/int_bp.png
	cp build/layout/int_bp.png doc/int_bp_layout.png

# Each block's shortest bench at the crossings that the five corners leave out (not in CI). The table in
# doc/crossings.md is written here from signoff's own tables, failures included: make -j4 crossings
CROSS_CORNERS := ff_lowv_hot ss_highv_cold ss_rc_low ff_rc_high
CROSS_BENCHES := clkgen tgate_ron ota_ac startup ringdown
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)@$(c).log))

crossings: $(CROSS_RUNS)
	{ echo "# Crossings"; echo; \
	  echo "Written by \`make crossings\` from the tables of \`signoff sim benches/crossings.toml BENCH --corner C\`"; \
	  echo "(schematic, run on $$(date -u +%Y-%m-%d)). Every row is listed, failures too."; echo; \
	  echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	  for run in $(CROSS_RUNS); do tail -n +3 $${run%.log}/spec/table.md || exit 1; done; } > doc/crossings.md

# A missed row still writes its table; a run that writes none fails the target above.
build/crossings/%.log: netlist
	@mkdir -p $(@D)
	-signoff sim benches/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, one after the other so that each has the cores
signoff: netlist layout
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/isebiq.toml
	signoff run signoff/int_bp.toml

check: test signoff

clean:
	rm -rf build
