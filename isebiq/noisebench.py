"""Noise bench: kT/C and sampled OTA noise referred to B over 450-550 kHz (an estimate)."""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

from isebiq import noise, spicerun

ROOT = Path(__file__).resolve().parents[1]
OTA_BENCH = ROOT / "benches" / "ota_noise.sp"
SPICE = ROOT / "spice"
OTA_FIGURES = ("vn2_bp_e", "vn2_lp_e", "vn2x_bp_o", "vn2x_lp_o")
GAIN_FIGURES = ("gain_bp_o", "gain_lp_o")
CAPACITORS = ("c25_bp", "c13_bp", "cin_bp", "cd_bp", "cf1_bp", "c25_lp", "c13_lp", "cf2_lp")
OTA_PARAMETERS = CAPACITORS + ("cin_next",)

FS = 8e6
BAND = (450e3, 550e3)

MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_PREFIX = "sky130_fd_pr__"
SIDES = ("p", "n")

# Both banks at code 8: bit 3 is switched in, bits 0 to 2 park on vcmi.
SELECTED_BIT = 3

# A MIM is told apart by the nets on its plates (c0, c1), which an extracted netlist keeps. A bank is
# (cell, common net, switched net, group that its selected units join).
BLOCKS = {
    "int_bp": {
        "pairs": (("c25x{s}", "c25y{s}", "c25_bp"),
                  ("x{s}", "c13y{s}", "c13_bp"),
                  ("br{s}", "cina{s}", "cin_bp"),
                  ("br{s}", "cda{s}", "cd_bp"),
                  ("br{s}", "cf1a{s}", "cf1_bp"),
                  ("cmfb", "bp{s}", "cmfb"),
                  ("xcmfb_rt{s}", "xcmfb_rb{s}", "cmfb"),
                  ("bp{s}", "vss", "load")),
        "bank": ("capbank4_q", "cda{s}", "br{s}", "cd_bp"),
    },
    "int_lp": {
        "pairs": (("c25x{s}", "c25y{s}", "c25_lp"),
                  ("x{s}", "c13y{s}", "c13_lp"),
                  ("br{s}", "cf2a{s}", "cf2_lp"),
                  ("cmfb", "lp{s}", "cmfb"),
                  ("xcmfb_rt{s}", "xcmfb_rb{s}", "cmfb"),
                  ("lp{s}", "vss", "load")),
        "bank": ("capbank4_f", "c25y{s}", "c25x{s}", "c25_lp"),
    },
}
# cells whose MIMs load an output and carry no branch charge; the OTA's own output MIMs are in its noise deck
LOAD_CELLS = ("cmfb_sc", "ota_fc")
BANK_PLATE = re.compile(r"^(?:\w+_)?pl(\d+)$")

NOTE = ("note: estimate from kT/C and .noise, since ngspice has no periodic noise analysis. Capacitors are "
        "read from the netlist at codes 8/8 and measured at the corner. Terms: kT/C of the branches (integrated) "
        "and of C13's reset (frozen at the output), the OTAs' phase-e output noise (frozen), their phase-o "
        "noise at X times the branch capacitance (integrated), and C25's X switch opening with kT C25 C13 / "
        "(C25 + C13), of which the state keeps at most the share SWITCH_SHARE (integrated)")

# The charge that C25's X switch freezes as p1 opens meets its opposite on X again in the next phase e, and
# the state keeps only what the branches carried off X in phase o: Cb / (C13 (1 + A) + Cb) by the charge
# equations (noise.switch_share), 0.003 at the OTA's small-signal gain. The probe's case x measured 0.0095 on
# the extracted int_bp at tt, where the OTA's gain at the end of phase o reads about 210, so the estimate
# takes a bound that the row probe_switch_share holds on transistors.
SWITCH_SHARE = 0.05

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TOKEN = re.compile(r"(?:[^\s'\"{]|'[^']*'|\"[^\"]*\"|\{[^}]*\})+")

Instance = namedtuple("Instance", "name nodes model params")
Cell = namedtuple("Cell", "ports lines")


def parse_figures(text, names):
    """Last value printed as 'name = number' for each name; raise if any is missing or not finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"figure {name} missing from ngspice output")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {value}")
        figures[name] = value
    return figures


# netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse_instance(line):
    tokens = TOKEN.findall(line)
    params = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key] = value
        elif params:
            raise ValueError(f"node or model after a parameter: {line!r}")
        else:
            plain.append(token)
    if len(plain) < 2:
        raise ValueError(f"instance without nodes or model: {line!r}")
    return Instance(tokens[0], tuple(plain[:-1]), plain[-1], params)


def instances(cell):
    return [parse_instance(line) for line in cell.lines if line.startswith("x")]


def subcircuits(text):
    """Every .subckt of a netlist: name -> Cell(ports, lines of its body)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError("a .subckt without a name")
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]} inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            cells[current] = Cell(tuple(ports), [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            cells[current].lines.append(line)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return cells


def geometry(instance):
    """(w, l) of a MIM as written, in microns; a multiplier other than 1 is refused."""
    for key in ("m", "mf"):
        if key in instance.params and _number(instance.params[key], instance) != 1:
            raise ValueError(f"MIM {instance.name} has {key}={instance.params[key]}: repeat the unit instead")
    if "w" not in instance.params or "l" not in instance.params:
        raise ValueError(f"MIM {instance.name} lacks w or l")
    for key in ("w", "l"):
        _number(instance.params[key], instance)
    return instance.params["w"], instance.params["l"]


def _number(text, instance):
    try:
        return float(text.strip("'\"{}"))
    except ValueError:
        raise ValueError(f"MIM {instance.name}: cannot read {text!r}") from None


def holds_mim(cell_name, cells, seen=()):
    if cell_name in seen:
        raise ValueError(f"cell {cell_name} instantiates itself")
    for instance in instances(cells[cell_name]):
        if instance.model == MIM:
            return True
        if not instance.model.startswith(KIT_PREFIX) and instance.model in cells:
            if holds_mim(instance.model, cells, seen + (cell_name,)):
                return True
    return False


def _rule_nets(rule, side):
    return tuple(pattern.format(s=side) for pattern in rule)


def _bank_units(bank, cell, instance):
    """Units of one bank instance by bit: {bit: [geometry, ...]}."""
    if "common" not in cell.ports or "switched" not in cell.ports or len(cell.ports) != len(instance.nodes):
        raise ValueError(f"{instance.name}: {bank} must have ports common and switched, and match the instance")
    units = {}
    for unit in instances(cell):
        if unit.model != MIM:
            continue
        plate = re.fullmatch(r"pl(\d+)", unit.nodes[0])
        if len(unit.nodes) != 2 or plate is None or unit.nodes[1] != "common":
            raise ValueError(f"{bank}: MIM {unit.name} is not between a plate pl<bit> (c0) and common (c1)")
        units.setdefault(int(plate.group(1)), []).append(geometry(unit))
    return units


def classify(block, cell, cells):
    """MIM units of one integrator: {group: {side: [geometry, ...]}} at codes 8/8."""
    rules = BLOCKS[block]
    bank_cell, bank_common, bank_switched, bank_group = rules["bank"]
    groups = {}

    def add(group, side, item):
        groups.setdefault(group, {s: [] for s in SIDES})[side].append(item)

    def add_bank_unit(bit, side, item):
        if bit == SELECTED_BIT:
            add(bank_group, side, item)
            add("selected", side, item)
        else:
            add("unselected", side, item)

    for instance in instances(cell):
        if instance.model == MIM:
            nets = instance.nodes
            if len(nets) != 2:
                raise ValueError(f"{block}: MIM {instance.name} has {len(nets)} nodes")
            if nets[0] == nets[1]:
                add("dummy", "p", geometry(instance))
                continue
            found = None
            for side in SIDES:
                for *rule, group in rules["pairs"]:
                    wanted = _rule_nets(rule, side)
                    if nets == wanted:
                        found = (group, side)
                    elif nets == wanted[::-1]:
                        raise ValueError(f"{block}: MIM {instance.name} is turned round, bottom plate (c1) on {nets[1]}")
                plate = BANK_PLATE.match(nets[0])
                if plate and nets[1] == bank_common.format(s=side):
                    found = (int(plate.group(1)), side)
            if found is None:
                raise ValueError(f"{block}: MIM {instance.name} between {nets[0]} and {nets[1]} fits no capacitor")
            if isinstance(found[0], int):
                add_bank_unit(found[0], found[1], geometry(instance))
            else:
                add(found[0], found[1], geometry(instance))
        elif instance.model.startswith(KIT_PREFIX):
            continue
        elif instance.model == bank_cell:
            if bank_cell not in cells:
                raise ValueError(f"{block}: bank cell {bank_cell} is not in the netlist")
            ports = dict(zip(cells[bank_cell].ports, instance.nodes))
            sides = [s for s in SIDES if (ports.get("common"), ports.get("switched"))
                     == (bank_common.format(s=s), bank_switched.format(s=s))]
            if len(sides) != 1:
                raise ValueError(f"{block}: bank {instance.name} is not between {bank_common} and {bank_switched}")
            for bit, units in _bank_units(bank_cell, cells[bank_cell], instance).items():
                for unit in units:
                    add_bank_unit(bit, sides[0], unit)
        elif instance.model not in cells:
            raise ValueError(f"{block}: cell {instance.model} of {instance.name} is not in the netlist")
        elif instance.model not in LOAD_CELLS and holds_mim(instance.model, cells):
            raise ValueError(f"{block}: cell {instance.model} of {instance.name} holds MIMs that are not read")

    for group in [group for *_, group in rules["pairs"] if group not in ("cmfb", "load")] + ["selected"]:
        if group not in groups or not groups[group]["p"]:
            what = f"bit {SELECTED_BIT} of {bank_cell}" if group == "selected" else group
            raise ValueError(f"{block}: no MIM found for {what}")
    for group, sides in groups.items():
        if group != "dummy" and sorted(sides["p"]) != sorted(sides["n"]):
            raise ValueError(f"{block}: {group} differs between the p and n sides")
    return groups


def integrators(netlist_text, from_netlist=True):
    """int_bp and int_lp with the cells they use: from the netlist when it holds them, else spice/."""
    cells = subcircuits(netlist_text)
    blocks = {}
    for block in BLOCKS:
        if from_netlist and block in cells:
            blocks[block] = cells[block]
            continue
        path = SPICE / f"{block}.spice"
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        own = subcircuits(path.read_text())
        if block not in own:
            raise ValueError(f"{path} does not define {block}")
        blocks[block] = own[block]
    return blocks, cells


def unit_groups(netlist_text, from_netlist=True):
    blocks, cells = integrators(netlist_text, from_netlist)
    return {block: classify(block, blocks[block], cells) for block in BLOCKS}


# capacitance at the corner

def capacitance_body(geometries):
    lines = []
    for index, (width, length) in enumerate(geometries):
        lines.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
        lines.append(f"xmim{index} mim{index} 0 {MIM} w={width} l={length}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(geometries)):
        lines.append(f"let mim_cap_{index} = abs(imag(i(vmim{index}))) / (2 * pi * 1e6)")
        lines.append(f"print mim_cap_{index}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def check_capacitance(width, length, value):
    """A unit's capacitance must be about 2 fF/um2 (plus its edge) at any corner."""
    if not value > 0:
        raise ValueError(f"MIM w={width} l={length} measured {value} F")
    density = value * 1e15 / (float(width) * float(length))
    if not 1.5 < density < 3.0:
        raise ValueError(f"MIM w={width} l={length}: {density:.3g} fF/um2 is no MIM capacitance")


def capacitances(groups, measured):
    """Per-side capacitance of each group (farads) and its unit count."""
    values, counts = {}, {}
    for block in groups.values():
        for group, sides in block.items():
            if group in ("dummy", "cmfb", "load", "selected", "unselected"):
                continue
            values[group] = sum(measured[unit] for unit in sides["p"])
            counts[group] = len(sides["p"])
    missing = [name for name in CAPACITORS if name not in values]
    if missing:
        raise ValueError(f"capacitors not found: {', '.join(missing)}")
    return values, counts


def read_capacitors(folder, header, netlist, from_netlist=True):
    groups = unit_groups(Path(netlist).read_text(), from_netlist)
    geometries = sorted({unit for block in groups.values() for sides in block.values()
                         for units in sides.values() for unit in units})
    output = spicerun.run(folder, "mim_cap", header, netlist, capacitance_body(geometries))
    names = tuple(f"mim_cap_{index}" for index in range(len(geometries)))
    found = parse_figures(output, names)
    measured = {}
    for name, unit in zip(names, geometries):
        check_capacitance(*unit, found[name])
        measured[unit] = found[name]
    return capacitances(groups, measured)


# OTA noise with the capacitors read

UNIT_BODY = """\
vunit top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
ac lin 1 1meg 1meg
let mim_unit = abs(imag(i(vunit))) / (2 * pi * 1e6)
print mim_unit
.endc
"""


def read_unit(folder, header, netlist):
    """The 10 um unit's capacitance at the corner (farads)."""
    output = spicerun.run(folder, "mim_unit", header, netlist, UNIT_BODY)
    return parse_figures(output, ("mim_unit",))["mim_unit"]


def corner_ratio(body, unit_farad):
    """The corner's MIM factor against the deck's own tt sizing (cap_per_um of a 10 um strip).

    The deck sizes its MIMs from the params and the model applies the corner, so the params must be
    given at tt: the values read at the corner are divided by this factor.
    """
    match = re.search(r"\bcap_per_um\s*=\s*([0-9.]+)f\b", body)
    if not match:
        raise ValueError("the OTA noise deck has no .param cap_per_um=...f")
    ratio = unit_farad / (float(match.group(1)) * 1e-15 * 10.15)
    if not 0.8 < ratio < 1.25:
        raise ValueError(f"MIM corner factor {ratio:.3f} is outside 0.8 .. 1.25")
    return ratio

def with_capacitors(body, caps):
    """The OTA deck with its capacitor parameters set to the values read; each must be a .param there."""
    lines = logical_lines(body)
    for name in OTA_PARAMETERS:
        if not any(re.match(rf"\.param\b.*\b{name}\s*=", line) for line in lines):
            raise ValueError(f"the OTA noise deck has no .param {name}")
    values = dict(caps, cin_next=caps["cin_bp"])
    overrides = "".join(f".param {name}={values[name]:.6e}\n" for name in OTA_PARAMETERS)
    return body + "* capacitors read from the netlist\n" + overrides


# A differential current into X of each phase-o network; at 1 kHz the ratio of Y to X is the OTA's own gain
# with its load, well below its dominant pole. The sources carry no DC and make no noise.
GAIN_BODY = """\
* OTA gain in phase o, for C25's switch term
igain_bp_p 0 xp_bp_o dc 0 ac 0.5
igain_bp_n xn_bp_o 0 dc 0 ac 0.5
igain_lp_p 0 xp_lp_o dc 0 ac 0.5
igain_lp_n xn_lp_o 0 dc 0 ac 0.5
.control
ac lin 1 1k 1k
let gain_bp_o = abs((v(yp_bp_o) - v(yn_bp_o)) / (v(xp_bp_o) - v(xn_bp_o)))
let gain_lp_o = abs((v(yp_lp_o) - v(yn_lp_o)) / (v(xp_lp_o) - v(xn_lp_o)))
print gain_bp_o gain_lp_o
.endc
"""


def check_gains(gains):
    for name in GAIN_FIGURES:
        if not (name in gains and math.isfinite(gains[name]) and gains[name] > 1):
            raise ValueError(f"OTA gain {name} is missing or not above 1: {gains.get(name)!r}")
    return gains


def read_ota(folder, header, netlist, caps):
    """The OTA's noise in the four frozen networks and its gain in both phase-o networks, at the corner."""
    body = spicerun.bench_body(OTA_BENCH)
    ratio = corner_ratio(body, read_unit(folder, header, netlist))
    body = with_capacitors(body, {name: value / ratio for name, value in caps.items()}) + GAIN_BODY
    output = spicerun.run(folder, "ota_noise", header, netlist, body)
    return parse_figures(output, OTA_FIGURES), check_gains(parse_figures(output, GAIN_FIGURES))


# the estimate

def coefficients(caps):
    return caps["cd_bp"] / caps["c25_bp"], caps["cf1_bp"] / caps["c25_bp"], caps["cf2_lp"] / caps["c25_lp"]


def error_transfers(caps, gain_bp):
    """Magnitudes to B, as functions of f / fs, of an error at int_bp's summing nodes in each phase.

    Phase o: every branch delivers C times the error into the state. Phase e: the output moves by
    1 + C13/C25 times the error and is read by the branches that sample it. Case x: a charge moved from X
    onto C25's X plate as its switch opens, per charge over C25; only noise.switch_share of it stays.
    """
    d, k1, k2 = coefficients(caps)
    from_bp, _ = noise.biquad_transfers(d, k1, k2)
    at_bp, _ = noise.read_transfers(d, k1, k2)
    branches = caps["cin_bp"] + caps["cd_bp"] + caps["cf1_bp"]
    share = noise.switch_share(branches, caps["c13_bp"], gain_bp)
    return ({"o": lambda x: branches / caps["c25_bp"] * from_bp(x),
             "e": lambda x: (1 + caps["c13_bp"] / caps["c25_bp"]) * at_bp(x),
             "x": lambda x: share * from_bp(x)})


def estimate(caps, vn2, temp_c):
    """Figures from the capacitors per side (F) and the OTA variances per sample (V^2, differential)."""
    for name in CAPACITORS:
        if not (name in caps and math.isfinite(caps[name]) and caps[name] > 0):
            raise ValueError(f"capacitor {name} is missing or not positive")
    for name in OTA_FIGURES:
        if not (name in vn2 and vn2[name] >= 0):
            raise ValueError(f"{name} is missing, negative or not a number")

    d, k1, k2 = coefficients(caps)
    from_bp, from_lp = noise.biquad_transfers(d, k1, k2)
    at_bp, at_lp = noise.read_transfers(d, k1, k2)

    def band(variance, transfer):
        return noise.inband_variance(variance, transfer, FS, *BAND)

    def both_sides(capacitors, c25, samplings):
        return 2 * noise.ktc_variance(capacitors, c25, temp_c, samplings)

    c25_bp, c25_lp = caps["c25_bp"], caps["c25_lp"]
    branches_bp = [caps["cin_bp"], caps["cd_bp"], caps["cf1_bp"]]
    branches_lp = [caps["cf2_lp"]]

    # kT/C: branch charges integrate, C13's reset charge is frozen at the output
    ktc = (band(both_sides(branches_bp, c25_bp, 2), from_bp)
           + band(both_sides(branches_lp, c25_lp, 2), from_lp)
           + band(both_sides([caps["c13_bp"]], c25_bp, 1), at_bp)
           + band(both_sides([caps["c13_lp"]], c25_lp, 1), at_lp))

    # OTA noise in phase e, frozen at the output
    ota_e = band(vn2["vn2_bp_e"], at_bp) + band(vn2["vn2_lp_e"], at_lp)

    # OTA noise at X in phase o, which every branch takes with its charge
    ota_o_bp = band(vn2["vn2x_bp_o"] * (sum(branches_bp) / c25_bp) ** 2, from_bp)
    ota_o_lp = band(vn2["vn2x_lp_o"] * (sum(branches_lp) / c25_lp) ** 2, from_lp)

    # C25's X switch opening, of which the state keeps a small share
    switch = SWITCH_SHARE**2 * (band(both_sides([noise.series(c25_bp, caps["c13_bp"])], c25_bp, 1), from_bp)
                                + band(both_sides([noise.series(c25_lp, caps["c13_lp"])], c25_lp, 1), from_lp))

    total = math.sqrt(ktc + ota_e + ota_o_bp + ota_o_lp + switch)
    return {
        "ktc_uv": math.sqrt(ktc) * 1e6,
        "ota_e_uv": math.sqrt(ota_e) * 1e6,
        "ota_o_uv": math.sqrt(ota_o_bp + ota_o_lp) * 1e6,
        "ota_o_bp_uv": math.sqrt(ota_o_bp) * 1e6,
        "ota_o_lp_uv": math.sqrt(ota_o_lp) * 1e6,
        "switch_uv": math.sqrt(switch) * 1e6,
        "total_uv": total * 1e6,
        "dr_db": noise.dynamic_range_db(total),
        "d": d,
        "k1": k1,
        "k2": k2,
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    temp_c = float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)

    caps, counts = read_capacitors(folder, header, netlist)
    vn2, gains = read_ota(folder, header, netlist, caps)

    for name, value in estimate(caps, vn2, temp_c).items():
        print(f"{name} = {value:.6g}")
    for name in CAPACITORS:
        print(f"{name}_pf = {caps[name] * 1e12:.6g}")
        print(f"{name}_units = {counts[name]}")
    for name in OTA_FIGURES:
        print(f"{name} = {vn2[name]:.6g}")
    for name in GAIN_FIGURES:
        print(f"{name} = {gains[name]:.6g}")
    print(NOTE)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        sys.exit(1)
