* The cells of bench trim
* int_bp, extracted by Magic
.subckt int_bp inp inn bpp bpn
M0 bpp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends int_bp
* clkgen
.subckt clkgen clk p1 vdd vss
XM1 p1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* ota_fc
.subckt ota_fc inp inn outp outn vdd vss
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
