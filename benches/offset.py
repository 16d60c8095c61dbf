#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset.py : residual offset after a trim at 27 C, one sample
# ---------------------------------------------------------------------------
# The production routine decides each bisection step on whole trim-mode
# conversions, and the transfer bench runs it as it is. Here the same
# bisection decides each step on one strobe of a trim-mode conversion, which
# in a noiseless transient gives the same setting at a sixth of the time:
# every strobe of a trim-mode conversion sees the whole column offset.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import trim
from esphal.conversion import CYCLES, DECISION, Column, cycle_start
from esphal.measure import LSB, RecordError
from esphal.ngspice import Setup

TRIM_TEMP = 27
TRIM_VDD = 1.2
FINE_STEP = 0.23e-3        # volts per trim setting near zero, from the comparator's trim table
CONDITIONS = {-20: [1.08, 1.32], 80: [1.08, 1.32]}
FIRST_STROBE = 3
WIDEST = 8


class Strobes:
    """Strobe by strobe through trim-mode conversions, the trim set before each."""

    def __init__(self, column, conversion=None, cycle=FIRST_STROBE):
        # conversions are counted from the reset, the discarded one included
        self.column = column
        self.conversion = column.count if conversion is None else conversion
        self.cycle = cycle

    def reads_high(self, setting):
        self.column.set_trim(setting)
        self.column.session.run_to(cycle_start(self.conversion, self.cycle) + 20e-9)
        level = self.column.session.value(DECISION) / self.column.vdd
        if 0.2 < level < 0.8:
            raise RecordError(f"the decision reads {level:.2f} of the supply, neither 0 nor 1")
        self.cycle += 1
        if self.cycle >= CYCLES:
            self.conversion, self.cycle = self.conversion + 1, 0
        return level > 0.5


def bisect_on_strobes(strobes):
    """The trim bisection with one strobe a step: the lowest setting that reads high."""
    low, high = trim.LOWEST - 1, trim.HIGHEST + 1
    while high - low > 1:
        middle = (low + high) // 2
        if strobes.reads_high(middle):
            high = middle
        else:
            low = middle
    if high > trim.HIGHEST or high == trim.LOWEST:
        raise RecordError("the column offset is beyond the trim range")
    return high


def steps_to_flip(strobes, setting):
    """Trim steps from the trimmed setting to the sign change.

    The residual offset lies within that many steps of zero.
    """
    first = strobes.reads_high(setting)
    for step in range(1, WIDEST):
        current = setting - step if first else setting + step
        if not trim.LOWEST <= current <= trim.HIGHEST:
            break
        if strobes.reads_high(current) != first:
            return step
    raise RecordError(f"the decision did not change within {WIDEST} trim steps")


def main():
    setup = Setup.from_signoff()

    # -- trim at 27 C and 1.2 V ----------------------------------------------------
    column = Column(setup, "trim", trim_mode=True, temp=TRIM_TEMP, vdd=TRIM_VDD)
    try:
        setting = bisect_on_strobes(Strobes(column))
    finally:
        column.close()
    print(f"trim_setting = {setting}")

    # -- residual at each condition --------------------------------------------------
    worst = 0.0
    for temp, supplies in CONDITIONS.items():
        column = Column(setup, f"residual{temp:+d}", trim_mode=True, temp=temp, vdd=supplies[0])
        try:
            first = column.count
            for index, vdd in enumerate(supplies):
                # a new supply gets six cycles to settle
                if index:
                    column.session.run_to(cycle_start(first + index, 0))
                    column.session.alter("vlevel", vdd)
                    column.vdd = vdd
                steps = steps_to_flip(Strobes(column, first + index, FIRST_STROBE + 3 * index), setting)
                residual = steps * FINE_STEP / LSB
                print(f"residual_{'m' if temp < 0 else 'p'}{abs(temp)}c_{round(vdd * 100)}_lsb = {residual:.3f}")
                worst = max(worst, residual)
        finally:
            column.close()
    print(f"residual_lsb = {worst:.3f}")


if __name__ == "__main__":
    main()
