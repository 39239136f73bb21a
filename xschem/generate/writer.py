"""Schematic writer for the leaf cells."""
from dataclasses import dataclass
from pathlib import Path

NFET_PINS = {"D": (20, -30), "G": (-20, 0), "B": (20, 0), "S": (20, 30)}
PFET_PINS = {"S": (20, -30), "G": (-20, 0), "B": (20, 0), "D": (20, 30)}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", NFET_PINS),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", NFET_PINS),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", PFET_PINS),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", PFET_PINS),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "capa": ("devices/capa.sym", {"p": (0, -30), "m": (0, 30)}),
}

PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

# junction areas for a finger count nf, shared drains inside
MOS_ATTRIBUTES = (
    "name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n"
)


@dataclass(frozen=True)
class Layout:
    """Drawing style of a sheet. A stub of 0 puts each net label right on its pin."""
    version: str
    ports_at: tuple
    port_pitch: int
    origin: tuple
    pitch: tuple
    columns: int
    stub: int
    labels_in_symbol_order: bool
    flip_left_labels: bool
    label_extra: str
    capa_tail: str
    note_offset: tuple
    note_size: str
    stamp_at: tuple


LABELS_ON_PINS = Layout(
    version="xschem version=3.4.5 file_version=1.2\n", ports_at=(-300, 0), port_pitch=40,
    origin=(0, 0), pitch=(300, 260), columns=6, stub=0, labels_in_symbol_order=True,
    flip_left_labels=False, label_extra="sig_type=std_logic ",
    capa_tail="\n", note_offset=(-40, 50), note_size="0.2",
    stamp_at=(-300, -100))

LABELS_ON_STUBS = Layout(
    version="xschem version=3.4.5 file_version=1.2", ports_at=(40, 40), port_pitch=30,
    origin=(200, 200), pitch=(260, 220), columns=8, stub=20, labels_in_symbol_order=False,
    flip_left_labels=True, label_extra="", capa_tail="\n", note_offset=(50, -70), note_size="0.25",
    stamp_at=(40, -40))


class Schematic:
    def __init__(self, layout):
        self.layout = layout
        self.body = []
        self.devices = 0
        self.labels = 0

    def _place(self):
        layout = self.layout
        column, row = self.devices % layout.columns, self.devices // layout.columns
        self.devices += 1
        return layout.origin[0] + column * layout.pitch[0], layout.origin[1] + row * layout.pitch[1]

    def _label(self, x, y, px, py, net):
        stub = self.layout.stub
        if stub:
            dx, dy = (0, stub if py > 0 else -stub) if py else (stub if px > 0 else -stub, 0)
            self.body.append(f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}")
            x, y = x + dx, y + dy
        self.labels += 1
        flip = int((px < 0) == self.layout.flip_left_labels)
        self.body.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                         f"{{name=l{self.labels} {self.layout.label_extra}lab={net}}}")

    def _device(self, kind, attributes, nets, note):
        x, y = self._place()
        symbol, pins = SYMBOLS[kind]
        self.body.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin in (pins if self.layout.labels_in_symbol_order else nets):
            px, py = pins[pin]
            self._label(x + px, y + py, px, py, nets[pin])
        if note:
            dx, dy = self.layout.note_offset
            size = self.layout.note_size
            self.body.append(f"T {{{note}}} {x + dx} {y + dy} 0 0 {size} {size} {{}}")

    def mos(self, name, model, w, l, nf, d, g, s, b, note=None):
        attributes = MOS_ATTRIBUTES.format(name=name, l=l, w=w, nf=nf, model=model)
        self._device(model, attributes, {"D": d, "G": g, "S": s, "B": b}, note)

    def mim(self, name, w, l, c0, c1, note=None):
        attributes = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
        self._device("cap_mim_m3_1", attributes, {"c0": c0, "c1": c1}, note)

    def res(self, name, w, l, p, m, b, note=None):
        attributes = f"name={name}\nW={w}\nL={l}\nmodel=res_high_po\nspiceprefix=X\nmult=1"
        self._device("res_high_po", attributes, {"P": p, "M": m, "B": b}, note)

    def capa(self, name, value, p, m, note=None):
        attributes = f"name={name}\nm=1\nvalue={value}{self.layout.capa_tail}"
        self._device("capa", attributes, {"p": p, "m": m}, note)

    def write(self, folder, cell, ports, source):
        """Writes folder/cell.sch; ports are (net, direction) in subcircuit order."""
        layout = self.layout
        lines = ["v {%s}" % layout.version, "G {}", "K {}", "V {}", "S {}", "E {}"]
        lines.append(f"T {{generated by xschem/generate/{Path(source).name}}} "
                     f"{layout.stamp_at[0]} {layout.stamp_at[1]} 0 0 0.3 0.3 {{}}")
        x, y = layout.ports_at
        for i, (net, direction) in enumerate(ports):
            lines.append(f"C {{devices/{PORT_SYMBOLS[direction]}.sym}} {x} {y + layout.port_pitch * i} 0 0 "
                         f"{{name=p{i + 1} lab={net}}}")
        text = "\n".join(lines + self.body) + "\n"
        (Path(folder) / f"{cell}.sch").write_text(text)
