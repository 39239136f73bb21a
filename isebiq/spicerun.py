"""Decks for command benches: the corner's header, the cells, a bench body, one ngspice run."""

import re
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open", re.I | re.M)


def expand(path):
    """A deck's text with its own .include lines written out, paths taken from each file's folder."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.extend(expand(path.parent / words[1].strip("\"'")).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def bench_body(path):
    """A bench deck without its title line and .end, for use after a header."""
    lines = expand(path).splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def drop_subckts(body, names):
    """The body without its own definitions of the named subcircuits."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def run(folder, name, header, netlist, body, minutes=30):
    """Write folder/name.sp, run ngspice there and return its log; raise on any failure.

    A block that the netlist defines (a drawn and extracted int_bp, say) replaces the deck's own copy.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = drop_subckts(body, SUBCKT.findall(Path(netlist).read_text()))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice on {deck} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR_LINE.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck}: {reason}")
    return log
