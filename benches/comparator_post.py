#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator_post.py : trim range from the comparator's trim table
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal.measure import RecordError
from esphal.ngspice import SimulationError, printed_values


def trim_range_mv(plus, minus):
    """The smaller shift from setting 0 at the two ends of the trim, in mV.

    plus is the shift at setting +31, which must be positive, and minus the
    shift at -31, which must be negative; a shift of the wrong sign counts
    against the range.
    """
    if not (math.isfinite(plus) and math.isfinite(minus)):
        raise RecordError("a trim shift is not a number")
    return min(plus, -minus)


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    plus, minus = printed_values(log, ["trim_p31_mv", "trim_m31_mv"])
    print(f"trim_range_mv = {trim_range_mv(plus, minus):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RecordError, SimulationError) as error:
        sys.exit(f"comparator_post: {error}")
