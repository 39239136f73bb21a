* isebiq: switched-capacitor band-pass biquad, 500 kHz, Q 5 at an 8 MHz clock

.subckt isebiq inp inn bpp bpn clk fcode0 fcode1 fcode2 fcode3 qcode0 qcode1 qcode2 qcode3 vdd vss

* clocks, bias and references
xclk clk p1 p1d p2 p2d p1b p1db p2b p2db vdd vss clkgen
xbias vbp vbpc vbnc vbn vbcm vdd vss bias_gen
xref vcmi vcmo vdd vss cm_ref

* integrators
xbp inp inn bpp bpn lpp lpn qcode0 qcode1 qcode2 qcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss int_bp
xlp bpp bpn lpp lpn fcode0 fcode1 fcode2 fcode3
+ p1 p1d p2 p2d p1b p1db p2b p2db vcmi vcmo vbp vbpc vbnc vbn vbcm vdd vss int_lp

* clock, bias and reference routing, estimated
cwp1 p1 vss 60f
cwp2 p2 vss 60f
cwp1b p1b vss 40f
cwp2b p2b vss 40f
cwp1d p1d vss 150f
cwp2d p2d vss 150f
cwp1db p1db vss 150f
cwp2db p2db vss 150f
cwbp vbp vss 40f
cwbpc vbpc vss 40f
cwbnc vbnc vss 40f
cwbn vbn vss 40f
cwbcm vbcm vss 40f
cwcmi vcmi vss 100f
cwcmo vcmo vss 150f
.ends isebiq
