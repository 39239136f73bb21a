OTA noise in the four frozen integrator networks, integrated 1 kHz to 2 GHz

.include ota_loops.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* reference for the noise command only
vref vref 0 dc 0 ac 1
rref vref 0 1k noisy=0

* Each OTA closes its own loop through the network. A servo sets the output common mode for the operating
* point through 1 GOhm, so the CMFB holds the cmfb node above 1 kHz.

* int_bp, phase e
xbias_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vbcm_bp_e vdd 0 bias_gen
xref_bp_e vcmi_bp_e vcmo_bp_e vdd 0 cm_ref
xota_bp_e xn_bp_e xp_bp_e yp_bp_e yn_bp_e cm_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
xloop_bp_e xp_bp_e xn_bp_e yp_bp_e yn_bp_e cm_bp_e vcmi_bp_e vcmo_bp_e vbcm_bp_e vdd 0 loop_bp_e
rxp_bp_e xp_bp_e vcmi_bp_e 1e9 noisy=0
rxn_bp_e xn_bp_e vcmi_bp_e 1e9 noisy=0
esv_bp_e sv_bp_e 0 vol='v(vbcm_bp_e) + 100*((v(yp_bp_e) + v(yn_bp_e))/2 - v(vcmo_bp_e))'
rsv_bp_e sv_bp_e cms_bp_e 1e6 noisy=0
csv_bp_e cms_bp_e 0 1
rcm_bp_e cms_bp_e cm_bp_e 1e9 noisy=0

* int_bp, phase o
xbias_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vbcm_bp_o vdd 0 bias_gen
xref_bp_o vcmi_bp_o vcmo_bp_o vdd 0 cm_ref
xota_bp_o xn_bp_o xp_bp_o yp_bp_o yn_bp_o cm_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
xloop_bp_o xp_bp_o xn_bp_o yp_bp_o yn_bp_o cm_bp_o vcmi_bp_o vcmo_bp_o vbcm_bp_o vdd 0 loop_bp_o
rxp_bp_o xp_bp_o vcmi_bp_o 1e9 noisy=0
rxn_bp_o xn_bp_o vcmi_bp_o 1e9 noisy=0
esv_bp_o sv_bp_o 0 vol='v(vbcm_bp_o) + 100*((v(yp_bp_o) + v(yn_bp_o))/2 - v(vcmo_bp_o))'
rsv_bp_o sv_bp_o cms_bp_o 1e6 noisy=0
csv_bp_o cms_bp_o 0 1
rcm_bp_o cms_bp_o cm_bp_o 1e9 noisy=0

* int_lp, phase e
xbias_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vbcm_lp_e vdd 0 bias_gen
xref_lp_e vcmi_lp_e vcmo_lp_e vdd 0 cm_ref
xota_lp_e xn_lp_e xp_lp_e yp_lp_e yn_lp_e cm_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
xloop_lp_e xp_lp_e xn_lp_e yp_lp_e yn_lp_e cm_lp_e vcmi_lp_e vcmo_lp_e vbcm_lp_e vdd 0 loop_lp_e
rxp_lp_e xp_lp_e vcmi_lp_e 1e9 noisy=0
rxn_lp_e xn_lp_e vcmi_lp_e 1e9 noisy=0
esv_lp_e sv_lp_e 0 vol='v(vbcm_lp_e) + 100*((v(yp_lp_e) + v(yn_lp_e))/2 - v(vcmo_lp_e))'
rsv_lp_e sv_lp_e cms_lp_e 1e6 noisy=0
csv_lp_e cms_lp_e 0 1
rcm_lp_e cms_lp_e cm_lp_e 1e9 noisy=0

* int_lp, phase o
xbias_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vbcm_lp_o vdd 0 bias_gen
xref_lp_o vcmi_lp_o vcmo_lp_o vdd 0 cm_ref
xota_lp_o xn_lp_o xp_lp_o yp_lp_o yn_lp_o cm_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
xloop_lp_o xp_lp_o xn_lp_o yp_lp_o yn_lp_o cm_lp_o vcmi_lp_o vcmo_lp_o vbcm_lp_o vdd 0 loop_lp_o
rxp_lp_o xp_lp_o vcmi_lp_o 1e9 noisy=0
rxn_lp_o xn_lp_o vcmi_lp_o 1e9 noisy=0
esv_lp_o sv_lp_o 0 vol='v(vbcm_lp_o) + 100*((v(yp_lp_o) + v(yn_lp_o))/2 - v(vcmo_lp_o))'
rsv_lp_o sv_lp_o cms_lp_o 1e6 noisy=0
csv_lp_o cms_lp_o 0 1
rcm_lp_o cms_lp_o cm_lp_o 1e9 noisy=0

.nodeset v(cms_bp_e)=0.75 v(cms_bp_o)=0.75 v(cms_lp_e)=0.75 v(cms_lp_o)=0.75

* Only the OTA's own devices are summed (V^2, differential). The switches' noise is the kT/C and the X-switch
* freeze that the noise bench counts on its own, and the bias lines move both sides alike. Every device of
* ota_fc must be listed here. The trailing 1 of each noise command keeps every device's integrated noise.
.control
set num_threads=1
set pfet = .msky130_fd_pr__pfet_01v8
set nfet = .msky130_fd_pr__nfet_01v8
set body = .rbody
set head = .rhead

noise v(yp_bp_e, yn_bp_e) vref dec 20 1k 2g 1
let vn2_bp_e = 0
foreach d xm1 xm2 xm3 xm4 xm5 xm10 xm11
  let vn2_bp_e = vn2_bp_e + onoise_total.m.xota_bp_e.$d$pfet^2
end
foreach d xm6 xm7 xm8 xm12 xm13 xm14
  let vn2_bp_e = vn2_bp_e + onoise_total.m.xota_bp_e.$d$nfet^2
end
foreach d xr1 xr2 xr3
  let vn2_bp_e = vn2_bp_e + onoise_total_r.xota_bp_e.$d$body^2 + onoise_total_r.xota_bp_e.$d$head^2
end
let all2_bp_e = onoise_total^2
print vn2_bp_e all2_bp_e

noise v(yp_lp_e, yn_lp_e) vref dec 20 1k 2g 1
let vn2_lp_e = 0
foreach d xm1 xm2 xm3 xm4 xm5 xm10 xm11
  let vn2_lp_e = vn2_lp_e + onoise_total.m.xota_lp_e.$d$pfet^2
end
foreach d xm6 xm7 xm8 xm12 xm13 xm14
  let vn2_lp_e = vn2_lp_e + onoise_total.m.xota_lp_e.$d$nfet^2
end
foreach d xr1 xr2 xr3
  let vn2_lp_e = vn2_lp_e + onoise_total_r.xota_lp_e.$d$body^2 + onoise_total_r.xota_lp_e.$d$head^2
end
let all2_lp_e = onoise_total^2
print vn2_lp_e all2_lp_e

noise v(xp_bp_o, xn_bp_o) vref dec 20 1k 2g 1
let vn2x_bp_o = 0
foreach d xm1 xm2 xm3 xm4 xm5 xm10 xm11
  let vn2x_bp_o = vn2x_bp_o + onoise_total.m.xota_bp_o.$d$pfet^2
end
foreach d xm6 xm7 xm8 xm12 xm13 xm14
  let vn2x_bp_o = vn2x_bp_o + onoise_total.m.xota_bp_o.$d$nfet^2
end
foreach d xr1 xr2 xr3
  let vn2x_bp_o = vn2x_bp_o + onoise_total_r.xota_bp_o.$d$body^2 + onoise_total_r.xota_bp_o.$d$head^2
end
let all2x_bp_o = onoise_total^2
print vn2x_bp_o all2x_bp_o

noise v(xp_lp_o, xn_lp_o) vref dec 20 1k 2g 1
let vn2x_lp_o = 0
foreach d xm1 xm2 xm3 xm4 xm5 xm10 xm11
  let vn2x_lp_o = vn2x_lp_o + onoise_total.m.xota_lp_o.$d$pfet^2
end
foreach d xm6 xm7 xm8 xm12 xm13 xm14
  let vn2x_lp_o = vn2x_lp_o + onoise_total.m.xota_lp_o.$d$nfet^2
end
foreach d xr1 xr2 xr3
  let vn2x_lp_o = vn2x_lp_o + onoise_total_r.xota_lp_o.$d$body^2 + onoise_total_r.xota_lp_o.$d$head^2
end
let all2x_lp_o = onoise_total^2
print vn2x_lp_o all2x_lp_o
.endc

.end
