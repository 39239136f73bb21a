"""Device lists of the H1 cells; writes xschem/*.sch through schgen."""
import sys
sys.path.insert(0, "/work/main/build/h1")
import schgen

P = dict(
    # bias unit: pfet 16/0.5, nfet 4/0.5 at about 22 uA
    pu=16, nu=4, lcs=0.5,
    r_l=9.0, r_w=1.0,
    tail_u=16, top_u=8, bot_u=8,
    inw=80, innf=8, inl=0.15,
    cpw=64, cpnf=8, cnw=32, cnnf=4, casl=0.15,
    mn3_l=2.5, mp4_l=2.0,
    cs_w=15.7, cr_w=10.9,
)

def mos(kind, name, d, g, s, b, W, L, nf, note):
    return (kind, name, {"D": d, "G": g, "S": s, "B": b}, {"W": W, "L": L, "nf": nf}, note)

def capa(name, p, m, value, note):
    return ("capa", name, {"p": p, "m": m}, {"value": value}, note)

def mim(name, top, bottom, w, note):
    return ("cap", name, {"c0": top, "c1": bottom}, {"W": w, "L": w}, note)

def ota(p):
    u, lc = p["pu"], p["lcs"]
    nu = p["nu"]
    d = []
    d.append(mos("pfet", "M1", "tail", "vbp", "vdd", "vdd", u * p["tail_u"], lc, p["tail_u"],
                 "tail: 16 bias units, 0.35 mA, SR 25 V/us into 7.1 pF"))
    for side, inp, fold in (("2", "inp", "foldn"), ("3", "inn", "foldp")):
        d.append(mos("pfet", "M" + side, fold, inp, "tail", "tail", p["inw"], p["inl"], p["innf"],
                     "input: short and wide for low Vov, vcmi 0.36 V at 1.62 V"))
    for i, s in enumerate(("p", "n")):
        k = str(4 + 6 * i)
        d.append(mos("pfet", "M" + k, "top" + s, "vbp", "vdd", "vdd", u * p["top_u"], lc, p["top_u"],
                     "top source: 8 bias units"))
        d.append(mos("pfet", "M" + str(int(k) + 1), "out" + s, "vbpc", "top" + s, "vdd", p["cpw"], p["casl"], p["cpnf"],
                     "pmos cascode: minimum L for a high fold pole"))
        d.append(mos("nfet", "M" + str(int(k) + 2), "out" + s, "vbnc", "fold" + s, "vss", p["cnw"], p["casl"], p["cnnf"],
                     "nmos cascode: minimum L for a high fold pole"))
        d.append(mos("nfet", "M" + str(int(k) + 3), "fold" + s, "vbn", "vss", "vss", nu * p["bot_u"], lc, p["bot_u"],
                     "sink: 8 bias units from vbn"))
        d.append(mos("nfet", "M" + str(int(k) + 4), "fold" + s, "cmfb", "vss", "vss", nu * p["bot_u"], lc, p["bot_u"],
                     "sink: 8 bias units steered by cmfb"))
    for i, (net, val) in enumerate((("tail", "15f"), ("foldp", "10f"), ("foldn", "10f"), ("topp", "5f"),
                                    ("topn", "5f"), ("outp", "20f"), ("outn", "20f"), ("cmfb", "10f"))):
        d.append(capa("C%d" % (i + 1), net, "vss", val, "wire load estimate"))
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("cmfb", "in"), ("vbp", "in"),
             ("vbpc", "in"), ("vbnc", "in"), ("vbn", "in"), ("vdd", "inout"), ("vss", "inout")]
    return ports, d

def cmfb(p):
    d = []
    cs = p["cs_w"]
    cr = p["cr_w"]
    d.append(mim("C1", "cmfb", "outp", cs, "sense: 0.5 pF, 2.8x the sink gates"))
    d.append(mim("C2", "cmfb", "outn", cs, "sense: 0.5 pF, 2.8x the sink gates"))
    d.append(mim("C3", "rtp", "rbp", cr, "refresh: 0.25 pF, half of sense"))
    d.append(mim("C4", "rtn", "rbn", cr, "refresh: 0.25 pF, half of sense"))
    n = 0
    # tgates on the vcmo and output plates, single lvt nfets on the vbcm and cmfb plates
    for s in ("p", "n"):
        for (a, b, ph, phb) in (("vcmo", "rb" + s, "p1", "p1b"), ("out" + s, "rb" + s, "p2", "p2b")):
            n += 1
            d.append(mos("nlvt", "M%d" % n, a, ph, b, "vss", 1, 0.15, 1, "tgate n: R_on C well under 1 ns"))
            n += 1
            d.append(mos("plvt", "M%d" % n, a, phb, b, "vdd", 1, 0.35, 1, "tgate p: lvt minimum L 0.35"))
        for (a, b, ph) in (("vbcm", "rt" + s, "p1"), ("cmfb", "rt" + s, "p2")):
            n += 1
            d.append(mos("nlvt", "M%d" % n, a, ph, b, "vss", 1, 0.15, 1, "switch: node near 0.6 V, nfet only"))
    for i, (net, val) in enumerate((("cmfb", "5f"), ("rbp", "9f"), ("rbn", "9f"))):
        d.append(capa("C%d" % (5 + i), net, "vss", val, "bottom plate and wire estimate"))
    ports = [("outp", "in"), ("outn", "in"), ("cmfb", "out"), ("vcmo", "in"), ("vbcm", "in"), ("p1", "in"),
             ("p1b", "in"), ("p2", "in"), ("p2b", "in"), ("vdd", "inout"), ("vss", "inout")]
    return ports, d

def bias(p):
    u, nu, lc = p["pu"], p["nu"], p["lcs"]
    d = []
    # branch a: nmos diode (wide swing), branch b: pmos diode, nmos 4x with R
    d.append(mos("pfet", "M1", "pa", "vbp", "vdd", "vdd", u, lc, 1, "unit pfet source"))
    d.append(mos("pfet", "M2", "vbn", "vbpc", "pa", "vdd", u / 2, 0.15, 1, "cascode like the OTA"))
    d.append(mos("nfet", "M3", "vbn", "vbnc", "na", "vss", nu, 0.15, 1, "cascode like the OTA"))
    d.append(mos("nfet", "M4", "na", "vbn", "vss", "vss", nu, lc, 1, "unit nfet, diode through M3"))
    d.append(mos("pfet", "M5", "pb", "vbp", "vdd", "vdd", u, lc, 1, "unit pfet, diode through M6"))
    d.append(mos("pfet", "M6", "vbp", "vbpc", "pb", "vdd", u / 2, 0.15, 1, "cascode like the OTA"))
    d.append(mos("nfet", "M7", "vbp", "vbnc", "nb", "vss", nu, 0.15, 1, "cascode like the OTA"))
    d.append(mos("nfet", "M8", "nb", "vbn", "rs", "vss", 4 * nu, lc, 4, "K = 4 beta multiplier"))
    d.append(("res", "R1", {"P": "rs", "M": "vss", "B": "vss"}, {"W": p["r_w"], "L": p["r_l"]},
              "sets the unit current: 22 uA at tt"))
    # cascode gate references
    d.append(mos("pfet", "M9", "pc", "vbp", "vdd", "vdd", u, lc, 1, "unit pfet source"))
    d.append(mos("nfet", "M10", "vbnc", "vbnc", "vss", "vss", nu, p["mn3_l"], 1, "long diode: sinks keep about 0.2 V"))
    d[-2] = mos("pfet", "M9", "vbnc", "vbp", "vdd", "vdd", u, lc, 1, "unit pfet source")
    d.append(mos("pfet", "M11", "vbpc", "vbpc", "vdd", "vdd", u, p["mp4_l"], 1, "long diode: sources keep about 0.2 V"))
    d.append(mos("nfet", "M12", "vbpc", "vbnc", "nd", "vss", nu, 0.15, 1, "cascode like the OTA"))
    d.append(mos("nfet", "M13", "nd", "vbn", "vss", "vss", nu, lc, 1, "unit nfet sink"))
    # vbcm replica of branch a, half current
    d.append(mos("pfet", "M14", "pe", "vbp", "vdd", "vdd", u / 2, lc, 1, "half unit"))
    d.append(mos("pfet", "M15", "vbcm", "vbpc", "pe", "vdd", u / 4, 0.15, 1, "half of M2"))
    d.append(mos("nfet", "M16", "vbcm", "vbnc", "ne", "vss", nu / 2, 0.15, 1, "half of M3"))
    d.append(mos("nfet", "M17", "ne", "vbcm", "vss", "vss", nu / 2, lc, 1, "half of M4: vbcm tracks vbn"))
    # start-up
    d.append(mos("pfet", "M18", "su", "vss", "vdd", "vdd", 0.42, 20, 1, "weak pull-up, about 1 uA"))
    d.append(mos("nfet", "M19", "su", "vbn", "vss", "vss", 2, 0.5, 1, "turns start-up off once vbn is up"))
    d.append(mos("nfet", "M20", "vbp", "su", "vbn", "vss", 1, 0.5, 1, "start-up: pulls vbp down into vbn"))
    for i, (net, val) in enumerate((("vbn", "10f"), ("vbp", "10f"), ("rs", "5f"), ("vbcm", "10f"))):
        d.append(capa("C%d" % (i + 1), net, "vss", val, "wire load estimate"))
    ports = [("vbp", "out"), ("vbpc", "out"), ("vbnc", "out"), ("vbn", "out"), ("vbcm", "out"),
             ("vdd", "inout"), ("vss", "inout")]
    return ports, d

def cmref(p):
    d = [("res", "R1", {"P": "vdd", "M": "vcmo", "B": "vss"}, {"W": 1, "L": 96}, "0.5 vdd: 32 of 64 kOhm"),
         ("res", "R2", {"P": "vcmo", "M": "vcmi", "B": "vss"}, {"W": 1, "L": 53.5}, "17.9 kOhm"),
         ("res", "R3", {"P": "vcmi", "M": "vss", "B": "vss"}, {"W": 1, "L": 42}, "0.22 vdd: 14.1 kOhm"),
         mim("C1", "vcmo", "vss", 70.56, "10 pF decoupling"),
         mim("C2", "vcmi", "vss", 70.56, "10 pF decoupling")]
    ports = [("vcmi", "out"), ("vcmo", "out"), ("vdd", "inout"), ("vss", "inout")]
    return ports, d

def build(p=P, outdir="/work/main/xschem"):
    for name, fn in (("ota_fc", ota), ("cmfb_sc", cmfb), ("bias_gen", bias), ("cm_ref", cmref)):
        ports, devs = fn(p)
        schgen.write("%s/%s.sch" % (outdir, name), ports, devs)

if __name__ == "__main__":
    build()
