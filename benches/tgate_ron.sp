tgate: on resistance over the passed voltage

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
venb enb 0 0
va a 0 0.8
vd a b 0.01

xdut a b en enb vdd vss tgate

.control
set num_threads=1

* passed voltage 0.3 to 1.3 V, 10 mV across
dc va 0.305 1.305 0.05
let r = 0.01/abs(i(vd))
let rmax = vecmax(r)
let ron_c25_ns = rmax*10.4e-12*1e9
let mid = v(vdd)[0]/2 + 0.005
set rmax_text = "$&rmax"
set c25_text = "$&ron_c25_ns"
set mid_text = "$&mid"

* at vdd/2
alter va dc = $mid_text
op
let ron_mid_ohm = 0.01/abs(i(vd))
echo "ron_max_ohm = $rmax_text"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_c25_ns = $c25_text"
.endc
.end
