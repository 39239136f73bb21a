"""Rewrites every xschem/*.sch: python3 -m xschem.generate [folder]"""
import sys
from pathlib import Path

from . import bias_gen, capbank4, clkgen, cm_ref, cmfb_sc, ota_fc, tgate

CELLS = (ota_fc, cmfb_sc, bias_gen, cm_ref, tgate, capbank4, clkgen)


def main(argv):
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parents[1]
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        cell.write(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
