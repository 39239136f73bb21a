Two-pole stand-ins for the four OTA loops, read by the control section of benches/ota_ac.sp

.param a0=1000 p1=50k cm0=300 cm1=100k
.param p2_bp_e=300meg p2_bp_o=200meg p2_lp_e=250meg p2_lp_o=120meg
.param q2_bp_e=150meg q2_bp_o=90meg q2_lp_e=200meg q2_lp_o=120meg

vdd vdd 0 1.8
xota_bp_e vdd tail_stub
.subckt tail_stub vdd
vt vdd tail 0.4
.ends

* differential loop: a0 / ((1 + s/p1) (1 + s/p2)) from (ip - in) to (xp - xn);
* common-mode loop: cm0 / ((1 + s/cm1) (1 + s/q2)) from (cd - cdc) to -cr
.subckt loop ip in xp xn cd cdc cr p2=1g q2=1g
ea a 0 ip in {a0}
ra a b 1k
ca b 0 {1/(6.283185307*1k*p1)}
eb c 0 b 0 1
rb c d 1k
cb d 0 {1/(6.283185307*1k*p2)}
exp xp 0 d 0 0.5
exn xn 0 d 0 -0.5
ec e 0 cd cdc {-cm0}
rc e f 1k
cc f 0 {1/(6.283185307*1k*cm1)}
ed g 0 f 0 1
rd g h 1k
cd2 h 0 {1/(6.283185307*1k*q2)}
ecr cr 0 h 0 1
.ends

vip_bp_e ip_bp_e 0 dc 0 ac 0.5
vin_bp_e in_bp_e 0 dc 0 ac 0.5 180
vcm_bp_e cd_bp_e cdc_bp_e dc 0 ac 1
vcdc_bp_e cdc_bp_e 0 0
x_bp_e ip_bp_e in_bp_e xp_bp_e xn_bp_e cd_bp_e cdc_bp_e cr_bp_e loop p2={p2_bp_e} q2={q2_bp_e}

vip_bp_o ip_bp_o 0 dc 0 ac 0.5
vin_bp_o in_bp_o 0 dc 0 ac 0.5 180
vcm_bp_o cd_bp_o cdc_bp_o dc 0 ac 1
vcdc_bp_o cdc_bp_o 0 0
x_bp_o ip_bp_o in_bp_o xp_bp_o xn_bp_o cd_bp_o cdc_bp_o cr_bp_o loop p2={p2_bp_o} q2={q2_bp_o}

vip_lp_e ip_lp_e 0 dc 0 ac 0.5
vin_lp_e in_lp_e 0 dc 0 ac 0.5 180
vcm_lp_e cd_lp_e cdc_lp_e dc 0 ac 1
vcdc_lp_e cdc_lp_e 0 0
x_lp_e ip_lp_e in_lp_e xp_lp_e xn_lp_e cd_lp_e cdc_lp_e cr_lp_e loop p2={p2_lp_e} q2={q2_lp_e}

vip_lp_o ip_lp_o 0 dc 0 ac 0.5
vin_lp_o in_lp_o 0 dc 0 ac 0.5 180
vcm_lp_o cd_lp_o cdc_lp_o dc 0 ac 1
vcdc_lp_o cdc_lp_o 0 0
x_lp_o ip_lp_o in_lp_o xp_lp_o xn_lp_o cd_lp_o cdc_lp_o cr_lp_o loop p2={p2_lp_o} q2={q2_lp_o}

* open-loop gain: 2000 with one pole at 25 kHz, a 50 MHz product
eya ya 0 ip_bp_e in_bp_e 2000
rya ya yb 1k
cya yb 0 {1/(6.283185307*1k*25k)}
eyp yp_bp_e 0 yb 0 0.5
eyn yn_bp_e 0 yb 0 -0.5
