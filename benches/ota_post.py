#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota_post.py : OTA gain and loop margins from the ota deck
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal.measure import (RecordError, dc_gain_db, noise_factor, phase_margin_deg, unity_frequency,
                            white_noise_power)

NETWORKS = ["sample", "dump1", "dump", "hold"]
BOOSTERS = ["bn1", "bn2", "bp1", "bp2"]
EXTREMES = ["low", "high"]
NOISE_NETWORK = "dump"
INPUT_DEVICES = ("m1", "m2")


def ota_member(name):
    """OTA transistors and resistors; switches, dummies and capacitors are not."""
    return name[:1] in ("m", "r")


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


def scalars(folder, name):
    """name = value lines that the deck printed into a file."""
    path = folder / f"{name}.txt"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path.name}: {error}") from None
    values = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals:
            try:
                values[key.strip()] = float(value)
            except ValueError:
                raise RecordError(f"{path.name}: {line.strip()!r} is garbled") from None
    return values


def scalar(values, key, where):
    if key not in values or not np.isfinite(values[key]):
        raise RecordError(f"{where}: no {key}")
    return values[key]


def margin(folder, loop, network):
    return phase_margin_deg(*record(folder, f"loop_{loop}_{network}"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}

    # -- per network ------------------------------------------------------------
    for network in NETWORKS:
        figures[f"dc_gain_{network}_db"] = dc_gain_db(*record(folder, f"gain_{network}"))
        for side in EXTREMES:
            figures[f"dc_gain_{network}_{side}_db"] = dc_gain_db(*record(folder, f"gain_{network}_{side}"))
        figures[f"crossover_{network}_mhz"] = unity_frequency(*record(folder, f"loop_dm_{network}")) / 1e6
        operating_point = scalars(folder, f"op_{network}")
        figures[f"cm_error_{network}_mv"] = scalar(operating_point, "cm_error", network)
        figures[f"supply_{network}_ua"] = scalar(operating_point, "supply", network)
        figures[f"pm_{network}_deg"] = margin(folder, "dm", network)
        figures[f"cm_pm_{network}_deg"] = margin(folder, "cm", network)
        figures[f"cmfb_pm_{network}_deg"] = margin(folder, "cmfb", network)
        for booster in BOOSTERS:
            figures[f"{booster}_pm_{network}_deg"] = margin(folder, booster, network)

    # -- worst over networks ------------------------------------------------------
    # The common-mode loop is read at both of its breaks and the worse is kept.
    for side in EXTREMES:
        figures[f"dc_gain_{side}_db"] = min(figures[f"dc_gain_{network}_{side}_db"] for network in NETWORKS)
    figures["dc_gain_db"] = min([figures[f"dc_gain_{network}_db"] for network in NETWORKS]
                                + [figures[f"dc_gain_{side}_db"] for side in EXTREMES])
    figures["pm_deg"] = min(figures[f"pm_{network}_deg"] for network in NETWORKS)
    figures["cm_pm_deg"] = min(figures[f"{loop}_pm_{network}_deg"]
                               for loop in ("cm", "cmfb") for network in NETWORKS)
    figures["boost_pm_deg"] = min(figures[f"{booster}_pm_{network}_deg"]
                                  for booster in BOOSTERS for network in NETWORKS)

    errors = [figures[f"cm_error_{network}_mv"] for network in NETWORKS]
    figures["cm_error_mv"] = max(errors, key=abs)
    figures["supply_ua"] = max(figures[f"supply_{network}_ua"] for network in NETWORKS)

    # -- noise factor, white noise from 1 to 50 MHz ---------------------------------
    try:
        text = (folder / f"noise_{NOISE_NETWORK}.txt").read_text()
    except OSError as error:
        raise RecordError(f"noise_{NOISE_NETWORK}.txt: {error}") from None
    power = white_noise_power(text, "xint")
    figures["noise_factor"] = noise_factor(power, INPUT_DEVICES, ota_member)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"ota_post: {error}", file=sys.stderr)
        sys.exit(1)
