* whole-macro testbench harness: supply, fixture, common mode preset

.include fixture.spice

vsup vsupply 0 {vdd}
rsup vsupply vdd 0.2

* The operating point leaves the summing nodes, C25's plates in p2 and the CMFB nodes floating, and the
* outputs rail until the CMFB recovers, about 8 us later. These initial conditions hold the nodes at their
* settled tt levels (as fractions of vdd) for the operating point only, so the common mode starts within a
* few tens of mV of its own level at every corner. benches/powerup.sp shows the macro settling by itself.
* Under signoff's ngspice settings a renamed node stops the run with an .ic error, so the preset cannot
* drop out unseen.
.ic v(xdut.xbp.xp)={0.219*vdd} v(xdut.xbp.xn)={0.219*vdd}
.ic v(xdut.xbp.c25xp)={0.233*vdd} v(xdut.xbp.c25xn)={0.233*vdd}
.ic v(xdut.xbp.c25yp)={0.454*vdd} v(xdut.xbp.c25yn)={0.454*vdd}
.ic v(bpp)={0.477*vdd} v(bpn)={0.477*vdd} v(xdut.xbp.cmfb)={0.403*vdd}
.ic v(xdut.xlp.xp)={0.177*vdd} v(xdut.xlp.xn)={0.177*vdd}
.ic v(xdut.lpp)={0.492*vdd} v(xdut.lpn)={0.492*vdd} v(xdut.xlp.cmfb)={0.417*vdd}
