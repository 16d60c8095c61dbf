# ---------------------------------------------------------------------------
# test_startup_post.py : known answers for the start-up settling
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from esphal.measure import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "startup_post.py"
spec = importlib.util.spec_from_file_location("startup_post", SCRIPT)
startup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_post)

TIME = np.linspace(0, 6e-6, 12001)
RAMP = 1e-6
VDD = 1.2


def settling(final, start, tau):
    """Zero until start, then an exponential approach to final."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def expected_settle(start, tau):
    """First reading after an exponential enters 1 % of its final value, from the supply's 90 % point."""
    entry = start + tau * math.log(100)
    moments = startup_post.PERIOD / 2 - startup_post.READ_LEAD + startup_post.PERIOD * np.arange(48)
    return moments[moments >= entry][0] - 0.9 * RAMP


def frame_pattern(amplitude, after=0.0):
    """A 12-cycle pattern held at each reading, switched on at a given time."""
    cycle = np.floor((TIME - startup_post.PERIOD / 2 + startup_post.READ_LEAD) / startup_post.PERIOD + 1)
    pattern = amplitude * np.sin(2 * np.pi * (cycle % startup_post.CYCLES) / startup_post.CYCLES)
    return np.where(TIME >= after, pattern, 0.0)


def write_record(folder, taus=None, names=None, pattern=None):
    taus = taus or {}
    pattern = np.zeros(TIME.shape) if pattern is None else pattern
    supply = np.minimum(TIME / RAMP, 1) * VDD
    vectors = {"v(vdd)": supply}
    for label, name in startup_post.SIGNALS.items():
        vectors[name] = settling(0.5, 1e-6, taus.get(label, 0.1e-6)) + pattern
    common = settling(startup_post.VCM, 1e-6, taus.get("cm", 0.1e-6))
    vectors[startup_post.OUTP] = common + 0.1
    vectors[startup_post.OUTN] = common - 0.1
    header = ["time", *(names or vectors)]
    rows = np.column_stack([TIME, *vectors.values()])
    text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    (folder / "startup.txt").write_text(" ".join(header) + "\n" + text + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    startup_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# Supply crossing and readings
# ---------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    supply = np.minimum(TIME / RAMP, 1) * VDD
    assert startup_post.crossing_time(TIME, supply, 0.9 * VDD) == pytest.approx(0.9e-6, rel=1e-6)


def test_crossing_never_reached_fails():
    with pytest.raises(RecordError):
        startup_post.crossing_time(TIME, np.full(TIME.shape, 0.5), 1.08)


def test_readings_fall_before_each_rising_edge():
    moments, readings = startup_post.cycle_readings(TIME, TIME)
    assert moments[0] == pytest.approx(60.5e-9)
    assert np.allclose(np.diff(moments), 125e-9)
    assert np.allclose(readings, moments)


def test_short_record_fails():
    with pytest.raises(RecordError):
        startup_post.cycle_readings(TIME[TIME < 4e-6], TIME[TIME < 4e-6])


# ---------------------------------------------------------------------------
# Settling times and their worst
# ---------------------------------------------------------------------------

def test_settle_times_of_known_exponentials(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"vrefp": 0.4e-6, "cm": 0.2e-6})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_vrefp_us"] == pytest.approx(expected_settle(1e-6, 0.4e-6) * 1e6, abs=1e-3)
    assert figures["settle_bias_us"] == pytest.approx(expected_settle(1e-6, 0.1e-6) * 1e6, abs=1e-3)
    # The common-mode band is 1 % of VCM, and the outputs sit 0.1 V either side of it.
    assert figures["settle_cm_us"] == pytest.approx(expected_settle(1e-6, 0.2e-6) * 1e6, abs=1e-3)


def test_a_steady_frame_pattern_is_settled(tmp_path, monkeypatch, capsys):
    # 20 mV of pattern is four times the 1 % band, but it repeats every frame.
    write_record(tmp_path, pattern=frame_pattern(0.02))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_vcm_us"] == pytest.approx(expected_settle(1e-6, 0.1e-6) * 1e6, abs=1e-3)


def test_a_pattern_that_starts_late_is_not_settled(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, pattern=frame_pattern(0.02, after=3e-6))
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert 2.0 < figures["settle_vcm_us"] < 2.3


@pytest.mark.parametrize("slow, fast", [("bias", "cm"), ("cm", "bias")])
def test_worst_is_picked_in_either_order(tmp_path, monkeypatch, capsys, slow, fast):
    write_record(tmp_path, {slow: 0.38e-6, fast: 0.2e-6})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == figures[f"settle_{slow}_us"]
    assert figures["settle_us"] == pytest.approx(expected_settle(1e-6, 0.38e-6) * 1e6, abs=1e-3)
    assert figures[f"settle_{fast}_us"] < figures["settle_us"]


# ---------------------------------------------------------------------------
# Missing and garbled records
# ---------------------------------------------------------------------------

def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    names = ["v(vdd)", *startup_post.SIGNALS.values(), startup_post.OUTP, "v(xdut.xcol.other)"]
    write_record(tmp_path, names=names)
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 2)
    (tmp_path / "startup.txt").write_text("\n".join(lines))
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_signal_still_drifting_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"vcm": 1e-6})
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_script_exits_non_zero_without_a_record(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
