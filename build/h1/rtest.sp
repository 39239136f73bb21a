rtest
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
X1 a 0 0 sky130_fd_pr__res_high_po W=1 L=100
X2 b 0 0 sky130_fd_pr__res_high_po W=0.35 L=35
X3 c 0 sky130_fd_pr__cap_mim_m3_1 W=63.1 L=63.1
X4 d 0 sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
V1 a 0 1
V2 b 0 1
V3 c 0 dc 0 ac 1
V4 d 0 dc 0 ac 1
.control
set num_threads=1
op
print 1/i(v1) 1/i(v2)
ac lin 1 1e6 1e6
print abs(i(v3))/(2*pi*1e6) abs(i(v4))/(2*pi*1e6)
.endc
.end
