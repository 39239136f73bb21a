* int_bp, extracted by Magic (cut down)
.subckt int_bp inp inn bpp bpn vbp vdd vss
X0 brp cf1ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.429 pd=2.93 as=0.806 ps=5.82 w=2.6 l=0.15
X2 xota_topn vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=6.032 pd=42.18 as=3.016 ps=21.09 w=20.8 l=0.5
Cw0 bpn bpp 4.17907e-14
X3 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=0.806 pd=5.82 as=0.429 ps=2.93 w=2.6 l=0.15
* a finger turned round: its source is the group's drain
X4 vdd vbp xota_topn vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=11 as=2 ps=13 w=20.8 l=0.5
X5 vbn xota_vbq vss sky130_fd_pr__res_high_po w=1 l=30
X6 xota_topn vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=3.016 pd=21.09 as=3.016 ps=21.09 w=20.8 l=0.5
Cw1 bpn vss 1.2731e-13
.ends int_bp
