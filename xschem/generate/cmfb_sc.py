"""Switched-capacitor common-mode feedback of the OTA."""
from .writer import LABELS_ON_PINS, Schematic

SENSE_W = 15.7
REFRESH_W = 10.9

PORTS = [("outp", "in"), ("outn", "in"), ("cmfb", "out"), ("vcmo", "in"), ("vbcm", "in"), ("p1", "in"),
         ("p1b", "in"), ("p2", "in"), ("p2b", "in"), ("vdd", "inout"), ("vss", "inout")]


def write(folder):
    sheet = Schematic(LABELS_ON_PINS)
    sheet.mim("C1", SENSE_W, SENSE_W, "cmfb", "outp", "sense: 0.5 pF, about the cmfb sink gates")
    sheet.mim("C2", SENSE_W, SENSE_W, "cmfb", "outn", "sense: 0.5 pF, about the cmfb sink gates")
    sheet.mim("C3", REFRESH_W, REFRESH_W, "rtp", "rbp", "refresh: 0.25 pF, half of sense")
    sheet.mim("C4", REFRESH_W, REFRESH_W, "rtn", "rbn", "refresh: 0.25 pF, half of sense")

    # tgates on the vcmo and output plates, single lvt nfets on the vbcm and cmfb plates
    n = 0
    for side in ("p", "n"):
        bottom, top = "rb" + side, "rt" + side
        for a, phase, phase_b in (("vcmo", "p1", "p1b"), ("out" + side, "p2", "p2b")):
            sheet.mos(f"M{n + 1}", "nfet_01v8_lvt", 1, 0.15, 1, a, phase, bottom, "vss",
                      "tgate n: R_on C well under 1 ns")
            sheet.mos(f"M{n + 2}", "pfet_01v8_lvt", 1, 0.35, 1, a, phase_b, bottom, "vdd",
                      "tgate p: lvt minimum L 0.35")
            n += 2
        for a, phase in (("vbcm", "p1"), ("cmfb", "p2")):
            n += 1
            sheet.mos(f"M{n}", "nfet_01v8_lvt", 1, 0.15, 1, a, phase, top, "vss",
                      "switch: node near 0.6 V, nfet only")

    for i, (net, value) in enumerate((("cmfb", "5f"), ("rbp", "9f"), ("rbn", "9f"))):
        sheet.capa(f"C{i + 5}", value, net, "vss", "bottom plate and wire estimate")

    sheet.write(folder, "cmfb_sc", PORTS, __file__)
