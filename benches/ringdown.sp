isebiq ring-down, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* two cycles of a 500 kHz square wave, 0.7 V differential, edges inside p2
* The burst waits 8 us for the outputs' common mode, which starts at vdd, to settle.
vbp inps vcmin pwl(0 0 8.09375u 0 8.09875u 0.35 9.09375u 0.35 9.09875u -0.35 10.09375u -0.35
+ 10.09875u 0.35 11.09375u 0.35 11.09875u -0.35 12.09375u -0.35 12.09875u 0)
vbn inns vcmin pwl(0 0 8.09375u 0 8.09875u -0.35 9.09375u -0.35 9.09875u 0.35 10.09375u 0.35
+ 10.09875u -0.35 11.09375u -0.35 11.09875u 0.35 12.09375u 0.35 12.09875u 0)

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
* A 10 ns step ceiling runs 1.4 times faster; against 1 ns steps f0 moved 0.01 % and Q 0.05 % at tt. The
* tone keeps 1 ns steps, since 10 ns put a -90 dBc floor under its HD3. KLU is left out: at tt its operating
* point failed and the transient's own start never finished.
tran 1n 22.4u 0 10n
wrdata ringdown.txt v(clk) v(bpp) v(bpn)
.endc
.end
