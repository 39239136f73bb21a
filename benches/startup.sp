Bias generator start-up from a supply ramp, loaded by two OTAs and their CMFB

.param tramp=1u

* supply with a real ramp, the bias cell on its own meter
Vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 0.5
Vmeter vdd vdd_bias 0

Xbias vbp vbpc vbnc vbn vbcm vdd_bias 0 bias_gen
Xref vcmi vcmo vdd 0 cm_ref

* the macro load: two OTAs, each with its CMFB frozen in the refresh phase
Xota1 vcmi vcmi op1 on1 vbcm vbp vbpc vbnc vbn vdd 0 ota_fc
Xcm1 op1 on1 vbcm vcmo vbcm vdd 0 0 vdd vdd 0 cmfb_sc
Xota2 vcmi vcmi op2 on2 vbcm vbp vbpc vbnc vbn vdd 0 ota_fc
Xcm2 op2 on2 vbcm vcmo vbcm vdd 0 0 vdd vdd 0 cmfb_sc
Cl1 op1 on1 4p
Cl2 op2 on2 4p

.nodeset v(vbn)=0.72 v(vbp)=0.69 v(vbnc)=1.05 v(vbpc)=0.47 v(vbcm)=0.73

.control
set num_threads=1

* conducting state
op
let i_on = i(vmeter)
let i_on_ua = i_on*1e6
print i_on_ua
set target = "$&i_on"

* fast ramp
* A generator that never starts is timed to the end of the window, so the row fails on its figure.
tran 5n 11u uic
let ib = i(vmeter)
meas tran t_fast when ib=$target*0.95 cross=last
meas tran i_fast find ib at=11u
if i_fast < $target*0.95
  echo "fast ramp: the bias current never reached 95 % of its conducting state"
  let t_fast = 11u
end
let t_fast_us = (t_fast - 1u)*1e6
set fast_us = "$&t_fast_us"

* slow ramp
alterparam tramp=50u
reset
tran 5n 60u uic
let ib = i(vmeter)
meas tran t_slow when ib=$target*0.95 cross=last
meas tran i_slow find ib at=60u
if i_slow < $target*0.95
  echo "slow ramp: the bias current never reached 95 % of its conducting state"
  let t_slow = 60u
end
let t_slow_us = (t_slow - 50u)*1e6

let t_fast_us = $fast_us
let t_us = t_fast_us
if t_slow_us > t_us
  let t_us = t_slow_us
end
if t_us < 0
  let t_us = 0
end
print t_fast_us t_slow_us t_us
.endc

.end
