#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py : nine-point transfer after trim and gain correction
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, trim
from esphal.conversion import Column, trim_column
from esphal.ngspice import Setup

END_POINTS = [16.5, 1007.5]

# Full scale before each low input, so memory of the last conversion shows
ORDER = [1008, 16, 888, 136, 768, 256, 640, 384, 512]

TRIM_TEMP = 27
TRIM_VDD = 1.2


def main():
    setup = Setup.from_signoff()

    # -- trim at 27 C and 1.2 V on this process --------------------------------
    found = trim_column(setup, TRIM_TEMP, TRIM_VDD)
    print(f"trim_setting = {found.setting}")
    print(f"trim_code = {found.code}")
    if found.status != "trimmed":
        print(f"note: trim {found.status}, kept at the end setting", file=sys.stderr)

    # -- end points, then the nine centres at the corner ----------------------------
    column = Column(setup, "transfer")
    try:
        column.set_trim(found.setting)
        ends = [column.convert(point * measure.LSB) for point in END_POINTS]
        readings = [measure.unquantised(result.code, result.residue) for result in ends]
        gain = measure.end_point_gain(readings[0], readings[1], *END_POINTS)
        print(f"gain = {gain:.6f}")
        inputs = measure.centre_inputs(ORDER, gain)
        codes = [column.convert(vin).code for vin in inputs]
    finally:
        column.close()

    for ideal, code in sorted(zip(ORDER, codes)):
        print(f"code_at_{ideal} = {code}")
    print(f"error_lsb = {measure.transfer_error(codes, ORDER)}")


if __name__ == "__main__":
    main()
