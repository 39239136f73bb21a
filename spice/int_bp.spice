* int_bp: delayed non-inverting integrator of the band-pass output, e = p1, o = p2

.subckt int_bp inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss

* Switches on X and vcmi are nfet_01v8_lvt 4/0.15 (280 Ohm at ss_cold at vcmi, 2.2 ns on C25) and open on
* p, ahead of the tgates on pd, so their charge does not depend on the signal.

* amplifier and common-mode feedback
* xp and xn are the summing nodes, bpp and bpn the outputs
xota xn xp bpp bpn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
xcmfb bpp bpn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss cmfb_sc

* C25, 8.0 pF, switched on both plates and held through p2
xc25p c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc25n c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xs25xp c25xp p1 xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs25xn c25xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs25yp c25yp bpp p1d p1db vdd vss tgate
xs25yn c25yn bpn p1d p1db vdd vss tgate

* C13, 3.0 pF, one plate fixed on X
xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xs13rp c13yp vcmo p1d p1db vdd vss tgate
xs13rn c13yn vcmo p1d p1db vdd vss tgate
xs13fp c13yp bpp p2d p2db vdd vss tgate
xs13fn c13yn bpn p2d p2db vdd vss tgate

* shared X-side plate of Cin, Cd and Cf1: vcmi in p1, X in p2
xsbrp brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbrn brn p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbxp brp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsbxn brn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Cin, 0.5926 pF (g = 0.07408, 0 dB at f0), samples the input in p1
xcinp brp cinap sky130_fd_pr__cap_mim_m3_1 w=17.06 l=17.06
xcinn brn cinan sky130_fd_pr__cap_mim_m3_1 w=17.06 l=17.06
xsinp cinap inp p1d p1db vdd vss tgate
xsinn cinan inn p1d p1db vdd vss tgate
xsirp cinap vcmo p2d p2db vdd vss tgate
xsirn cinan vcmo p2d p2db vdd vss tgate

* Cd, 0.5076 pF fixed plus the Q bank (0.604 pF at code 8), crossed from the own output
xcdp brp cdap sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78
xcdn brn cdan sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78
xqbankp cdap brp qcode0 qcode1 qcode2 qcode3 vss capbank4_q
xqbankn cdan brn qcode0 qcode1 qcode2 qcode3 vss capbank4_q
xsdinp cdap bpn p1d p1db vdd vss tgate
xsdinn cdan bpp p1d p1db vdd vss tgate
xsdrp cdap vcmo p2d p2db vdd vss tgate
xsdrn cdan vcmo p2d p2db vdd vss tgate

* Cf1, 3.061 pF (k1 = 0.38264), crossed from the low-pass output, samples it in p2
xcf1p brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=38.97 l=38.97
xcf1n brn cf1an sky130_fd_pr__cap_mim_m3_1 w=38.97 l=38.97
xsfrp cf1ap vcmo p1d p1db vdd vss tgate
xsfrn cf1an vcmo p1d p1db vdd vss tgate
xsfinp cf1ap lpn p2d p2db vdd vss tgate
xsfinn cf1an lpp p2d p2db vdd vss tgate

* bottom plates, 0.035 fF/um2 estimate
cbc25p c25yp vss 140f
cbc25n c25yn vss 140f
cbc13p c13yp vss 53f
cbc13n c13yn vss 53f
cbcinp cinap vss 11f
cbcinn cinan vss 11f
cbcdp cdap vss 9f
cbcdn cdan vss 9f
cbcf1p cf1ap vss 54f
cbcf1n cf1an vss 54f

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwbrp brp vss 40f
cwbrn brn vss 40f
cwyp bpp vss 80f
cwyn bpn vss 80f
.ends int_bp
