isebiq 500 kHz tone, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* 0.6 V differential peak, ramped in over 4 us once the outputs' common mode has settled (8 us)
btp inps vcmin v = 0.3*min(max(time-8u, 0), 4u)/4u*sin(2*pi*500k*max(time-8u, 0))
btn inns vcmin v = -0.3*min(max(time-8u, 0), 4u)/4u*sin(2*pi*500k*max(time-8u, 0))

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
tran 1n 32.2u
wrdata tone.txt v(clk) v(bpp) v(bpn)
.endc
.end
