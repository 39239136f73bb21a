* cells for the noise bench tests: the banks as drawn (1, 2, 4, 8 units), the CMFB with its MIMs, stubs
.subckt capbank4_q common switched code0 code1 code2 code3 vcmi vdd vss
XC0_0 pl0 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC1_0 pl1 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC1_1 pl1 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC2_0 pl2 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC2_1 pl2 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC2_2 pl2 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC2_3 pl2 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_0 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_1 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_2 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_3 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_4 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_5 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_6 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XC3_7 pl3 common sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62 mf=1 m=1
XMS3 pl3 code3 switched vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=2.58 ps=2.58 mult=1 m=1
.ends capbank4_q

.subckt capbank4_f common switched code0 code1 code2 code3 vcmi vdd vss
XC0_0 pl0 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC1_0 pl1 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC1_1 pl1 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2_0 pl2 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2_1 pl2 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2_2 pl2 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2_3 pl2 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_0 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_1 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_2 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_3 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_4 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_5 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_6 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3_7 pl3 common sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends capbank4_f

.subckt cmfb_sc outp outn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss
XC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC3 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
XC4 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends cmfb_sc

.subckt ota_fc inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss
XM2 foldn inp tail tail sky130_fd_pr__pfet_01v8 l=0.18 w=160 nf=16 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XM3 foldp inn tail tail sky130_fd_pr__pfet_01v8 l=0.18 w=160 nf=16 ad=1 as=1 pd=1 ps=1 mult=1 m=1
.ends ota_fc

.subckt tgate a b en enb vdd vss
XM1 a en b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XM2 a enb b vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=72 nf=8 ad=1 as=1 pd=1 ps=1 mult=1 m=1
.ends tgate
