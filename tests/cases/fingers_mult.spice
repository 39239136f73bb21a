* copies by m, which the merge must not meet
.subckt int_bp inp inn vdd vss
X1 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15 m=2
X3 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
.ends int_bp
