"""Noise bench: kT/C and sampled OTA noise referred to B over 450-550 kHz (an estimate)."""

import math
import os
import re
import sys
from pathlib import Path

from isebiq import noise, spicerun

ROOT = Path(__file__).resolve().parents[1]
OTA_BENCH = ROOT / "benches" / "ota_noise.sp"
OTA_FIGURES = ("vn2_bp_e", "vn2_bp_o", "vn2_lp_e", "vn2_lp_o")

FS = 8e6
BAND = (450e3, 550e3)
PF = 1e-12
C25 = 8.0 * PF
BRANCHES_BP = (0.593 * PF, 0.604 * PF, 3.06 * PF)  # Cin, Cd, Cf1
BRANCHES_LP = (3.06 * PF,)  # Cf2
C13 = 3.0 * PF

# one C25-sized MIM, for the corner's capacitance ratio
CAP_BODY = """\
Vsrc src 0 dc 0 ac 1
Rsrc src top 1
XC25 top 0 sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
.control
ac lin 1 1meg 1meg
let cap = abs(imag(i(vsrc) / v(top))) / (2 * pi * 1e6)
let cap_ratio = cap / 8e-12
print cap_ratio
.endc
"""

NOTE = ("note: estimate from kT/C and .noise; ngspice has no periodic noise analysis. "
        "Phase-o OTA noise (ota_bp_o_uv, ota_lp_o_uv) is printed per sample and reaches B "
        "with transfer zero, because X floats in phase o and phase e resets it. "
        "Phase-e OTA noise and C13's reset charge are frozen at the output and reach B through the "
        "sampling branches only")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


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


def estimate(vn2, cap_ratio, temp_c):
    """Figures from the OTA variances per sample (V^2, differential) and the MIM ratio."""
    for name in OTA_FIGURES:
        if not vn2[name] >= 0:
            raise ValueError(f"{name} = {vn2[name]} is negative or not a number")

    # the MIM corners move it about 11 %, so anything far off is a broken measurement
    if not 0.7 < cap_ratio < 1.3:
        raise ValueError(f"cap_ratio = {cap_ratio} is outside 0.7 .. 1.3")
    from_bp, from_lp = noise.biquad_transfers()
    at_bp, at_lp = noise.read_transfers()

    # kT/C, both sides: branch charges integrate, C13's reset charge is frozen at the output
    c25 = C25 * cap_ratio
    ktc_bp = 2 * noise.ktc_variance([c * cap_ratio for c in BRANCHES_BP], c25, temp_c)
    ktc_lp = 2 * noise.ktc_variance([c * cap_ratio for c in BRANCHES_LP], c25, temp_c)
    ktc_c13 = 2 * noise.ktc_variance([C13 * cap_ratio], c25, temp_c, samplings=1)
    ktc = (noise.inband_variance(ktc_bp, from_bp, FS, *BAND)
           + noise.inband_variance(ktc_lp, from_lp, FS, *BAND)
           + noise.inband_variance(ktc_c13, at_bp, FS, *BAND)
           + noise.inband_variance(ktc_c13, at_lp, FS, *BAND))

    # OTA noise frozen at the output at the end of phase e
    ota = (noise.inband_variance(vn2["vn2_bp_e"], at_bp, FS, *BAND)
           + noise.inband_variance(vn2["vn2_lp_e"], at_lp, FS, *BAND))

    total = math.sqrt(ktc + ota)
    return {
        "ktc_uv": math.sqrt(ktc) * 1e6,
        "ota_uv": math.sqrt(ota) * 1e6,
        "total_uv": total * 1e6,
        "dr_db": noise.dynamic_range_db(total),
        "cap_ratio": cap_ratio,
        "ota_bp_e_uv": math.sqrt(vn2["vn2_bp_e"]) * 1e6,
        "ota_lp_e_uv": math.sqrt(vn2["vn2_lp_e"]) * 1e6,
        "ota_bp_o_uv": math.sqrt(vn2["vn2_bp_o"]) * 1e6,
        "ota_lp_o_uv": math.sqrt(vn2["vn2_lp_o"]) * 1e6,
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

    output = spicerun.run(folder, "ota_noise", header, netlist, spicerun.bench_body(OTA_BENCH))
    vn2 = parse_figures(output, OTA_FIGURES)
    output = spicerun.run(folder, "cap_ratio", header, netlist, CAP_BODY)
    cap_ratio = parse_figures(output, ("cap_ratio",))["cap_ratio"]

    for name, value in estimate(vn2, cap_ratio, temp_c).items():
        print(f"{name} = {value:.6g}")
    print(NOTE)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        sys.exit(1)
