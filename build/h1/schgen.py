"""Writes xschem schematics from device lists, with net labels on every pin."""
import os

SYMS = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)}),
    "nlvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)}),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)}),
    "plvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)}),
    "cap": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "res": ("sky130_fd_pr/res_high_po.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "capa": ("devices/capa.sym", {"p": (0, -30), "m": (0, 30)}),
}
MODEL = {"nfet": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "pfet": "pfet_01v8", "plvt": "pfet_01v8_lvt"}

def attrs(kind, name, p):
    if kind in MODEL:
        nf = p.get("nf", 1)
        return ("{name=%s\nL=%s\nW=%s\nnf=%s\nmult=1\n"
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}"
                % (name, p["L"], p["W"], nf, MODEL[kind]))
    if kind == "cap":
        return "{name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}" % (name, p["W"], p["L"])
    if kind == "res":
        return "{name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1}" % (name, p["W"], p["L"])
    if kind == "capa":
        return "{name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice=\"ceramic capacitor\"}" % (name, p["value"])
    raise ValueError(kind)

def write(path, ports, devices, title=None, columns=6):
    """ports: list of (name, 'in'|'out'|'inout'); devices: (kind, name, {pin: net}, params, note)."""
    out = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    if title:
        out.append("T {%s} 0 -200 0 0 0.4 0.4 {}" % title)
    sym = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for i, (name, d) in enumerate(ports):
        out.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym[d], -300, 40 * i, i + 1, name))
    label = 0
    for i, (kind, name, pins, params, note) in enumerate(devices):
        x = 300 * (i % columns)
        y = 260 * (i // columns)
        symfile, pinpos = SYMS[kind]
        out.append("C {%s} %d %d 0 0 %s" % (symfile, x, y, attrs(kind, name, params)))
        for pin, (dx, dy) in pinpos.items():
            label += 1
            flip = 1 if dx >= 0 else 0
            out.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                       % (x + dx, y + dy, flip, label, pins[pin]))
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 40, y + 50))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
