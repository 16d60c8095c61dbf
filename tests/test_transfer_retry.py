# ---------------------------------------------------------------------------
# test_transfer_retry.py : the transfer bench's rerun of a stalled transient
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import transfer  # noqa: E402
from esphal.ngspice import SimulationError  # noqa: E402


class FakeSetup:
    def __init__(self, folder=Path("/tmp/centres0")):
        self.folder = folder

    def subfolder(self, name):
        return FakeSetup(self.folder / name)


def step_failing_with(message):
    tolerances = []

    def step(setup, value, reltol=None):
        tolerances.append((reltol, setup.folder.name))
        if reltol is not None:
            raise SimulationError(message)
        return value * 2
    return step, tolerances


def test_runs_at_the_loose_tolerance_first():
    tolerances = []

    def step(setup, value, reltol=None):
        tolerances.append(reltol)
        return value + 1
    assert transfer.tolerant(step, FakeSetup(), 3) == 4
    assert tolerances == [transfer.RELTOL]


def test_stalled_transient_runs_again_at_the_bench_tolerance(capsys):
    step, tolerances = step_failing_with("centres0: doAnalyses: TRAN:  Timestep too small; time = 1.8e-06")
    assert transfer.tolerant(step, FakeSetup(), 5) == 10
    assert tolerances == [(transfer.RELTOL, "centres0"), (None, "reltol_1e-4")]
    printed = capsys.readouterr().err
    assert "runs again at 1e-4" in printed
    assert "timestep" not in printed.lower()


def test_other_failures_are_not_retried():
    step, tolerances = step_failing_with("centres0: conversion 2 read 511.500, not a code")
    with pytest.raises(SimulationError):
        transfer.tolerant(step, FakeSetup(), 5)
    assert tolerances == [(transfer.RELTOL, "centres0")]


def test_a_second_stall_fails():
    def step(setup, reltol=None):
        raise SimulationError("trim: the run ended before 3.4e-06 s")
    with pytest.raises(SimulationError):
        transfer.tolerant(step, FakeSetup())
