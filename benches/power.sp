isebiq supply power, clock running, no input

.param fcode=8 qcode=8
.include harness.spice

vbp inps vcmin 0
vbn inns vcmin 0

* Averaged over 2 us once the preset common mode has settled (1 us). Against a 10 ns step ceiling the 20 ns
* one moved p_mw by 0.0003 mW at tt.
.save i(vsup) v(bpp) v(bpn)
.tran 1n 3u 0 20n
.meas tran isup avg i(vsup) from=1u to=3u
.meas tran p_mw param='-isup*vdd*1000'
.end
