OTA loop gains in the four frozen integrator networks, differential and common mode

.include ota_loops.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* Each loop is broken at the OTA's inputs: the driven OTA sees the network on its outputs, a replica's
* inputs load X, and the loop gain is read at X. The common-mode loop is broken at the cmfb pin, the
* replica taking the CMFB output. A servo holds the output common mode at vcmo for the operating point only.

* int_bp, phase e
xbias_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vbcm_bp_e vdd 0 bias_gen
xref_bp_e vcmi_bp_e vcmo_bp_e vdd 0 cm_ref
xota_bp_e ip_bp_e in_bp_e yp_bp_e yn_bp_e cd_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
xrep_bp_e xn_bp_e xp_bp_e rp_bp_e rn_bp_e cr_bp_e vbp_bp_e vbpc_bp_e vbnc_bp_e vbn_bp_e vdd 0 ota_fc
xloop_bp_e xp_bp_e xn_bp_e yp_bp_e yn_bp_e cr_bp_e vcmi_bp_e vcmo_bp_e vbcm_bp_e vdd 0 loop_bp_e
rxp_bp_e xp_bp_e vcmi_bp_e 1e9
rxn_bp_e xn_bp_e vcmi_bp_e 1e9
crp_bp_e rp_bp_e 0 20f
crn_bp_e rn_bp_e 0 20f
vip_bp_e ip_bp_e vcmi_bp_e dc 0 ac 0.5
vin_bp_e in_bp_e vcmi_bp_e dc 0 ac 0.5 180
esv_bp_e sv_bp_e 0 vol='v(vbcm_bp_e) + 100*((v(yp_bp_e) + v(yn_bp_e))/2 - v(vcmo_bp_e))'
rsv_bp_e sv_bp_e cdc_bp_e 1e6
csv_bp_e cdc_bp_e 0 1
vcm_bp_e cd_bp_e cdc_bp_e dc 0 ac 1
rcr_bp_e cr_bp_e cdc_bp_e 1e7

* int_bp, phase o
xbias_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vbcm_bp_o vdd 0 bias_gen
xref_bp_o vcmi_bp_o vcmo_bp_o vdd 0 cm_ref
xota_bp_o ip_bp_o in_bp_o yp_bp_o yn_bp_o cd_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
xrep_bp_o xn_bp_o xp_bp_o rp_bp_o rn_bp_o cr_bp_o vbp_bp_o vbpc_bp_o vbnc_bp_o vbn_bp_o vdd 0 ota_fc
xloop_bp_o xp_bp_o xn_bp_o yp_bp_o yn_bp_o cr_bp_o vcmi_bp_o vcmo_bp_o vbcm_bp_o vdd 0 loop_bp_o
rxp_bp_o xp_bp_o vcmi_bp_o 1e9
rxn_bp_o xn_bp_o vcmi_bp_o 1e9
crp_bp_o rp_bp_o 0 20f
crn_bp_o rn_bp_o 0 20f
vip_bp_o ip_bp_o vcmi_bp_o dc 0 ac 0.5
vin_bp_o in_bp_o vcmi_bp_o dc 0 ac 0.5 180
esv_bp_o sv_bp_o 0 vol='v(vbcm_bp_o) + 100*((v(yp_bp_o) + v(yn_bp_o))/2 - v(vcmo_bp_o))'
rsv_bp_o sv_bp_o cdc_bp_o 1e6
csv_bp_o cdc_bp_o 0 1
vcm_bp_o cd_bp_o cdc_bp_o dc 0 ac 1
rcr_bp_o cr_bp_o cdc_bp_o 1e7

* int_lp, phase e
xbias_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vbcm_lp_e vdd 0 bias_gen
xref_lp_e vcmi_lp_e vcmo_lp_e vdd 0 cm_ref
xota_lp_e ip_lp_e in_lp_e yp_lp_e yn_lp_e cd_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
xrep_lp_e xn_lp_e xp_lp_e rp_lp_e rn_lp_e cr_lp_e vbp_lp_e vbpc_lp_e vbnc_lp_e vbn_lp_e vdd 0 ota_fc
xloop_lp_e xp_lp_e xn_lp_e yp_lp_e yn_lp_e cr_lp_e vcmi_lp_e vcmo_lp_e vbcm_lp_e vdd 0 loop_lp_e
rxp_lp_e xp_lp_e vcmi_lp_e 1e9
rxn_lp_e xn_lp_e vcmi_lp_e 1e9
crp_lp_e rp_lp_e 0 20f
crn_lp_e rn_lp_e 0 20f
vip_lp_e ip_lp_e vcmi_lp_e dc 0 ac 0.5
vin_lp_e in_lp_e vcmi_lp_e dc 0 ac 0.5 180
esv_lp_e sv_lp_e 0 vol='v(vbcm_lp_e) + 100*((v(yp_lp_e) + v(yn_lp_e))/2 - v(vcmo_lp_e))'
rsv_lp_e sv_lp_e cdc_lp_e 1e6
csv_lp_e cdc_lp_e 0 1
vcm_lp_e cd_lp_e cdc_lp_e dc 0 ac 1
rcr_lp_e cr_lp_e cdc_lp_e 1e7

* int_lp, phase o
xbias_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vbcm_lp_o vdd 0 bias_gen
xref_lp_o vcmi_lp_o vcmo_lp_o vdd 0 cm_ref
xota_lp_o ip_lp_o in_lp_o yp_lp_o yn_lp_o cd_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
xrep_lp_o xn_lp_o xp_lp_o rp_lp_o rn_lp_o cr_lp_o vbp_lp_o vbpc_lp_o vbnc_lp_o vbn_lp_o vdd 0 ota_fc
xloop_lp_o xp_lp_o xn_lp_o yp_lp_o yn_lp_o cr_lp_o vcmi_lp_o vcmo_lp_o vbcm_lp_o vdd 0 loop_lp_o
rxp_lp_o xp_lp_o vcmi_lp_o 1e9
rxn_lp_o xn_lp_o vcmi_lp_o 1e9
crp_lp_o rp_lp_o 0 20f
crn_lp_o rn_lp_o 0 20f
vip_lp_o ip_lp_o vcmi_lp_o dc 0 ac 0.5
vin_lp_o in_lp_o vcmi_lp_o dc 0 ac 0.5 180
esv_lp_o sv_lp_o 0 vol='v(vbcm_lp_o) + 100*((v(yp_lp_o) + v(yn_lp_o))/2 - v(vcmo_lp_o))'
rsv_lp_o sv_lp_o cdc_lp_o 1e6
csv_lp_o cdc_lp_o 0 1
vcm_lp_o cd_lp_o cdc_lp_o dc 0 ac 1
rcr_lp_o cr_lp_o cdc_lp_o 1e7

.nodeset v(cdc_bp_e)=0.75 v(cdc_bp_o)=0.75 v(cdc_lp_e)=0.75 v(cdc_lp_o)=0.75

.control
set num_threads=1
op
let tail_v = v(vdd) - v(xota_bp_e.tail)
print tail_v

ac dec 40 10 5e9

* A measure that fails keeps the old value, so each starts from a value it can't return and is checked.
* The margin is the distance of the phase from 180 deg at the first and at the last falling crossing, the
* lesser kept: below a few MHz the common-mode loop can dip to unity and rise again.
let pm_deg = 1000
let cm_pm_deg = 1000
foreach k bp_e bp_o lp_e lp_o
  let t = (v(xp_$k) - v(xn_$k))/(v(ip_$k) - v(in_$k))
  let c = -v(cr_$k)/(v(cd_$k) - v(cdc_$k))
  let tm = mag(t)
  let tp = 180/pi*ph(t)
  let cm = mag(c)
  let cp = 180/pi*ph(c)
  let fu_$k = -1
  let fc_$k = -1
  meas ac fu_$k when tm=1 fall=1
  meas ac fc_$k when cm=1 fall=1
  if fu_$k < 0 or fc_$k < 0
    echo "ota_ac: no unity crossing in loop $k"
    quit 1
  end
  let fulast_$k = -1
  let fclast_$k = -1
  meas ac fulast_$k when tm=1 fall=last
  meas ac fclast_$k when cm=1 fall=last
  if fulast_$k < 0 or fclast_$k < 0
    echo "ota_ac: no last unity crossing in loop $k"
    quit 1
  end
  let ph_$k = 1e9
  let phc_$k = 1e9
  let phlast_$k = 1e9
  let phclast_$k = 1e9
  meas ac ph_$k find tp at=fu_$k
  meas ac phc_$k find cp at=fc_$k
  meas ac phlast_$k find tp at=fulast_$k
  meas ac phclast_$k find cp at=fclast_$k
  if ph_$k > 1e8 or phc_$k > 1e8 or phlast_$k > 1e8 or phclast_$k > 1e8
    echo "ota_ac: no phase read in loop $k"
    quit 1
  end
  let pm_$k = 180 - abs(ph_$k)
  if 180 - abs(phlast_$k) < pm_$k
    let pm_$k = 180 - abs(phlast_$k)
  end
  let cm_pm_$k = 180 - abs(phc_$k)
  if 180 - abs(phclast_$k) < cm_pm_$k
    let cm_pm_$k = 180 - abs(phclast_$k)
  end
  print pm_$k cm_pm_$k
  if pm_$k < pm_deg
    let pm_deg = pm_$k
  end
  if cm_pm_$k < cm_pm_deg
    let cm_pm_deg = cm_pm_$k
  end
end

* open-loop gain into int_bp's phase-e load
* The switches' on-resistance isolates the load above some 20 MHz and flattens the gain there, so the
* gain-bandwidth product is read at 2 MHz, on the single-pole slope, not at the unity crossing.
let a = (v(yp_bp_e) - v(yn_bp_e))/(v(ip_bp_e) - v(in_bp_e))
let adb = db(a)
let a2m = 1e9
let gain_db = 1e9
meas ac a2m find adb at=2e6
meas ac gain_db find adb at=100
if a2m > 1e8 or gain_db > 1e8
  echo "ota_ac: no gain read"
  quit 1
end
let gbw_mhz = 2*10^(a2m/20)
print gain_db gbw_mhz pm_deg cm_pm_deg
.endc

.end
