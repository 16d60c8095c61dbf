# ---------------------------------------------------------------------------
# test_buffer_post.py : known answers for the buffer margins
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

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "buffer_post.py"
spec = importlib.util.spec_from_file_location("buffer_post", SCRIPT)
buffer_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer_post)

FREQUENCY = np.logspace(1, 9, 801)


def two_pole_loop(dc_gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def follower(loop):
    return loop / (1 + loop)


def write_record(folder, margins_by_case):
    """A wrdata file whose follower cases have the given second poles."""
    header = ["frequency"]
    columns = [FREQUENCY]
    for pin, out in buffer_post.CASES.values():
        loop = two_pole_loop(1000, 1e4, margins_by_case.get(out, 1e8))
        for name, vector in ((pin, np.full(FREQUENCY.shape, 1 + 0j)), (out, follower(loop))):
            header += [f"v({name})", f"v({name})"]
            columns += [vector.real, vector.imag]
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    (folder / "buffer.txt").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    buffer_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# Loop gain from the closed loop
# ---------------------------------------------------------------------------

def test_loop_gain_of_a_follower_at_two_thirds_is_two():
    assert buffer_post.loop_gain(np.array([2 / 3 + 0j]))[0] == pytest.approx(2)


def test_loop_gain_recovers_the_loop():
    loop = two_pole_loop(1000, 1e4, 1e7)
    assert np.allclose(buffer_post.loop_gain(follower(loop)), loop, rtol=1e-9)


def test_margin_of_a_known_two_pole_loop():
    # unity gain at 10 MHz with the second pole there: 45 degrees
    loop = two_pole_loop(1000, 1e4, 1e7)
    crossing = np.abs(loop) <= 1
    frequency = FREQUENCY[np.argmax(crossing)]
    expected = 180 - math.degrees(math.atan(frequency / 1e4) + math.atan(frequency / 1e7))
    margin = buffer_post.phase_margin_deg(FREQUENCY, buffer_post.loop_gain(follower(loop)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 55


# ---------------------------------------------------------------------------
# Worst case over the cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("weak, strong", [("vrefp_cp", "vcm_ch"), ("vcm_ch", "vrefp_cp")])
def test_worst_case_is_picked_in_either_order(tmp_path, monkeypatch, capsys, weak, strong):
    write_record(tmp_path, {weak: 5e6, strong: 1e9})
    figures = run_main(tmp_path, monkeypatch, capsys)
    weakest = min(value for name, value in figures.items() if name != "pm_deg")
    assert figures["pm_deg"] == weakest
    assert figures["pm_deg"] < 40
    names = {out: name for name, (pin, out) in buffer_post.CASES.items()}
    assert figures[names[weak]] == weakest
    assert figures[names[strong]] > 80


# ---------------------------------------------------------------------------
# Missing and garbled records
# ---------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(OSError):
        run_main(tmp_path, monkeypatch, capsys)


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {})
    text = (tmp_path / "buffer.txt").read_text().replace("v(vcm_ch)", "v(vcm_xx)")
    (tmp_path / "buffer.txt").write_text(text)
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {})
    lines = (tmp_path / "buffer.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    (tmp_path / "buffer.txt").write_text("\n".join(lines))
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_short_row_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {})
    lines = (tmp_path / "buffer.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    (tmp_path / "buffer.txt").write_text("\n".join(lines))
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)


def test_script_exits_non_zero_without_a_record(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
