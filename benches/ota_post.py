#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota_post.py : OTA gain and loop margins from the ota deck
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal.measure import RecordError, dc_gain_db, phase_margin_deg

NETWORKS = ["sample", "dump1", "dump", "hold"]
BOOSTERS = ["bn1", "bn2", "bp1", "bp2"]


def record(folder, name):
    """Frequency and complex value from one wrdata file."""
    path = folder / f"{name}.txt"
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path.name}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise RecordError(f"{path.name}: {table.shape} is not a frequency, real, imaginary table")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def margin(folder, loop, network):
    return phase_margin_deg(*record(folder, f"loop_{loop}_{network}"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}

    # -- per network ------------------------------------------------------------
    for network in NETWORKS:
        figures[f"dc_gain_{network}_db"] = dc_gain_db(*record(folder, f"gain_{network}"))
        figures[f"pm_{network}_deg"] = margin(folder, "dm", network)
        figures[f"cm_pm_{network}_deg"] = margin(folder, "cm", network)
        figures[f"cmfb_pm_{network}_deg"] = margin(folder, "cmfb", network)
        for booster in BOOSTERS:
            figures[f"{booster}_pm_{network}_deg"] = margin(folder, booster, network)

    # -- worst over networks ------------------------------------------------------
    # The common-mode loop is read at both of its breaks and the worse is kept.
    figures["dc_gain_db"] = min(figures[f"dc_gain_{network}_db"] for network in NETWORKS)
    figures["pm_deg"] = min(figures[f"pm_{network}_deg"] for network in NETWORKS)
    figures["cm_pm_deg"] = min(figures[f"{loop}_pm_{network}_deg"]
                               for loop in ("cm", "cmfb") for network in NETWORKS)
    figures["boost_pm_deg"] = min(figures[f"{booster}_pm_{network}_deg"]
                                  for booster in BOOSTERS for network in NETWORKS)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"ota_post: {error}", file=sys.stderr)
        sys.exit(1)
