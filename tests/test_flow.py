# ---------------------------------------------------------------------------
# test_flow.py : violations, slack and power of the sequencer flow
# ---------------------------------------------------------------------------

import pytest

from esphal import flow
from esphal.measure import RecordError

FIGURES = """\
setup  slow         36.1140
hold   slow          0.5397
setup  fast         36.8519
hold   fast          0.1850
power  typ       3.2198e-05
"""

ROUTE_LOG = """\
    Completing 70% with 25 violations.
[INFO DRT-0199]   Number of violations = 25.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M2Fil.h/k</name><description>Metal2 and Metal2:filler coverage ratio [%] = 25.00 .. 75.00</description></category>
 </categories>
 <items>
  <item><category>'M1.b'</category><cell>sequencer</cell></item>
  <item><category>'M1.b'</category><cell>sequencer</cell></item>
  <item><category>'M1.j/k'</category><cell>sequencer</cell></item>
  <item><category>'M2Fil.h/k'</category><cell>sequencer</cell></item>
 </items>
</report-database>
"""


# -- slack and power -----------------------------------------------------------

def test_slack_and_power_read_as_printed():
    table = flow.figures(FIGURES)
    assert table[("setup", "slow")] == pytest.approx(36.114)
    assert table[("hold", "fast")] == pytest.approx(0.185)
    assert table[("power", "typ")] == pytest.approx(32.198e-6)


def test_worst_slack_in_either_order():
    table = flow.figures(FIGURES)
    assert flow.worst_slack(table, "setup") == pytest.approx(36.114)
    assert flow.worst_slack(table, "hold") == pytest.approx(0.185)
    swapped = FIGURES.replace("0.5397", "X").replace("0.1850", "0.5397").replace("X", "0.1850")
    assert flow.worst_slack(flow.figures(swapped), "hold") == pytest.approx(0.185)


def test_negative_slack_keeps_its_sign():
    table = flow.figures(FIGURES.replace("0.1850", "-0.1850"))
    assert flow.worst_slack(table, "hold") == pytest.approx(-0.185)


@pytest.mark.parametrize("report", [
    "",
    FIGURES.replace("hold   fast          0.1850\n", ""),
    FIGURES.replace("36.8519", "nan"),
    FIGURES.replace("36.8519", "thirty"),
    FIGURES.replace("setup  fast", "setup  fast  extra"),
    FIGURES.replace("36.8519", "1e+30"),
    FIGURES + "setup  slow  1.0\n",
    FIGURES.replace("power  typ       3.2198e-05\n", ""),
])
def test_a_missing_or_garbled_figures_report_fails(report):
    with pytest.raises(RecordError):
        flow.figures(report)


# -- violations ------------------------------------------------------------------

def test_router_violations_from_the_last_pass():
    assert flow.router_violations(ROUTE_LOG, "") == 0
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    report = "  violation type: Short\n    srcs: a b\n  violation type: Metal2 spacing\n"
    assert flow.router_violations(log, report) == 2


def test_router_report_that_disagrees_with_the_log_fails():
    with pytest.raises(RecordError):
        flow.router_violations(ROUTE_LOG, "  violation type: Short\n")


def test_antenna_violations_from_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 0
    assert flow.antenna_violations("Found 3 net violations.\nFound 4 pin violations.\n") == 7


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = .\n"])
def test_a_route_log_without_a_count_fails(log):
    with pytest.raises(RecordError):
        flow.router_violations(log, "")
    with pytest.raises(RecordError):
        flow.antenna_violations(log)


def test_layout_violations_keep_density_apart():
    assert flow.layout_violations(LYRDB) == (2, 2)


@pytest.mark.parametrize("report", [
    "",
    LYRDB[: len(LYRDB) // 2],
    "<html><body/></html>",
    LYRDB.replace("<category>'M1.b'</category><cell>sequencer</cell></item>\n  <item>", "<category>'V9.z'</category><cell>sequencer</cell></item>\n  <item>", 1),
])
def test_a_missing_or_garbled_layout_report_fails(report):
    with pytest.raises(RecordError):
        flow.layout_violations(report)


def test_a_missing_report_file_fails(tmp_path):
    with pytest.raises(RecordError):
        flow.read(tmp_path / "6_figures.rpt")
