* int_lp: delayed inverting integrator of the low-pass state, e = p2, o = p1

.subckt int_lp bpp bpn lpp lpn fcode0 fcode1 fcode2 fcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss

* Switches on X and vcmi are nfet_01v8_lvt 4/0.15 (280 Ohm at ss_cold at vcmi, 2.2 ns on C25) and open on
* p, ahead of the tgates on pd, so their charge does not depend on the signal.

* amplifier and common-mode feedback
xota xn xp lpp lpn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
xcmfb lpp lpn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss cmfb_sc

* C25, 6.72 pF fixed plus the f bank (8.0 pF at code 8), held through p1
xc25p c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=57.82 l=57.82
xc25n c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=57.82 l=57.82
xfbankp c25yp c25xp fcode0 fcode1 fcode2 fcode3 vss capbank4_f
xfbankn c25yn c25xn fcode0 fcode1 fcode2 fcode3 vss capbank4_f
xs25xp c25xp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs25xn c25xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs25yp c25yp lpp p2d p2db vdd vss tgate
xs25yn c25yn lpn p2d p2db vdd vss tgate

* C13, 3.0 pF, one plate fixed on X
xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xs13rp c13yp vcmo p2d p2db vdd vss tgate
xs13rn c13yn vcmo p2d p2db vdd vss tgate
xs13fp c13yp lpp p1d p1db vdd vss tgate
xs13fn c13yn lpn p1d p1db vdd vss tgate

* Cf2, 3.061 pF (k2 = 0.38264), samples the band-pass output in p1
xcf2p brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=38.97 l=38.97
xcf2n brn cf2an sky130_fd_pr__cap_mim_m3_1 w=38.97 l=38.97
xsbrp brp p2 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbrn brn p2 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbxp brp p1 xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbxn brn p1 xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsfrp cf2ap vcmo p2d p2db vdd vss tgate
xsfrn cf2an vcmo p2d p2db vdd vss tgate
xsfinp cf2ap bpp p1d p1db vdd vss tgate
xsfinn cf2an bpn p1d p1db vdd vss tgate

* bottom plates, 0.035 fF/um2 estimate
cbc25p c25yp vss 118f
cbc25n c25yn vss 118f
cbc13p c13yp vss 53f
cbc13n c13yn vss 53f
cbcf2p cf2ap vss 54f
cbcf2n cf2an vss 54f

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwbrp brp vss 30f
cwbrn brn vss 30f
cwyp lpp vss 60f
cwyn lpn vss 60f
.ends int_lp
