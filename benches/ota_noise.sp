Closed-loop OTA noise at the integrator outputs, one frozen network a phase

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* reference source for the noise command only
Vref vref 0 dc 0 ac 1
Rref vref 0 1k noisy=0

* bp phase e
Xbias_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vbcm_bp_e vdd 0 bias_gen
Xref_bp_e vcmi_bp_e vcmo_bp_e vdd 0 cm_ref
Xota_bp_e xn_bp_e xp_bp_e yp_bp_e yn_bp_e cd_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
XC25p_bp_e xp_bp_e yp_bp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25p_bp_e yp_bp_e 0 140f
XC13p_bp_e xp_bp_e vcmo_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
XCy1p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCy2p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17
Cwp_bp_e yp_bp_e 0 0.15p
XCsp_bp_e cd_bp_e yp_bp_e sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Rxp_bp_e xp_bp_e vcmi_bp_e 1e12 noisy=0
XC25n_bp_e xn_bp_e yn_bp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25n_bp_e yn_bp_e 0 140f
XC13n_bp_e xn_bp_e vcmo_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
XCy1n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCy2n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17
Cwn_bp_e yn_bp_e 0 0.15p
XCsn_bp_e cd_bp_e yn_bp_e sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Rxn_bp_e xn_bp_e vcmi_bp_e 1e12 noisy=0
Esv_bp_e sv_bp_e 0 vol='v(vbcm_bp_e) + 100*((v(yp_bp_e) + v(yn_bp_e))/2 - v(vcmo_bp_e))'
Rsv_bp_e sv_bp_e cd_bp_e 1e6 noisy=0
Csv_bp_e cd_bp_e 0 1
.nodeset v(cd_bp_e)=0.78 v(yp_bp_e)={vdd/2} v(yn_bp_e)={vdd/2}

* bp phase o
Xbias_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vbcm_bp_o vdd 0 bias_gen
Xref_bp_o vcmi_bp_o vcmo_bp_o vdd 0 cm_ref
Xota_bp_o xn_bp_o xp_bp_o yp_bp_o yn_bp_o cd_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
XC13p_bp_o xp_bp_o yp_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13p_bp_o yp_bp_o 0 53f
XCx0p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.07 L=17.07
XCx1p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCx2p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_bp_o yp_bp_o 0 0.15p
XCsp_bp_o cd_bp_o yp_bp_o sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XCrp_bp_o cd_bp_o yp_bp_o sky130_fd_pr__cap_mim_m3_1 W=10.9 L=10.9
Rxp_bp_o xp_bp_o vcmi_bp_o 1e12 noisy=0
XC13n_bp_o xn_bp_o yn_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13n_bp_o yn_bp_o 0 53f
XCx0n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.07 L=17.07
XCx1n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCx2n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_bp_o yn_bp_o 0 0.15p
XCsn_bp_o cd_bp_o yn_bp_o sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XCrn_bp_o cd_bp_o yn_bp_o sky130_fd_pr__cap_mim_m3_1 W=10.9 L=10.9
Rxn_bp_o xn_bp_o vcmi_bp_o 1e12 noisy=0
Esv_bp_o sv_bp_o 0 vol='v(vbcm_bp_o) + 100*((v(yp_bp_o) + v(yn_bp_o))/2 - v(vcmo_bp_o))'
Rsv_bp_o sv_bp_o cd_bp_o 1e6 noisy=0
Csv_bp_o cd_bp_o 0 1
.nodeset v(cd_bp_o)=0.78 v(yp_bp_o)={vdd/2} v(yn_bp_o)={vdd/2}

* lp phase e
Xbias_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vbcm_lp_e vdd 0 bias_gen
Xref_lp_e vcmi_lp_e vcmo_lp_e vdd 0 cm_ref
Xota_lp_e xn_lp_e xp_lp_e yp_lp_e yn_lp_e cd_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
XC25p_lp_e xp_lp_e yp_lp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25p_lp_e yp_lp_e 0 140f
XC13p_lp_e xp_lp_e vcmo_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0p_lp_e yp_lp_e vcmi_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_lp_e yp_lp_e 0 0.15p
XCsp_lp_e cd_lp_e yp_lp_e sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XCrp_lp_e cd_lp_e yp_lp_e sky130_fd_pr__cap_mim_m3_1 W=10.9 L=10.9
Rxp_lp_e xp_lp_e vcmi_lp_e 1e12 noisy=0
XC25n_lp_e xn_lp_e yn_lp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25n_lp_e yn_lp_e 0 140f
XC13n_lp_e xn_lp_e vcmo_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0n_lp_e yn_lp_e vcmi_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_lp_e yn_lp_e 0 0.15p
XCsn_lp_e cd_lp_e yn_lp_e sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XCrn_lp_e cd_lp_e yn_lp_e sky130_fd_pr__cap_mim_m3_1 W=10.9 L=10.9
Rxn_lp_e xn_lp_e vcmi_lp_e 1e12 noisy=0
Esv_lp_e sv_lp_e 0 vol='v(vbcm_lp_e) + 100*((v(yp_lp_e) + v(yn_lp_e))/2 - v(vcmo_lp_e))'
Rsv_lp_e sv_lp_e cd_lp_e 1e6 noisy=0
Csv_lp_e cd_lp_e 0 1
.nodeset v(cd_lp_e)=0.78 v(yp_lp_e)={vdd/2} v(yn_lp_e)={vdd/2}

* lp phase o
Xbias_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vbcm_lp_o vdd 0 bias_gen
Xref_lp_o vcmi_lp_o vcmo_lp_o vdd 0 cm_ref
Xota_lp_o xn_lp_o xp_lp_o yp_lp_o yn_lp_o cd_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
XC13p_lp_o xp_lp_o yp_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13p_lp_o yp_lp_o 0 53f
XCx0p_lp_o xp_lp_o vcmi_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_lp_o yp_lp_o 0 0.15p
XCsp_lp_o cd_lp_o yp_lp_o sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Rxp_lp_o xp_lp_o vcmi_lp_o 1e12 noisy=0
XC13n_lp_o xn_lp_o yn_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13n_lp_o yn_lp_o 0 53f
XCx0n_lp_o xn_lp_o vcmi_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_lp_o yn_lp_o 0 0.15p
XCsn_lp_o cd_lp_o yn_lp_o sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
Rxn_lp_o xn_lp_o vcmi_lp_o 1e12 noisy=0
Esv_lp_o sv_lp_o 0 vol='v(vbcm_lp_o) + 100*((v(yp_lp_o) + v(yn_lp_o))/2 - v(vcmo_lp_o))'
Rsv_lp_o sv_lp_o cd_lp_o 1e6 noisy=0
Csv_lp_o cd_lp_o 0 1
.nodeset v(cd_lp_o)=0.78 v(yp_lp_o)={vdd/2} v(yn_lp_o)={vdd/2}

.control
set num_threads=1

noise v(yp_bp_e, yn_bp_e) vref dec 20 1k 2g
let vn2_bp_e = onoise_total^2
print vn2_bp_e

noise v(yp_bp_o, yn_bp_o) vref dec 20 1k 2g
let vn2_bp_o = onoise_total^2
print vn2_bp_o

noise v(yp_lp_e, yn_lp_e) vref dec 20 1k 2g
let vn2_lp_e = onoise_total^2
print vn2_lp_e

noise v(yp_lp_o, yn_lp_o) vref dec 20 1k 2g
let vn2_lp_o = onoise_total^2
print vn2_lp_o
.endc

.end
