* int_lp: delayed inverting integrator of the low-pass state, e = p2, o = p1

.subckt int_lp bpp bpn lpp lpn fcode0 fcode1 fcode2 fcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss

* The same 10 x 10 um unit as int_bp; c0 faces X. Switches on X and vcmi are nfet_01v8_lvt W 5.2 on p,
* sized as in int_bp.

* amplifier and common-mode feedback
xota xn xp lpp lpn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
xcmfb lpp lpn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss cmfb_sc

* C25, 42 units fixed and the f bank of 1 unit a step (50 units, 10.4 pF, at code 8), held through p1
xc25p_1 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_2 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_3 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_4 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_5 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_6 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_7 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_8 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_9 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_10 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_11 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_12 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_13 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_14 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_15 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_16 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_17 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_18 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_19 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_20 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_21 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_22 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_23 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_24 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_25 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_26 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_27 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_28 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_29 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_30 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_31 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_32 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_33 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_34 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_35 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_36 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_37 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_38 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_39 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_40 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_41 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_42 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_1 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_2 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_3 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_4 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_5 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_6 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_7 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_8 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_9 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_10 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_11 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_12 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_13 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_14 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_15 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_16 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_17 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_18 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_19 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_20 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_21 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_22 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_23 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_24 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_25 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_26 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_27 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_28 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_29 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_30 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_31 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_32 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_33 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_34 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_35 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_36 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_37 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_38 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_39 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_40 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_41 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_42 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfbankp c25yp c25xp fcode0 fcode1 fcode2 fcode3 vcmi vdd vss capbank4_f
xfbankn c25yn c25xn fcode0 fcode1 fcode2 fcode3 vcmi vdd vss capbank4_f
xs25xp c25xp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25xn c25xn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25yp c25yp lpp p2d p2db vdd vss tgate
xs25yn c25yn lpn p2d p2db vdd vss tgate

* C13, 19 units, one plate fixed on X
xc13p_1 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_2 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_3 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_4 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_5 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_6 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_7 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_8 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_9 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_10 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_11 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_12 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_13 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_14 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_15 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_16 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_17 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_18 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13p_19 xp c13yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_1 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_2 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_3 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_4 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_5 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_6 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_7 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_8 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_9 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_10 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_11 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_12 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_13 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_14 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_15 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_16 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_17 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_18 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc13n_19 xn c13yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs13rp c13yp vcmo p2d p2db vdd vss tgate
xs13rn c13yn vcmo p2d p2db vdd vss tgate
xs13fp c13yp lpp p1d p1db vdd vss tgate
xs13fn c13yn lpn p1d p1db vdd vss tgate

* Cf2, 19 units (k2 = 0.380), samples the band-pass output in p1
xcf2p_1 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_2 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_3 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_4 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_5 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_6 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_7 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_8 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_9 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_10 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_11 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_12 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_13 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_14 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_15 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_16 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_17 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_18 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2p_19 brp cf2ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_1 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_2 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_3 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_4 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_5 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_6 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_7 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_8 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_9 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_10 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_11 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_12 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_13 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_14 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_15 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_16 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_17 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_18 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf2n_19 brn cf2an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsbrp brp p2 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbrn brn p2 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxp brp p1 xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxn brn p1 xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsfrp cf2ap vcmo p2d p2db vdd vss tgate
xsfrn cf2an vcmo p2d p2db vdd vss tgate
xsfinp cf2ap bpp p1d p1db vdd vss tgate
xsfinn cf2an bpn p1d p1db vdd vss tgate

* bottom plates, 4 fF a unit, estimated (the bank's 15 units sit on c25y too)
cbc25p c25yp vss 228f
cbc25n c25yn vss 228f
cbc13p c13yp vss 76f
cbc13n c13yn vss 76f
cbcf2p cf2ap vss 76f
cbcf2n cf2an vss 76f

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwbrp brp vss 30f
cwbrn brn vss 30f
cwyp lpp vss 80f
cwyn lpn vss 80f
cw25xp c25xp vss 30f
cw25xn c25xn vss 30f
cw13p c13yp vss 15f
cw13n c13yn vss 15f
cwfp cf2ap vss 20f
cwfn cf2an vss 20f
cwcmfb cmfb vss 10f
.ends int_lp
