#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_post.py : start-up settling times from the transient record
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from esphal.conversion import CYCLES, PERIOD  # noqa: E402
from esphal.measure import RecordError, settle_time  # noqa: E402

VCM = 0.45
BAND = 0.01
SUPPLY_CROSSING = 0.9

# Each signal is read once a clock cycle, 2 ns before the rising edge, where
# the dumps have settled and the comparator strobes. Once the conversions
# run, the references and the common mode move by more than 1 % within a
# frame, so every reading is held to the reading of the same cycle in the
# last frame of the run rather than to one final value.
READ_LEAD = 2e-9

SIGNALS = {
    "bias":  "v(xdut.ib_int)",
    "vrefp": "v(xdut.vrefp)",
    "vrefn": "v(xdut.vrefn)",
    "vcm":   "v(xdut.vcm)",
}
OUTP = "v(xdut.xcol.outp)"
OUTN = "v(xdut.xcol.outn)"
SUPPLY = "v(vdd)"


def read_record(path):
    """Time and named vectors from a wrdata file with one scale column."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: no transient")
    names = lines[0].split()
    if names[0] != "time":
        raise RecordError(f"{path}: the first column is not time")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the header")
    return table[:, 0], dict(zip(names[1:], table[:, 1:].T))


def crossing_time(time, value, level):
    """First time the value reaches the level, interpolated."""
    above = np.nonzero(value >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise RecordError(f"the record never rises through {level:.3f}")
    index = above[0]
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def cycle_readings(time, value):
    """Readings once a clock cycle, at READ_LEAD before each rising edge."""
    edges = PERIOD / 2 + PERIOD * np.arange(int((time[-1] - PERIOD / 2) / PERIOD) + 1)
    moments = edges - READ_LEAD
    if moments.size < 3 * CYCLES:
        raise RecordError(f"{moments.size} clock cycles recorded, {3 * CYCLES} needed")
    return moments, np.interp(moments, time, value)


def frame_settle_time(time, value, start, tolerance=None):
    """Time from start until every reading stays in its band around the same cycle of the last frame.

    The band is tolerance, or BAND of the last frame's mean when none is
    given. The frame before the last must already lie in it, because a
    signal still drifting would otherwise look settled at the end of the run.
    """
    moments, readings = cycle_readings(time, value)
    last_frame = readings[-CYCLES:]
    phase = (np.arange(moments.size) - (moments.size - CYCLES)) % CYCLES
    deviation = readings - last_frame[phase]
    if tolerance is None:
        tolerance = BAND * abs(float(np.mean(last_frame)))
    if np.any(np.abs(deviation[-2 * CYCLES:-CYCLES]) > tolerance):
        raise RecordError("still moving one frame before the end of the run")
    return settle_time(moments, deviation, 0.0, tolerance, start)


def main():
    time, vectors = read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt")
    missing = [name for name in (SUPPLY, OUTP, OUTN, *SIGNALS.values()) if name not in vectors]
    if missing:
        raise RecordError(f"{', '.join(missing)} not in the record")

    supply = vectors[SUPPLY]
    start = crossing_time(time, supply, SUPPLY_CROSSING * supply[-1])

    times = {}
    for label, name in SIGNALS.items():
        times[label] = frame_settle_time(time, vectors[name], start)

    # integrator output common mode, held to 1 % of VCM
    common = (vectors[OUTP] + vectors[OUTN]) / 2
    times["cm"] = frame_settle_time(time, common, start, BAND * VCM)

    for label, seconds in times.items():
        print(f"settle_{label}_us = {seconds * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RecordError) as error:
        sys.exit(f"startup_post: {error}")
