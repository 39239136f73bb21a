"""Beta-multiplier bias with cascode gate references and the vbcm replica."""
from .ota_fc import CASCODE_L, UNIT_N_L, UNIT_N_W, UNIT_P_L, UNIT_P_W
from .writer import LABELS_ON_PINS, Schematic

PORTS = [("vbp", "out"), ("vbpc", "out"), ("vbnc", "out"), ("vbn", "out"), ("vbcm", "out"),
         ("vdd", "inout"), ("vss", "inout")]


def write(folder):
    sheet = Schematic(LABELS_ON_PINS)
    pw, pl, nw, nl = UNIT_P_W, UNIT_P_L, UNIT_N_W, UNIT_N_L

    # branch a: nmos diode (wide swing), branch b: pmos diode, nmos 4x with R
    sheet.mos("M1", "pfet_01v8", pw, pl, 1, "pa", "vbp", "vdd", "vdd", "unit pfet source")
    sheet.mos("M2", "pfet_01v8", pw / 2, CASCODE_L, 1, "vbn", "vbpc", "pa", "vdd", "cascode like the OTA")
    sheet.mos("M3", "nfet_01v8", nw / 2, CASCODE_L, 1, "vbn", "vbnc", "na", "vss", "cascode like the OTA")
    sheet.mos("M4", "nfet_01v8", nw, nl, 1, "na", "vbn", "vss", "vss", "unit nfet, diode through M3")
    sheet.mos("M5", "pfet_01v8", pw, pl, 1, "pb", "vbp", "vdd", "vdd", "unit pfet, diode through M6")
    sheet.mos("M6", "pfet_01v8", pw / 2, CASCODE_L, 1, "vbp", "vbpc", "pb", "vdd", "cascode like the OTA")
    sheet.mos("M7", "nfet_01v8", nw / 2, CASCODE_L, 1, "vbp", "vbnc", "nb", "vss", "cascode like the OTA")
    sheet.mos("M8", "nfet_01v8", 4 * nw, nl, 4, "nb", "vbn", "rs", "vss", "K = 4 beta multiplier")
    sheet.res("R1", 1.0, 9.0, "rs", "vss", "vss", "sets the unit current: 22 uA at tt")

    # cascode gate references
    sheet.mos("M9", "pfet_01v8", pw, pl, 1, "vbnc", "vbp", "vdd", "vdd", "unit pfet source")
    sheet.mos("M10", "nfet_01v8", 4, 5.0, 1, "vbnc", "vbnc", "vss", "vss", "long diode: sinks keep 0.25 V")
    sheet.mos("M11", "pfet_01v8", pw, 2.2, 1, "vbpc", "vbpc", "vdd", "vdd", "long diode: top sources keep 0.2 V")
    sheet.mos("M12", "nfet_01v8", nw / 2, CASCODE_L, 1, "vbpc", "vbnc", "nd", "vss", "cascode like the OTA")
    sheet.mos("M13", "nfet_01v8", nw, nl, 1, "nd", "vbn", "vss", "vss", "unit nfet sink")

    # vbcm replica of branch a, half current
    sheet.mos("M14", "pfet_01v8", pw / 2, pl, 1, "pe", "vbp", "vdd", "vdd", "half unit")
    sheet.mos("M15", "pfet_01v8", pw / 4, CASCODE_L, 1, "vbcm", "vbpc", "pe", "vdd", "half of M2")
    sheet.mos("M16", "nfet_01v8", nw / 4, CASCODE_L, 1, "vbcm", "vbnc", "ne", "vss", "half of M3")
    sheet.mos("M17", "nfet_01v8", nw / 2, nl, 1, "ne", "vbcm", "vss", "vss", "half of M4: vbcm tracks vbn")

    # start-up
    sheet.mos("M18", "pfet_01v8", 0.42, 10, 1, "su", "vss", "vdd", "vdd", "weak pull-up, under 1 uA")
    sheet.mos("M19", "nfet_01v8", 2, 0.5, 1, "su", "vbn", "vss", "vss", "turns start-up off once vbn is up")
    sheet.mos("M20", "nfet_01v8", 1, 0.5, 1, "vdd", "su", "vbn", "vss", "start-up: lifts vbn from the supply")
    sheet.mos("M21", "nfet_01v8", 1, 0.5, 1, "vbp", "su", "vss", "vss",
              "start-up: pulls vbp down, so vbnc comes up")

    for i, (net, value) in enumerate((("vbn", "10f"), ("vbp", "10f"), ("rs", "5f"), ("vbcm", "10f"))):
        sheet.capa(f"C{i + 1}", value, net, "vss", "wire load estimate")

    sheet.write(folder, "bias_gen", PORTS, __file__)
