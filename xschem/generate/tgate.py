"""Transmission gate of the integrator switches."""
from .writer import LABELS_ON_STUBS, Schematic

PORTS = [("a", "inout"), ("b", "inout"), ("en", "in"), ("enb", "in"), ("vdd", "inout"), ("vss", "inout")]


def write(folder):
    sheet = Schematic(LABELS_ON_STUBS)
    sheet.mos("M1", "nfet_01v8_lvt", 16, 0.15, 4, "a", "en", "b", "vss",
              "W 16: helps the pfet below 0.6 V")
    sheet.mos("M2", "pfet_01v8_lvt", 56, 0.35, 8, "a", "enb", "b", "vdd",
              "W 56: R_on under 600 Ohm at ss_cold, worst near 0.9 V")
    sheet.capa("C1", "2f", "a", "vss", "wire load")
    sheet.capa("C2", "2f", "b", "vss", "wire load")
    sheet.write(folder, "tgate", PORTS, __file__)
