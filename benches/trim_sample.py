#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_sample.py : production trim of one mismatch sample
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal.conversion import Column, trim_column
from esphal.ngspice import Setup

from offset import RELTOL, SPAN, TRIM_TEMP, TRIM_VDD, residual


def main():
    parser = argparse.ArgumentParser(description="Trim one mismatch sample at 27 C and 1.2 V.")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample, as signoff numbers them (1 and up)")
    parser.add_argument("--folder", default="build/trim")
    arguments = parser.parse_args()
    if arguments.seed < 1:
        parser.error("the seed counts from 1")

    setup = Setup.standalone(Path(arguments.folder) / f"seed{arguments.seed}", "tt", TRIM_VDD, TRIM_TEMP, arguments.seed)
    found = trim_column(setup, TRIM_TEMP, TRIM_VDD)
    print(found.record())
    print(f"trim_setting = {found.setting}")
    print(f"trim_code = {found.code}")

    column = Column(setup, "residual", trim_mode=True, temp=TRIM_TEMP, vdd=TRIM_VDD, span=SPAN, reltol=RELTOL)
    try:
        offset, resolution, _ = residual(column, found.setting)
    finally:
        column.close()
    print(f"residual_lsb = {offset:.3f}")
    print(f"resolution_lsb = {2 * resolution:.3f}")


if __name__ == "__main__":
    main()
