isebiq noise probe: an error gated into int_bp's summing nodes, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* Inputs rest at the common mode. isebiq.probebench puts the error source inside its own copy of int_bp
* and points xdut at that copy.
vbp inps vcmin 0
vbn inns vcmin 0

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
tran 1n 12.2u
wrdata probe.txt v(clk) v(bpp) v(bpn)
.endc
.end
