v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: folded cascode, PMOS input, degenerated fold sinks, CMFB on part of the sinks} -300 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
T {The bias unit is bias_gen's W 16 / L 0.5 PMOS, about 25 uA at tt. Tail 34 units, top sources 6.5,
each fold node sinks 23.5: 21 from vbn through degenerated replicas, the rest from cmfb.} -300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=544
nf=68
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=tail}
T {tail: 34 units, set by settling at ss_hot inside 4.5 mW} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
L=0.18
W=392
nf=40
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=foldn}
T {input: L 0.18 for gain (L 0.15 loses 5 dB at ff), W for the tail's 0.28 V at ss_cold} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
L=0.18
W=392
nf=40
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=foldp}
T {input: as M2} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
L=0.5
W=104
nf=13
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=topp}
T {top source: 6.5 units, less than the half tail so the pair's gm sets the noise} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5
L=0.3
W=104
nf=13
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l20 sig_type=std_logic lab=outp}
T {pmos cascode: W 16 a unit lowers topp, top source 68 mV above vdsat at ss_cold} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
L=0.2
W=52
nf=8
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l24 sig_type=std_logic lab=foldp}
T {nmos cascode: W 8 / L 0.2 a unit puts the fold node 0.18 V up at ss_cold, the output still -0.4 V at ss_hot} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7
L=1
W=672
nf=84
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=sp}
T {sink: 21 copies of bias_gen's W 32 / L 1 K device, so the current is exact with its R} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R1
W=21
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l29 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 300 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {degeneration: 21 of bias_gen's W 1 / L 9 in width, 60-90 mV, halves the sink's noise} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8
L=1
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
C {devices/lab_pin.sym} 620 230 0 1 {name=l32 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 580 260 0 0 {name=l33 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 260 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 290 0 1 {name=l35 sig_type=std_logic lab=vss}
T {CMFB sink: vbcm's density, so cmfb sits at vbcm; takes the rest, 4-5 units} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M10
L=0.5
W=104
nf=13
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
C {devices/lab_pin.sym} 920 290 0 1 {name=l39 sig_type=std_logic lab=topn}
T {top source: as M4} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M11
L=0.3
W=104
nf=13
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l40 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l43 sig_type=std_logic lab=outn}
T {pmos cascode: as M5} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M12
L=0.2
W=52
nf=8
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l47 sig_type=std_logic lab=foldn}
T {nmos cascode: as M6} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13
L=1
W=672
nf=84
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l48 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=sn}
T {sink: as M7} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=R2
W=21
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l52 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 300 550 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {degeneration: as R1} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 780 0 0 {name=R3
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 750 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 810 0 1 {name=l68 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 280 780 0 0 {name=l69 sig_type=std_logic lab=vss}
T {About 10 kOhm between vbn and the sinks' 8 pF of gate: bias_gen's start-up only fires once vbn falls,
and without it the OTAs' gates hold vbn up. No DC current, so the replicas stay exact.} 260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M14
L=1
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
C {devices/lab_pin.sym} 620 490 0 1 {name=l55 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 580 520 0 0 {name=l56 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 620 520 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CMFB sink: as M8} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 550 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output load, 2 x 22 um a side: limits the noise bandwidth, phase o most} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 520 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l65 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l66 sig_type=std_logic lab=vss}
