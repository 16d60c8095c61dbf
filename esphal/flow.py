# ---------------------------------------------------------------------------
# flow.py : violations, slack and power from the sequencer's flow
# ---------------------------------------------------------------------------

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from esphal.measure import RecordError

STAGES   = "ihp-sg13g2/sequencer/base"
CORNERS  = ("slow", "fast")
# OpenSTA reports an unconstrained design as a slack of about 1e30
FAR_SLACK_NS = 1e4


# ---------------------------------------------------------------------------
# Slack and power
# ---------------------------------------------------------------------------

def figures(text):
    """Worst slack per check and corner in ns, and typical power in W."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in ("setup", "hold", "power"):
            raise RecordError(f"figures report: unread line {line!r}")
        key = (fields[0], fields[1])
        if key in table:
            raise RecordError(f"figures report: {key} given twice")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise RecordError(f"figures report: {line!r} holds no number") from error
        if not math.isfinite(value):
            raise RecordError(f"figures report: {line!r} is not finite")
        table[key] = value

    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in table:
                raise RecordError(f"figures report: no {check} slack at {corner}")
            if abs(table[(check, corner)]) > FAR_SLACK_NS:
                raise RecordError(f"figures report: {check} at {corner} is unconstrained")
    if ("power", "typ") not in table or table[("power", "typ")] <= 0:
        raise RecordError("figures report: no typical power")
    return table


def worst_slack(table, check):
    return min(table[(check, corner)] for corner in CORNERS)


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def last_count(text, pattern, what):
    """The count on the last line that matches, which is the final pass."""
    found = re.findall(pattern, text)
    if not found:
        raise RecordError(f"{what}: not reported")
    return int(found[-1])


def router_violations(route_log, drc_report):
    """Detailed-route violations, from the log, agreeing with its report."""
    count = last_count(route_log, r"Number of violations = (\d+)\.", "detailed route")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().startswith("violation type"))
    if listed != count:
        raise RecordError(f"detailed route: log says {count} violations, report lists {listed}")
    return count


def antenna_violations(route_log):
    nets = last_count(route_log, r"Found (\d+) net violations", "antenna nets")
    pins = last_count(route_log, r"Found (\d+) pin violations", "antenna pins")
    return nets + pins


def layout_violations(lyrdb):
    """KLayout DRC items: (counted, density), from the flow's report database.

    Density and coverage rules hold over a whole chip after metal fill, in
    windows of 800 um, so they are returned apart from the rest.
    """
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise RecordError(f"layout DRC: garbled report ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise RecordError("layout DRC: not a report database")

    described = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            described[name] = (category.findtext("description") or "").lower()

    counted = 0
    density = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in described:
            raise RecordError(f"layout DRC: item of unknown rule {name!r}")
        if "density" in described[name] or "coverage" in described[name]:
            density += 1
        else:
            counted += 1
    return counted, density


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    return path.read_text(errors="replace")


def main(work):
    work = Path(work)
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES

    route_log = read(logs / "5_2_route.log")
    router = router_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    layout, density = layout_violations(read(reports / "6_drc.lyrdb"))
    table = figures(read(reports / "6_figures.rpt"))

    print(f"router_violations = {router}")
    print(f"antenna_violations = {antenna}")
    print(f"layout_violations = {layout}")
    print(f"density_rules_open = {density}")
    print(f"violations = {router + antenna + layout}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {table[(check, corner)]:.4f}")
    print(f"setup_slack_ns = {worst_slack(table, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(table, 'hold'):.4f}")
    print(f"power_estimate_uw = {table[('power', 'typ')] * 1e6:.2f}")
    print("note: power_estimate_uw is an OpenSTA estimate at the typical corner "
          "with its default input activity, not a simulation")
    print("note: density_rules_open counts the chip-level density and coverage "
          "rules, which hold after metal fill over the whole chip, not in this block")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/flow")
