isebiq ring-down, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* two cycles of a 500 kHz square wave, 0.7 V differential, edges inside p2
* The burst starts at 2 us, once the preset common mode has settled.
vbp inps vcmin pwl(0 0 2.09375u 0 2.09875u 0.35 3.09375u 0.35 3.09875u -0.35 4.09375u -0.35
+ 4.09875u 0.35 5.09375u 0.35 5.09875u -0.35 6.09375u -0.35 6.09875u 0)
vbn inns vcmin pwl(0 0 2.09375u 0 2.09875u -0.35 3.09375u -0.35 3.09875u 0.35 4.09375u 0.35
+ 4.09875u -0.35 5.09375u -0.35 5.09875u 0.35 6.09375u 0.35 6.09875u 0)

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
* Step ceiling 20 ns: against 10 ns, f0 moved 0.002 % and Q 0.04 % at tt, under a tenth of the trim rows'
* margins, and 40 ns ran no faster (130 s against 124 s, Magic's unmerged netlist). The tone keeps fine steps, since 10 ns put a -90 dBc floor under its
* HD3. KLU is left out: at tt its operating point failed and the transient's own start never finished.
tran 1n 16.4u 0 20n
wrdata ringdown.txt v(clk) v(bpp) v(bpn)
.endc
.end
