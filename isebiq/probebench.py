"""Probe of the noise paths on the drawn int_bp: an error gated in at its summing nodes, read at B."""

import math
import re
import sys
from pathlib import Path

from isebiq import benchpost, noise, noisebench, ringdown, spicerun

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise_probe.sp"
SPICE = ROOT / "spice"

FS = 8e6
FREQUENCY = 510e3
AMPLITUDE = 10e-3
# the preset common mode has settled by 2 us; two cycles of B after it
FIT_START = 2.0e-6
FIT_SAMPLES = 32

# o and e: an error voltage at the pair's gates, on while the delayed phase is high, so that it holds while
# p opens the X-side switches. x: a charge moved from X onto C25's X plate once p1 is low and before p1d
# falls.
CASES = ("o", "e", "x")
# the charge case is judged by its share of a charge kept whole (row probe_switch_share)
JUDGED = ("o", "e")
GATES = {"o": "p2d", "e": "p1d"}

# extracted int_bp, nets of the OTA instance written xota_<net>
TAIL = "xota_tail"
SUMMING = {"p": "xp", "n": "xn"}
PLATES = {"p": "c25xp", "n": "c25xn"}
GROUND = "vss"

# About 19 mV on C25 and 50 mV on C13 a side, small beside the swing, while the share that stays is
# near 1/A: the charge is sized for a readable B.
CHARGE = 200e-15
# A bench drive steps by CHARGE / COUPLING behind a bench capacitor of COUPLING on each of xp, xn, c25xp and
# c25xn, so the charge moved is exact whatever the time step. The drive rises once p1 is under 0.1 vdd while
# p1d is still over 0.9 vdd, holds through phase o, and falls back once p1d is high again, when the plate is
# on X and the two steps cancel.
COUPLING = 100e-15
LOW_P1 = "0.5*(1-tanh((v(p1)-{0.1*vdd})/{0.02*vdd}))"
HIGH_P1D = "0.5*(1+tanh((v(p1d)-{0.9*vdd})/{0.02*vdd}))"
WINDOW_GATE = f"(1-(1-{LOW_P1})*{HIGH_P1D})"

PROBE_NOTE = "* bench probe, not part of the IP: an error source in series with each OTA input gate, gated by one phase"
CHARGE_NOTE = ("* bench probe, not part of the IP: a charge moved from X onto C25's X plate between p1 and p1d "
               "falling, through bench capacitors")


def _subcircuit_text(cell, rename):
    lines = [f".subckt {rename} {' '.join(cell.ports)}"] + cell.lines + [f".ends {rename}"]
    return "\n".join(lines) + "\n"


def _instance_line(instance):
    params = [f"{key}={value}" for key, value in instance.params.items()]
    return " ".join([instance.name, *instance.nodes, instance.model, *params])


def input_pair(cell):
    """Line indices of the OTA input pair's devices in a flat int_bp: {side: [index, ...]}.

    A device of the pair is a pfet with its gate on xp or xn and its source or drain on the tail; its
    other terminal is that side's fold net, which must be one net a side. A device with both terminals on
    the tail is a dummy and stays as drawn.
    """
    devices = {side: [] for side in SUMMING}
    folds = {side: set() for side in SUMMING}
    for index, line in enumerate(cell.lines):
        if not line.startswith("x"):
            continue
        device = noisebench.parse_instance(line)
        if not (device.model.startswith(noisebench.KIT_PREFIX) and "fet" in device.model):
            continue
        if len(device.nodes) != 4:
            raise ValueError(f"int_bp: {device.name} has {len(device.nodes)} terminals, 4 expected")
        drain, gate, source, _ = device.nodes
        sides = [side for side, net in SUMMING.items() if gate == net]
        if not sides or drain == source == TAIL:
            continue
        if "pfet" not in device.model or TAIL not in (drain, source):
            raise ValueError(f"int_bp: {device.name} ({device.model}) has its gate on {gate} but is no part "
                             f"of the input pair on {TAIL}")
        devices[sides[0]].append(index)
        folds[sides[0]].add(source if drain == TAIL else drain)

    for side, net in SUMMING.items():
        if not devices[side]:
            raise ValueError(f"int_bp has no input pair on {net} (a pfet from {TAIL} gated by {net}): "
                             "the netlist must hold the extracted, flat int_bp")
        if len(folds[side]) != 1:
            raise ValueError(f"int_bp's devices gated by {net} drive {', '.join(sorted(folds[side]))}: "
                             "one input pair a side expected")
    if folds["p"] == folds["n"]:
        raise ValueError(f"int_bp's pair drives {folds['p'].pop()} from both sides")
    return devices


def probed_int_bp(cell, case):
    """int_bp_probe: the netlist's int_bp with one probe case added."""
    lines = list(cell.lines)
    if case in GATES:
        # v(xp) - v(xn) follows the error once the OTA balances its gates
        for side, indices in input_pair(cell).items():
            for index in indices:
                device = noisebench.parse_instance(lines[index])
                nodes = list(device.nodes)
                nodes[1] = f"probe_{SUMMING[side]}"
                lines[index] = _instance_line(device._replace(nodes=tuple(nodes)))
        error = f"{{0.5*probe_amp}}*sin({{2*pi*probe_freq}}*time)*v({GATES[case]})/{{vdd}}"
        lines += [PROBE_NOTE,
                  f"bprobe_xp probe_xp xp v = -{error}",
                  f"bprobe_xn probe_xn xn v = {error}"]
    elif case == "x":
        nets = set(cell.ports) | {net for line in cell.lines if line.startswith(("x", "c"))
                                  for net in noisebench.parse_instance(line).nodes}
        missing = [net for net in (*SUMMING.values(), *PLATES.values(), "p1", "p1d", GROUND) if net not in nets]
        if missing:
            raise ValueError(f"int_bp has no net {', '.join(missing)}")
        drive = f"{{probe_charge/probe_coupling}}*sin({{2*pi*probe_freq}}*time)*{WINDOW_GATE}"
        lines += [CHARGE_NOTE,
                  f"bprobe_up probe_up {GROUND} v = {drive}",
                  f"bprobe_down probe_down {GROUND} v = -{drive}",
                  f"cprobe_pp probe_up {PLATES['p']} {{probe_coupling}}",
                  f"cprobe_xp probe_down {SUMMING['p']} {{probe_coupling}}",
                  f"cprobe_pn probe_down {PLATES['n']} {{probe_coupling}}",
                  f"cprobe_xn probe_up {SUMMING['n']} {{probe_coupling}}"]
    else:
        raise ValueError(f"no probe case {case!r}")
    return _subcircuit_text(noisebench.Cell(cell.ports, lines), "int_bp_probe")


def int_bp_instance(cell):
    found = [line for line in cell.lines if line.startswith("x") and noisebench.parse_instance(line).model == "int_bp"]
    if len(found) != 1:
        raise ValueError(f"isebiq holds {len(found)} int_bp instances, 1 expected")
    return noisebench.parse_instance(found[0])


def probed_isebiq(cell):
    instance = int_bp_instance(cell)
    lines = [_instance_line(instance._replace(model="int_bp_probe")) if line.startswith(f"{instance.name} ")
             else line for line in cell.lines]
    return _subcircuit_text(noisebench.Cell(cell.ports, lines), "isebiq_probe")


def own_cell(name):
    path = SPICE / f"{name}.spice"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    cells = noisebench.subcircuits(path.read_text())
    if name not in cells:
        raise ValueError(f"{path} does not define {name}")
    return cells[name]


def without_subcircuits(text, names):
    """The deck less any .subckt that the netlist already defines (a drawn block replaces its schematic)."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    return "\n".join(kept) + "\n"


def probe_body(deck_body, netlist_cells, case):
    if "int_bp" not in netlist_cells:
        raise ValueError("the netlist does not define int_bp: the probe needs the drawn int_bp's extraction")
    body = without_subcircuits(deck_body, set(netlist_cells))
    body, found = re.subn(r"(?im)^(xdut\s.*\s)isebiq[ \t]*$", r"\1isebiq_probe", body)
    if found != 1:
        raise ValueError("the probe deck must instantiate isebiq once, as xdut")
    isebiq = own_cell("isebiq")
    cells = probed_int_bp(netlist_cells["int_bp"], case) + probed_isebiq(isebiq)
    params = (f".param probe_amp={AMPLITUDE:g} probe_freq={FREQUENCY:g} probe_charge={CHARGE:g} "
              f"probe_coupling={COUPLING:g}\n")
    return params + cells + body


def fit_samples(path):
    edges, values = benchpost.bp_samples(path)
    return benchpost.window(edges, values, FIT_START, FIT_SAMPLES)


def measured_gain(path):
    times, samples = fit_samples(path)
    return ringdown.forced_gain(samples, times, FREQUENCY) / AMPLITUDE


def measured_charge_gain(path, c25):
    """|B| over the moved charge's amplitude on C25."""
    times, samples = fit_samples(path)
    return ringdown.forced_gain(samples, times, FREQUENCY) / (CHARGE / c25)


def integrated(caps):
    """B per charge over C25 put into int_bp's state, as the estimate once took C25's switch charge."""
    return noise.biquad_transfers(*noisebench.coefficients(caps))[0]


def worst_ratio(ratios):
    """The ratio farthest from 1, either way."""
    ratios = list(ratios)
    if not ratios or not all(math.isfinite(r) and r > 0 for r in ratios):
        raise ValueError(f"ratios must be finite and positive: {ratios}")
    return max(ratios, key=lambda r: abs(math.log(r)))


def main():
    folder = Path(noisebench.environment("SIGNOFF_DIR"))
    header = Path(noisebench.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(noisebench.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the prediction from the same int_bp that is probed, with the OTA's gain from its own run
    netlist_cells = noisebench.subcircuits(netlist.read_text())
    if "int_bp" not in netlist_cells:
        raise ValueError(f"{netlist} does not define int_bp")
    caps, _ = noisebench.read_capacitors(folder, header, netlist)
    _, gains = noisebench.read_ota(folder, header, netlist, caps)
    transfers = noisebench.error_transfers(caps, gains["gain_bp_o"])
    deck_body = spicerun.bench_body(DECK)

    figures, ratios = {}, []
    for case in CASES:
        run = folder / case
        spicerun.run(run, "probe", header, netlist, probe_body(deck_body, netlist_cells, case))
        if case == "x":
            gain = measured_charge_gain(run / "probe.txt", caps["c25_bp"])
        else:
            gain = measured_gain(run / "probe.txt")
        predicted = float(transfers[case](FREQUENCY / FS))
        figures[f"probe_{case}_gain"] = gain
        figures[f"probe_{case}_pred"] = predicted
        if case in JUDGED:
            ratios.append(gain / predicted)
    figures["probe_ratio"] = worst_ratio(ratios)
    figures["probe_x_share"] = figures["probe_x_gain"] / float(integrated(caps)(FREQUENCY / FS))
    figures["gain_bp_o"] = gains["gain_bp_o"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: probe_ratio is the measured over the predicted gain farthest from 1 of an error at X in phase o "
          "and in phase e; probe_x_share is the gain of a charge moved from X onto C25's X plate as p1 opens over "
          "that of a charge kept whole in the state, against the noise estimate's SWITCH_SHARE; probe_x_pred takes "
          "the charge equations with the OTA's small-signal gain")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"probebench: {error}", file=sys.stderr)
        sys.exit(1)
