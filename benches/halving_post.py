#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# halving_post.py : halving ratio and summing-node error of one sample
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure
from esphal.ngspice import printed_values


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    held = printed_values(log, [f"held{k}" for k in range(6)])
    errors = measure.ratio_errors_pct(held)
    for step, error in enumerate(errors, 1):
        print(f"step{step}_error_pct = {error:.5f}")
    print(f"ratio_error_pct = {measure.worst_ratio_error_pct(held):.5f}")
    node = printed_values(log, [f"node_error{k}" for k in range(2, 7)])
    print(f"node_error_uv = {max(abs(value) for value in node) * 1e6:.3f}")


if __name__ == "__main__":
    main()
