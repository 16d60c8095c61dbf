# ---------------------------------------------------------------------------
# test_comparator_post.py : trim range from the trim table
# ---------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

from esphal.measure import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "comparator_post.py"
spec = importlib.util.spec_from_file_location("comparator_post", SCRIPT)
comparator_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_post)


def run_script(folder, log_text):
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_smaller_end_in_either_order():
    assert comparator_post.trim_range_mv(16.2, -17.4) == pytest.approx(16.2)
    assert comparator_post.trim_range_mv(17.4, -16.2) == pytest.approx(16.2)


def test_a_swapped_sign_reads_negative():
    assert comparator_post.trim_range_mv(-16.2, 16.3) == pytest.approx(-16.3)
    assert comparator_post.trim_range_mv(16.2, 16.3) == pytest.approx(-16.3)


def test_a_garbled_shift_fails():
    with pytest.raises(RecordError):
        comparator_post.trim_range_mv(math.nan, -16.0)


def test_the_script_reads_the_log(tmp_path):
    done = run_script(tmp_path, "trim_p16_mv = 3.6\ntrim_p31_mv = 16.229\ntrim_m31_mv = -15.902\n")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "trim_range_mv = 15.9020"


def test_a_missing_end_fails(tmp_path):
    done = run_script(tmp_path, "trim_p31_mv = 16.229\n")
    assert done.returncode != 0
    assert "trim_m31_mv" in done.stderr


def test_a_garbled_log_fails(tmp_path):
    done = run_script(tmp_path, "trim_p31_mv = 16.2\ntrim_m31_mv = -nan\n")
    assert done.returncode != 0


def test_a_missing_log_fails(tmp_path):
    done = run_script(tmp_path, None)
    assert done.returncode != 0
