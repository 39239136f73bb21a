"""Two-phase non-overlapping clock generator with delayed phases and complements."""
import math

from .writer import LABELS_ON_STUBS, Schematic

PORTS = [("clk", "in"), ("p1", "out"), ("p1d", "out"), ("p2", "out"), ("p2d", "out"), ("p1b", "out"),
         ("p1db", "out"), ("p2b", "out"), ("p2db", "out"), ("vdd", "inout"), ("vss", "inout")]

# (wn, wp) or (wn, wp, ln, lp) a stage
SIZES = {
    "in": (1, 2.5), "nand": (1, 1.5), "a": (1, 2.5),
    "dly": (0.42, 1, 1.95, 0.15), "dlx": (0.42, 1, 1.55, 0.15), "fb": (0.42, 1, 1.5, 1.5),
    "p": (2, 10), "pb": (2, 5), "q": (1, 2.5), "bb": (2, 5), "c": (3, 6), "d": (8, 20), "db": (24, 36),
}


def fingers(w):
    return 1 if w < 4 else int(math.ceil(w / 4))


def inverter(sheet, name, a, y, wn, wp, l=0.15, lp=None, note=None):
    sheet.mos(f"M{name}n", "nfet_01v8", wn, l, fingers(wn), y, a, "vss", "vss", note)
    sheet.mos(f"M{name}p", "pfet_01v8", wp, lp or l, fingers(wp), y, a, "vdd", "vdd")


def nand2(sheet, name, a, b, y, wn, wp, note=None):
    mid = f"{name}_m"
    sheet.mos(f"M{name}na", "nfet_01v8", wn, 0.15, 1, y, a, mid, "vss", note)
    sheet.mos(f"M{name}nb", "nfet_01v8", wn, 0.15, 1, mid, b, "vss", "vss")
    sheet.mos(f"M{name}pa", "pfet_01v8", wp, 0.15, 1, y, a, "vdd", "vdd")
    sheet.mos(f"M{name}pb", "pfet_01v8", wp, 0.15, 1, y, b, "vdd", "vdd")


def write(folder, sizes=SIZES):
    sheet = Schematic(LABELS_ON_STUBS)
    inverter(sheet, "I1", "clk", "ckb", *sizes["in"], note="input, light load on the pin")
    inverter(sheet, "I2", "ckb", "ck", *sizes["in"])

    for ph, other, gate_in in (("1", "2", "ck"), ("2", "1", "ckb")):
        x, a = f"x{ph}", f"a{ph}"
        nand2(sheet, f"N{ph}", gate_in, f"f{other}", x, *sizes["nand"], note="non-overlap NAND")
        inverter(sheet, f"A{ph}", x, a, *sizes["a"])

        # early phase and its complement
        inverter(sheet, f"P{ph}", a, f"p{ph}b", *sizes["pb"], note="drives p_b line")
        inverter(sheet, f"Q{ph}", a, f"q{ph}", *sizes["q"])
        inverter(sheet, f"R{ph}", f"q{ph}", f"p{ph}", *sizes["p"], note="drives 8 nfet switches")

        # delayed phase
        wn, wp, l, lp = sizes["dly"]
        inverter(sheet, f"D{ph}a", x, f"e{ph}", wn, wp, l, lp,
                 note=f"nfet L {l}: pd fall lag, a slow nfet spreads less than a slow pfet")
        inverter(sheet, f"D{ph}x", f"e{ph}", f"h{ph}", *sizes["dlx"], note=f"nfet L {sizes['dlx'][2]}: pd rise lag")
        inverter(sheet, f"D{ph}b", f"h{ph}", f"b{ph}", *sizes["bb"])
        inverter(sheet, f"B{ph}", f"b{ph}", f"p{ph}db", *sizes["db"], note="drives 14 pfet gates")
        inverter(sheet, f"C{ph}", f"b{ph}", f"c{ph}", *sizes["c"])
        inverter(sheet, f"E{ph}", f"c{ph}", f"p{ph}d", *sizes["d"], note="drives 14 nfet gates")

        # feedback to the other NAND
        wn, wp, l, lp = sizes["fb"]
        inverter(sheet, f"F{ph}a", f"p{ph}db", f"g{ph}", wn, wp, l, lp, note=f"L {l}: sets the non-overlap")
        inverter(sheet, f"F{ph}b", f"g{ph}", f"f{ph}", wn, wp, l, lp)

    sheet.write(folder, "clkgen", PORTS, __file__)
