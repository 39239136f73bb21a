* int_bp, extracted by Magic (cut down)
.subckt int_bp inp inn bpp bpn vbp vdd vss
X0 brp cf1ap sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt ad=1.235 pd=8.75 as=1.235 ps=8.75 w=5.2 l=0.15 nf=2
X2 xota_topn vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=11.048 pd=76.27 as=7.532 ps=53.18 w=62.4 l=0.5 nf=3
Cw0 bpn bpp 4.17907e-14
* a finger turned round: its source is the group's drain
X5 vbn xota_vbq vss sky130_fd_pr__res_high_po w=1 l=30
Cw1 bpn vss 1.2731e-13
.ends int_bp
