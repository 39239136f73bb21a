isebiq OTA operating point: saturation voltages of the current sources, for the tone bench's headroom

* ota_fc with its own bias_gen and cm_ref, inputs at vcmi and outputs held at vcmo. A servo on the cmfb pin
* nulls the common-mode current of the holding sources, as the CMFB does in the running macro.
vsup vdd 0 {vdd}
xbias vbp vbpc vbnc vbn vbcm vdd 0 bias_gen
xref vcmi vcmo vdd 0 cm_ref
xota vcmi vcmi outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota_fc
ehp holdp 0 vcmo 0 1
ehn holdn 0 vcmo 0 1
vhp holdp outp 0
vhn holdn outn 0
bcm cmfb 0 v = v(vbcm) - 1e6*(i(vhp) + i(vhn))

.control
set num_threads=1
op
let hold_ua = 1e6*(i(vhp) + i(vhn))
let vdsat_m1 = @m.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m4 = @m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m10 = @m.xota.xm10.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_m7 = @m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m13 = @m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m8 = @m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m14 = @m.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat]
print hold_ua vdsat_m1 vdsat_m4 vdsat_m10 vdsat_m7 vdsat_m13 vdsat_m8 vdsat_m14
.endc
.end
