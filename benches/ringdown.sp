isebiq ring-down, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* two cycles of a 500 kHz square wave, 0.7 V differential, edges inside p2
vbp inps vcmin pwl(0 0 2.09375u 0 2.09875u 0.35 3.09375u 0.35 3.09875u -0.35 4.09375u -0.35
+ 4.09875u 0.35 5.09375u 0.35 5.09875u -0.35 6.09375u -0.35 6.09875u 0)
vbn inns vcmin pwl(0 0 2.09375u 0 2.09875u -0.35 3.09375u -0.35 3.09875u 0.35 4.09375u 0.35
+ 4.09875u -0.35 5.09375u -0.35 5.09875u 0.35 6.09375u 0.35 6.09875u 0)

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
tran 1n 16.4u
wrdata ringdown.txt v(clk) v(bpp) v(bpn)
.endc
.end
