"""Parallel MOS fingers of a flat extracted netlist merged into one device each, for faster simulation."""

import argparse
import re
import sys
from pathlib import Path

# w and nf are summed together so that w/nf stays the finger's width: in the hsa mode that signoff sets,
# ngspice picks the kit's size bin by w/nf (by w alone without it). Instance m is never written, because
# copies made with m share one mismatch draw where the kit scales mismatch with the summed w.
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
KNOWN = {"w", "l", "nf", "ad", "as", "pd", "ps"}
DRAIN_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
MOS_MODEL = re.compile(r"(^|_)[np]fet(_|$)", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number (1.94184k, 2.6, 10pF) as a float; ValueError if it is none."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2).lower()] if match.group(2) else value


def spice_value(value):
    return f"{value:.10g}"


class Mos:
    """One transistor: name, nodes (d, g, s, b), model and parameters, with its place and its own lines."""

    def __init__(self, words, where, lines):
        self.name = words[0]
        self.lines = lines
        self.nodes = words[1:5]
        self.model = words[5]
        self.where = where
        self.order = []
        self.values = {}
        for word in words[6:]:
            key, _, text = word.partition("=")
            key = key.lower()
            if key not in KNOWN:
                raise ValueError(f"{where}: {self.name} has {key}=, which is not merged "
                                 f"(only {' '.join(sorted(KNOWN))})")
            if key in self.values:
                raise ValueError(f"{where}: {self.name} gives {key} twice")
            self.order.append(key)
            self.values[key] = number(text)
        for key in ("w", "l"):
            if key not in self.values:
                raise ValueError(f"{where}: {self.name} has no {key}")
        if self.values["w"] <= 0 or self.values["l"] <= 0:
            raise ValueError(f"{where}: {self.name} has w or l not above zero")
        fingers = self.values.setdefault("nf", 1.0)
        if fingers < 1 or fingers != int(fingers):
            raise ValueError(f"{where}: {self.name} has nf={fingers:g}, not a whole number of fingers")

    def shorted(self):
        return len({node.lower() for node in self.nodes}) == 1

    def key(self):
        # parallel and of one finger width, so that the merged device keeps its fingers' size bin
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        finger = round(self.values["w"] / self.values["nf"], 9)
        return (self.model.lower(), self.values["l"], finger, gate, bulk, tuple(sorted((drain, source))))

    def swapped(self, other):
        """True when other's drain is this device's source."""
        return other.nodes[0].lower() != self.nodes[0].lower()


def merged_line(group):
    """One device line for a group of parallel devices, named and oriented as its first."""
    first = group[0]
    junctions = {key for key in first.order if key in DRAIN_SIDE}
    totals = dict.fromkeys(SUMMED, 0.0)
    for device in group:
        # a device turned round adds its source side to the first's drain side
        side = DRAIN_SIDE if first.swapped(device) else {}
        if {side.get(key, key) for key in device.order if key in DRAIN_SIDE} != junctions:
            raise ValueError(f"{device.where}: {device.name} and {first.name} give different junction parameters")
        for key in SUMMED:
            if key in device.values:
                totals[side.get(key, key)] += device.values[key]
    parameters = []
    for key in first.order + ([] if "nf" in first.order else ["nf"]):
        value = first.values[key] if key == "l" else totals[key]
        parameters.append(f"{key}={spice_value(value)}")
    return " ".join([first.name, *first.nodes, first.model, *parameters])


def logical_lines(text, source):
    """(line number, words, physical lines) for every statement, '+' lines joined to the one above."""
    statements = []
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not statements or statements[-1][1] is None:
                raise ValueError(f"{source}:{index}: continuation with nothing to continue")
            statements[-1][1].extend(stripped[1:].split())
            statements[-1][2].append(line)
        elif not stripped or stripped.startswith("*"):
            statements.append((index, None, [line]))
        else:
            statements.append((index, stripped.split(), [line]))
    return statements


def element(words, where, lines):
    """A Mos for a transistor, None for any other element that reads cleanly; ValueError otherwise."""
    letter = words[0][0].lower()
    if letter in "cr":
        if len(words) < 4:
            raise ValueError(f"{where}: {words[0]} needs two nodes and a value")
        number(words[3])
        return None
    if letter not in "xm":
        raise ValueError(f"{where}: {words[0]} is no element that this netlist should hold")
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model = plain[-1]
    if model < 2 or plain != list(range(model + 1)):
        raise ValueError(f"{where}: {words[0]} does not read as nodes, a model and key=value parameters")
    if any(not word.partition("=")[0] or not word.partition("=")[2] for word in words[model + 1:]):
        raise ValueError(f"{where}: {words[0]} has a parameter without a name or a value")
    if letter == "m" or MOS_MODEL.search(words[model]):
        if model != 5:
            raise ValueError(f"{where}: transistor {words[0]} has {model - 1} nodes, not 4")
        return Mos(words, where, lines)
    return None


def merge(text, source="netlist"):
    """(merged text, devices before, devices after); ValueError on anything that does not read."""
    statements = logical_lines(text, source)
    subckts = [words for _, words, _ in statements if words and words[0].lower() == ".subckt"]
    if len(subckts) != 1:
        raise ValueError(f"{source}: {len(subckts)} .subckt lines, exactly one expected")

    # statements: keep the lines, or hold a transistor for its group
    inside = False
    ended = False
    items = []
    groups = {}
    before = 0
    for line_number, words, lines in statements:
        where = f"{source}:{line_number}"
        if words is None:
            items.append(lines)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            inside = True
            items.append(lines)
        elif head == ".ends":
            if not inside:
                raise ValueError(f"{where}: .ends without .subckt")
            inside, ended = False, True
            items.append(lines)
        elif head == ".end":
            items.append(lines)
        elif head.startswith("."):
            raise ValueError(f"{where}: {words[0]} is not read here")
        else:
            if not inside:
                raise ValueError(f"{where}: {words[0]} lies outside the .subckt")
            device = element(words, where, lines)
            if device is None:
                items.append(lines)
                continue
            before += 1
            if device.shorted():
                items.append(lines)
                continue
            group = groups.setdefault(device.key(), [])
            if not group:
                items.append(group)
            group.append(device)
    if not ended:
        raise ValueError(f"{source}: the .subckt has no .ends")

    # writing: a group of one keeps its own lines
    out = []
    for item in items:
        if item and isinstance(item[0], Mos):
            out.extend([merged_line(item)] if len(item) > 1 else item[0].lines)
        else:
            out.extend(item)
    after = before - sum(len(group) - 1 for group in groups.values())
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isebiq.fingers",
                                     description="Merge the parallel MOS fingers of a flat extracted netlist.")
    parser.add_argument("netlist", help="flat netlist as Magic extracted it")
    parser.add_argument("out", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged, before, after = merge(text, args.netlist)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(merged)
    print(f"fingers: {args.netlist}: {before} MOS devices, {after} after merging parallel fingers, into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
