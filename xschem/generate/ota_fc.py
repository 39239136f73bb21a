"""Folded-cascode OTA, differential, with the CMFB steering half of each sink."""
from .writer import LABELS_ON_PINS, Schematic

# bias unit at about 22 uA: pfet 16/0.5, nfet 8/1
UNIT_P_W = 16
UNIT_P_L = 0.5
UNIT_N_W = 8
UNIT_N_L = 1.0
CASCODE_L = 0.3

TAIL_UNITS = 20
TOP_UNITS = 8
SINK_UNITS = 9

PORTS = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("cmfb", "in"), ("vbp", "in"),
         ("vbpc", "in"), ("vbnc", "in"), ("vbn", "in"), ("vdd", "inout"), ("vss", "inout")]

WIRE_LOADS = (("tail", "15f"), ("foldp", "10f"), ("foldn", "10f"), ("topp", "5f"), ("topn", "5f"),
              ("outp", "20f"), ("outn", "20f"), ("cmfb", "10f"))


def write(folder):
    sheet = Schematic(LABELS_ON_PINS)
    sheet.mos("M1", "pfet_01v8", UNIT_P_W * TAIL_UNITS, UNIT_P_L, TAIL_UNITS, "tail", "vbp", "vdd", "vdd",
              "tail: 20 bias units, 0.46 mA, for GBW into 7.1 pF")

    # input pair
    for name, gate, fold in (("M2", "inp", "foldn"), ("M3", "inn", "foldp")):
        sheet.mos(name, "pfet_01v8", 160, 0.18, 16, fold, gate, "tail", "tail",
                  "input: L 0.18 for gain, W 160 for tail headroom at 1.62 V, -40 C")

    # output branches, M4..M8 for p and M10..M14 for n
    sink_w = UNIT_N_W * SINK_UNITS
    for first, side in ((4, "p"), (10, "n")):
        top, out, fold = "top" + side, "out" + side, "fold" + side
        sheet.mos(f"M{first}", "pfet_01v8", UNIT_P_W * TOP_UNITS, UNIT_P_L, TOP_UNITS, top, "vbp", "vdd", "vdd",
                  "top source: 8 bias units")
        sheet.mos(f"M{first + 1}", "pfet_01v8", 64, CASCODE_L, 8, out, "vbpc", top, "vdd",
                  "pmos cascode: L 0.3 for gain, pole far above GBW")
        sheet.mos(f"M{first + 2}", "nfet_01v8", 32, CASCODE_L, 4, out, "vbnc", fold, "vss",
                  "nmos cascode: L 0.3 for gain, fold pole far above GBW")
        sheet.mos(f"M{first + 3}", "nfet_01v8", sink_w, UNIT_N_L, SINK_UNITS, fold, "vbn", "vss", "vss",
                  "sink: 9 bias units from vbn, L 1 for output resistance")
        sheet.mos(f"M{first + 4}", "nfet_01v8", sink_w, UNIT_N_L, SINK_UNITS, fold, "cmfb", "vss", "vss",
                  "sink: 9 bias units steered by cmfb")

    for i, (net, value) in enumerate(WIRE_LOADS):
        sheet.capa(f"C{i + 1}", value, net, "vss", "wire load estimate")

    sheet.write(folder, "ota_fc", PORTS, __file__)
