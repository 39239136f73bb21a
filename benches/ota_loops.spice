* Frozen integrator networks around one OTA, one for each phase of each integrator

* capacitors per side at codes 8/8, farads at tt
* A later .param line overrides any of them (ngspice keeps the last); give tt values, since the MIM model
* moves them with the corner.
.param c25_bp=10.38p c13_bp=3.94p cin_bp=0.83p cd_bp=0.78p cf1_bp=3.94p
.param c25_lp=10.38p c13_lp=3.94p cf2_lp=3.94p cin_next=0.83p

* A 10 um wide MIM strip gives 20.3 fF per um of length at tt (2 fF/um2 on 10.15 um), so every capacitor
* below is one strip sized from its parameter and follows the corner as the units do.
.param cap_per_um=20.3f

* bottom plate to substrate, 4 fF on each 207.6 fF unit, estimated
.param bottom=0.0193

* bank units left off at code 8: 7 of the f bank's 50 units on int_lp's C25, 7 small q units beside Cd
.param off_share=0.14

* int_bp in p1: C25 and C13 on X, Cd and the next stages on Y
.subckt loop_bp_e xp xn yp yn cmfb vcmi vcmo vbcm vdd vss
xcm yp yn cmfb vcmo vbcm vdd vss vss vdd vdd vss cmfb_sc
cwcmfb cmfb vss 10f

xs25xp c25xp vdd xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25xn c25xn vdd xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xc25p c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c25_bp/cap_per_um-0.15}
xc25n c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c25_bp/cap_per_um-0.15}
xs25yp c25yp yp vdd vss vdd vss tgate
xs25yn c25yn yn vdd vss vdd vss tgate

xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_bp/cap_per_um-0.15}
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_bp/cap_per_um-0.15}
xs13rp c13yp vcmo vdd vss vdd vss tgate
xs13rn c13yn vcmo vdd vss vdd vss tgate

xsbrp brp vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbrn brn vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

* Cin samples the input, which is quiet here
xcinp brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_bp/cap_per_um-0.15}
xcinn brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_bp/cap_per_um-0.15}
xsinp cinap vcmo vdd vss vdd vss tgate
xsinn cinan vcmo vdd vss vdd vss tgate

* Cd samples the other output
xcdp brp cdap sky130_fd_pr__cap_mim_m3_1 w=10 l={cd_bp/cap_per_um-0.15}
xcdn brn cdan sky130_fd_pr__cap_mim_m3_1 w=10 l={cd_bp/cap_per_um-0.15}
xqoffp vcmi cdap sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*cd_bp/cap_per_um-0.15}
xqoffn vcmi cdan sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*cd_bp/cap_per_um-0.15}
xsdinp cdap yn vdd vss vdd vss tgate
xsdinn cdan yp vdd vss vdd vss tgate

xcf1p brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xcf1n brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xsfrp cf1ap vcmo vdd vss vdd vss tgate
xsfrn cf1an vcmo vdd vss vdd vss tgate

* int_lp's Cf2 samples this output onto int_lp's summing node, held at vcmi here
xsldp lcf2ap yp vdd vss vdd vss tgate
xsldn lcf2an yn vdd vss vdd vss tgate
xlcf2p lbrp lcf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xlcf2n lbrn lcf2an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xslxp lbrp vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xslxn lbrn vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

* next stage's input branch
xnextp vcmo yp sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_next/cap_per_um-0.15}
xnextn vcmo yn sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_next/cap_per_um-0.15}
cnextp yp vss 16f
cnextn yn vss 16f

* bottom plates
cbc25p c25yp vss {bottom*c25_bp}
cbc25n c25yn vss {bottom*c25_bp}
cbc13p c13yp vss {bottom*c13_bp}
cbc13n c13yn vss {bottom*c13_bp}
cbcinp cinap vss {bottom*cin_bp}
cbcinn cinan vss {bottom*cin_bp}
cbcdp cdap vss {bottom*cd_bp*(1+off_share)}
cbcdn cdan vss {bottom*cd_bp*(1+off_share)}
cbcf1p cf1ap vss {bottom*cf1_bp}
cbcf1n cf1an vss {bottom*cf1_bp}
cblcf2p lcf2ap vss {bottom*cf2_lp}
cblcf2n lcf2an vss {bottom*cf2_lp}

* wires: int_bp's from its extraction (layout/README.md, p side), less the part to the net's own capacitor's
* other plate, taken here as grounded; int_lp's (lcf2a, lbr) estimated as in int_lp.spice
cwxp xp vss 149f
cwxn xn vss 149f
cwyp yp vss 369f
cwyn yn vss 369f
cw25xp c25xp vss 136f
cw25xn c25xn vss 136f
cw13p c13yp vss 15f
cw13n c13yn vss 15f
cwbrp brp vss 215f
cwbrn brn vss 215f
cwinp cinap vss 10f
cwinn cinan vss 10f
cwdp cdap vss 10f
cwdn cdan vss 10f
cwfp cf1ap vss 20f
cwfn cf1an vss 20f
cwlfp lcf2ap vss 20f
cwlfn lcf2an vss 20f
cwlbrp lbrp vss 30f
cwlbrn lbrn vss 30f
.ends loop_bp_e

* int_bp in p2: C13 closes the loop, the branches dump onto X
.subckt loop_bp_o xp xn yp yn cmfb vcmi vcmo vbcm vdd vss
xcm yp yn cmfb vcmo vbcm vss vdd vdd vss vdd vss cmfb_sc
cwcmfb cmfb vss 10f

xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_bp/cap_per_um-0.15}
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_bp/cap_per_um-0.15}
xs13fp c13yp yp vdd vss vdd vss tgate
xs13fn c13yn yn vdd vss vdd vss tgate

xsbxp brp vdd xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxn brn vdd xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

xcinp brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_bp/cap_per_um-0.15}
xcinn brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l={cin_bp/cap_per_um-0.15}
xsicp cinap cinan vdd vss vdd vss tgate
xsicn cinan cinap vdd vss vdd vss tgate
* The input plates float as a pair in p2, and at ff_cold the operating point found no level for them. These
* resistors give it the common mode that the input left there, and are open at the loop's frequencies. At
* 1 GOhm the tgates' junction leakage still lifted the plates to 1.28 V at ss, 1.98 V, -40 C, and the
* operating point failed there.
rcinp cinap vcmo 10meg noisy=0
rcinn cinan vcmo 10meg noisy=0

xcdp brp cdap sky130_fd_pr__cap_mim_m3_1 w=10 l={cd_bp/cap_per_um-0.15}
xcdn brn cdan sky130_fd_pr__cap_mim_m3_1 w=10 l={cd_bp/cap_per_um-0.15}
xqoffp vcmi cdap sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*cd_bp/cap_per_um-0.15}
xqoffn vcmi cdan sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*cd_bp/cap_per_um-0.15}
xsdrp cdap vcmo vdd vss vdd vss tgate
xsdrn cdan vcmo vdd vss vdd vss tgate

* Cf1 samples int_lp's output, which int_lp holds in its phase e
xcf1p brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xcf1n brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xsfinp cf1ap vcmo vdd vss vdd vss tgate
xsfinn cf1an vcmo vdd vss vdd vss tgate

cbc13p c13yp vss {bottom*c13_bp}
cbc13n c13yn vss {bottom*c13_bp}
cbcinp cinap vss {bottom*cin_bp}
cbcinn cinan vss {bottom*cin_bp}
cbcdp cdap vss {bottom*cd_bp*(1+off_share)}
cbcdn cdan vss {bottom*cd_bp*(1+off_share)}
cbcf1p cf1ap vss {bottom*cf1_bp}
cbcf1n cf1an vss {bottom*cf1_bp}

cwxp xp vss 149f
cwxn xn vss 149f
cwyp yp vss 369f
cwyn yn vss 369f
cw13p c13yp vss 15f
cw13n c13yn vss 15f
cwbrp brp vss 215f
cwbrn brn vss 215f
cwinp cinap vss 10f
cwinn cinan vss 10f
cwdp cdap vss 10f
cwdn cdan vss 10f
cwfp cf1ap vss 20f
cwfn cf1an vss 20f
.ends loop_bp_o

* int_lp in p2: C25 and C13 on X, int_bp's Cf1 on Y
.subckt loop_lp_e xp xn yp yn cmfb vcmi vcmo vbcm vdd vss
xcm yp yn cmfb vcmo vbcm vss vdd vdd vss vdd vss cmfb_sc
cwcmfb cmfb vss 10f

xs25xp c25xp vdd xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25xn c25xn vdd xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xc25p c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c25_lp/cap_per_um-0.15}
xc25n c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c25_lp/cap_per_um-0.15}
xfoffp vcmi c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*c25_lp/cap_per_um-0.15}
xfoffn vcmi c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l={off_share*c25_lp/cap_per_um-0.15}
xs25yp c25yp yp vdd vss vdd vss tgate
xs25yn c25yn yn vdd vss vdd vss tgate

xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_lp/cap_per_um-0.15}
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_lp/cap_per_um-0.15}
xs13rp c13yp vcmo vdd vss vdd vss tgate
xs13rn c13yn vcmo vdd vss vdd vss tgate

xsbrp brp vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbrn brn vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xcf2p brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xcf2n brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xsfrp cf2ap vcmo vdd vss vdd vss tgate
xsfrn cf2an vcmo vdd vss vdd vss tgate

* int_bp's Cf1 samples this output, crossed, onto int_bp's summing node, held at vcmi here
xsbdp bcf1ap yn vdd vss vdd vss tgate
xsbdn bcf1an yp vdd vss vdd vss tgate
xbcf1p bbrp bcf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xbcf1n bbrn bcf1an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf1_bp/cap_per_um-0.15}
xsbxp bbrp vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxn bbrn vdd vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

cbc25p c25yp vss {bottom*c25_lp*(1+off_share)}
cbc25n c25yn vss {bottom*c25_lp*(1+off_share)}
cbc13p c13yp vss {bottom*c13_lp}
cbc13n c13yn vss {bottom*c13_lp}
cbcf2p cf2ap vss {bottom*cf2_lp}
cbcf2n cf2an vss {bottom*cf2_lp}
cbbcf1p bcf1ap vss {bottom*cf1_bp}
cbbcf1n bcf1an vss {bottom*cf1_bp}

cwxp xp vss 30f
cwxn xn vss 30f
cwyp yp vss 80f
cwyn yn vss 80f
cw25xp c25xp vss 30f
cw25xn c25xn vss 30f
cw13p c13yp vss 15f
cw13n c13yn vss 15f
cwbrp brp vss 30f
cwbrn brn vss 30f
cwfp cf2ap vss 20f
cwfn cf2an vss 20f
cwbfp bcf1ap vss 20f
cwbfn bcf1an vss 20f
cwbbrp bbrp vss 40f
cwbbrn bbrn vss 40f
.ends loop_lp_e

* int_lp in p1: C13 closes the loop, Cf2 dumps onto X
.subckt loop_lp_o xp xn yp yn cmfb vcmi vcmo vbcm vdd vss
xcm yp yn cmfb vcmo vbcm vdd vss vss vdd vdd vss cmfb_sc
cwcmfb cmfb vss 10f

xc13p xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_lp/cap_per_um-0.15}
xc13n xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l={c13_lp/cap_per_um-0.15}
xs13fp c13yp yp vdd vss vdd vss tgate
xs13fn c13yn yn vdd vss vdd vss tgate

* Cf2 samples int_bp's output, which int_bp holds in its phase e
xsbxp brp vdd xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxn brn vdd xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xcf2p brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xcf2n brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l={cf2_lp/cap_per_um-0.15}
xsfinp cf2ap vcmo vdd vss vdd vss tgate
xsfinn cf2an vcmo vdd vss vdd vss tgate

cbc13p c13yp vss {bottom*c13_lp}
cbc13n c13yn vss {bottom*c13_lp}
cbcf2p cf2ap vss {bottom*cf2_lp}
cbcf2n cf2an vss {bottom*cf2_lp}

cwxp xp vss 30f
cwxn xn vss 30f
cwyp yp vss 80f
cwyn yn vss 80f
cw13p c13yp vss 15f
cw13n c13yn vss 15f
cwbrp brp vss 30f
cwbrn brn vss 30f
cwfp cf2ap vss 20f
cwfn cf2an vss 20f
.ends loop_lp_o
