v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cm_ref: poly divider for vcmi and vcmo, MIM decoupling} -300 -100 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l14 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 900 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -30 0 1 {name=l16 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1010 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l18 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1230 0 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1230 -30 0 1 {name=l20 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1230 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l22 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 1 {name=l24 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1450 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l26 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 0 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l28 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l29 sig_type=std_logic lab=vss}
T {vcmo decoupling: 8 plates of 25 um, 10 pF, under the kit generator's 30 um} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l30 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 0 0 0 {name=C10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2010 -30 0 1 {name=l32 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2010 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=C11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l34 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2230 0 0 0 {name=C12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2230 -30 0 1 {name=l36 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2230 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 0 0 0 {name=C13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l38 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 0 0 0 {name=C14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -30 0 1 {name=l40 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2450 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 0 0 0 {name=C15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l42 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2670 0 0 0 {name=C16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -30 0 1 {name=l44 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2670 30 0 1 {name=l45 sig_type=std_logic lab=vss}
T {vcmi decoupling: 8 plates of 25 um, 10 pF, under the kit generator's 30 um} 1860 50 0 0 0.2 0.2 {}
