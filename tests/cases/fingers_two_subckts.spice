* two cells in one file
.subckt int_bp inp inn vdd vss
X1 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
.ends int_bp
.subckt int_lp inp inn vdd vss
X1 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
.ends int_lp
