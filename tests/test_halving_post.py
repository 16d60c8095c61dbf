# ---------------------------------------------------------------------------
# test_halving_post.py : summing-node error per dump
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from esphal.measure import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "halving_post.py"
spec = importlib.util.spec_from_file_location("halving_post", SCRIPT)
halving_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(halving_post)


def test_each_dump_in_microvolts_with_its_sign():
    errors = halving_post.dump_errors_uv([12e-6, -3e-6, 0.0, 5e-6, -1e-6])
    assert errors == pytest.approx([12.0, -3.0, 0.0, 5.0, -1.0])


def test_worst_dump_in_either_order():
    assert halving_post.worst_dump_error_uv([-20e-6, 4e-6, 1e-6, 2e-6, 3e-6]) == pytest.approx(20.0)
    assert halving_post.worst_dump_error_uv([3e-6, 2e-6, 1e-6, 4e-6, -20e-6]) == pytest.approx(20.0)
    assert halving_post.worst_dump_error_uv([10e-6, 0, 0, 0, 20e-6]) == pytest.approx(20.0)


def test_a_missing_dump_fails():
    with pytest.raises(RecordError):
        halving_post.dump_errors_uv([1e-6, 2e-6, 3e-6, 4e-6])


def test_a_garbled_reading_fails():
    with pytest.raises(RecordError):
        halving_post.dump_errors_uv([1e-6, float("nan"), 3e-6, 4e-6, 5e-6])
