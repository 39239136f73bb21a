isebiq 500 kHz tone, whole biquad on transistors: HD3, gain, OTA settling and headroom, output common mode

.param fcode=8 qcode=8 cm_offset=0
.include harness.spice

* The tone starts at tstim, once the outputs' common mode has settled, and is ramped in over 4 us. 0.238 V
* a side gives about 1.025 Vpp differential at B, where the biquad's gain is 0.65 dB.
* tmax is the step ceiling. Against 0.25 ns, 0.5 ns moved settle_pct from 0.0035 to 0.0073 % at tt and from
* 0.0647 to 0.0648 % at ss_hot, and HD3 by 0.4 dB, each under a tenth of its margin. 1 ns read settle_pct
* 0.0235 % at tt, more than a tenth of its margin to 0.1 % away from the 0.5 ns figure.
.param tstim=2u vamp=0.238 tmax=0.5n
.csparam tstim={tstim}
.csparam tmax={tmax}
* input common mode, cm_offset from vdd/2 (--at cm_offset=V)
vicm vicm 0 {vdd/2+cm_offset}
btp inps vicm v = {vamp}*min(max(time-{tstim}, 0), 4u)/4u*sin(2*pi*500k*max(time-{tstim}, 0))
btn inns vicm v = -{vamp}*min(max(time-{tstim}, 0), 4u)/4u*sin(2*pi*500k*max(time-{tstim}, 0))

* macro pins, clocks and both integrators' outputs
.save v(clk) v(inp) v(inn) v(vdd) v(bpp) v(bpn) v(xdut.p1) v(xdut.p2) v(xdut.lpp) v(xdut.lpn)

* Each OTA's nodes under both names: xota.tail on a schematic, xota_tail in an extraction. ngspice
* keeps the ones that exist and drops the others without a word, and isebiq/settle.py picks by name.
.save v(xdut.xbp.xota_tail) v(xdut.xbp.xota_topp) v(xdut.xbp.xota_topn)
.save v(xdut.xbp.xota_foldp) v(xdut.xbp.xota_foldn) v(xdut.xbp.xota_sp) v(xdut.xbp.xota_sn)
.save v(xdut.xbp.xota.tail) v(xdut.xbp.xota.topp) v(xdut.xbp.xota.topn)
.save v(xdut.xbp.xota.foldp) v(xdut.xbp.xota.foldn) v(xdut.xbp.xota.sp) v(xdut.xbp.xota.sn)
.save v(xdut.xlp.xota_tail) v(xdut.xlp.xota_topp) v(xdut.xlp.xota_topn)
.save v(xdut.xlp.xota_foldp) v(xdut.xlp.xota_foldn) v(xdut.xlp.xota_sp) v(xdut.xlp.xota_sn)
.save v(xdut.xlp.xota.tail) v(xdut.xlp.xota.topp) v(xdut.xlp.xota.topn)
.save v(xdut.xlp.xota.foldp) v(xdut.xlp.xota.foldn) v(xdut.xlp.xota.sp) v(xdut.xlp.xota.sn)

.control
set num_threads=1
* The capture (benchpost.TONE_START) begins 16 us after tstim and lasts 8 us. The record keeps the last
* 8.4 us of the run.
let stop = tstim + 24.2u
let keep = tstim + 15.8u
tran $&tmax $&stop $&keep $&tmax
set wr_vecnames
wrdata tone.txt all
.endc
.end
