import math
def w(c_pf):
    return round(math.sqrt(c_pf * 500) - 0.15, 2)
def bp(c_pf):
    return "%.0ff" % (0.035 * (w(c_pf) + 0.15) ** 2)

# name, phase, C25 on?, C13 bottom (vcmo or y), Y loads, X loads
CONF = [
    ("bp_e", "p1", True, [3.06, 0.604, 0.6], [], 0.15),
    ("bp_o", "p2", False, [], [0.593, 0.604, 3.06], 0.15),
    ("lp_e", "p2", True, [3.06], [], 0.15),
    ("lp_o", "p1", False, [], [3.06], 0.15),
]

def config(k, phase, c25, yloads, xloads, wire):
    L = ["", "* %s" % k.replace("_", " phase ")]
    L.append("Xbias_%s vbp_%s vbpc_%s vbnc_%s vbn_%s vbcm_%s vdd 0 bias_gen" % ((k,) * 6))
    L.append("Xref_%s vcmi_%s vcmo_%s vdd 0 cm_ref" % ((k,) * 3))
    b = "vbp_{k} vbpc_{k} vbnc_{k} vbn_{k} vdd 0".format(k=k)
    L.append("Xota_%s ip_%s in_%s yp_%s yn_%s cd_%s %s ota_fc" % (k, k, k, k, k, k, b))
    L.append("Xrep_%s xn_%s xp_%s rp_%s rn_%s cr_%s %s ota_fc" % (k, k, k, k, k, k, b))
    on = "vdd" if phase == "p1" else "0"
    off = "0" if phase == "p1" else "vdd"
    L.append("Xcm_%s yp_%s yn_%s cr_%s vcmo_%s vbcm_%s %s %s %s %s vdd 0 cmfb_sc"
             % (k, k, k, k, k, k, on, off, off, on))
    for s in ("p", "n"):
        x, y = "x%s_%s" % (s, k), "y%s_%s" % (s, k)
        if c25:
            L.append("XC25%s_%s %s %s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" % (s, k, x, y, w(8.0), w(8.0)))
            L.append("Cb25%s_%s %s 0 %s" % (s, k, y, bp(8.0)))
            L.append("XC13%s_%s %s vcmo_%s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" % (s, k, x, k, w(3.0), w(3.0)))
        else:
            L.append("XC13%s_%s %s %s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" % (s, k, x, y, w(3.0), w(3.0)))
            L.append("Cb13%s_%s %s 0 %s" % (s, k, y, bp(3.0)))
        for i, c in enumerate(yloads):
            L.append("XCy%d%s_%s %s vcmi_%s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" % (i, s, k, y, k, w(c), w(c)))
        for i, c in enumerate(xloads):
            L.append("XCx%d%s_%s %s vcmi_%s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" % (i, s, k, x, k, w(c), w(c)))
        L.append("Cw%s_%s %s 0 %gp" % (s, k, y, wire))
        L.append("Rx%s_%s %s vcmi_%s 1e12" % (s, k, x, k))
        L.append("Cr%s_%s r%s_%s 0 20f" % (s, k, s, k))
    L.append("Vip_%s ip_%s vcmi_%s dc 0 ac 0.5" % (k, k, k))
    L.append("Vin_%s in_%s vcmi_%s dc 0 ac 0.5 180" % (k, k, k))
    L.append("Esv_%s sv_%s 0 vol='v(vbcm_%s) + 1000*((v(yp_%s) + v(yn_%s))/2 - v(vcmo_%s))'" % ((k,) * 6))
    L.append("Rsv_%s sv_%s cdc_%s 1e6" % ((k,) * 3))
    L.append("Csv_%s cdc_%s 0 1" % ((k,) * 2))
    L.append("Vcm_%s cd_%s cdc_%s dc 0 ac 1" % ((k,) * 3))
    L.append("Rcr_%s cr_%s cdc_%s 1e12" % ((k,) * 3))
    return L

out = ["OTA loop gains under integrator loading, differential and common mode",
       "",
       ".param vdd=1.8",
       "Vsup vsup 0 {vdd}",
       "Rsup vsup vdd 0.5"]
for c in CONF:
    out += config(*c)
out += ["", ".control", "set num_threads=1", "op",
        "let tail_v = v(vdd) - v(xota_bp_e.tail)", "print tail_v",
        "ac dec 40 10 5e9"]
for k, *_ in CONF:
    out += ["",
            "let t_%s = (v(xp_%s) - v(xn_%s))/(v(ip_%s) - v(in_%s))" % ((k,) * 5),
            "let tm_%s = mag(t_%s)" % (k, k),
            "let tp_%s = 180/pi*cph(t_%s)" % (k, k),
            "meas ac fu_%s when tm_%s=1" % (k, k),
            "meas ac ph_%s find tp_%s at=fu_%s" % (k, k, k),
            "let pm_%s_deg = 180 + ph_%s" % (k, k),
            "let c_%s = -v(cr_%s)/(v(cd_%s) - v(cdc_%s))" % ((k,) * 4),
            "let cm_%s = mag(c_%s)" % (k, k),
            "let cp_%s = 180/pi*cph(c_%s)" % (k, k),
            "meas ac fc_%s when cm_%s=1" % (k, k),
            "meas ac phc_%s find cp_%s at=fc_%s" % (k, k, k),
            "let cm_pm_%s_deg = 180 + phc_%s" % (k, k),
            "print pm_%s_deg cm_pm_%s_deg" % (k, k)]
out += ["",
        "let a_bp_e = (v(yp_bp_e) - v(yn_bp_e))/(v(ip_bp_e) - v(in_bp_e))",
        "let am_bp_e = mag(a_bp_e)",
        "let adb_bp_e = db(a_bp_e)",
        "meas ac gain_db find adb_bp_e at=100",
        "meas ac f_gbw when am_bp_e=1",
        "let gbw_mhz = f_gbw/1e6",
        "print gain_db gbw_mhz",
        "",
        "let pm_deg = pm_bp_e_deg",
        "let cm_pm_deg = cm_pm_bp_e_deg"]
for k, *_ in CONF[1:]:
    out += ["if pm_%s_deg < pm_deg" % k, "  let pm_deg = pm_%s_deg" % k, "end",
            "if cm_pm_%s_deg < cm_pm_deg" % k, "  let cm_pm_deg = cm_pm_%s_deg" % k, "end"]
out += ["print pm_deg cm_pm_deg", ".endc", "", ".end"]
open("/work/main/benches/ota_ac.sp", "w").write("\n".join(out) + "\n")
