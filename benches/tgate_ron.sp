tgate: on resistance over the passed voltage

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
venb enb 0 0
va a 0 0.8
vb b 0 0.8

xdut a b en enb vdd vss tgate

.control
set num_threads=1
op
let vs = v(vdd)
let worst = 0
let k = 0
while k < 21
  let v = 0.3 + 0.05*k
  let va_set = v + 0.005
  let vb_set = v - 0.005
  alter va dc = $&va_set
  alter vb dc = $&vb_set
  op
  let r = 0.01/abs(i(va))
  if r gt worst
    let worst = r
  end
  let k = k + 1
end
let mid = vs/2
let va_set = mid + 0.005
let vb_set = mid - 0.005
alter va dc = $&va_set
alter vb dc = $&vb_set
op
let ron_mid_ohm = 0.01/abs(i(va))
let ron_max_ohm = worst
let ron_c25_ns = worst*8e-12*1e9
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_c25_ns = $&ron_c25_ns"
.endc
.end
