"""Binary-weighted 4-bit capacitor banks of the f0 and Q trims."""
from .writer import LABELS_ON_STUBS, Schematic

PORTS = [("top", "inout"), ("bot", "inout"), ("code0", "in"), ("code1", "in"), ("code2", "in"),
         ("code3", "in"), ("vss", "inout")]


def capbank(folder, cell, side, switch_widths, unit_note):
    sheet = Schematic(LABELS_ON_STUBS)
    for bit in range(4):
        plate = f"pl{bit}"
        for k in range(2 ** bit):
            sheet.mim(f"C{bit}_{k}", side, side, "top", plate, unit_note if bit == 0 and k == 0 else None)
        parasitic = 0.035 * side * side * 2 ** bit
        sheet.capa(f"Cp{bit}", f"{parasitic:.3g}f", plate, "vss",
                   "bottom plate, 0.035 fF/um2" if bit == 0 else None)
        w = switch_widths[bit]
        sheet.mos(f"M{bit}", "nfet_01v8_lvt", w, 0.15, 1 if w <= 2 else int(w // 2), plate, f"code{bit}", "bot",
                  "vss", f"W {w}: R_on C under 0.3 ns" if bit in (0, 3) else None)
    sheet.capa("Ct", "5f", "top", "vss", "wire load")
    sheet.capa("Cb", "5f", "bot", "vss", "wire load")
    sheet.write(folder, cell, PORTS, __file__)


def write(folder):
    capbank(folder, "capbank4_f", 8.79, [1, 2, 4, 8], "8.79 x 8.79: 160 fF unit")
    capbank(folder, "capbank4_q", 2.31, [1, 1, 1, 1], "2.31 x 2.31: 12.1 fF unit")
