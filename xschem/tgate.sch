v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: signal-side switch, nfet_01v8_lvt and pfet_01v8_lvt} 40 -40 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 70 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 190 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1
L=0.15
W=20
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
N 220 170 220 150 {lab=a}
C {devices/lab_pin.sym} 220 150 0 0 {name=l1 lab=a}
N 180 200 160 200 {lab=en}
C {devices/lab_pin.sym} 160 200 0 1 {name=l2 lab=en}
N 220 230 220 250 {lab=b}
C {devices/lab_pin.sym} 220 250 0 0 {name=l3 lab=b}
N 220 200 240 200 {lab=vss}
C {devices/lab_pin.sym} 240 200 0 0 {name=l4 lab=vss}
T {W 20: carries the low end, below 0.6 V} 250 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M2
L=0.35
W=72
nf=8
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
N 480 230 480 250 {lab=a}
C {devices/lab_pin.sym} 480 250 0 0 {name=l5 lab=a}
N 440 200 420 200 {lab=enb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l6 lab=enb}
N 480 170 480 150 {lab=b}
C {devices/lab_pin.sym} 480 150 0 0 {name=l7 lab=b}
N 480 200 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l8 lab=vdd}
T {W 72, L 0.35: R_on under 480 Ohm at ss_cold near 0.9 V, 5 ns on C25 (pfet_01v8 has a dead band there)} 510 130 0 0 0.25 0.25 {}
