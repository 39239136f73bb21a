cap probe
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
Vs src 0 dc 0 ac 1
Rs src top 1
XC25 top 0 sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
.control
echo "threads $num_threads"
ac lin 1 1meg 1meg
let cap = abs(imag(i(vs) / v(top))) / (2 * pi * 1e6)
let ratio = cap / 8e-12
print ratio
echo "cap_ratio = $&ratio"
.endc
.end
