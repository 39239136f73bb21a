* whole-macro fixture: clock, trim pins, input resistors, next-stage load

.include ../spice/int_bp.spice
.include ../spice/int_lp.spice
.include ../spice/isebiq.spice

* clock
vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
rclk clks clk 50

* trim pins
vf0 fc0s 0 {vdd*(fcode-2*floor(fcode/2))}
vf1 fc1s 0 {vdd*(floor(fcode/2)-2*floor(fcode/4))}
vf2 fc2s 0 {vdd*(floor(fcode/4)-2*floor(fcode/8))}
vf3 fc3s 0 {vdd*floor(fcode/8)}
vq0 qc0s 0 {vdd*(qcode-2*floor(qcode/2))}
vq1 qc1s 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 qc2s 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq3 qc3s 0 {vdd*floor(qcode/8)}
rf0 fc0s fcode0 1k
rf1 fc1s fcode1 1k
rf2 fc2s fcode2 1k
rf3 fc3s fcode3 1k
rq0 qc0s qcode0 1k
rq1 qc1s qcode1 1k
rq2 qc2s qcode2 1k
rq3 qc3s qcode3 1k

vcm vcmin 0 {vdd/2}
rinp inps inp 100
rinn inns inn 100

xdut inp inn bpp bpn clk fcode0 fcode1 fcode2 fcode3 qcode0 qcode1 qcode2 qcode3 vdd 0 isebiq

* next stage's input branch, 4 units a side
xldp_1 vcmin bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldp_2 vcmin bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldp_3 vcmin bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldp_4 vcmin bpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldn_1 vcmin bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldn_2 vcmin bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldn_3 vcmin bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xldn_4 vcmin bpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cldp bpp 0 16f
cldn bpn 0 16f

