# ---------------------------------------------------------------------------
# test_ngspice.py : reading printed figures and restoring top cells
# ---------------------------------------------------------------------------

import os

import pytest

from esphal.ngspice import Setup, SimulationError, printed_values, run, top_cell


def test_printed_values_in_asked_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("held0               =  2.500000e-01\nnoise\nheld1 = 1.2e-01\n")
    assert printed_values(log, ["held1", "held0"]) == [0.12, 0.25]


def test_missing_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("held0 = 0.25\nheld1 = failed\n")
    with pytest.raises(SimulationError):
        printed_values(log, ["held0", "held1"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError):
        printed_values(tmp_path / "absent.log", ["held0"])


def test_top_cell_is_restored():
    text = "**.subckt inv a y\n*+ vdd vss\nXM1 y a vss vss sg13_lv_nmos w=1u l=0.13u\n**.ends\n.end\n"
    restored = top_cell(text)
    assert restored.startswith(".subckt inv a y\n+ vdd vss\n")
    assert ".ends" in restored and "\n.end\n" not in restored


def test_log_keeps_the_simulator_order(tmp_path, monkeypatch):
    # A stand-in ngspice writes to both streams in turn; the log keeps that order.
    fake = tmp_path / "bin"
    fake.mkdir()
    script = fake / "ngspice"
    script.write_text("#!/bin/sh\necho 'step one'\necho 'Error: step two failed' >&2\necho 'step three'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    setup = Setup(tmp_path, "", tmp_path / "cells.spice", "tt", 1.2, 27.0)
    with pytest.raises(SimulationError, match="step two"):
        run(setup, "ordered", "* ordered\n.end\n")
    lines = (tmp_path / "ordered.log").read_text().split("\n")
    assert lines[:3] == ["step one", "Error: step two failed", "step three"]
