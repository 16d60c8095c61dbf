# ---------------------------------------------------------------------------
# test_transfer_centres.py : the centres' columns waiting for the trim
# ---------------------------------------------------------------------------

import concurrent.futures
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import transfer  # noqa: E402
from esphal.ngspice import SimulationError  # noqa: E402


class FakeColumn:
    def __init__(self, codes=()):
        self.closed = False
        self.codes = list(codes)
        self.settings = []

    def set_trim(self, setting):
        self.settings.append(setting)

    def convert(self, vin):
        return type("Result", (), {"code": self.codes.pop(0)})()

    def close(self):
        self.closed = True


def finished(value=None, error=None):
    future = concurrent.futures.Future()
    if error is None:
        future.set_result(value)
    else:
        future.set_exception(error)
    return future


def test_every_reset_that_ran_is_handed_back_in_order():
    columns = [FakeColumn(), FakeColumn(), FakeColumn()]
    assert transfer.waiting_columns([finished(column) for column in columns]) == columns


def test_a_failed_reset_closes_the_others_and_raises():
    first, last = FakeColumn(), FakeColumn()
    runs = [finished(first), finished(error=SimulationError("centres1: timestep too small")), finished(last)]
    with pytest.raises(SimulationError, match="centres1"):
        transfer.waiting_columns(runs)
    assert first.closed and last.closed


def test_a_group_converts_at_the_trim_setting_and_closes():
    column = FakeColumn([1008, 16, 888])
    assert transfer.convert_group(column, -5, [0.49, 0.008, 0.43]) == [1008, 16, 888]
    assert column.settings == [-5] and column.closed


def test_a_group_that_fails_still_closes():
    column = FakeColumn([1008])
    with pytest.raises(IndexError):
        transfer.convert_group(column, 3, [0.49, 0.008])
    assert column.closed
