#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset.py : residual offset after a trim at 27 C, one sample
# ---------------------------------------------------------------------------
# The residual is read in volts. A trim-mode conversion gives the column's
# residue at its last strobe, and a conversion with the references cut to
# a sixteenth brackets the comparator's threshold between its strobes'
# residues to LSB/16, so no trim step is counted.

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, trim
from esphal.conversion import CYCLES, Column, cycle_start
from esphal.measure import LSB, RecordError
from esphal.ngspice import Setup

TRIM_TEMP = 27
TRIM_VDD = 1.2
CONDITIONS = [(-20, 1.08), (-20, 1.32), (80, 1.08), (80, 1.32)]
FIRST_STROBE = 3
WALK = 4

# The VRST sample, read as CSR's bottom plate leaves the summing node at the
# end of cycle 0, against the output common mode that it is taken on
SAMPLE_PROBES = ["v(xdut.xcol.xint.csr_top)", "v(pix_src)", "v(xdut.vcm)"]
SAMPLE = (1, {"line": "v(xdut.xcol.xint.csr_top) - v(pix_src)",
              "common_mode": "(v(xdut.xcol.outp) + v(xdut.xcol.outn)) / 2 - v(xdut.vcm)"})

# Reduced reference: mid-scale sits at an input of one span
SPAN = 0.25 / 16
RESOLUTION_LSB = 0.1

# The residues keep reltol 1e-4 where the macro bench runs at 1e-3: at -20 C
# and 1.32 V a trim-mode residue moved by 117 uV (0.24 LSB) at 1e-3
# (design failures, entry 32).
RELTOL = 1e-4


class Strobes:
    """Strobe by strobe through a trim-mode conversion, the trim set before each."""

    def __init__(self, column, conversion=None, cycle=FIRST_STROBE):
        self.column = column
        self.conversion = column.count if conversion is None else conversion
        self.cycle = cycle

    def reads_high(self, setting):
        if self.cycle >= CYCLES:
            raise RecordError("the strobe search ran past the conversion's last bit cycle")
        self.column.set_trim(setting)
        self.column.session.run_to(cycle_start(self.conversion, self.cycle) + 20e-9)
        self.cycle += 1
        return self.column.decision()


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


def last_strobe_high(column, setting):
    """One trim-mode conversion at a setting, decided on its last strobe."""
    column.set_trim(setting)
    return trim.last_decision(column.convert(0.0).code)


def trim_on_last_strobes(column):
    """The lowest setting whose last strobe reads high.

    The strobes of the first conversion find it to within a step or two,
    because strobe j sees the offset less j e. Whole conversions then walk
    to it, each decided on its last strobe as the production routine does.
    """
    setting = bisect_on_strobes(Strobes(column))
    high = last_strobe_high(column, setting)
    for _ in range(WALK):
        neighbour = setting - 1 if high else setting + 1
        if not trim.LOWEST <= neighbour <= trim.HIGHEST:
            raise RecordError("the column offset is beyond the trim range")
        neighbour_high = last_strobe_high(column, neighbour)
        if high and not neighbour_high:
            return setting
        if neighbour_high and not high:
            return neighbour
        setting = neighbour
    raise RecordError(f"the last strobe did not change within {WALK} steps of the strobe search")


def residual(column, setting):
    """Column offset in LSB at a trim setting, and its resolution.

    The column starts in trim mode; its second conversion runs in normal
    mode on the reduced reference.
    """
    column.set_trim(setting)
    sample = column.convert(0.0, then=False, peek=SAMPLE)
    _, residues, decisions = column.record(SPAN)
    offset, resolution = measure.residual_offset_lsb(sample.residue, measure.threshold_bracket(residues, decisions))
    return offset, resolution, sample.probes


def condition(setup, setting, temp, vdd):
    name = f"residual_{'m' if temp < 0 else 'p'}{abs(temp)}c_{round(vdd * 100)}"
    column = Column(setup.subfolder(name), name, trim_mode=True, temp=temp, vdd=vdd, span=SPAN,
                    probes=SAMPLE_PROBES, reltol=RELTOL)
    try:
        return name, residual(column, setting)
    finally:
        column.close()


def main():
    setup = Setup.from_signoff()

    # -- trim at 27 C and 1.2 V, and the residual there ---------------------------
    column = Column(setup.subfolder("trim"), "trim", trim_mode=True, temp=TRIM_TEMP, vdd=TRIM_VDD, span=SPAN,
                    probes=SAMPLE_PROBES, reltol=RELTOL)
    try:
        setting = trim_on_last_strobes(column)
        results = {"residual_p27c_120": residual(column, setting)}
    finally:
        column.close()
    print(f"trim_setting = {setting}")

    # -- residual at each condition, side by side ------------------------------------
    with concurrent.futures.ThreadPoolExecutor(len(CONDITIONS)) as pool:
        runs = [pool.submit(condition, setup, setting, temp, vdd) for temp, vdd in CONDITIONS]
        results.update(run.result() for run in runs)
    for name, (offset, resolution, sample) in results.items():
        print(f"{name}_lsb = {offset:.3f}")
        print(f"{name}_cm_error_mv = {sample['common_mode'] * 1e3:.2f}")
        print(f"{name}_vrst_error_uv = {sample['line'] * 1e6:.1f}")
        if resolution > RESOLUTION_LSB / 2:
            raise RecordError(f"{name}: the threshold bracket resolves only {2 * resolution:.3f} LSB")
    print(f"resolution_lsb = {2 * max(result[1] for result in results.values()):.3f}")
    print(f"residual_lsb = {abs(measure.worst_magnitude([result[0] for result in results.values()])):.3f}")


if __name__ == "__main__":
    main()
