"""Resistive common-mode references, decoupled."""
from .writer import LABELS_ON_PINS, Schematic

PORTS = [("vcmi", "out"), ("vcmo", "out"), ("vdd", "inout"), ("vss", "inout")]


def write(folder):
    sheet = Schematic(LABELS_ON_PINS)
    sheet.res("R1", 1, 96, "vdd", "vcmo", "vss", "0.5 vdd: 32 of 64 kOhm")
    sheet.res("R2", 1, 53.5, "vcmo", "vcmi", "vss", "17.9 kOhm")
    sheet.res("R3", 1, 42, "vcmi", "vss", "vss", "0.22 vdd: 14.1 kOhm")
    sheet.mim("C1", 70.56, 70.56, "vcmo", "vss", "10 pF decoupling")
    sheet.mim("C2", 70.56, 70.56, "vcmi", "vss", "10 pF decoupling")
    sheet.write(folder, "cm_ref", PORTS, __file__)
