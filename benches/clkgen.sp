clkgen: two-phase clocks into their macro loads

.param tper=125n
.param vlo=0.4
.param vsig=0.8
.option num_threads=1

vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2
vgnd vss 0 0
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n {tper})
rclk clks clk 50

xdut clk p1 p1d p2 p2d p1b p1db p2b p2db vdd vss clkgen

* bias of the switch channels
vx xs 0 {vlo}
rx xs xn 100
vs ss 0 {vsig}
rs ss sn 100

* delayed lines: 14 tgates a phase
xt1_1 sn sn p1d p1db vdd vss tgate
xt1_2 sn sn p1d p1db vdd vss tgate
xt1_3 sn sn p1d p1db vdd vss tgate
xt1_4 sn sn p1d p1db vdd vss tgate
xt1_5 sn sn p1d p1db vdd vss tgate
xt1_6 sn sn p1d p1db vdd vss tgate
xt1_7 sn sn p1d p1db vdd vss tgate
xt1_8 sn sn p1d p1db vdd vss tgate
xt1_9 sn sn p1d p1db vdd vss tgate
xt1_10 sn sn p1d p1db vdd vss tgate
xt1_11 sn sn p1d p1db vdd vss tgate
xt1_12 sn sn p1d p1db vdd vss tgate
xt1_13 sn sn p1d p1db vdd vss tgate
xt1_14 sn sn p1d p1db vdd vss tgate
xt2_1 sn sn p2d p2db vdd vss tgate
xt2_2 sn sn p2d p2db vdd vss tgate
xt2_3 sn sn p2d p2db vdd vss tgate
xt2_4 sn sn p2d p2db vdd vss tgate
xt2_5 sn sn p2d p2db vdd vss tgate
xt2_6 sn sn p2d p2db vdd vss tgate
xt2_7 sn sn p2d p2db vdd vss tgate
xt2_8 sn sn p2d p2db vdd vss tgate
xt2_9 sn sn p2d p2db vdd vss tgate
xt2_10 sn sn p2d p2db vdd vss tgate
xt2_11 sn sn p2d p2db vdd vss tgate
xt2_12 sn sn p2d p2db vdd vss tgate
xt2_13 sn sn p2d p2db vdd vss tgate
xt2_14 sn sn p2d p2db vdd vss tgate

* early lines: 6 X-node switches, and two cmfb_sc inputs taken as two more
.param ws=5.2
.param as1='ws/2*0.29'
.param as2='ws*0.29'
.param ps1='ws/2+2*0.29'
.param ps2='2*(ws/2+0.29)*2'
xs1_1 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_2 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_3 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_4 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_5 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_6 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_7 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs1_8 xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_1 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_2 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_3 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_4 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_5 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_6 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_7 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs2_8 xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}

* complements of the early lines: two cmfb_sc inputs each
xs3_1 xn p1b xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs3_2 xn p1b xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs4_1 xn p2b xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}
xs4_2 xn p2b xn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={ws} nf=2 ad={as1} as={as2} pd={ps1} ps={ps2}

* wiring, 0.1 pF a line
cw1 p1 vss 0.1p
cw2 p2 vss 0.1p
cw3 p1d vss 0.1p
cw4 p2d vss 0.1p
cw5 p1b vss 0.1p
cw6 p2b vss 0.1p
cw7 p1db vss 0.1p
cw8 p2db vss 0.1p

.save v(vdd) v(clk) v(p1) v(p2) v(p1d) v(p2d) v(p1db) v(p2db) v(p1b) v(p2b) i(vsup)
* Against 10 ps, 20 ps moved the lags and the non-overlap by under 1 ps at ff_cold. 40 ps moved the greatest
* lag by 3.1 ps at ss_cold, nearly a tenth of its 34 ps margin, so 20 ps stays.
.tran 20p 1u

.control
set num_threads=1
run
let vs = v(vdd)[1]
let vh = vs/2
let vlow = 0.1*vs
let vhigh = 0.9*vs

* one settled period, from the clk rise at t0
let t0 = 10n + 4*125n
let t1 = t0 + 40n
let tb = t0 - 5n
let tm1 = t0 + 31n
let tm2 = t0 + 93n
meas tran lag trig v(clk) val=$&vh rise=1 td=$&tb targ v(p1) val=$&vh rise=1 td=$&tb
meas tran gap_a trig v(p1) val=$&vh fall=1 td=$&t0 targ v(p2) val=$&vh rise=1 td=$&t0
meas tran gap_b trig v(p2) val=$&vh fall=1 td=$&t1 targ v(p1) val=$&vh rise=1 td=$&t1
meas tran gap_c trig v(p1d) val=$&vh fall=1 td=$&t0 targ v(p2d) val=$&vh rise=1 td=$&t0
meas tran gap_d trig v(p2d) val=$&vh fall=1 td=$&t1 targ v(p1d) val=$&vh rise=1 td=$&t1
meas tran d1r trig v(p1) val=$&vh rise=1 td=$&tb targ v(p1d) val=$&vh rise=1 td=$&tb
meas tran d1f trig v(p1) val=$&vh fall=1 td=$&t0 targ v(p1d) val=$&vh fall=1 td=$&t0
meas tran d2r trig v(p2) val=$&vh rise=1 td=$&t0 targ v(p2d) val=$&vh rise=1 td=$&t0
meas tran d2f trig v(p2) val=$&vh fall=1 td=$&t1 targ v(p2d) val=$&vh fall=1 td=$&t1
meas tran s1r trig v(p1d) val=$&vh rise=1 td=$&tb targ v(p1db) val=$&vh fall=1 td=$&tb
meas tran s1f trig v(p1d) val=$&vh fall=1 td=$&t0 targ v(p1db) val=$&vh rise=1 td=$&t0
meas tran s2r trig v(p2d) val=$&vh rise=1 td=$&t0 targ v(p2db) val=$&vh fall=1 td=$&t0
meas tran s2f trig v(p2d) val=$&vh fall=1 td=$&t1 targ v(p2db) val=$&vh rise=1 td=$&t1
meas tran e1 trig v(p1db) val=$&vlow rise=1 td=$&t0 targ v(p1db) val=$&vhigh rise=1 td=$&t0
meas tran e2 trig v(p1db) val=$&vhigh fall=1 td=$&tb targ v(p1db) val=$&vlow fall=1 td=$&tb
meas tran vp1 find v(p1) at=$&tm1
meas tran vp2 find v(p2) at=$&tm2
meas tran isup avg i(vsup) from=210n to=960n

let gaps = vector(4)
let gaps[0] = gap_a
let gaps[1] = gap_b
let gaps[2] = gap_c
let gaps[3] = gap_d
let lags = vector(4)
let lags[0] = d1r
let lags[1] = d1f
let lags[2] = d2r
let lags[3] = d2f
let skews = vector(4)
let skews[0] = abs(s1r)
let skews[1] = abs(s1f)
let skews[2] = abs(s2r)
let skews[3] = abs(s2f)
let nonoverlap_ns = vecmin(gaps)*1e9
let p1_lag_ns = lag*1e9
let delay_min_ns = vecmin(lags)*1e9
let delay_max_ns = vecmax(lags)*1e9
let skew_ns = vecmax(skews)*1e9
let edges = vector(2)
let edges[0] = e1
let edges[1] = e2
let edge_ns = vecmax(edges)*1e9
let clk_mw = -isup*vs*1e3
let polarity = (vp1 gt vh) * (vp2 gt vh)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1_lag_ns = $&p1_lag_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "clk_mw = $&clk_mw"
echo "polarity = $&polarity"
.endc
.end
