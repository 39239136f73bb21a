isebiq supply power, clock running, no input

.param fcode=8 qcode=8
.include harness.spice

vbp inps vcmin 0
vbn inns vcmin 0

.save i(vsup) v(bpp) v(bpn)
.tran 1n 5u
.meas tran isup avg i(vsup) from=3u to=5u
.meas tran p_mw param='-isup*vdd*1000'
.end
