isebiq power-up from a supply ramp, whole biquad on transistors

.param fcode=8 qcode=8
.include fixture.spice

* supply ramped from 0 in 1 us, every node starting at 0 V; no common mode preset here
vsup vsupply 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vsupply vdd 0.2

vbp inps vcmin 0
vbn inns vcmin 0

.save v(clk) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn) v(xdut.vcmo)
.control
set num_threads=1
set wr_vecnames
* against a 10 ns step ceiling, 20 ns gave the same t_cm_us at tt
tran 1n 15u 0 20n uic
wrdata powerup.txt v(clk) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn) v(xdut.vcmo)
.endc
.end
