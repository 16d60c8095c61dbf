#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# null_settle.py : summing-node error of each dump after reset
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure
from esphal.conversion import CYCLES, Column, cycle_start
from esphal.ngspice import Setup

NODE = "v(xdut.xcol.snp) - v(xdut.xcol.snn)"
PROBES = ["v(xdut.xcol.snp)", "v(xdut.xcol.snn)"]
INPUT = 300.5 * measure.LSB


def dump_errors(column):
    """One conversion, with the summing-node error at the end of each of its ten dumps."""
    errors = []
    column.session.alter("vvin", INPUT)
    for cycle in range(2, CYCLES):
        column.session.run_to(cycle_start(column.count, cycle + 1) - 2e-9)
        errors.append(column.session.value(NODE))
    return errors, column.convert(INPUT)


def main():
    parser = argparse.ArgumentParser(description="Summing-node error per dump for conversions after reset.")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample, as signoff numbers them (1 and up)")
    parser.add_argument("--conversions", type=int, default=5)
    parser.add_argument("--folder", default="build/null")
    arguments = parser.parse_args()

    setup = Setup.standalone(Path(arguments.folder) / f"seed{arguments.seed}", "tt", 1.2, 27, arguments.seed)
    column = Column(setup, "null", probes=PROBES)
    try:
        for conversion in range(arguments.conversions):
            errors, result = dump_errors(column)
            listed = " ".join(f"{error * 1e6:+.1f}" for error in errors)
            print(f"conversion {conversion}: code {result.code}, e per dump (uV) {listed}")
            print(f"e_worst_{conversion}_uv = {max(abs(error) for error in errors) * 1e6:.2f}")
    finally:
        column.close()


if __name__ == "__main__":
    main()
