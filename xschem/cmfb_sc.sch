v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: switched-capacitor common-mode feedback, sense and refresh capacitors from the 10 um unit} -300 -100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vcmo}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vbcm}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l63 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l64 sig_type=std_logic lab=outp}
T {sense: 2 units, 0.42 pF, against the cmfb sink gates} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l65 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l66 sig_type=std_logic lab=outn}
T {sense: 2 units, 0.42 pF, against the cmfb sink gates} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=rtp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=rbp}
T {refresh: 1 unit, half of sense} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 sig_type=std_logic lab=rtn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 sig_type=std_logic lab=rbn}
T {refresh: 1 unit, half of sense} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 sig_type=std_logic lab=rbp}
T {tgate n: R_on C well under 1 ns} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M2
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l16 sig_type=std_logic lab=vcmo}
T {tgate p: lvt minimum L 0.35} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=rbp}
T {tgate n: R_on C well under 1 ns} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=M4
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 320 260 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l24 sig_type=std_logic lab=outp}
T {tgate p: lvt minimum L 0.35} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 290 0 1 {name=l28 sig_type=std_logic lab=rtp}
T {switch: node near 0.6 V, nfet only} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l29 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 880 260 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 920 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 290 0 1 {name=l32 sig_type=std_logic lab=rtp}
T {switch: node near 0.6 V, nfet only} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M7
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l36 sig_type=std_logic lab=rbn}
T {tgate n: R_on C well under 1 ns} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 260 0 0 {name=M8
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l37 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l40 sig_type=std_logic lab=vcmo}
T {tgate p: lvt minimum L 0.35} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l44 sig_type=std_logic lab=rbn}
T {tgate n: R_on C well under 1 ns} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=M10
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 1 {name=l45 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 320 520 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 550 0 1 {name=l48 sig_type=std_logic lab=outn}
T {tgate p: lvt minimum L 0.35} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=M11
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l49 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 580 520 0 0 {name=l50 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l52 sig_type=std_logic lab=rtn}
T {switch: node near 0.6 V, nfet only} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=M12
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
C {devices/lab_pin.sym} 920 490 0 1 {name=l53 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 880 520 0 0 {name=l54 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 920 520 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l56 sig_type=std_logic lab=rtn}
T {switch: node near 0.6 V, nfet only} 860 570 0 0 0.2 0.2 {}
