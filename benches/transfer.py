#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py : nine-point transfer after trim and gain correction
# ---------------------------------------------------------------------------
# The trim at 27 C and the end points at the corner run side by side: an
# unquantised reading is the last threshold plus the residue, which the
# comparator's threshold does not enter, so the end points need no trim.
# The nine centres then run in three transients side by side.

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, model
from esphal.conversion import Column, trim_column
from esphal.ngspice import Setup, SimulationError

END_POINTS = [16.5, 1007.5]

# Full scale before a low input in the first group, so memory of the last
# conversion shows
GROUPS = [[1008, 16, 888], [136, 768, 256], [640, 384, 512]]

TRIM_TEMP = 27
TRIM_VDD = 1.2

# Conversions run at reltol 1e-3, about 1.6 times as fast as the benches'
# 1e-4, with the same codes at tt in the tolerance study (design failures,
# entry 25). A transient that stops on too small a timestep there is run
# again at 1e-4.
RELTOL = 1e-3
STALLED = ("timestep too small", "ended before", "ended early")


def tolerant(step, setup, *args):
    """The step at RELTOL; after a stall, again at 1e-4 in a folder of its own beside the stalled log."""
    try:
        return step(setup, *args, reltol=RELTOL)
    except SimulationError as error:
        if not any(text in str(error).lower() for text in STALLED):
            raise
    print(f"note: {setup.folder.name} stalled at reltol {RELTOL:g} and runs again at 1e-4 in "
          f"{setup.folder.name}/reltol_1e-4", file=sys.stderr)
    return step(setup.subfolder("reltol_1e-4"), *args, reltol=None)


def end_point_gain(setup, reltol=None):
    column = Column(setup, "ends", reltol=reltol)
    try:
        ends = [column.convert(point * measure.LSB) for point in END_POINTS]
    finally:
        column.close()
    readings = [measure.unquantised(result.code, result.residue) for result in ends]
    return measure.end_point_gain(readings[0], readings[1], *END_POINTS)


def convert_group(setup, name, setting, inputs, reltol=None):
    column = Column(setup, name, reltol=reltol)
    try:
        column.set_trim(setting)
        return [column.convert(vin).code for vin in inputs]
    finally:
        column.close()


def main():
    setup = Setup.from_signoff()

    # -- trim at 27 C and 1.2 V on this process, end points at the corner -------------
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        trimming = pool.submit(tolerant, trim_column, setup.subfolder("trim"), TRIM_TEMP, TRIM_VDD)
        blocks = pool.submit(model.block_parameters, setup.subfolder("model"))
        gain = pool.submit(tolerant, end_point_gain, setup.subfolder("ends")).result()
        found = trimming.result()
    print(f"trim_setting = {found.setting}")
    print(f"trim_code = {found.code}")
    if found.status != "trimmed":
        print(f"note: trim {found.status}, kept at the end setting", file=sys.stderr)
    print(f"gain = {gain:.6f}")

    # -- the nine centres at the corner ---------------------------------------------
    with concurrent.futures.ThreadPoolExecutor(len(GROUPS)) as pool:
        runs = [pool.submit(tolerant, convert_group, setup.subfolder(f"centres{index}"), f"centres{index}",
                            found.setting, measure.centre_inputs(group, gain))
                for index, group in enumerate(GROUPS)]
        codes = [code for run in runs for code in run.result()]
    order = [code for group in GROUPS for code in group]

    for ideal, code in sorted(zip(order, codes)):
        print(f"code_at_{ideal} = {code}")
    print(f"error_lsb = {measure.transfer_error(codes, order)}")

    # -- the model on the same inputs and trim ----------------------------------------
    # A failed block run leaves model_agreement without a figure, which
    # signoff counts as failed, and keeps the transistor rows' figures.
    inputs = [level for group in GROUPS for level in measure.centre_inputs(group, gain)]
    try:
        modelled = model.convert(setup.folder, blocks.result(), inputs, found.setting)
    except (SimulationError, measure.RecordError, OSError) as error:
        print(f"note: no model figure: {error}", file=sys.stderr)
        return
    print(f"model_error_lsb = {measure.transfer_error(modelled, codes)}")


if __name__ == "__main__":
    main()
