* int_bp as the extraction writes it, cut down: pair fingers both ways round, a dummy and wiring on the tail
.subckt int_bp inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss
X0 xota_foldp xp xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 ps=24.8 w=24.5 l=0.18
X1 xota_tail xp xota_foldp xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 ps=24.8 w=24.5 l=0.18
X2 xota_foldn xn xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 ps=24.8 w=24.5 l=0.18
X3 xota_tail xn xota_foldn xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 ps=24.8 w=24.5 l=0.18
X4 xota_tail xota_tail xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 ps=24.8 w=24.5 l=0.18
X5 xota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=2.465 pd=17.29 as=2.465 ps=17.29 w=17 l=0.5
X6 xota_sp xota_vbq xota_foldp vss sky130_fd_pr__nfet_01v8 ad=3.045 pd=21.29 as=3.045 ps=21.29 w=21 l=1
X7 c25xp p1 xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X8 xn p1 c25xn vss sky130_fd_pr__nfet_01v8_lvt ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X9 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 xp c13yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 xn c13yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 brp p2 xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X14 xn p2 brn vss sky130_fd_pr__nfet_01v8_lvt ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
X15 c25yp p1d bpp vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=2 l=0.15
Cw0 xp vss 1.4575e-16
Cw1 xn xota_tail 9.511e-17
Cw2 c25xp vss 1.36e-16
.ends int_bp
