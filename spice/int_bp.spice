* int_bp: delayed non-inverting integrator of the band-pass output, e = p1, o = p2

.subckt int_bp inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss

* Every ratio-critical capacitor is built from one 10 x 10 um cap_mim_m3_1 unit (about 208 fF), so the layout
* draws the same units and LVS and the ratios agree. c0 (top plate) faces X, c1 (bottom plate) the driven side.
* Switches on X and vcmi are nfet_01v8_lvt and open on p, ahead of the tgates on pd, so their charge does not
* depend on the signal. W 4 measured 280 Ohm at ss_cold at vcmi, so W 5.2 gives about 215 Ohm, 2.2 ns on C25.

* amplifier and common-mode feedback, xp and xn the summing nodes
xota xn xp bpp bpn cmfb vbp vbpc vbnc vbn vdd vss ota_fc
xcmfb bpp bpn cmfb vcmo vbcm p1 p1b p2 p2b vdd vss cmfb_sc

* C25, 50 units (10.4 pF), switched on both plates and held through p2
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
xc25p_43 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_44 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_45 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_46 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_47 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_48 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_49 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25p_50 c25xp c25yp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
xc25n_43 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_44 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_45 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_46 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_47 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_48 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_49 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc25n_50 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs25xp c25xp p1 xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25xn c25xn p1 xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xs25yp c25yp bpp p1d p1db vdd vss tgate
xs25yn c25yn bpn p1d p1db vdd vss tgate

* C13, 19 units (3.9 pF, equal to Cf), one plate fixed on X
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
xs13rp c13yp vcmo p1d p1db vdd vss tgate
xs13rn c13yn vcmo p1d p1db vdd vss tgate
xs13fp c13yp bpp p2d p2db vdd vss tgate
xs13fn c13yn bpn p2d p2db vdd vss tgate

* shared X-side plate of Cin, Cd and Cf1: vcmi in p1, X in p2
xsbrp brp p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbrn brn p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxp brp p2 xp vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
xsbxn brn p2 xn vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

* Cin, 4 units (g = 0.080, 0.7 dB over 0 dB at f0), samples the input in p1
xcinp_1 brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp_2 brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp_3 brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp_4 brp cinap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn_1 brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn_2 brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn_3 brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn_4 brn cinan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsinp cinap inp p1d p1db vdd vss tgate
xsinn cinan inn p1d p1db vdd vss tgate
* The input plates are shorted to each other in p2, not each to vcmo, so the input's common mode brings no
* charge to X or to vcmo. One tgate in each half's row keeps the halves alike.
xsicp cinap cinan p2d p2db vdd vss tgate
xsicn cinan cinap p2d p2db vdd vss tgate

* Cd, crossed from the own output: 3 units and 2 small ones fixed (0.834 of nominal), the Q bank beside it
* (15 fF a step, 2 % of Cd), 0.77 pF in all at code 8
xcdp_1 brp cdap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp_2 brp cdap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp_3 brp cdap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn_1 brn cdan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn_2 brn cdan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdn_3 brn cdan sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdp_4 brp cdap sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62
xcdp_5 brp cdap sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62
xcdn_4 brn cdan sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62
xcdn_5 brn cdan sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62
xqbankp cdap brp qcode0 qcode1 qcode2 qcode3 vcmi vdd vss capbank4_q
xqbankn cdan brn qcode0 qcode1 qcode2 qcode3 vcmi vdd vss capbank4_q
xsdinp cdap bpn p1d p1db vdd vss tgate
xsdinn cdan bpp p1d p1db vdd vss tgate
xsdrp cdap vcmo p2d p2db vdd vss tgate
xsdrn cdan vcmo p2d p2db vdd vss tgate

* Cf1, 19 units (k1 = 0.380), crossed from the low-pass output, samples it in p2
xcf1p_1 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_2 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_3 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_4 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_5 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_6 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_7 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_8 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_9 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_10 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_11 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_12 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_13 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_14 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_15 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_16 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_17 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_18 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1p_19 brp cf1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_1 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_2 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_3 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_4 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_5 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_6 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_7 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_8 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_9 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_10 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_11 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_12 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_13 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_14 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_15 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_16 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_17 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_18 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf1n_19 brn cf1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsfrp cf1ap vcmo p1d p1db vdd vss tgate
xsfrn cf1an vcmo p1d p1db vdd vss tgate
xsfinp cf1ap lpn p2d p2db vdd vss tgate
xsfinn cf1an lpp p2d p2db vdd vss tgate

* No estimated wire loads or bottom-plate capacitors: int_bp is drawn (layout/int_bp.tcl) and every
* configuration simulates its extraction, so this netlist serves LVS as it stands. A run with --schematic
* lacks those loads (about 5 % on a MIM column, and each bottom plate's m3 to substrate).
.ends int_bp
