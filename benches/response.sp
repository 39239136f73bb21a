isebiq response at one frequency, ramped tone, whole biquad on transistors

.param fcode=8 qcode=8 ftone=500k
.include harness.spice

* 0.2 V differential peak, small enough to be linear (about 0.4 Vpp out at the peak), ramped in over 4 us
* once the outputs' common mode has settled (8 us)
btp inps vcmin v = 0.1*min(max(time-8u, 0), 4u)/4u*sin(2*pi*{ftone}*max(time-8u, 0))
btn inns vcmin v = -0.1*min(max(time-8u, 0), 4u)/4u*sin(2*pi*{ftone}*max(time-8u, 0))

* the frequency that the run used, for the fit
.meas tran ftone_hz param='ftone'

.save v(clk) v(bpp) v(bpn) v(inps) v(inns)
.control
set num_threads=1
* The capture starts 20 us after the ramp, where the natural response (tau 3.2 us) has fallen to 0.2 % of
* its start, which leaves under 0.005 dB in the fitted gain. The 10 ns step ceiling is the ring-down's.
tran 1n 40.2u 0 10n
* named columns, so that B and the source are read by name
set wr_vecnames
wrdata response.txt v(clk) v(bpp) v(bpn) v(inps) v(inns)
.endc
.end
