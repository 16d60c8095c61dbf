#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# halving_post.py : halving ratio and summing-node error of one sample
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure
from esphal.measure import RecordError
from esphal.ngspice import printed_values

FIRST_DUMP = 2
DUMPS = 5


def dump_errors_uv(node_errors):
    """snp - snn at the end of each dump, in uV with its sign."""
    if len(node_errors) != DUMPS:
        raise RecordError(f"{len(node_errors)} summing-node readings, not {DUMPS}")
    if not all(math.isfinite(value) for value in node_errors):
        raise RecordError("a summing-node reading is not a number")
    return [value * 1e6 for value in node_errors]


def worst_dump_error_uv(node_errors):
    return max(abs(value) for value in dump_errors_uv(node_errors))


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    held = printed_values(log, [f"held{k}" for k in range(6)])
    errors = measure.ratio_errors_pct(held)
    for step, error in enumerate(errors, 1):
        print(f"step{step}_error_pct = {error:.5f}")
    print(f"ratio_error_pct = {measure.worst_ratio_error_pct(held):.5f}")

    node = printed_values(log, [f"node_error{k}" for k in range(FIRST_DUMP, FIRST_DUMP + DUMPS)])
    for cycle, error in enumerate(dump_errors_uv(node), FIRST_DUMP):
        print(f"dump{cycle}_error_uv = {error:.3f}")
    print(f"node_error_uv = {worst_dump_error_uv(node):.3f}")


if __name__ == "__main__":
    main()
