isebiq 500 kHz tone, whole biquad on transistors

.param fcode=8 qcode=8
.include harness.spice

* 0.6 V differential peak, ramped in over 4 us from 1 us, so the natural response has died by the capture
btp inps vcmin v = 0.3*min(max(time-1u, 0), 4u)/4u*sin(2*pi*500k*max(time-1u, 0))
btn inns vcmin v = -0.3*min(max(time-1u, 0), 4u)/4u*sin(2*pi*500k*max(time-1u, 0))

.save v(clk) v(bpp) v(bpn)
.control
set num_threads=1
tran 1n 25.2u
wrdata tone.txt v(clk) v(bpp) v(bpn)
.endc
.end
