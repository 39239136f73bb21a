isebiq clocked settling and current-source headroom of both OTAs, 500 kHz tone, 1 Vpp differential

.param fcode=8 qcode=8
.include harness.spice

* 0.24 V a side gives about 1 Vpp differential at bp (g is 0.7 dB over 0 dB at f0). The tone starts at
* 8 us, once the common mode has settled, and rings up with the 3.2 us time constant of Q 5.
btp inps vcmin v = 0.24*sin(2*pi*500k*max(time-8u, 0))
btn inns vcmin v = -0.24*sin(2*pi*500k*max(time-8u, 0))

* int_lp stays a schematic, so its devices are read by name. int_bp is simulated from its extraction, whose
* devices are renumbered, so it is read by node voltages against the saturation voltages of its twins in int_lp.
.save v(xdut.p1) v(xdut.p2) v(vdd) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
.save v(xdut.xbp.xota_tail) v(xdut.xbp.xota_topp) v(xdut.xbp.xota_topn)
.save v(xdut.xbp.xota_foldp) v(xdut.xbp.xota_foldn) v(xdut.xbp.xota_sp) v(xdut.xbp.xota_sn)
.save v(xdut.xlp.xota.tail) v(xdut.xlp.xota.topp) v(xdut.xlp.xota.topn)
.save v(xdut.xlp.xota.foldp) v(xdut.xlp.xota.foldn) v(xdut.xlp.xota.sp) v(xdut.xlp.xota.sn)
.save @m.xdut.xlp.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm10.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xlp.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set wr_vecnames
tran 0.25n 22u 17.9u
let vdsat_m1 = @m.xdut.xlp.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m4 = @m.xdut.xlp.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m10 = @m.xdut.xlp.xota.xm10.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m7 = @m.xdut.xlp.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m13 = @m.xdut.xlp.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m8 = @m.xdut.xlp.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m14 = @m.xdut.xlp.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat]
wrdata ota_settle.txt v(xdut.p1) v(xdut.p2) v(vdd) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
+ v(xdut.xbp.xota_tail) v(xdut.xbp.xota_topp) v(xdut.xbp.xota_topn)
+ v(xdut.xbp.xota_foldp) v(xdut.xbp.xota_foldn) v(xdut.xbp.xota_sp) v(xdut.xbp.xota_sn)
+ v(xdut.xlp.xota.tail) v(xdut.xlp.xota.topp) v(xdut.xlp.xota.topn)
+ v(xdut.xlp.xota.foldp) v(xdut.xlp.xota.foldn) v(xdut.xlp.xota.sp) v(xdut.xlp.xota.sn)
+ vdsat_m1 vdsat_m4 vdsat_m10 vdsat_m7 vdsat_m13 vdsat_m8 vdsat_m14
.endc

.end
