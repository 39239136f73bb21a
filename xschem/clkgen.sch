v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: non-overlapping two phases p1, p2, their delayed copies p1d, p2d and complements} 40 -40 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=clk}
C {devices/opin.sym} 40 70 0 0 {name=p2 lab=p1}
C {devices/opin.sym} 40 100 0 0 {name=p3 lab=p1d}
C {devices/opin.sym} 40 130 0 0 {name=p4 lab=p2}
C {devices/opin.sym} 40 160 0 0 {name=p5 lab=p2d}
C {devices/opin.sym} 40 190 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} 40 220 0 0 {name=p7 lab=p1db}
C {devices/opin.sym} 40 250 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} 40 280 0 0 {name=p9 lab=p2db}
C {devices/iopin.sym} 40 310 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 340 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MI1n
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
model=nfet_01v8
spiceprefix=X
}
N 220 170 220 150 {lab=ckb}
C {devices/lab_pin.sym} 220 150 0 0 {name=l1 lab=ckb}
N 180 200 160 200 {lab=clk}
C {devices/lab_pin.sym} 160 200 0 1 {name=l2 lab=clk}
N 220 230 220 250 {lab=vss}
C {devices/lab_pin.sym} 220 250 0 0 {name=l3 lab=vss}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l4 lab=vss}
T {input, light load on the pin} 250 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MI1p
L=0.15
W=2.5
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
N 480 230 480 250 {lab=ckb}
C {devices/lab_pin.sym} 480 250 0 0 {name=l5 lab=ckb}
N 440 200 420 200 {lab=clk}
C {devices/lab_pin.sym} 420 200 0 1 {name=l6 lab=clk}
N 480 170 480 150 {lab=vdd}
C {devices/lab_pin.sym} 480 150 0 0 {name=l7 lab=vdd}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MI2n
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
model=nfet_01v8
spiceprefix=X
}
N 740 170 740 150 {lab=ck}
C {devices/lab_pin.sym} 740 150 0 0 {name=l9 lab=ck}
N 700 200 680 200 {lab=ckb}
C {devices/lab_pin.sym} 680 200 0 1 {name=l10 lab=ckb}
N 740 230 740 250 {lab=vss}
C {devices/lab_pin.sym} 740 250 0 0 {name=l11 lab=vss}
N 740 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MI2p
L=0.15
W=2.5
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
N 1000 230 1000 250 {lab=ck}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l13 lab=ck}
N 960 200 940 200 {lab=ckb}
C {devices/lab_pin.sym} 940 200 0 1 {name=l14 lab=ckb}
N 1000 170 1000 150 {lab=vdd}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l15 lab=vdd}
N 1000 200 1020 200 {lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN1na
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
model=nfet_01v8
spiceprefix=X
}
N 1260 170 1260 150 {lab=x1}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l17 lab=x1}
N 1220 200 1200 200 {lab=ck}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l18 lab=ck}
N 1260 230 1260 250 {lab=N1_m}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l19 lab=N1_m}
N 1260 200 1280 200 {lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l20 lab=vss}
T {non-overlap NAND} 1290 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN1nb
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
model=nfet_01v8
spiceprefix=X
}
N 1520 170 1520 150 {lab=N1_m}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l21 lab=N1_m}
N 1480 200 1460 200 {lab=f2}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l22 lab=f2}
N 1520 230 1520 250 {lab=vss}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l23 lab=vss}
N 1520 200 1540 200 {lab=vss}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MN1pa
L=0.15
W=1.5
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
N 1780 230 1780 250 {lab=x1}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l25 lab=x1}
N 1740 200 1720 200 {lab=ck}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l26 lab=ck}
N 1780 170 1780 150 {lab=vdd}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l27 lab=vdd}
N 1780 200 1800 200 {lab=vdd}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MN1pb
L=0.15
W=1.5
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
N 2040 230 2040 250 {lab=x1}
C {devices/lab_pin.sym} 2040 250 0 0 {name=l29 lab=x1}
N 2000 200 1980 200 {lab=f2}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l30 lab=f2}
N 2040 170 2040 150 {lab=vdd}
C {devices/lab_pin.sym} 2040 150 0 0 {name=l31 lab=vdd}
N 2040 200 2060 200 {lab=vdd}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MA1n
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
model=nfet_01v8
spiceprefix=X
}
N 220 390 220 370 {lab=a1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l33 lab=a1}
N 180 420 160 420 {lab=x1}
C {devices/lab_pin.sym} 160 420 0 1 {name=l34 lab=x1}
N 220 450 220 470 {lab=vss}
C {devices/lab_pin.sym} 220 470 0 0 {name=l35 lab=vss}
N 220 420 240 420 {lab=vss}
C {devices/lab_pin.sym} 240 420 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=MA1p
L=0.15
W=2.5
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
N 480 450 480 470 {lab=a1}
C {devices/lab_pin.sym} 480 470 0 0 {name=l37 lab=a1}
N 440 420 420 420 {lab=x1}
C {devices/lab_pin.sym} 420 420 0 1 {name=l38 lab=x1}
N 480 390 480 370 {lab=vdd}
C {devices/lab_pin.sym} 480 370 0 0 {name=l39 lab=vdd}
N 480 420 500 420 {lab=vdd}
C {devices/lab_pin.sym} 500 420 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=MP1n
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
model=nfet_01v8
spiceprefix=X
}
N 740 390 740 370 {lab=p1b}
C {devices/lab_pin.sym} 740 370 0 0 {name=l41 lab=p1b}
N 700 420 680 420 {lab=a1}
C {devices/lab_pin.sym} 680 420 0 1 {name=l42 lab=a1}
N 740 450 740 470 {lab=vss}
C {devices/lab_pin.sym} 740 470 0 0 {name=l43 lab=vss}
N 740 420 760 420 {lab=vss}
C {devices/lab_pin.sym} 760 420 0 0 {name=l44 lab=vss}
T {drives p_b line} 770 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=MP1p
L=0.15
W=5
nf=2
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
N 1000 450 1000 470 {lab=p1b}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l45 lab=p1b}
N 960 420 940 420 {lab=a1}
C {devices/lab_pin.sym} 940 420 0 1 {name=l46 lab=a1}
N 1000 390 1000 370 {lab=vdd}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l47 lab=vdd}
N 1000 420 1020 420 {lab=vdd}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=MQ1n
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
model=nfet_01v8
spiceprefix=X
}
N 1260 390 1260 370 {lab=q1}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l49 lab=q1}
N 1220 420 1200 420 {lab=a1}
C {devices/lab_pin.sym} 1200 420 0 1 {name=l50 lab=a1}
N 1260 450 1260 470 {lab=vss}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l51 lab=vss}
N 1260 420 1280 420 {lab=vss}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=MQ1p
L=0.15
W=2.5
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
N 1520 450 1520 470 {lab=q1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l53 lab=q1}
N 1480 420 1460 420 {lab=a1}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l54 lab=a1}
N 1520 390 1520 370 {lab=vdd}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l55 lab=vdd}
N 1520 420 1540 420 {lab=vdd}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 420 0 0 {name=MR1n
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
model=nfet_01v8
spiceprefix=X
}
N 1780 390 1780 370 {lab=p1}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l57 lab=p1}
N 1740 420 1720 420 {lab=q1}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l58 lab=q1}
N 1780 450 1780 470 {lab=vss}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l59 lab=vss}
N 1780 420 1800 420 {lab=vss}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 420 0 0 {name=MR1p
L=0.15
W=10
nf=3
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
N 2040 450 2040 470 {lab=p1}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l61 lab=p1}
N 2000 420 1980 420 {lab=q1}
C {devices/lab_pin.sym} 1980 420 0 1 {name=l62 lab=q1}
N 2040 390 2040 370 {lab=vdd}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l63 lab=vdd}
N 2040 420 2060 420 {lab=vdd}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MD1an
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
model=nfet_01v8
spiceprefix=X
}
N 220 610 220 590 {lab=e1}
C {devices/lab_pin.sym} 220 590 0 0 {name=l65 lab=e1}
N 180 640 160 640 {lab=x1}
C {devices/lab_pin.sym} 160 640 0 1 {name=l66 lab=x1}
N 220 670 220 690 {lab=vss}
C {devices/lab_pin.sym} 220 690 0 0 {name=l67 lab=vss}
N 220 640 240 640 {lab=vss}
C {devices/lab_pin.sym} 240 640 0 0 {name=l68 lab=vss}
T {strong driver, so the RC below sets the lag, not this R_on} 250 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=MD1ap
L=0.15
W=5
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
N 480 670 480 690 {lab=e1}
C {devices/lab_pin.sym} 480 690 0 0 {name=l69 lab=e1}
N 440 640 420 640 {lab=x1}
C {devices/lab_pin.sym} 420 640 0 1 {name=l70 lab=x1}
N 480 610 480 590 {lab=vdd}
C {devices/lab_pin.sym} 480 590 0 0 {name=l71 lab=vdd}
N 480 640 500 640 {lab=vdd}
C {devices/lab_pin.sym} 500 640 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MD1xn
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
model=nfet_01v8
spiceprefix=X
}
N 740 610 740 590 {lab=h1}
C {devices/lab_pin.sym} 740 590 0 0 {name=l73 lab=h1}
N 700 640 680 640 {lab=r1}
C {devices/lab_pin.sym} 680 640 0 1 {name=l74 lab=r1}
N 740 670 740 690 {lab=vss}
C {devices/lab_pin.sym} 740 690 0 0 {name=l75 lab=vss}
N 740 640 760 640 {lab=vss}
C {devices/lab_pin.sym} 760 640 0 0 {name=l76 lab=vss}
T {restores the edge after the RC} 770 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=MD1xp
L=0.15
W=1.7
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
N 1000 670 1000 690 {lab=h1}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l77 lab=h1}
N 960 640 940 640 {lab=r1}
C {devices/lab_pin.sym} 940 640 0 1 {name=l78 lab=r1}
N 1000 610 1000 590 {lab=vdd}
C {devices/lab_pin.sym} 1000 590 0 0 {name=l79 lab=vdd}
N 1000 640 1020 640 {lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 640 0 0 {name=MD1bn
L=0.15
W=6
nf=2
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
N 1260 610 1260 590 {lab=b1}
C {devices/lab_pin.sym} 1260 590 0 0 {name=l81 lab=b1}
N 1220 640 1200 640 {lab=h1}
C {devices/lab_pin.sym} 1200 640 0 1 {name=l82 lab=h1}
N 1260 670 1260 690 {lab=vss}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l83 lab=vss}
N 1260 640 1280 640 {lab=vss}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MD1bp
L=0.15
W=15
nf=3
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
N 1520 670 1520 690 {lab=b1}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l85 lab=b1}
N 1480 640 1460 640 {lab=h1}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l86 lab=h1}
N 1520 610 1520 590 {lab=vdd}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l87 lab=vdd}
N 1520 640 1540 640 {lab=vdd}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 640 0 0 {name=MB1n
L=0.15
W=24
nf=6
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
N 1780 610 1780 590 {lab=p1db}
C {devices/lab_pin.sym} 1780 590 0 0 {name=l89 lab=p1db}
N 1740 640 1720 640 {lab=b1}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l90 lab=b1}
N 1780 670 1780 690 {lab=vss}
C {devices/lab_pin.sym} 1780 690 0 0 {name=l91 lab=vss}
N 1780 640 1800 640 {lab=vss}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l92 lab=vss}
T {drives 14 pfet gates} 1810 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 640 0 0 {name=MB1p
L=0.15
W=36
nf=9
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
N 2040 670 2040 690 {lab=p1db}
C {devices/lab_pin.sym} 2040 690 0 0 {name=l93 lab=p1db}
N 2000 640 1980 640 {lab=b1}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l94 lab=b1}
N 2040 610 2040 590 {lab=vdd}
C {devices/lab_pin.sym} 2040 590 0 0 {name=l95 lab=vdd}
N 2040 640 2060 640 {lab=vdd}
C {devices/lab_pin.sym} 2060 640 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MC1n
L=0.15
W=3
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
N 220 830 220 810 {lab=c1}
C {devices/lab_pin.sym} 220 810 0 0 {name=l97 lab=c1}
N 180 860 160 860 {lab=b1}
C {devices/lab_pin.sym} 160 860 0 1 {name=l98 lab=b1}
N 220 890 220 910 {lab=vss}
C {devices/lab_pin.sym} 220 910 0 0 {name=l99 lab=vss}
N 220 860 240 860 {lab=vss}
C {devices/lab_pin.sym} 240 860 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 860 0 0 {name=MC1p
L=0.15
W=6
nf=2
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
N 480 890 480 910 {lab=c1}
C {devices/lab_pin.sym} 480 910 0 0 {name=l101 lab=c1}
N 440 860 420 860 {lab=b1}
C {devices/lab_pin.sym} 420 860 0 1 {name=l102 lab=b1}
N 480 830 480 810 {lab=vdd}
C {devices/lab_pin.sym} 480 810 0 0 {name=l103 lab=vdd}
N 480 860 500 860 {lab=vdd}
C {devices/lab_pin.sym} 500 860 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 860 0 0 {name=ME1n
L=0.15
W=8
nf=2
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
N 740 830 740 810 {lab=p1d}
C {devices/lab_pin.sym} 740 810 0 0 {name=l105 lab=p1d}
N 700 860 680 860 {lab=c1}
C {devices/lab_pin.sym} 680 860 0 1 {name=l106 lab=c1}
N 740 890 740 910 {lab=vss}
C {devices/lab_pin.sym} 740 910 0 0 {name=l107 lab=vss}
N 740 860 760 860 {lab=vss}
C {devices/lab_pin.sym} 760 860 0 0 {name=l108 lab=vss}
T {drives 14 nfet gates} 770 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 860 0 0 {name=ME1p
L=0.15
W=20
nf=5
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
N 1000 890 1000 910 {lab=p1d}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l109 lab=p1d}
N 960 860 940 860 {lab=c1}
C {devices/lab_pin.sym} 940 860 0 1 {name=l110 lab=c1}
N 1000 830 1000 810 {lab=vdd}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l111 lab=vdd}
N 1000 860 1020 860 {lab=vdd}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 860 0 0 {name=MF1an
L=1.5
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
N 1260 830 1260 810 {lab=g1}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l113 lab=g1}
N 1220 860 1200 860 {lab=p1db}
C {devices/lab_pin.sym} 1200 860 0 1 {name=l114 lab=p1db}
N 1260 890 1260 910 {lab=vss}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l115 lab=vss}
N 1260 860 1280 860 {lab=vss}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l116 lab=vss}
T {L 1.5: sets the non-overlap} 1290 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 860 0 0 {name=MF1ap
L=1.5
W=1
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
N 1520 890 1520 910 {lab=g1}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l117 lab=g1}
N 1480 860 1460 860 {lab=p1db}
C {devices/lab_pin.sym} 1460 860 0 1 {name=l118 lab=p1db}
N 1520 830 1520 810 {lab=vdd}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l119 lab=vdd}
N 1520 860 1540 860 {lab=vdd}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 860 0 0 {name=MF1bn
L=1.5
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
N 1780 830 1780 810 {lab=f1}
C {devices/lab_pin.sym} 1780 810 0 0 {name=l121 lab=f1}
N 1740 860 1720 860 {lab=g1}
C {devices/lab_pin.sym} 1720 860 0 1 {name=l122 lab=g1}
N 1780 890 1780 910 {lab=vss}
C {devices/lab_pin.sym} 1780 910 0 0 {name=l123 lab=vss}
N 1780 860 1800 860 {lab=vss}
C {devices/lab_pin.sym} 1800 860 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 860 0 0 {name=MF1bp
L=1.5
W=1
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
N 2040 890 2040 910 {lab=f1}
C {devices/lab_pin.sym} 2040 910 0 0 {name=l125 lab=f1}
N 2000 860 1980 860 {lab=g1}
C {devices/lab_pin.sym} 1980 860 0 1 {name=l126 lab=g1}
N 2040 830 2040 810 {lab=vdd}
C {devices/lab_pin.sym} 2040 810 0 0 {name=l127 lab=vdd}
N 2040 860 2060 860 {lab=vdd}
C {devices/lab_pin.sym} 2060 860 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MN2na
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
model=nfet_01v8
spiceprefix=X
}
N 220 1050 220 1030 {lab=x2}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l129 lab=x2}
N 180 1080 160 1080 {lab=ckb}
C {devices/lab_pin.sym} 160 1080 0 1 {name=l130 lab=ckb}
N 220 1110 220 1130 {lab=N2_m}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l131 lab=N2_m}
N 220 1080 240 1080 {lab=vss}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l132 lab=vss}
T {non-overlap NAND} 250 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1080 0 0 {name=MN2nb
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
model=nfet_01v8
spiceprefix=X
}
N 480 1050 480 1030 {lab=N2_m}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l133 lab=N2_m}
N 440 1080 420 1080 {lab=f1}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l134 lab=f1}
N 480 1110 480 1130 {lab=vss}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l135 lab=vss}
N 480 1080 500 1080 {lab=vss}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1080 0 0 {name=MN2pa
L=0.15
W=1.5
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
N 740 1110 740 1130 {lab=x2}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l137 lab=x2}
N 700 1080 680 1080 {lab=ckb}
C {devices/lab_pin.sym} 680 1080 0 1 {name=l138 lab=ckb}
N 740 1050 740 1030 {lab=vdd}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l139 lab=vdd}
N 740 1080 760 1080 {lab=vdd}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1080 0 0 {name=MN2pb
L=0.15
W=1.5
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
N 1000 1110 1000 1130 {lab=x2}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l141 lab=x2}
N 960 1080 940 1080 {lab=f1}
C {devices/lab_pin.sym} 940 1080 0 1 {name=l142 lab=f1}
N 1000 1050 1000 1030 {lab=vdd}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l143 lab=vdd}
N 1000 1080 1020 1080 {lab=vdd}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1080 0 0 {name=MA2n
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
model=nfet_01v8
spiceprefix=X
}
N 1260 1050 1260 1030 {lab=a2}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l145 lab=a2}
N 1220 1080 1200 1080 {lab=x2}
C {devices/lab_pin.sym} 1200 1080 0 1 {name=l146 lab=x2}
N 1260 1110 1260 1130 {lab=vss}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l147 lab=vss}
N 1260 1080 1280 1080 {lab=vss}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1080 0 0 {name=MA2p
L=0.15
W=2.5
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
N 1520 1110 1520 1130 {lab=a2}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l149 lab=a2}
N 1480 1080 1460 1080 {lab=x2}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l150 lab=x2}
N 1520 1050 1520 1030 {lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l151 lab=vdd}
N 1520 1080 1540 1080 {lab=vdd}
C {devices/lab_pin.sym} 1540 1080 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1080 0 0 {name=MP2n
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
model=nfet_01v8
spiceprefix=X
}
N 1780 1050 1780 1030 {lab=p2b}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l153 lab=p2b}
N 1740 1080 1720 1080 {lab=a2}
C {devices/lab_pin.sym} 1720 1080 0 1 {name=l154 lab=a2}
N 1780 1110 1780 1130 {lab=vss}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l155 lab=vss}
N 1780 1080 1800 1080 {lab=vss}
C {devices/lab_pin.sym} 1800 1080 0 0 {name=l156 lab=vss}
T {drives p_b line} 1810 1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1080 0 0 {name=MP2p
L=0.15
W=5
nf=2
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
N 2040 1110 2040 1130 {lab=p2b}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l157 lab=p2b}
N 2000 1080 1980 1080 {lab=a2}
C {devices/lab_pin.sym} 1980 1080 0 1 {name=l158 lab=a2}
N 2040 1050 2040 1030 {lab=vdd}
C {devices/lab_pin.sym} 2040 1030 0 0 {name=l159 lab=vdd}
N 2040 1080 2060 1080 {lab=vdd}
C {devices/lab_pin.sym} 2060 1080 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MQ2n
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
model=nfet_01v8
spiceprefix=X
}
N 220 1270 220 1250 {lab=q2}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l161 lab=q2}
N 180 1300 160 1300 {lab=a2}
C {devices/lab_pin.sym} 160 1300 0 1 {name=l162 lab=a2}
N 220 1330 220 1350 {lab=vss}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l163 lab=vss}
N 220 1300 240 1300 {lab=vss}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MQ2p
L=0.15
W=2.5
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
N 480 1330 480 1350 {lab=q2}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l165 lab=q2}
N 440 1300 420 1300 {lab=a2}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l166 lab=a2}
N 480 1270 480 1250 {lab=vdd}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l167 lab=vdd}
N 480 1300 500 1300 {lab=vdd}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MR2n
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
model=nfet_01v8
spiceprefix=X
}
N 740 1270 740 1250 {lab=p2}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l169 lab=p2}
N 700 1300 680 1300 {lab=q2}
C {devices/lab_pin.sym} 680 1300 0 1 {name=l170 lab=q2}
N 740 1330 740 1350 {lab=vss}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l171 lab=vss}
N 740 1300 760 1300 {lab=vss}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1300 0 0 {name=MR2p
L=0.15
W=10
nf=3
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
N 1000 1330 1000 1350 {lab=p2}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l173 lab=p2}
N 960 1300 940 1300 {lab=q2}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l174 lab=q2}
N 1000 1270 1000 1250 {lab=vdd}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l175 lab=vdd}
N 1000 1300 1020 1300 {lab=vdd}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1300 0 0 {name=MD2an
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
model=nfet_01v8
spiceprefix=X
}
N 1260 1270 1260 1250 {lab=e2}
C {devices/lab_pin.sym} 1260 1250 0 0 {name=l177 lab=e2}
N 1220 1300 1200 1300 {lab=x2}
C {devices/lab_pin.sym} 1200 1300 0 1 {name=l178 lab=x2}
N 1260 1330 1260 1350 {lab=vss}
C {devices/lab_pin.sym} 1260 1350 0 0 {name=l179 lab=vss}
N 1260 1300 1280 1300 {lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l180 lab=vss}
T {strong driver, so the RC below sets the lag, not this R_on} 1290 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MD2ap
L=0.15
W=5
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
N 1520 1330 1520 1350 {lab=e2}
C {devices/lab_pin.sym} 1520 1350 0 0 {name=l181 lab=e2}
N 1480 1300 1460 1300 {lab=x2}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l182 lab=x2}
N 1520 1270 1520 1250 {lab=vdd}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l183 lab=vdd}
N 1520 1300 1540 1300 {lab=vdd}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1300 0 0 {name=MD2xn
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
model=nfet_01v8
spiceprefix=X
}
N 1780 1270 1780 1250 {lab=h2}
C {devices/lab_pin.sym} 1780 1250 0 0 {name=l185 lab=h2}
N 1740 1300 1720 1300 {lab=r2}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l186 lab=r2}
N 1780 1330 1780 1350 {lab=vss}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l187 lab=vss}
N 1780 1300 1800 1300 {lab=vss}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l188 lab=vss}
T {restores the edge after the RC} 1810 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1300 0 0 {name=MD2xp
L=0.15
W=1.7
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
N 2040 1330 2040 1350 {lab=h2}
C {devices/lab_pin.sym} 2040 1350 0 0 {name=l189 lab=h2}
N 2000 1300 1980 1300 {lab=r2}
C {devices/lab_pin.sym} 1980 1300 0 1 {name=l190 lab=r2}
N 2040 1270 2040 1250 {lab=vdd}
C {devices/lab_pin.sym} 2040 1250 0 0 {name=l191 lab=vdd}
N 2040 1300 2060 1300 {lab=vdd}
C {devices/lab_pin.sym} 2060 1300 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=MD2bn
L=0.15
W=6
nf=2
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
N 220 1490 220 1470 {lab=b2}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l193 lab=b2}
N 180 1520 160 1520 {lab=h2}
C {devices/lab_pin.sym} 160 1520 0 1 {name=l194 lab=h2}
N 220 1550 220 1570 {lab=vss}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l195 lab=vss}
N 220 1520 240 1520 {lab=vss}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1520 0 0 {name=MD2bp
L=0.15
W=15
nf=3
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
N 480 1550 480 1570 {lab=b2}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l197 lab=b2}
N 440 1520 420 1520 {lab=h2}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l198 lab=h2}
N 480 1490 480 1470 {lab=vdd}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l199 lab=vdd}
N 480 1520 500 1520 {lab=vdd}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1520 0 0 {name=MB2n
L=0.15
W=24
nf=6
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
N 740 1490 740 1470 {lab=p2db}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l201 lab=p2db}
N 700 1520 680 1520 {lab=b2}
C {devices/lab_pin.sym} 680 1520 0 1 {name=l202 lab=b2}
N 740 1550 740 1570 {lab=vss}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l203 lab=vss}
N 740 1520 760 1520 {lab=vss}
C {devices/lab_pin.sym} 760 1520 0 0 {name=l204 lab=vss}
T {drives 14 pfet gates} 770 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1520 0 0 {name=MB2p
L=0.15
W=36
nf=9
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
N 1000 1550 1000 1570 {lab=p2db}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l205 lab=p2db}
N 960 1520 940 1520 {lab=b2}
C {devices/lab_pin.sym} 940 1520 0 1 {name=l206 lab=b2}
N 1000 1490 1000 1470 {lab=vdd}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l207 lab=vdd}
N 1000 1520 1020 1520 {lab=vdd}
C {devices/lab_pin.sym} 1020 1520 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1520 0 0 {name=MC2n
L=0.15
W=3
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
N 1260 1490 1260 1470 {lab=c2}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l209 lab=c2}
N 1220 1520 1200 1520 {lab=b2}
C {devices/lab_pin.sym} 1200 1520 0 1 {name=l210 lab=b2}
N 1260 1550 1260 1570 {lab=vss}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l211 lab=vss}
N 1260 1520 1280 1520 {lab=vss}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1520 0 0 {name=MC2p
L=0.15
W=6
nf=2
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
N 1520 1550 1520 1570 {lab=c2}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l213 lab=c2}
N 1480 1520 1460 1520 {lab=b2}
C {devices/lab_pin.sym} 1460 1520 0 1 {name=l214 lab=b2}
N 1520 1490 1520 1470 {lab=vdd}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l215 lab=vdd}
N 1520 1520 1540 1520 {lab=vdd}
C {devices/lab_pin.sym} 1540 1520 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1520 0 0 {name=ME2n
L=0.15
W=8
nf=2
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
N 1780 1490 1780 1470 {lab=p2d}
C {devices/lab_pin.sym} 1780 1470 0 0 {name=l217 lab=p2d}
N 1740 1520 1720 1520 {lab=c2}
C {devices/lab_pin.sym} 1720 1520 0 1 {name=l218 lab=c2}
N 1780 1550 1780 1570 {lab=vss}
C {devices/lab_pin.sym} 1780 1570 0 0 {name=l219 lab=vss}
N 1780 1520 1800 1520 {lab=vss}
C {devices/lab_pin.sym} 1800 1520 0 0 {name=l220 lab=vss}
T {drives 14 nfet gates} 1810 1450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1520 0 0 {name=ME2p
L=0.15
W=20
nf=5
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
N 2040 1550 2040 1570 {lab=p2d}
C {devices/lab_pin.sym} 2040 1570 0 0 {name=l221 lab=p2d}
N 2000 1520 1980 1520 {lab=c2}
C {devices/lab_pin.sym} 1980 1520 0 1 {name=l222 lab=c2}
N 2040 1490 2040 1470 {lab=vdd}
C {devices/lab_pin.sym} 2040 1470 0 0 {name=l223 lab=vdd}
N 2040 1520 2060 1520 {lab=vdd}
C {devices/lab_pin.sym} 2060 1520 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1740 0 0 {name=MF2an
L=1.5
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
N 220 1710 220 1690 {lab=g2}
C {devices/lab_pin.sym} 220 1690 0 0 {name=l225 lab=g2}
N 180 1740 160 1740 {lab=p2db}
C {devices/lab_pin.sym} 160 1740 0 1 {name=l226 lab=p2db}
N 220 1770 220 1790 {lab=vss}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l227 lab=vss}
N 220 1740 240 1740 {lab=vss}
C {devices/lab_pin.sym} 240 1740 0 0 {name=l228 lab=vss}
T {L 1.5: sets the non-overlap} 250 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1740 0 0 {name=MF2ap
L=1.5
W=1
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
N 480 1770 480 1790 {lab=g2}
C {devices/lab_pin.sym} 480 1790 0 0 {name=l229 lab=g2}
N 440 1740 420 1740 {lab=p2db}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l230 lab=p2db}
N 480 1710 480 1690 {lab=vdd}
C {devices/lab_pin.sym} 480 1690 0 0 {name=l231 lab=vdd}
N 480 1740 500 1740 {lab=vdd}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1740 0 0 {name=MF2bn
L=1.5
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
N 740 1710 740 1690 {lab=f2}
C {devices/lab_pin.sym} 740 1690 0 0 {name=l233 lab=f2}
N 700 1740 680 1740 {lab=g2}
C {devices/lab_pin.sym} 680 1740 0 1 {name=l234 lab=g2}
N 740 1770 740 1790 {lab=vss}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l235 lab=vss}
N 740 1740 760 1740 {lab=vss}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1740 0 0 {name=MF2bp
L=1.5
W=1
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
N 1000 1770 1000 1790 {lab=f2}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=l237 lab=f2}
N 960 1740 940 1740 {lab=g2}
C {devices/lab_pin.sym} 940 1740 0 1 {name=l238 lab=g2}
N 1000 1710 1000 1690 {lab=vdd}
C {devices/lab_pin.sym} 1000 1690 0 0 {name=l239 lab=vdd}
N 1000 1740 1020 1740 {lab=vdd}
C {devices/lab_pin.sym} 1020 1740 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 2000 0 0 {name=RD1
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l500 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l501 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l502 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 2000 0 0 {name=MCN1
L=4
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
C {devices/lab_pin.sym} 460 2000 0 1 {name=l610 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 500 1970 0 0 {name=l611 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2030 0 0 {name=l612 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l613 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=MCP1
L=4
W=4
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
C {devices/lab_pin.sym} 680 2000 0 1 {name=l614 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l615 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l616 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l617 sig_type=std_logic lab=vdd}
T {p1d lag from the RC: 0.55 to 0.97 ns over the five corners; poly and MIM alone would spread 1.8:1} 160 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2300 0 0 {name=RD2
W=1
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2270 0 1 {name=l505 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 200 2330 0 1 {name=l506 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l507 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 2300 0 0 {name=MCN2
L=4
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
C {devices/lab_pin.sym} 460 2300 0 1 {name=l620 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l621 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l622 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l623 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 2300 0 0 {name=MCP2
L=4
W=4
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
C {devices/lab_pin.sym} 680 2300 0 1 {name=l624 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 720 2270 0 0 {name=l625 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l626 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2300 0 0 {name=l627 sig_type=std_logic lab=vdd}
T {p2d lag from the RC: 0.55 to 0.97 ns over the five corners; poly and MIM alone would spread 1.8:1} 160 2350 0 0 0.2 0.2 {}
T {p 2.5: even edges from the clk pin} 510 130 0 0 0.25 0.25 {}
T {p 2.5: even edges from the clk pin} 1030 130 0 0 0.25 0.25 {}
T {series pair, equal to the other input} 1550 130 0 0 0.25 0.25 {}
T {p 1.5: NAND threshold near vdd/2} 1810 130 0 0 0.25 0.25 {}
T {p 1.5, as its twin} 2070 130 0 0 0.25 0.25 {}
T {buffers x to the p and p_b drivers} 250 350 0 0 0.25 0.25 {}
T {p 2.5: even edges} 510 350 0 0 0.25 0.25 {}
T {p 5: even edges on p_b} 1030 350 0 0 0.25 0.25 {}
T {predriver of p} 1290 350 0 0 0.25 0.25 {}
T {p 2.5: even edges} 1550 350 0 0 0.25 0.25 {}
T {n 2: drives 6 X-node and 8 CMFB switch gates} 1810 350 0 0 0.25 0.25 {}
T {p 10: even edges on p} 2070 350 0 0 0.25 0.25 {}
T {p 5 against n 2: even R_on into the RC} 510 570 0 0 0.25 0.25 {}
T {p 1.7: threshold that evens the rise and fall lags} 1030 570 0 0 0.25 0.25 {}
T {n 6: drives both final stages} 1290 570 0 0 0.25 0.25 {}
T {p 15: even edges} 1550 570 0 0 0.25 0.25 {}
T {p 36: pd_b edges under 0.5 ns} 2070 570 0 0 0.25 0.25 {}
T {predriver of pd} 250 790 0 0 0.25 0.25 {}
T {p 6: even edges} 510 790 0 0 0.25 0.25 {}
T {p 20: even edges on pd} 1030 790 0 0 0.25 0.25 {}
T {L 1.5, as MF1an} 1550 790 0 0 0.25 0.25 {}
T {L 1.5: second half of the non-overlap delay} 1810 790 0 0 0.25 0.25 {}
T {L 1.5, as MF1bn} 2070 790 0 0 0.25 0.25 {}
T {series pair, equal to the other input} 510 1010 0 0 0.25 0.25 {}
T {p 1.5: NAND threshold near vdd/2} 770 1010 0 0 0.25 0.25 {}
T {p 1.5, as its twin} 1030 1010 0 0 0.25 0.25 {}
T {buffers x to the p and p_b drivers} 1290 1010 0 0 0.25 0.25 {}
T {p 2.5: even edges} 1550 1010 0 0 0.25 0.25 {}
T {p 5: even edges on p_b} 2070 1010 0 0 0.25 0.25 {}
T {predriver of p} 250 1230 0 0 0.25 0.25 {}
T {p 2.5: even edges} 510 1230 0 0 0.25 0.25 {}
T {n 2: drives 6 X-node and 8 CMFB switch gates} 770 1230 0 0 0.25 0.25 {}
T {p 10: even edges on p} 1030 1230 0 0 0.25 0.25 {}
T {p 5 against n 2: even R_on into the RC} 1550 1230 0 0 0.25 0.25 {}
T {p 1.7: threshold that evens the rise and fall lags} 2070 1230 0 0 0.25 0.25 {}
T {n 6: drives both final stages} 250 1450 0 0 0.25 0.25 {}
T {p 15: even edges} 510 1450 0 0 0.25 0.25 {}
T {p 36: pd_b edges under 0.5 ns} 1030 1450 0 0 0.25 0.25 {}
T {predriver of pd} 1290 1450 0 0 0.25 0.25 {}
T {p 6: even edges} 1550 1450 0 0 0.25 0.25 {}
T {p 20: even edges on pd} 2070 1450 0 0 0.25 0.25 {}
T {L 1.5, as MF1an} 510 1670 0 0 0.25 0.25 {}
T {L 1.5: second half of the non-overlap delay} 770 1670 0 0 0.25 0.25 {}
T {L 1.5, as MF1bn} 1030 1670 0 0 0.25 0.25 {}
T {res_high_po W 1, L 6: about 2.2 kOhm} 250 1930 0 0 0.25 0.25 {}
T {gate capacitor, 4 x 4: about 0.14 pF; thicker oxide at ss offsets the resistor's high corner} 530 1930 0 0 0.25 0.25 {}
T {pfet twin: keeps C up while r is low} 750 1930 0 0 0.25 0.25 {}
T {res_high_po W 1, L 6: about 2.2 kOhm} 250 2230 0 0 0.25 0.25 {}
T {gate capacitor, 4 x 4: about 0.14 pF; thicker oxide at ss offsets the resistor's high corner} 530 2230 0 0 0.25 0.25 {}
T {pfet twin: keeps C up while r is low} 750 2230 0 0 0.25 0.25 {}
