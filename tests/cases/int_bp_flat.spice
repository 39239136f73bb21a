* int_bp as an extraction writes it: flat, nets of inner instances as instance_net, few units a capacitor
.subckt int_bp inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss
X0 xota_foldn xn xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=160 l=0.18
X1 xota_foldp xp xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=160 l=0.18
X2 c25xp p1 xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.754 pd=5.78 as=1.508 ps=11.56 w=5.2 l=0.15
X3 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 xp c13yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 xp c13yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 xn c13yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 xn c13yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 brp cinap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 brn cinan sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 brp cdap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 brp cdap sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X17 brn cdan sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X18 brn cdan sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X19 xqbankp_pl0 cdap sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X20 xqbankp_pl3 cdap sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X21 xqbankp_pl3 cdap sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X22 xqbankn_pl0 cdan sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X23 xqbankn_pl3 cdan sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X24 xqbankn_pl3 cdan sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62
X25 brp cf1ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X26 brp cf1ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X27 brn cf1an sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X28 brn cf1an sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X29 cmfb bpp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X30 cmfb bpn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X31 xcmfb_rtp xcmfb_rbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X32 xcmfb_rtn xcmfb_rbn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X33 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 xp vss 31.2f
C1 c25yp vss 203.1f
C2 brp vss 42.7f
.ends int_bp
