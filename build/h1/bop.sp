bias op
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib.spice
.param vdd=1.8
V1 vdd 0 {vdd}
Xb vbp vbpc vbnc vbn vbcm vdd 0 bias_gen
Xr vcmi vcmo vdd 0 cm_ref
.nodeset v(vbn)=0.6 v(vbp)=1.0
.control
set num_threads=1
op
print v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbcm) v(xb.pa) v(xb.na) v(xb.rs) v(xb.su) v(vcmi) v(vcmo) -i(v1)
print @m.xb.xm4.msky130_fd_pr__nfet_01v8[id] @m.xb.xm1.msky130_fd_pr__pfet_01v8[id]
.endc
.end
