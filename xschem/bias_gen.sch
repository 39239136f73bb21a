v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: cascode constant-gm bias with start-up} -300 -100 0 0 0.3 0.3 {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=vbpc}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=vbnc}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=vbcm}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=16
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=pa}
T {unit pfet source} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
L=0.3
W=8.0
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=vbn}
T {cascode like the OTA} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
L=0.3
W=4.0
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=na}
T {cascode like the OTA} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
L=1.0
W=7.4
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit nfet, diode through M3; W 7.4: W 8 missed settling at ss_hot, W 7.0 cost 7 dB of HD3 there} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5
L=0.5
W=16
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l20 sig_type=std_logic lab=pb}
T {unit pfet, diode through M6} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6
L=0.3
W=8.0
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l24 sig_type=std_logic lab=vbp}
T {cascode like the OTA} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7
L=0.3
W=4.0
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=nb}
T {cascode like the OTA} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M8
L=1.0
W=32
nf=4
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
C {devices/lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 260 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 290 0 1 {name=l32 sig_type=std_logic lab=rs}
T {K = 32 / 7.4 = 4.3 beta multiplier} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=R1
W=1.0
L=9.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 230 0 1 {name=l33 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 600 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {sets the unit current: about 24 uA at tt} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M9
L=0.5
W=16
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l39 sig_type=std_logic lab=vbnc}
T {unit pfet source} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10
L=5.0
W=4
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l40 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l43 sig_type=std_logic lab=vss}
T {long diode: sinks keep 0.25 V} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M11
L=2.2
W=16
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l47 sig_type=std_logic lab=vbpc}
T {long diode: top sources keep 0.2 V} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M12
L=0.3
W=4.0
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l48 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=nd}
T {cascode like the OTA} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M13
L=1.0
W=7.4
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
C {devices/lab_pin.sym} 320 490 0 1 {name=l52 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 280 520 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 550 0 1 {name=l55 sig_type=std_logic lab=vss}
T {unit nfet sink} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M14
L=0.5
W=8.0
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 520 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 520 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 550 0 1 {name=l59 sig_type=std_logic lab=pe}
T {half unit} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M15
L=0.3
W=4.0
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
C {devices/lab_pin.sym} 920 490 0 1 {name=l60 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 880 520 0 0 {name=l61 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 550 0 1 {name=l63 sig_type=std_logic lab=vbcm}
T {half of M2} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M16
L=0.3
W=2.0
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
C {devices/lab_pin.sym} 1220 490 0 1 {name=l64 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l65 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l67 sig_type=std_logic lab=ne}
T {half of M3} 1160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M17
L=1.0
W=3.7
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
C {devices/lab_pin.sym} 1520 490 0 1 {name=l68 sig_type=std_logic lab=ne}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l69 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l71 sig_type=std_logic lab=vss}
T {half of M4: vbcm tracks vbn} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M18
L=10
W=0.42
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=su}
T {weak pull-up, under 1 uA} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M19
L=0.5
W=2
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
C {devices/lab_pin.sym} 320 750 0 1 {name=l76 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 280 780 0 0 {name=l77 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 780 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 810 0 1 {name=l79 sig_type=std_logic lab=vss}
T {turns start-up off once vbn is up} 260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M20
L=0.5
W=1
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
C {devices/lab_pin.sym} 620 750 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l81 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 780 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 810 0 1 {name=l83 sig_type=std_logic lab=vbn}
T {start-up: lifts vbn from the supply} 560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M21
L=0.5
W=1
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
C {devices/lab_pin.sym} 920 750 0 1 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 880 780 0 0 {name=l85 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 920 780 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 810 0 1 {name=l87 sig_type=std_logic lab=vss}
T {start-up: pulls vbp down, so vbnc comes up} 860 830 0 0 0.2 0.2 {}
