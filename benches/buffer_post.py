#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# buffer_post.py : reference buffer phase margins from the AC record
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from esphal.measure import RecordError, phase_margin_deg  # noqa: E402

# figure: (buffer input pin, buffer output)
CASES = {
    "pm_vrefp_charged":  ("inp_cp", "vrefp_cp"),
    "pm_vrefn_charged":  ("inn_cn", "vrefn_cn"),
    "pm_vrefp_unloaded": ("inp_up", "vrefp_up"),
    "pm_vrefn_unloaded": ("inn_un", "vrefn_un"),
    "pm_vcm_light":      ("inc_cl", "vcm_cl"),
    "pm_vcm_heavy":      ("inc_ch", "vcm_ch"),
}


def read_record(path):
    """Frequency and complex vectors from a wrdata file with one scale column."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: no AC sweep")
    names = lines[0].split()
    if names[0] != "frequency" or len(names) % 2 == 0:
        raise RecordError(f"{path}: header is not frequency followed by complex pairs")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the header")
    vectors = {}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise RecordError(f"{path}: {names[column]} has no imaginary column")
        name = names[column].removeprefix("v(").removesuffix(")")
        vectors[name] = table[:, column] + 1j * table[:, column + 1]
    return table[:, 0], vectors


def loop_gain(closed_loop):
    """Return ratio of a unity-gain follower from its closed-loop response."""
    return closed_loop / (1 - closed_loop)


def main():
    frequency, vectors = read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "buffer.txt")
    margins = {}
    for figure, (pin, out) in CASES.items():
        if pin not in vectors or out not in vectors:
            raise RecordError(f"{figure}: v({pin}) or v({out}) is not in the record")
        margins[figure] = phase_margin_deg(frequency, loop_gain(vectors[out] / vectors[pin]))

    for figure, margin in margins.items():
        print(f"{figure} = {margin:.2f}")
    print(f"pm_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RecordError) as error:
        sys.exit(f"buffer_post: {error}")
