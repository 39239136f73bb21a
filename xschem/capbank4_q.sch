v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=bot}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=code3}
C {devices/iopin.sym} 40 220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C0_0 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 200 170 200 150 {lab=top}
C {devices/lab_pin.sym} 200 150 0 0 {name=l1 lab=top}
N 200 230 200 250 {lab=pl0}
C {devices/lab_pin.sym} 200 250 0 0 {name=l2 lab=pl0}
T {2.31 x 2.31: 12.1 fF unit} 250 130 0 0 0.25 0.25 {}
C {devices/capa.sym} 460 200 0 0 {name=Cp0
m=1
value=0.187f
}
N 460 170 460 150 {lab=pl0}
C {devices/lab_pin.sym} 460 150 0 0 {name=l3 lab=pl0}
N 460 230 460 250 {lab=vss}
C {devices/lab_pin.sym} 460 250 0 0 {name=l4 lab=vss}
T {bottom plate, 0.035 fF/um2} 510 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 740 170 740 150 {lab=pl0}
C {devices/lab_pin.sym} 740 150 0 0 {name=l5 lab=pl0}
N 700 200 680 200 {lab=code0}
C {devices/lab_pin.sym} 680 200 0 1 {name=l6 lab=code0}
N 740 230 740 250 {lab=bot}
C {devices/lab_pin.sym} 740 250 0 0 {name=l7 lab=bot}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l8 lab=vss}
T {W 1: R_on C under 0.3 ns} 770 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C1_0 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 980 170 980 150 {lab=top}
C {devices/lab_pin.sym} 980 150 0 0 {name=l9 lab=top}
N 980 230 980 250 {lab=pl1}
C {devices/lab_pin.sym} 980 250 0 0 {name=l10 lab=pl1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C1_1 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 1240 170 1240 150 {lab=top}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l11 lab=top}
N 1240 230 1240 250 {lab=pl1}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l12 lab=pl1}
C {devices/capa.sym} 1500 200 0 0 {name=Cp1
m=1
value=0.374f
}
N 1500 170 1500 150 {lab=pl1}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l13 lab=pl1}
N 1500 230 1500 250 {lab=vss}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 170 1780 150 {lab=pl1}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l15 lab=pl1}
N 1740 200 1720 200 {lab=code1}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l16 lab=code1}
N 1780 230 1780 250 {lab=bot}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l17 lab=bot}
N 1780 200 1800 200 {lab=vss}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 200 0 0 {name=C2_0 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 2020 170 2020 150 {lab=top}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l19 lab=top}
N 2020 230 2020 250 {lab=pl2}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l20 lab=pl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C2_1 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 200 390 200 370 {lab=top}
C {devices/lab_pin.sym} 200 370 0 0 {name=l21 lab=top}
N 200 450 200 470 {lab=pl2}
C {devices/lab_pin.sym} 200 470 0 0 {name=l22 lab=pl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 420 0 0 {name=C2_2 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 460 390 460 370 {lab=top}
C {devices/lab_pin.sym} 460 370 0 0 {name=l23 lab=top}
N 460 450 460 470 {lab=pl2}
C {devices/lab_pin.sym} 460 470 0 0 {name=l24 lab=pl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 420 0 0 {name=C2_3 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 720 390 720 370 {lab=top}
C {devices/lab_pin.sym} 720 370 0 0 {name=l25 lab=top}
N 720 450 720 470 {lab=pl2}
C {devices/lab_pin.sym} 720 470 0 0 {name=l26 lab=pl2}
C {devices/capa.sym} 980 420 0 0 {name=Cp2
m=1
value=0.747f
}
N 980 390 980 370 {lab=pl2}
C {devices/lab_pin.sym} 980 370 0 0 {name=l27 lab=pl2}
N 980 450 980 470 {lab=vss}
C {devices/lab_pin.sym} 980 470 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 420 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1260 390 1260 370 {lab=pl2}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l29 lab=pl2}
N 1220 420 1200 420 {lab=code2}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l30 lab=code2}
N 1260 450 1260 470 {lab=bot}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l31 lab=bot}
N 1260 420 1280 420 {lab=vss}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 420 0 0 {name=C3_0 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 1500 390 1500 370 {lab=top}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l33 lab=top}
N 1500 450 1500 470 {lab=pl3}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l34 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 420 0 0 {name=C3_1 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 1760 390 1760 370 {lab=top}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l35 lab=top}
N 1760 450 1760 470 {lab=pl3}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l36 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 420 0 0 {name=C3_2 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 2020 390 2020 370 {lab=top}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l37 lab=top}
N 2020 450 2020 470 {lab=pl3}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l38 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=C3_3 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 200 610 200 590 {lab=top}
C {devices/lab_pin.sym} 200 590 0 0 {name=l39 lab=top}
N 200 670 200 690 {lab=pl3}
C {devices/lab_pin.sym} 200 690 0 0 {name=l40 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 640 0 0 {name=C3_4 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 460 610 460 590 {lab=top}
C {devices/lab_pin.sym} 460 590 0 0 {name=l41 lab=top}
N 460 670 460 690 {lab=pl3}
C {devices/lab_pin.sym} 460 690 0 0 {name=l42 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 640 0 0 {name=C3_5 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 720 610 720 590 {lab=top}
C {devices/lab_pin.sym} 720 590 0 0 {name=l43 lab=top}
N 720 670 720 690 {lab=pl3}
C {devices/lab_pin.sym} 720 690 0 0 {name=l44 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 640 0 0 {name=C3_6 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 980 610 980 590 {lab=top}
C {devices/lab_pin.sym} 980 590 0 0 {name=l45 lab=top}
N 980 670 980 690 {lab=pl3}
C {devices/lab_pin.sym} 980 690 0 0 {name=l46 lab=pl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 640 0 0 {name=C3_7 model=cap_mim_m3_1 W=2.31 L=2.31 MF=1 spiceprefix=X}
N 1240 610 1240 590 {lab=top}
C {devices/lab_pin.sym} 1240 590 0 0 {name=l47 lab=top}
N 1240 670 1240 690 {lab=pl3}
C {devices/lab_pin.sym} 1240 690 0 0 {name=l48 lab=pl3}
C {devices/capa.sym} 1500 640 0 0 {name=Cp3
m=1
value=1.49f
}
N 1500 610 1500 590 {lab=pl3}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l49 lab=pl3}
N 1500 670 1500 690 {lab=vss}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 640 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1780 610 1780 590 {lab=pl3}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l51 lab=pl3}
N 1740 640 1720 640 {lab=code3}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l52 lab=code3}
N 1780 670 1780 690 {lab=bot}
C {devices/lab_pin.sym} 1780 690 0 0 {name=l53 lab=bot}
N 1780 640 1800 640 {lab=vss}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l54 lab=vss}
T {W 1: R_on C under 0.3 ns} 1810 570 0 0 0.25 0.25 {}
C {devices/capa.sym} 2020 640 0 0 {name=Ct
m=1
value=5f
}
N 2020 610 2020 590 {lab=top}
C {devices/lab_pin.sym} 2020 590 0 0 {name=l55 lab=top}
N 2020 670 2020 690 {lab=vss}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l56 lab=vss}
T {wire load} 2070 570 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 860 0 0 {name=Cb
m=1
value=5f
}
N 200 830 200 810 {lab=bot}
C {devices/lab_pin.sym} 200 810 0 0 {name=l57 lab=bot}
N 200 890 200 910 {lab=vss}
C {devices/lab_pin.sym} 200 910 0 0 {name=l58 lab=vss}
T {wire load} 250 790 0 0 0.25 0.25 {}
