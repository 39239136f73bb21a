OTA input capacitance in int_bp's phase-e network, for the model's X-node parasitic

.include ota_loops.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* The OTA's inputs are driven differentially from vcmi, its outputs carry int_bp's phase-e network, and a
* servo holds the output common mode at vcmo for the operating point only, as in ota_ac.
xbias vbp vbpc vbnc vbn vbcm vdd 0 bias_gen
xref vcmi vcmo vdd 0 cm_ref
xota ip in yp yn cd vbp vbpc vbnc vbn vdd 0 ota_fc
xrep xn xp rp rn cr vbp vbpc vbnc vbn vdd 0 ota_fc
xloop xp xn yp yn cr vcmi vcmo vbcm vdd 0 loop_bp_e
rxp xp vcmi 1e9
rxn xn vcmi 1e9
crp rp 0 20f
crn rn 0 20f
vip ip vcmi dc 0 ac 0.5
vin in vcmi dc 0 ac 0.5 180
esv sv 0 vol='v(vbcm) + 100*((v(yp) + v(yn))/2 - v(vcmo))'
rsv sv cdc 1e6
csv cdc 0 1
vcm cd cdc dc 0
rcr cr cdc 1e7

.nodeset v(cdc)=0.75

.control
set num_threads=1
op
ac lin 3 0.5e6 1.5e6

* each input's current into 0.5 V of its own drive; the two sides averaged
let y = (i(vin) - i(vip))/2
let cx = imag(y)/(2*pi*frequency*0.5)
let cx_1m = -1
meas ac cx_1m find cx at=1e6
if cx_1m <= 0
  echo "ota_cin: no input capacitance read"
  quit 1
end
let cin_ff = 1e15*cx_1m
print cin_ff
.endc

.end
