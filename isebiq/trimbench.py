"""The tester's trim: one ring-down at codes 8/8, a choice of both codes, one confirming ring-down."""

import os
import re
import sys
from pathlib import Path

from isebiq import benchpost, spicerun, trim

TESTER_VDD = 1.8
TESTER_TEMP = 27


def tester_header(text):
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {TESTER_TEMP}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={TESTER_VDD}", text)
    if temps != 1 or supplies != 1:
        raise ValueError("the header must set .temp and .param vdd exactly once")
    return text


def with_codes(body, fcode, qcode):
    body, found = re.subn(r"(?m)^\.param fcode=\d+ qcode=\d+$", f".param fcode={fcode} qcode={qcode}", body)
    if found != 1:
        raise ValueError("the ring-down deck must set .param fcode=N qcode=N on one line")
    return body


def ring(folder, name, header, netlist, body, fcode, qcode):
    spicerun.run(folder / name, "ringdown", header, netlist, with_codes(body, fcode, qcode))
    return benchpost.ringdown_figures(folder / name / "ringdown.txt")


def main(argv):
    """argv: optionally --leaves FILE, subcircuits for the cells that the bench's netlist lacks."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = spicerun.bench_body(Path("benches/ringdown.sp"))
    if argv:
        if len(argv) != 2 or argv[0] != "--leaves":
            raise ValueError(f"usage: python3 -m isebiq.trimbench [--leaves FILE], not {' '.join(argv)}")
        # A configuration that lists int_bp alone (drawn and extracted) takes the other leaves from their
        # schematics here; spicerun.run drops any of them that the netlist defines.
        body = spicerun.expand(Path(argv[1])) + body

    tester = folder / "header_tester.spice"
    tester.write_text(tester_header(header_path.read_text()))

    # A die is trimmed once, at the tester's supply and temperature, so the estimate runs there and the
    # chosen codes are held for the confirming ring-down at the corner's own supply and temperature.
    estimate = ring(folder, "estimate", tester, netlist, body, 8, 8)
    fcode, qcode, f0_pred, q_pred = trim.choose_codes(estimate["f0_khz"] * 1e3, estimate["q"])

    # confirm at the corner
    confirm = ring(folder, "confirm", header_path, netlist, body, fcode, qcode)

    print(f"est_f0_khz = {estimate['f0_khz']:.6g}")
    print(f"est_q = {estimate['q']:.6g}")
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")
    print(f"pred_f0_khz = {f0_pred / 1e3:.6g}")
    print(f"pred_q = {q_pred:.6g}")
    print(f"f0_khz = {confirm['f0_khz']:.6g}")
    print(f"q = {confirm['q']:.6g}")
    print(f"ring_vpk = {confirm['ring_vpk']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
