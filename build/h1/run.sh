#!/bin/bash
# run a bench in scratch with tt-like lib: run.sh BENCH CORNER VDD TEMP
b=$1; corner=${2:-tt}; vdd=${3:-1.8}; temp=${4:-27}
cd /work/main/build/h1
{ head -1 ../../benches/$b.sp; echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner"; echo ".include lib.spice"; echo ".temp $temp"; tail -n +2 ../../benches/$b.sp | sed "s/^\.param vdd=.*/.param vdd=$vdd/"; } > run_$b.sp
ngspice -b run_$b.sp > run_$b.log 2>&1
grep -E "^[a-z_0-9]+ += " run_$b.log; grep -iE "error|fail" run_$b.log | head
