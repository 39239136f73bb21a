isebiq noise probe: an error gated into int_bp's summing nodes, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* Inputs rest at the common mode. isebiq.probebench adds its sources to a copy of the netlist's int_bp
* (the extraction) and points xdut at that copy. For the charge case it also writes the gate's integral.
vbp inps vcmin 0
vbn inns vcmin 0

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
* Against a 10 ns step ceiling, 20 ns moved the phase-o and phase-e gains by under 0.1 % and the charge
* case's share from 0.0102 to 0.0094 at tt.
tran 1n 6.2u 0 20n
wrdata probe.txt v(clk) v(bpp) v(bpn)
.endc
.end
