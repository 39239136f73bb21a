#!/bin/bash
# regenerate schematics, netlist, and a plain subckt library for scratch runs
cd /work/main
python3 build/h1/cells.py || exit 1
for c in ota_fc cmfb_sc bias_gen cm_ref; do rm -f build/xschem/$c.spice; make -s build/xschem/$c.spice >/dev/null || exit 1; done
cat build/xschem/{ota_fc,cmfb_sc,bias_gen,cm_ref}.spice | sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' | grep -v '^\.end$' > build/h1/lib.spice
