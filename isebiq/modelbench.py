"""Model bench: the model's parameters from block benches at the corner, its ring-down against the transistors'."""

import os
import re
import sys
from pathlib import Path

from isebiq import benchpost, model, noisebench, spicerun, trim

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

A40 = 100.0
SIDES = ("p", "n")

# model parameter: capacitor group read from the netlist
GROUPS = {"c25_bp": "c25_bp", "c13_bp": "c13_bp", "cin": "cin_bp", "cd": "cd_bp", "cf1": "cf1_bp",
          "c25_lp": "c25_lp", "c13_lp": "c13_lp", "cf2": "cf2_lp"}

# An extraction puts part of each capacitor beside its MIMs, as wiring between the same two plates
# (Magic's fringe, about 5 %). The model takes it into the capacitor: the plate nets of each group.
PLATES = {
    "int_bp": {"c25_bp": ("c25x{s}", "c25y{s}"), "c13_bp": ("x{s}", "c13y{s}"), "cin_bp": ("br{s}", "cina{s}"),
               "cd_bp": ("br{s}", "cda{s}"), "cf1_bp": ("br{s}", "cf1a{s}")},
    "int_lp": {"c25_lp": ("c25x{s}", "c25y{s}"), "c13_lp": ("x{s}", "c13y{s}"), "cf2_lp": ("br{s}", "cf2a{s}")},
}
CAPACITOR = re.compile(r"^c\S*$", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def parse_value(text):
    """A SPICE capacitance such as 1.2e-14, 12f or 0.5p, in farads."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(f|p|n|u)?", text.strip().lower())
    if not match:
        raise ValueError(f"capacitance {text!r} does not parse")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def wiring(cell_lines):
    """Plain capacitors of one cell's body as {(net, net): farads}, the pair sorted."""
    pairs = {}
    for line in cell_lines:
        words = line.split()
        if len(words) < 4 or not CAPACITOR.match(words[0]):
            continue
        if "=" in words[3]:
            raise ValueError(f"capacitor {words[0]} has no plain value: {line!r}")
        key = tuple(sorted((words[1].lower(), words[2].lower())))
        pairs[key] = pairs.get(key, 0.0) + parse_value(words[3])
    return pairs


def fringe(pairs, block):
    """Per-side wiring between each group's two plates (F), averaged over the sides."""
    result = {}
    for group, plates in PLATES[block].items():
        sides = [pairs.get(tuple(sorted(net.format(s=s) for net in plates)), 0.0) for s in SIDES]
        result[group] = sum(sides) / len(sides)
    return result


def x_wiring(pairs):
    """Wiring on each summing node to anything but C13's other plate (F), averaged over the sides."""
    sides = []
    for s in SIDES:
        node = f"x{s}"
        own = tuple(sorted((node, f"c13y{s}")))
        sides.append(sum(value for key, value in pairs.items() if node in key and key != own))
    return sum(sides) / len(sides)


def parse_figure(text, name):
    return noisebench.parse_figures(text, (name,))[name]


def parameters(caps, fringes, gain_db, cin_ota, x_bp, x_lp, vdd):
    """The model's parameters (V/V and F) from the figures read at the corner."""
    params = {name: caps[group] + fringes.get(group, 0.0) for name, group in GROUPS.items()}
    params["A"] = 10 ** (gain_db / 20)
    params["cx_bp"] = cin_ota + x_bp
    params["cx_lp"] = cin_ota + x_lp
    params["vdd"] = vdd
    for name, value in params.items():
        if not value > 0:
            raise ValueError(f"model parameter {name} = {value!r} is not positive")
    return params


def trimmed(folder, params, kind, f0_khz, q):
    """Codes of the tester's trim from a ring-down at 8/8, and the model's Q with A at 40 dB there."""
    fcode, qcode, _, _ = trim.choose_codes(f0_khz * 1e3, q)
    low_gain = dict(params, A=A40)
    figures = model.ring_figures(*model.run_ring(folder, low_gain, (fcode, qcode), kind))
    return fcode, qcode, figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))

    # capacitors at the corner, with the extraction's fringe between their plates
    caps, _ = noisebench.read_capacitors(folder / "caps", header, netlist)
    blocks, _ = noisebench.integrators(netlist.read_text())
    pairs = {block: wiring(blocks[block].lines) for block in blocks}
    fringes = {**fringe(pairs["int_bp"], "int_bp"), **fringe(pairs["int_lp"], "int_lp")}

    # OTA gain and input capacitance
    gain_db = parse_figure(spicerun.run(folder / "ota_ac", "ota_ac", header, netlist,
                                        spicerun.bench_body(BENCHES / "ota_ac.sp")), "gain_db")
    cin_ota = 1e-15 * parse_figure(spicerun.run(folder / "ota_cin", "ota_cin", header, netlist,
                                                spicerun.bench_body(BENCHES / "ota_cin.sp")), "cin_ff")
    params = parameters(caps, fringes, gain_db, cin_ota, x_wiring(pairs["int_bp"]), x_wiring(pairs["int_lp"]), vdd)

    # transistors and model at codes 8/8
    spicerun.run(folder / "ring", "ringdown", header, netlist, spicerun.bench_body(BENCHES / "ringdown.sp"))
    transistors = benchpost.ringdown_figures(folder / "ring" / "ringdown.txt")
    ours = model.ring_figures(*model.run_ring(folder / "model", params))
    ldi = model.ring_figures(*model.run_ring(folder / "ldi", params, model="ldi"))
    f_err_pct = abs(ours["f0_khz"] - transistors["f0_khz"]) / transistors["f0_khz"] * 100

    # Q at 40 dB of gain, each loop at the codes that its own ring-down at 8/8 trims to
    fcode, qcode, low = trimmed(folder / "model_a40", params, "isebiq", ours["f0_khz"], ours["q"])
    ldi_fcode, ldi_qcode, ldi_low = trimmed(folder / "ldi_a40", params, "ldi", ldi["f0_khz"], ldi["q"])

    figures = {
        "f_err_pct": f_err_pct,
        "f0_khz": ours["f0_khz"], "q": ours["q"],
        "f0_tr_khz": transistors["f0_khz"], "q_tr": transistors["q"],
        "q_err_pct": abs(ours["q"] - transistors["q"]) / transistors["q"] * 100,
        "a_db": gain_db, "cin_ota_ff": cin_ota * 1e15,
        "cx_bp_ff": params["cx_bp"] * 1e15, "cx_lp_ff": params["cx_lp"] * 1e15,
        "fcode": fcode, "qcode": qcode, "q_a40": low["q"], "f0_a40_khz": low["f0_khz"],
        "f0_ldi_khz": ldi["f0_khz"], "q_ldi": ldi["q"],
        "fcode_ldi": ldi_fcode, "qcode_ldi": ldi_qcode, "q_a40_ldi": ldi_low["q"], "f0_a40_ldi_khz": ldi_low["f0_khz"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in sorted(params):
        print(f"param {name}: {params[name]:.6g}")
    print("note: the model is a half circuit with static OTA gain; its capacitors are the netlist's MIMs measured "
          "at the corner plus the extraction's wiring between their plates")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
