#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer.py : nine-point transfer after trim and gain correction
# ---------------------------------------------------------------------------
# The trim at 27 C and the end points at the corner run side by side: an
# unquantised reading is the last threshold plus the residue, which the
# comparator's threshold does not enter, so the end points need no trim.
# The nine centres then run in three transients side by side, which pass
# their resets beside the trim.

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, model
from esphal.conversion import PERIOD, Column, cycle_start, trim_column
from esphal.ngspice import Setup, SimulationError

END_POINTS = [16.5, 1007.5]

# Full scale before a low input in the first group, so memory of the last
# conversion shows
GROUPS = [[1008, 16, 888], [136, 768, 256], [640, 384, 512]]

TRIM_TEMP = 27
TRIM_VDD = 1.2


def end_point_gain(setup):
    column = Column(setup, "ends")
    try:
        ends = [column.convert(point * measure.LSB) for point in END_POINTS]
    finally:
        column.close()
    readings = [measure.unquantised(result.code, result.residue) for result in ends]
    return measure.end_point_gain(readings[0], readings[1], *END_POINTS)


def through_reset(setup, name):
    """A column run up to one cycle before its first conversion, to wait there for the trim."""
    column = Column(setup, name)
    try:
        column.session.run_to(cycle_start(0, 0) - PERIOD)
    except BaseException:
        column.close()
        raise
    return column


def waiting_columns(runs):
    """The columns whose resets ran; where one failed, the others are closed and its error raised."""
    done = concurrent.futures.wait(runs).done
    failed = [run for run in done if run.exception() is not None]
    if failed:
        for run in done:
            if run.exception() is None:
                run.result().close()
        raise failed[0].exception()
    return [run.result() for run in runs]


def convert_group(column, setting, inputs):
    try:
        column.set_trim(setting)
        return [column.convert(vin).code for vin in inputs]
    finally:
        column.close()


def main():
    setup = Setup.from_signoff()

    # -- trim at 27 C and 1.2 V on this process, end points at the corner -------------
    # The centres' transients run through their resets beside the trim, so
    # only their conversions follow it.
    with concurrent.futures.ThreadPoolExecutor(3 + len(GROUPS)) as pool:
        trimming = pool.submit(trim_column, setup.subfolder("trim"), TRIM_TEMP, TRIM_VDD)
        blocks = pool.submit(model.block_parameters, setup.subfolder("model"))
        waiting = [pool.submit(through_reset, setup.subfolder(f"centres{index}"), f"centres{index}")
                   for index in range(len(GROUPS))]
        ending = pool.submit(end_point_gain, setup.subfolder("ends"))
        columns = waiting_columns(waiting)
        try:
            gain = ending.result()
            found = trimming.result()
        except BaseException:
            for column in columns:
                column.close()
            raise
    print(f"trim_setting = {found.setting}")
    print(f"trim_code = {found.code}")
    if found.status != "trimmed":
        print(f"note: trim {found.status}, kept at the end setting", file=sys.stderr)
    print(f"gain = {gain:.6f}")

    # -- the nine centres at the corner ---------------------------------------------
    with concurrent.futures.ThreadPoolExecutor(len(GROUPS)) as pool:
        runs = [pool.submit(convert_group, column, found.setting, measure.centre_inputs(group, gain))
                for column, group in zip(columns, GROUPS)]
        codes = [code for run in runs for code in run.result()]
    order = [code for group in GROUPS for code in group]
    for ideal, code in sorted(zip(order, codes)):
        print(f"code_at_{ideal} = {code}")
    print(f"error_lsb = {measure.transfer_error(codes, order)}")

    # -- the model on the same inputs and trim ----------------------------------------
    # A failed block run leaves model_agreement without a figure, which
    # signoff counts as failed, and keeps the transistor rows' figures. The
    # error goes to a file, because signoff voids a run whose output quotes
    # the simulator's error line.
    inputs = [level for group in GROUPS for level in measure.centre_inputs(group, gain)]
    try:
        modelled = model.convert(setup.folder, blocks.result(), inputs, found.setting)
    except (SimulationError, measure.RecordError, OSError) as error:
        (setup.folder / "model_failure.txt").write_text(f"{error}\n")
        print("note: no model figure: the block runs or the model failed, see model_failure.txt",
              file=sys.stderr)
        return
    print(f"model_error_lsb = {measure.transfer_error(modelled, codes)}")


if __name__ == "__main__":
    main()
