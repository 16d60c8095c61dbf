# ---------------------------------------------------------------------------
# test_logic.py : closing lines of the Icarus testbenches
# ---------------------------------------------------------------------------

import pytest

from esphal.logic import summary
from esphal.measure import RecordError

LOG = """\
FAIL 17127 ns: first dump not forced to subtract
FAIL 17252 ns: code 517 for an expected 5
logic_summary bench=sequencer checks=81826 failures=2
benches/logic/sequencer_tb.sv:328: $finish called at 3109503000 (1ps)
"""


def test_checks_and_failures_as_printed():
    assert summary(LOG, "sequencer") == (81826, 2)
    assert summary(LOG.replace("failures=2", "failures=0"), "sequencer") == (81826, 0)


def test_the_other_bench_is_not_read():
    with pytest.raises(RecordError):
        summary(LOG, "reset")


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("logic_summary", "summary"),
    LOG.replace("failures=2", "failures=two"),
    LOG.replace("failures=2", "failures=90000"),
    LOG + "logic_summary bench=sequencer checks=81826 failures=0\n",
])
def test_a_missing_or_garbled_summary_fails(log):
    with pytest.raises(RecordError):
        summary(log, "sequencer")


def test_a_run_cut_short_fails():
    with pytest.raises(RecordError):
        summary(LOG.replace("checks=81826", "checks=120"), "sequencer", least_checks=50000)
