v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capbank4_f: f0 trim bank beside C25 of int_lp, 4 binary bits of the 10 um unit} 40 -80 0 0 0.3 0.3 {}
T {Selected units join the switched side, unselected ones go to vcmi: no plate ever floats.} 40 -40 0 0 0.2 0.2 {}
T {MIM bottom plates (c1) sit on the common, driven side.} 40 -15 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 60 0 0 {name=p1 lab=common}
C {devices/iopin.sym} 40 90 0 0 {name=p2 lab=switched}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} 40 150 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} 40 180 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} 40 210 0 0 {name=p6 lab=code3}
C {devices/iopin.sym} 40 240 0 0 {name=p7 lab=vcmi}
C {devices/iopin.sym} 40 270 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 300 0 0 {name=p9 lab=vss}
T {bit 0: 1 unit} 300 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C0_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l1 lab=pl0}
C {devices/lab_pin.sym} 300 230 0 0 {name=l2 lab=common}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 450 0 0 {name=MS0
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
C {devices/lab_pin.sym} 320 420 0 0 {name=l3 lab=pl0}
C {devices/lab_pin.sym} 320 480 0 0 {name=l4 lab=switched}
C {devices/lab_pin.sym} 280 450 0 1 {name=l5 lab=code0}
C {devices/lab_pin.sym} 320 450 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MD0
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 620 420 0 0 {name=l7 lab=pl0}
C {devices/lab_pin.sym} 620 480 0 0 {name=l8 lab=vcmi}
C {devices/lab_pin.sym} 580 450 0 1 {name=l9 lab=codeb0}
C {devices/lab_pin.sym} 620 450 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=MP0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 430 0 0 {name=l11 lab=codeb0}
C {devices/lab_pin.sym} 970 370 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 930 400 0 1 {name=l13 lab=code0}
C {devices/lab_pin.sym} 970 400 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 550 0 0 {name=MN0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 970 520 0 0 {name=l15 lab=codeb0}
C {devices/lab_pin.sym} 970 580 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 930 550 0 1 {name=l17 lab=code0}
C {devices/lab_pin.sym} 970 550 0 0 {name=l18 lab=vss}
T {10 x 10 um, the unit of every ratio: 2 % of C25} 300 120 0 0 0.2 0.2 {}
T {W 1 a unit: R_on C about 0.3 ns, in series with C25} 260 520 0 0 0.2 0.2 {}
T {half the select switch: holds the plate at vcmi while the output steps} 560 600 0 0 0.2 0.2 {}
T {static complement of the code, least sizes} 910 640 0 0 0.2 0.2 {}
T {bit 1: 2 units} 1400 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C1_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l19 lab=pl1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l20 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 200 0 0 {name=C1_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l21 lab=pl1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l22 lab=common}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 450 0 0 {name=MS1
L=0.15
W=2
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
C {devices/lab_pin.sym} 1420 420 0 0 {name=l23 lab=pl1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l24 lab=switched}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l25 lab=code1}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 450 0 0 {name=MD1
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
C {devices/lab_pin.sym} 1720 420 0 0 {name=l27 lab=pl1}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l28 lab=vcmi}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l29 lab=codeb1}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 400 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 430 0 0 {name=l31 lab=codeb1}
C {devices/lab_pin.sym} 2070 370 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2030 400 0 1 {name=l33 lab=code1}
C {devices/lab_pin.sym} 2070 400 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 550 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2070 520 0 0 {name=l35 lab=codeb1}
C {devices/lab_pin.sym} 2070 580 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2030 550 0 1 {name=l37 lab=code1}
C {devices/lab_pin.sym} 2070 550 0 0 {name=l38 lab=vss}
T {bit 2: 4 units} 2500 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=C2_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l39 lab=pl2}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l40 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 200 0 0 {name=C2_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l41 lab=pl2}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l42 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 200 0 0 {name=C2_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 170 0 0 {name=l43 lab=pl2}
C {devices/lab_pin.sym} 2740 230 0 0 {name=l44 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 200 0 0 {name=C2_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 170 0 0 {name=l45 lab=pl2}
C {devices/lab_pin.sym} 2860 230 0 0 {name=l46 lab=common}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 450 0 0 {name=MS2
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 2520 420 0 0 {name=l47 lab=pl2}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l48 lab=switched}
C {devices/lab_pin.sym} 2480 450 0 1 {name=l49 lab=code2}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 450 0 0 {name=MD2
L=0.15
W=2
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
C {devices/lab_pin.sym} 2820 420 0 0 {name=l51 lab=pl2}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l52 lab=vcmi}
C {devices/lab_pin.sym} 2780 450 0 1 {name=l53 lab=codeb2}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3150 400 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 430 0 0 {name=l55 lab=codeb2}
C {devices/lab_pin.sym} 3170 370 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 3130 400 0 1 {name=l57 lab=code2}
C {devices/lab_pin.sym} 3170 400 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3150 550 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 520 0 0 {name=l59 lab=codeb2}
C {devices/lab_pin.sym} 3170 580 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 3130 550 0 1 {name=l61 lab=code2}
C {devices/lab_pin.sym} 3170 550 0 0 {name=l62 lab=vss}
T {bit 3: 8 units} 3600 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 200 0 0 {name=C3_0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l63 lab=pl3}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l64 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 200 0 0 {name=C3_1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3720 170 0 0 {name=l65 lab=pl3}
C {devices/lab_pin.sym} 3720 230 0 0 {name=l66 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 200 0 0 {name=C3_2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3840 170 0 0 {name=l67 lab=pl3}
C {devices/lab_pin.sym} 3840 230 0 0 {name=l68 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 200 0 0 {name=C3_3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3960 170 0 0 {name=l69 lab=pl3}
C {devices/lab_pin.sym} 3960 230 0 0 {name=l70 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4080 200 0 0 {name=C3_4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4080 170 0 0 {name=l71 lab=pl3}
C {devices/lab_pin.sym} 4080 230 0 0 {name=l72 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 200 0 0 {name=C3_5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l73 lab=pl3}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l74 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4320 200 0 0 {name=C3_6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4320 170 0 0 {name=l75 lab=pl3}
C {devices/lab_pin.sym} 4320 230 0 0 {name=l76 lab=common}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 200 0 0 {name=C3_7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4440 170 0 0 {name=l77 lab=pl3}
C {devices/lab_pin.sym} 4440 230 0 0 {name=l78 lab=common}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 450 0 0 {name=MS3
L=0.15
W=8
nf=4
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
C {devices/lab_pin.sym} 3620 420 0 0 {name=l79 lab=pl3}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l80 lab=switched}
C {devices/lab_pin.sym} 3580 450 0 1 {name=l81 lab=code3}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 450 0 0 {name=MD3
L=0.15
W=4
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
C {devices/lab_pin.sym} 3920 420 0 0 {name=l83 lab=pl3}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l84 lab=vcmi}
C {devices/lab_pin.sym} 3880 450 0 1 {name=l85 lab=codeb3}
C {devices/lab_pin.sym} 3920 450 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4250 400 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4270 430 0 0 {name=l87 lab=codeb3}
C {devices/lab_pin.sym} 4270 370 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 4230 400 0 1 {name=l89 lab=code3}
C {devices/lab_pin.sym} 4270 400 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4250 550 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4270 520 0 0 {name=l91 lab=codeb3}
C {devices/lab_pin.sym} 4270 580 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 4230 550 0 1 {name=l93 lab=code3}
C {devices/lab_pin.sym} 4270 550 0 0 {name=l94 lab=vss}
