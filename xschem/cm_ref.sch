v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=vcmi}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=vcmo}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=1
L=96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {0.5 vdd: 32 of 64 kOhm} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2
W=1
L=53.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {17.9 kOhm} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3
W=1
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {0.22 vdd: 14.1 kOhm} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l10 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=vss}
T {10 pF decoupling} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l12 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l13 sig_type=std_logic lab=vss}
T {10 pF decoupling} 1160 50 0 0 0.2 0.2 {}
