"""Probe of the noise paths: an error gated into int_bp's summing nodes in one phase, read at B."""

import math
import re
import sys
from pathlib import Path

from isebiq import benchpost, noisebench, ringdown, spicerun

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise_probe.sp"
SPICE = ROOT / "spice"

FS = 8e6
FREQUENCY = 510e3
AMPLITUDE = 10e-3
# the outputs' common mode has settled by 8 us; two cycles of B after it
FIT_START = 8.0e-6
FIT_SAMPLES = 32
# the delayed phase, so that the error holds while p opens the X-side switches
GATES = {"o": "p2d", "e": "p1d"}

PROBE_NOTE = "* bench probe, not part of the IP: an error source in series with each OTA input, gated by one phase"


def _subcircuit_text(cell, rename):
    lines = [f".subckt {rename} {' '.join(cell.ports)}"] + cell.lines + [f".ends {rename}"]
    return "\n".join(lines) + "\n"


def _instance_line(instance):
    params = [f"{key}={value}" for key, value in instance.params.items()]
    return " ".join([instance.name, *instance.nodes, instance.model, *params])


def probed_int_bp(cell, gate):
    """int_bp_probe: int_bp with its OTA's inputs behind a gated source, v(xp) - v(xn) = error."""
    lines, found = [], 0
    for line in cell.lines:
        if line.startswith("x") and noisebench.parse_instance(line).model == "ota_fc":
            ota = noisebench.parse_instance(line)
            if sorted(ota.nodes[:2]) != ["xn", "xp"]:
                raise ValueError(f"int_bp: the OTA's inputs are {ota.nodes[:2]}, not xp and xn")
            nodes = tuple(f"probe_{node}" for node in ota.nodes[:2]) + ota.nodes[2:]
            lines.append(_instance_line(ota._replace(nodes=nodes)))
            found += 1
        else:
            lines.append(line)
    if found != 1:
        raise ValueError(f"int_bp holds {found} ota_fc instances, 1 expected")

    error = f"{{0.5*probe_amp}}*sin({{2*pi*probe_freq}}*time)*v({gate})/{{vdd}}"
    lines += [PROBE_NOTE,
              f"bprobe_xp probe_xp xp v = -{error}",
              f"bprobe_xn probe_xn xn v = {error}"]
    return _subcircuit_text(noisebench.Cell(cell.ports, lines), "int_bp_probe")


def probed_isebiq(cell):
    lines, found = [], 0
    for line in cell.lines:
        if line.startswith("x") and noisebench.parse_instance(line).model == "int_bp":
            instance = noisebench.parse_instance(line)
            lines.append(_instance_line(instance._replace(model="int_bp_probe")))
            found += 1
        else:
            lines.append(line)
    if found != 1:
        raise ValueError(f"isebiq holds {found} int_bp instances, 1 expected")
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


def probe_body(deck_body, netlist_cells, phase):
    body = without_subcircuits(deck_body, set(netlist_cells))
    body, found = re.subn(r"(?im)^(xdut\s.*\s)isebiq[ \t]*$", r"\1isebiq_probe", body)
    if found != 1:
        raise ValueError("the probe deck must instantiate isebiq once, as xdut")
    cells = probed_int_bp(own_cell("int_bp"), GATES[phase]) + probed_isebiq(own_cell("isebiq"))
    params = f".param probe_amp={AMPLITUDE:g} probe_freq={FREQUENCY:g}\n"
    return params + cells + body


def measured_gain(path):
    edges, values = benchpost.bp_samples(path)
    times, samples = benchpost.window(edges, values, FIT_START, FIT_SAMPLES)
    return ringdown.forced_gain(samples, times, FREQUENCY) / AMPLITUDE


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

    # the prediction from the same schematic int_bp that is probed
    caps, _ = noisebench.read_capacitors(folder, header, netlist, from_netlist=False)
    transfers = noisebench.error_transfers(caps)
    netlist_cells = noisebench.subcircuits(netlist.read_text())
    deck_body = spicerun.bench_body(DECK)

    figures, ratios = {}, []
    for phase in GATES:
        run = folder / phase
        spicerun.run(run, "probe", header, netlist, probe_body(deck_body, netlist_cells, phase))
        gain = measured_gain(run / "probe.txt")
        predicted = float(transfers[phase](FREQUENCY / FS))
        figures[f"probe_{phase}_gain"] = gain
        figures[f"probe_{phase}_pred"] = predicted
        ratios.append(gain / predicted)
    figures["probe_ratio"] = worst_ratio(ratios)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: probe_ratio is the measured over the predicted gain farthest from 1 of the two phases")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"probebench: {error}", file=sys.stderr)
        sys.exit(1)
