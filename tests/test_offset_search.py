# ---------------------------------------------------------------------------
# test_offset_search.py : strobe-wise trim search on a fake column
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from esphal.conversion import cycle_start  # noqa: E402
from esphal.measure import RecordError  # noqa: E402


class FakeSession:
    def __init__(self, column):
        self.column = column
        self.times = []

    def run_to(self, moment):
        self.times.append(moment)

    def value(self, expression):
        return self.column.level()


class FakeColumn:
    """A column whose decision is high when offset plus trim reads positive (mV)."""

    def __init__(self, offset_mv, level=None):
        self.offset_mv = offset_mv
        self.setting = 0
        self.vdd = 1.2
        self.count = 1
        self.forced = level
        self.session = FakeSession(self)

    def set_trim(self, setting):
        self.setting = setting

    def level(self):
        if self.forced is not None:
            return self.forced
        return self.vdd if self.offset_mv + 0.23 * self.setting > 0 else 0.0


def test_bisection_finds_the_lowest_high_setting():
    assert offset.bisect_on_strobes(offset.Strobes(FakeColumn(1.0))) == -4
    assert offset.bisect_on_strobes(offset.Strobes(FakeColumn(-1.0))) == 5


def test_strobes_start_after_the_discarded_conversion():
    column = FakeColumn(1.0)
    offset.bisect_on_strobes(offset.Strobes(column))
    assert column.session.times[0] == pytest.approx(cycle_start(1, offset.FIRST_STROBE) + 20e-9)


def test_steps_to_flip_counts_both_ways():
    assert offset.steps_to_flip(offset.Strobes(FakeColumn(0.5)), 1) == 4
    assert offset.steps_to_flip(offset.Strobes(FakeColumn(-0.3)), 0) == 2


def test_a_decision_between_rails_fails():
    with pytest.raises(RecordError):
        offset.bisect_on_strobes(offset.Strobes(FakeColumn(1.0, level=0.6)))


def test_a_search_that_never_flips_fails():
    with pytest.raises(RecordError):
        offset.steps_to_flip(offset.Strobes(FakeColumn(10.0)), 0)
