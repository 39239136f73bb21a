OTA loop gains under integrator loading, differential and common mode

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* bp phase e
Xbias_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vbcm_bp_e vdd 0 bias_gen
Xref_bp_e vcmi_bp_e vcmo_bp_e vdd 0 cm_ref
Xota_bp_e ip_bp_e in_bp_e yp_bp_e yn_bp_e cd_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
Xrep_bp_e xn_bp_e xp_bp_e rp_bp_e rn_bp_e cr_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
Xcm_bp_e yp_bp_e yn_bp_e cr_bp_e vcmo_bp_e vbcm_bp_e vdd 0 0 vdd vdd 0 cmfb_sc
XC25p_bp_e xp_bp_e yp_bp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25p_bp_e yp_bp_e 0 140f
XC13p_bp_e xp_bp_e vcmo_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
XCy1p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCy2p_bp_e yp_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17
Cwp_bp_e yp_bp_e 0 0.15p
Rxp_bp_e xp_bp_e vcmi_bp_e 1e12
Crp_bp_e rp_bp_e 0 20f
XC25n_bp_e xn_bp_e yn_bp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25n_bp_e yn_bp_e 0 140f
XC13n_bp_e xn_bp_e vcmo_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
XCy1n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCy2n_bp_e yn_bp_e vcmi_bp_e sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17
Cwn_bp_e yn_bp_e 0 0.15p
Rxn_bp_e xn_bp_e vcmi_bp_e 1e12
Crn_bp_e rn_bp_e 0 20f
Vip_bp_e ip_bp_e vcmi_bp_e dc 0 ac 0.5
Vin_bp_e in_bp_e vcmi_bp_e dc 0 ac 0.5 180
Esv_bp_e sv_bp_e 0 vol='v(vbcm_bp_e) + 100*((v(yp_bp_e) + v(yn_bp_e))/2 - v(vcmo_bp_e))'
Rsv_bp_e sv_bp_e cdc_bp_e 1e6
Csv_bp_e cdc_bp_e 0 1
Vcm_bp_e cd_bp_e cdc_bp_e dc 0 ac 1
.nodeset v(cdc_bp_e)=0.78 v(cr_bp_e)=0.78 v(yp_bp_e)={vdd/2} v(yn_bp_e)={vdd/2} v(rp_bp_e)={vdd/2} v(rn_bp_e)={vdd/2}
Rcr_bp_e cr_bp_e cdc_bp_e 1e7

* bp phase o
Xbias_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vbcm_bp_o vdd 0 bias_gen
Xref_bp_o vcmi_bp_o vcmo_bp_o vdd 0 cm_ref
Xota_bp_o ip_bp_o in_bp_o yp_bp_o yn_bp_o cd_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
Xrep_bp_o xn_bp_o xp_bp_o rp_bp_o rn_bp_o cr_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
Xcm_bp_o yp_bp_o yn_bp_o cr_bp_o vcmo_bp_o vbcm_bp_o 0 vdd vdd 0 vdd 0 cmfb_sc
XC13p_bp_o xp_bp_o yp_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13p_bp_o yp_bp_o 0 53f
XCx0p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.07 L=17.07
XCx1p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCx2p_bp_o xp_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_bp_o yp_bp_o 0 0.15p
Rxp_bp_o xp_bp_o vcmi_bp_o 1e12
Crp_bp_o rp_bp_o 0 20f
XC13n_bp_o xn_bp_o yn_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13n_bp_o yn_bp_o 0 53f
XCx0n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.07 L=17.07
XCx1n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=17.23 L=17.23
XCx2n_bp_o xn_bp_o vcmi_bp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_bp_o yn_bp_o 0 0.15p
Rxn_bp_o xn_bp_o vcmi_bp_o 1e12
Crn_bp_o rn_bp_o 0 20f
Vip_bp_o ip_bp_o vcmi_bp_o dc 0 ac 0.5
Vin_bp_o in_bp_o vcmi_bp_o dc 0 ac 0.5 180
Esv_bp_o sv_bp_o 0 vol='v(vbcm_bp_o) + 100*((v(yp_bp_o) + v(yn_bp_o))/2 - v(vcmo_bp_o))'
Rsv_bp_o sv_bp_o cdc_bp_o 1e6
Csv_bp_o cdc_bp_o 0 1
Vcm_bp_o cd_bp_o cdc_bp_o dc 0 ac 1
.nodeset v(cdc_bp_o)=0.78 v(cr_bp_o)=0.78 v(yp_bp_o)={vdd/2} v(yn_bp_o)={vdd/2} v(rp_bp_o)={vdd/2} v(rn_bp_o)={vdd/2}
Rcr_bp_o cr_bp_o cdc_bp_o 1e7

* lp phase e
Xbias_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vbcm_lp_e vdd 0 bias_gen
Xref_lp_e vcmi_lp_e vcmo_lp_e vdd 0 cm_ref
Xota_lp_e ip_lp_e in_lp_e yp_lp_e yn_lp_e cd_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
Xrep_lp_e xn_lp_e xp_lp_e rp_lp_e rn_lp_e cr_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
Xcm_lp_e yp_lp_e yn_lp_e cr_lp_e vcmo_lp_e vbcm_lp_e 0 vdd vdd 0 vdd 0 cmfb_sc
XC25p_lp_e xp_lp_e yp_lp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25p_lp_e yp_lp_e 0 140f
XC13p_lp_e xp_lp_e vcmo_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0p_lp_e yp_lp_e vcmi_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_lp_e yp_lp_e 0 0.15p
Rxp_lp_e xp_lp_e vcmi_lp_e 1e12
Crp_lp_e rp_lp_e 0 20f
XC25n_lp_e xn_lp_e yn_lp_e sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
Cb25n_lp_e yn_lp_e 0 140f
XC13n_lp_e xn_lp_e vcmo_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
XCy0n_lp_e yn_lp_e vcmi_lp_e sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_lp_e yn_lp_e 0 0.15p
Rxn_lp_e xn_lp_e vcmi_lp_e 1e12
Crn_lp_e rn_lp_e 0 20f
Vip_lp_e ip_lp_e vcmi_lp_e dc 0 ac 0.5
Vin_lp_e in_lp_e vcmi_lp_e dc 0 ac 0.5 180
Esv_lp_e sv_lp_e 0 vol='v(vbcm_lp_e) + 100*((v(yp_lp_e) + v(yn_lp_e))/2 - v(vcmo_lp_e))'
Rsv_lp_e sv_lp_e cdc_lp_e 1e6
Csv_lp_e cdc_lp_e 0 1
Vcm_lp_e cd_lp_e cdc_lp_e dc 0 ac 1
.nodeset v(cdc_lp_e)=0.78 v(cr_lp_e)=0.78 v(yp_lp_e)={vdd/2} v(yn_lp_e)={vdd/2} v(rp_lp_e)={vdd/2} v(rn_lp_e)={vdd/2}
Rcr_lp_e cr_lp_e cdc_lp_e 1e7

* lp phase o
Xbias_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vbcm_lp_o vdd 0 bias_gen
Xref_lp_o vcmi_lp_o vcmo_lp_o vdd 0 cm_ref
Xota_lp_o ip_lp_o in_lp_o yp_lp_o yn_lp_o cd_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
Xrep_lp_o xn_lp_o xp_lp_o rp_lp_o rn_lp_o cr_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
Xcm_lp_o yp_lp_o yn_lp_o cr_lp_o vcmo_lp_o vbcm_lp_o vdd 0 0 vdd vdd 0 cmfb_sc
XC13p_lp_o xp_lp_o yp_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13p_lp_o yp_lp_o 0 53f
XCx0p_lp_o xp_lp_o vcmi_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwp_lp_o yp_lp_o 0 0.15p
Rxp_lp_o xp_lp_o vcmi_lp_o 1e12
Crp_lp_o rp_lp_o 0 20f
XC13n_lp_o xn_lp_o yn_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58
Cb13n_lp_o yn_lp_o 0 53f
XCx0n_lp_o xn_lp_o vcmi_lp_o sky130_fd_pr__cap_mim_m3_1 W=38.97 L=38.97
Cwn_lp_o yn_lp_o 0 0.15p
Rxn_lp_o xn_lp_o vcmi_lp_o 1e12
Crn_lp_o rn_lp_o 0 20f
Vip_lp_o ip_lp_o vcmi_lp_o dc 0 ac 0.5
Vin_lp_o in_lp_o vcmi_lp_o dc 0 ac 0.5 180
Esv_lp_o sv_lp_o 0 vol='v(vbcm_lp_o) + 100*((v(yp_lp_o) + v(yn_lp_o))/2 - v(vcmo_lp_o))'
Rsv_lp_o sv_lp_o cdc_lp_o 1e6
Csv_lp_o cdc_lp_o 0 1
Vcm_lp_o cd_lp_o cdc_lp_o dc 0 ac 1
.nodeset v(cdc_lp_o)=0.78 v(cr_lp_o)=0.78 v(yp_lp_o)={vdd/2} v(yn_lp_o)={vdd/2} v(rp_lp_o)={vdd/2} v(rn_lp_o)={vdd/2}
Rcr_lp_o cr_lp_o cdc_lp_o 1e7

.control
set num_threads=1
op
let tail_v = v(vdd) - v(xota_bp_e.tail)
print tail_v
ac dec 40 10 5e9

let t_bp_e = (v(xp_bp_e) - v(xn_bp_e))/(v(ip_bp_e) - v(in_bp_e))
let tm_bp_e = mag(t_bp_e)
let tp_bp_e = 180/pi*ph(t_bp_e)
meas ac fu_bp_e when tm_bp_e=1 fall=1
meas ac ph_bp_e find tp_bp_e at=fu_bp_e
if ph_bp_e > 90
  let ph_bp_e = ph_bp_e - 360
end
let pm_bp_e_deg = 180 + ph_bp_e
let c_bp_e = -v(cr_bp_e)/(v(cd_bp_e) - v(cdc_bp_e))
let cm_bp_e = mag(c_bp_e)
let cp_bp_e = 180/pi*ph(c_bp_e)
meas ac fc_bp_e when cm_bp_e=1 fall=1
meas ac phc_bp_e find cp_bp_e at=fc_bp_e
if phc_bp_e > 90
  let phc_bp_e = phc_bp_e - 360
end
let cm_pm_bp_e_deg = 180 + phc_bp_e
print pm_bp_e_deg cm_pm_bp_e_deg

let t_bp_o = (v(xp_bp_o) - v(xn_bp_o))/(v(ip_bp_o) - v(in_bp_o))
let tm_bp_o = mag(t_bp_o)
let tp_bp_o = 180/pi*ph(t_bp_o)
meas ac fu_bp_o when tm_bp_o=1 fall=1
meas ac ph_bp_o find tp_bp_o at=fu_bp_o
if ph_bp_o > 90
  let ph_bp_o = ph_bp_o - 360
end
let pm_bp_o_deg = 180 + ph_bp_o
let c_bp_o = -v(cr_bp_o)/(v(cd_bp_o) - v(cdc_bp_o))
let cm_bp_o = mag(c_bp_o)
let cp_bp_o = 180/pi*ph(c_bp_o)
meas ac fc_bp_o when cm_bp_o=1 fall=1
meas ac phc_bp_o find cp_bp_o at=fc_bp_o
if phc_bp_o > 90
  let phc_bp_o = phc_bp_o - 360
end
let cm_pm_bp_o_deg = 180 + phc_bp_o
print pm_bp_o_deg cm_pm_bp_o_deg

let t_lp_e = (v(xp_lp_e) - v(xn_lp_e))/(v(ip_lp_e) - v(in_lp_e))
let tm_lp_e = mag(t_lp_e)
let tp_lp_e = 180/pi*ph(t_lp_e)
meas ac fu_lp_e when tm_lp_e=1 fall=1
meas ac ph_lp_e find tp_lp_e at=fu_lp_e
if ph_lp_e > 90
  let ph_lp_e = ph_lp_e - 360
end
let pm_lp_e_deg = 180 + ph_lp_e
let c_lp_e = -v(cr_lp_e)/(v(cd_lp_e) - v(cdc_lp_e))
let cm_lp_e = mag(c_lp_e)
let cp_lp_e = 180/pi*ph(c_lp_e)
meas ac fc_lp_e when cm_lp_e=1 fall=1
meas ac phc_lp_e find cp_lp_e at=fc_lp_e
if phc_lp_e > 90
  let phc_lp_e = phc_lp_e - 360
end
let cm_pm_lp_e_deg = 180 + phc_lp_e
print pm_lp_e_deg cm_pm_lp_e_deg

let t_lp_o = (v(xp_lp_o) - v(xn_lp_o))/(v(ip_lp_o) - v(in_lp_o))
let tm_lp_o = mag(t_lp_o)
let tp_lp_o = 180/pi*ph(t_lp_o)
meas ac fu_lp_o when tm_lp_o=1 fall=1
meas ac ph_lp_o find tp_lp_o at=fu_lp_o
if ph_lp_o > 90
  let ph_lp_o = ph_lp_o - 360
end
let pm_lp_o_deg = 180 + ph_lp_o
let c_lp_o = -v(cr_lp_o)/(v(cd_lp_o) - v(cdc_lp_o))
let cm_lp_o = mag(c_lp_o)
let cp_lp_o = 180/pi*ph(c_lp_o)
meas ac fc_lp_o when cm_lp_o=1 fall=1
meas ac phc_lp_o find cp_lp_o at=fc_lp_o
if phc_lp_o > 90
  let phc_lp_o = phc_lp_o - 360
end
let cm_pm_lp_o_deg = 180 + phc_lp_o
print pm_lp_o_deg cm_pm_lp_o_deg

let a_bp_e = (v(yp_bp_e) - v(yn_bp_e))/(v(ip_bp_e) - v(in_bp_e))
let am_bp_e = mag(a_bp_e)
let adb_bp_e = db(a_bp_e)
meas ac gain_db find adb_bp_e at=100
meas ac f_gbw when am_bp_e=1 fall=1
let gbw_mhz = f_gbw/1e6
print gain_db gbw_mhz

let pm_deg = pm_bp_e_deg
let cm_pm_deg = cm_pm_bp_e_deg
if pm_bp_o_deg < pm_deg
  let pm_deg = pm_bp_o_deg
end
if cm_pm_bp_o_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_bp_o_deg
end
if pm_lp_e_deg < pm_deg
  let pm_deg = pm_lp_e_deg
end
if cm_pm_lp_e_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_lp_e_deg
end
if pm_lp_o_deg < pm_deg
  let pm_deg = pm_lp_o_deg
end
if cm_pm_lp_o_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_lp_o_deg
end
print pm_deg cm_pm_deg
.endc

.end
