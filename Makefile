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
MERGED := build/layout/int_bp.merged.spice

.PHONY: all netlist venv sim trim check test signoff clean layout layout-png crossings merged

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
sim: netlist layout $(MERGED) venv
	set -o pipefail; signoff sim signoff/isebiq.toml ringdown --corner tt --out build/signoff/sim | tee build/sim.log
	$(PYTHON) -m isebiq.plot "$$(find build/signoff/sim -name ringdown.txt -print -quit)" build/ringdown.png
	@grep '^ringdown tt:' build/sim.log

# tester's trim at typical: estimate, code choice, confirmation
trim: netlist layout $(MERGED)
	signoff sim signoff/isebiq.toml trim --corner tt --out build/signoff/trim

# drawn int_bp: batch Magic writes its GDS and cells into build/layout; GDS and .mag are never committed
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/int_bp.gds

build/layout/int_bp.gds: layout/int_bp.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $(@D)/*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int_bp.tcl > int_bp.log 2>&1 < /dev/null
	@if grep -q '^Error' $(@D)/int_bp.log || [ ! -s $@ ]; then tail -5 $(@D)/int_bp.log; rm -f $@; exit 1; fi

# int_bp as Magic extracts it with its parallel fingers merged, which every bench simulates (the
# configurations' `extracted`). The extraction runs with that key empty, since its file does not exist yet,
# and fails when the layout does not match the schematic.
merged: $(MERGED)

$(MERGED): build/layout/int_bp.gds $(NETLISTS) spice/int_bp.spice isebiq/fingers.py
	signoff extract -D merged= signoff/int_bp.toml int_bp
	python3 -m isebiq.fingers build/extracted/int_bp.spice $@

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
	  echo "(run on $$(date -u +%Y-%m-%d)). The block benches simulate schematics; the ringdown bench simulates int_bp as"; \
	  echo "extracted by Magic and the other blocks from their schematics. Every row is listed, failures too."; echo; \
	  echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	  for run in $(CROSS_RUNS); do tail -n +3 $${run%.log}/spec/table.md || exit 1; done; } > doc/crossings.md

# A missed row still writes its table; a run that writes none fails the target above.
build/crossings/%.log: netlist layout $(MERGED)
	@mkdir -p $(@D)
	-signoff sim benches/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1

# Gain and phase of the whole biquad at tt, one small tone a frequency on the extracted int_bp (not in CI):
# make -j4 response. doc/response.md lists every frequency, failures included; the target fails once it is
# written if a run failed.
RESPONSE_KHZ := 400 440 460 480 490 500 510 520 540 560 600
RESPONSE_RUNS := $(RESPONSE_KHZ:%=build/response/%.log)
RESPONSE_SIM := signoff sim benches/extra.toml response --corner tt

.PHONY: response trim-spread

response: $(RESPONSE_RUNS) venv
	$(PYTHON) -m isebiq.response table --command "$(RESPONSE_SIM)" doc/response.md doc/response.png \
	  $(foreach khz,$(RESPONSE_KHZ),$(khz)=build/response/$(khz))

build/response/%.log: netlist layout $(MERGED)
	@mkdir -p $(@D)
	-$(RESPONSE_SIM) --at ftone=$*e3 -j 1 --out build/response/$* > $@ 2>&1

# HD3 against output swing at tt and ss_hot, the tone bench at six drives from about 0.5 to 2 Vpp at B on the
# extracted int_bp (not in CI): make -j2 hd3-swing. VAMP is the drive a side in V; 0.238 is the bench's own.
# doc/hd3_swing.md lists every run, failures included; the target fails once it is written if a run failed.
HD3_SWING_VAMP := 0.116 0.174 0.238 0.29 0.348 0.464
HD3_SWING_CORNERS := tt ss_hot
HD3_SWING_POINTS := $(foreach c,$(HD3_SWING_CORNERS),$(foreach v,$(HD3_SWING_VAMP),$(c)@$(v)))
HD3_SWING_SIM := signoff sim benches/extra.toml tone

.PHONY: hd3-swing

hd3-swing: $(HD3_SWING_POINTS:%=build/hd3_swing/%.log) venv
	$(PYTHON) -m isebiq.tonebench table --command "$(HD3_SWING_SIM)" doc/hd3_swing.md doc/hd3_swing.png \
	  $(foreach p,$(HD3_SWING_POINTS),$(subst @,:,$(p))=build/hd3_swing/$(p))

build/hd3_swing/%.log: netlist layout $(MERGED)
	@mkdir -p $(@D)
	-$(HD3_SWING_SIM) --corner $(firstword $(subst @, ,$*)) --at vamp=$(lastword $(subst @, ,$*)) -j 1 \
	  --out build/hd3_swing/$* > $@ 2>&1

# Tester's trim on 20 mismatch samples at tt, extracted int_bp (not in CI). --seed 0 draws signoff's seeds 1 to
# 20 (the first five are q_trim_mc's), and the table checks that exactly these ran. signoff also trims once
# without mismatch, for the locked rows f0_trim and q_trim, and the table lists that run beside the samples.
SPREAD_SEEDS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
SPREAD_CORES ?= 4
SPREAD_SIM := signoff sim benches/extra.toml trim --corner tt --samples $(words $(SPREAD_SEEDS)) --seed 0

trim-spread: netlist layout $(MERGED) venv
	-$(SPREAD_SIM) -j $(SPREAD_CORES) --out build/spread > build/spread.log 2>&1
	$(PYTHON) -m isebiq.spread --seeds "$(SPREAD_SEEDS)" --command "$(SPREAD_SIM)" --log build/spread.log \
	  build/spread doc/trim_spread.md doc/trim_spread.png

# Output valid window against clk at every corner and the HD3 spectrum at tt, read from a finished
# `signoff run` (not in CI): make timing, or make timing SPEC_DIR=path/to/spec for another run's folders
SPEC_DIR ?= build/signoff/isebiq/spec
TIMING_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
TIMING_OUT ?= build/timing

.PHONY: timing
timing: venv
	@mkdir -p $(TIMING_OUT)
	{ echo "# Output timing"; echo; \
	  echo "Written by \`make timing\` (isebiq/timing.py) from the ring-down runs of a finished \`signoff run\`; do not edit."; \
	  echo; $(PYTHON) -m isebiq.timing $(TIMING_CORNERS:%=$(SPEC_DIR)/ringdown/%); } > $(TIMING_OUT)/output_timing.md.tmp
	mv $(TIMING_OUT)/output_timing.md.tmp $(TIMING_OUT)/output_timing.md
	$(PYTHON) -m isebiq.spectrum $(SPEC_DIR)/tone/tt/tone.txt $(TIMING_OUT)/hd3_spectrum.png

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, one after the other so that each has the cores
signoff: netlist layout $(MERGED)
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/isebiq.toml
	signoff run signoff/int_bp.toml

check: test signoff

clean:
	rm -rf build
