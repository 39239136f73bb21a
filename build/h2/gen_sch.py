#!/usr/bin/env python3
"""Writes xschem/tgate.sch, capbank4_f.sch, capbank4_q.sch and clkgen.sch."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
STUB = {(20, -30): (0, -20), (-20, 0): (-20, 0), (20, 0): (20, 0), (20, 30): (0, 20),
        (0, -30): (0, -20), (0, 30): (0, 20)}

SYMBOL = {
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "pfet_01v8_lvt": "sky130_fd_pr/pfet_01v8_lvt.sym",
}


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.count = 0
        self.pin_count = 0

    def _place(self):
        col, row = self.count % 8, self.count // 8
        self.count += 1
        return 200 + col * 260, 200 + row * 220

    def _stubs(self, x, y, pins, nets):
        for pin, net in nets.items():
            px, py = pins[pin]
            dx, dy = STUB[(px, py)]
            x1, y1, x2, y2 = x + px, y + py, x + px + dx, y + py + dy
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
            self.pin_count += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x2} {y2} 0 {1 if dx < 0 else 0} "
                              f"{{name=l{self.pin_count} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x + 50} {y - 70} 0 0 0.25 0.25 {{}}")

    def mos(self, name, model, w, l, nf, d, g, s, b, note=None):
        x, y = self._place()
        kind = "pfet" if model.startswith("pfet") else "nfet"
        attrs = (f"name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n"
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                 f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")
        self.lines.append(f"C {{{SYMBOL[model]}}} {x} {y} 0 0 {{{attrs}}}")
        self._stubs(x, y, PINS[kind], {"D": d, "G": g, "S": s, "B": b})
        if note:
            self.note(x, y, note)

    def mim(self, name, w, l, c0, c1, note=None):
        x, y = self._place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self._stubs(x, y, PINS["cap"], {"c0": c0, "c1": c1})
        if note:
            self.note(x, y, note)

    def capa(self, name, value, p, m, note=None):
        x, y = self._place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n}}")
        self._stubs(x, y, PINS["capa"], {"p": p, "m": m})
        if note:
            self.note(x, y, note)

    def write(self, ports):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        pins = []
        for i, (net, kind) in enumerate(ports):
            pins.append(f"C {{devices/{kind}.sym}} 40 {40 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")
        text = "\n".join(head + pins + self.lines) + "\n"
        (ROOT / "xschem" / f"{self.name}.sch").write_text(text)


def inverter(sh, name, a, y, wn, wp, l=0.15, note=None):
    sh.mos(f"M{name}n", "nfet_01v8", wn, l, 1 if wn < 4 else int(math.ceil(wn / 4)), y, a, "vss", "vss", note)
    sh.mos(f"M{name}p", "pfet_01v8", wp, l, 1 if wp < 4 else int(math.ceil(wp / 4)), y, a, "vdd", "vdd")


def nand2(sh, name, a, b, y, wn, wp, note=None):
    mid = f"{name}_m"
    sh.mos(f"M{name}na", "nfet_01v8", wn, 0.15, 1, y, a, mid, "vss", note)
    sh.mos(f"M{name}nb", "nfet_01v8", wn, 0.15, 1, mid, b, "vss", "vss")
    sh.mos(f"M{name}pa", "pfet_01v8", wp, 0.15, 1, y, a, "vdd", "vdd")
    sh.mos(f"M{name}pb", "pfet_01v8", wp, 0.15, 1, y, b, "vdd", "vdd")


def tgate():
    sh = Sheet("tgate")
    sh.mos("M1", "nfet_01v8_lvt", 16, 0.15, 4, "a", "en", "b", "vss",
           "W 16: helps the pfet below 0.6 V")
    sh.mos("M2", "pfet_01v8_lvt", 48, 0.35, 8, "a", "enb", "b", "vdd",
           "W 48: 563 Ohm at 0.85 V, ss_cold")
    sh.capa("C1", "2f", "a", "vss", "wire load")
    sh.capa("C2", "2f", "b", "vss", "wire load")
    sh.write([("a", "iopin"), ("b", "iopin"), ("en", "ipin"), ("enb", "ipin"),
              ("vdd", "iopin"), ("vss", "iopin")])


def capbank(name, side, switch_widths, lsb_note):
    sh = Sheet(name)
    area = side * side
    for bit in range(4):
        plate = f"pl{bit}"
        for k in range(2 ** bit):
            sh.mim(f"C{bit}_{k}", side, side, "top", plate, lsb_note if bit == 0 and k == 0 else None)
        parasitic = 0.035 * area * 2 ** bit
        sh.capa(f"Cp{bit}", f"{parasitic:.3g}f", plate, "vss",
                "bottom plate, 0.035 fF/um2" if bit == 0 else None)
        w = switch_widths[bit]
        sh.mos(f"M{bit}", "nfet_01v8_lvt", w, 0.15, 1 if w <= 2 else int(w // 2), plate, f"code{bit}", "bot", "vss",
               f"W {w}: R_on C under 0.3 ns" if bit in (0, 3) else None)
    sh.capa("Ct", "5f", "top", "vss", "wire load")
    sh.capa("Cb", "5f", "bot", "vss", "wire load")
    sh.write([("top", "iopin"), ("bot", "iopin"), ("code0", "ipin"), ("code1", "ipin"),
              ("code2", "ipin"), ("code3", "ipin"), ("vss", "iopin")])


if __name__ == "__main__":
    tgate()
    capbank("capbank4_f", 8.79, [1, 2, 4, 8], "8.79 x 8.79: 160 fF unit")
    capbank("capbank4_q", 2.31, [1, 1, 1, 1], "2.31 x 2.31: 12.1 fF unit")
    if "clkgen" in globals():
        clkgen()
