# ---------------------------------------------------------------------------
# test_offset_search.py : trim searches of the offset bench on a fake column
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset  # noqa: E402
from esphal.conversion import Result, cycle_start  # noqa: E402
from esphal.measure import RecordError  # noqa: E402

STEP = 0.23   # mV per trim setting


class FakeSession:
    def __init__(self):
        self.times = []

    def run_to(self, moment):
        self.times.append(moment)


class FakeColumn:
    """A column that reads high where offset plus trim, less j e at strobe j, is positive (mV)."""

    def __init__(self, offset_mv, error_mv=0.0, level=None):
        self.offset_mv = offset_mv
        self.error_mv = error_mv
        self.setting = 0
        self.count = 0
        self.forced = level
        self.session = FakeSession()
        self.strobe = 0

    def set_trim(self, setting):
        self.setting = setting

    def seen(self, strobe):
        return self.offset_mv + STEP * self.setting - strobe * self.error_mv

    def decision(self):
        if self.forced is not None:
            raise RecordError("the decision reads 0.50 of the supply, neither 0 nor 1")
        self.strobe += 1
        return self.seen(self.strobe - 1) > 0

    def convert(self, vin, then=None):
        bits = [1 if self.seen(j) > 0 else 0 for j in range(10)]
        self.count += 1
        return Result(sum(bit << (9 - j) for j, bit in enumerate(bits)), 0.0)


def test_bisection_finds_the_lowest_high_setting():
    assert offset.bisect_on_strobes(offset.Strobes(FakeColumn(1.0))) == -4
    assert offset.bisect_on_strobes(offset.Strobes(FakeColumn(-1.0))) == 5


def test_strobes_start_in_the_first_conversion():
    column = FakeColumn(1.0)
    offset.bisect_on_strobes(offset.Strobes(column))
    assert column.session.times[0] == pytest.approx(cycle_start(0, offset.FIRST_STROBE) + 20e-9)
    assert len(column.session.times) == 6


def test_last_strobes_correct_the_strobe_search():
    # 0.1 mV a dump: the strobe search sees up to 0.8 mV less than the last strobe
    column = FakeColumn(1.0, error_mv=0.1)
    setting = offset.trim_on_last_strobes(column)
    assert 0 < 1.0 + STEP * setting - 9 * 0.1 <= STEP + 1e-12
    assert setting == 0


def test_last_strobes_walk_both_ways():
    assert offset.trim_on_last_strobes(FakeColumn(-1.0, error_mv=0.1)) == 9
    assert offset.trim_on_last_strobes(FakeColumn(1.0, error_mv=-0.05)) == -6


def test_a_walk_that_never_flips_fails():
    with pytest.raises(RecordError):
        offset.trim_on_last_strobes(FakeColumn(0.0, error_mv=1.0))


def test_a_decision_between_rails_fails():
    with pytest.raises(RecordError):
        offset.bisect_on_strobes(offset.Strobes(FakeColumn(1.0, level=0.6)))


def test_an_offset_beyond_the_trim_fails():
    with pytest.raises(RecordError):
        offset.bisect_on_strobes(offset.Strobes(FakeColumn(20.0)))
