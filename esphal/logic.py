# ---------------------------------------------------------------------------
# logic.py : summary lines of the Icarus testbenches
# ---------------------------------------------------------------------------

import re

from esphal.measure import RecordError

SUMMARY = re.compile(r"^logic_summary bench=(\w+) checks=(\d+) failures=(\d+)\s*$")


def summary(log, bench, least_checks=1):
    """Checks and failures that one testbench printed on its closing line.

    A log with no closing line, two of them, or fewer checks than expected
    did not run to its end and is refused.
    """
    found = []
    for line in log.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench:
            found.append((int(match.group(2)), int(match.group(3))))
    if len(found) != 1:
        raise RecordError(f"{bench}: {len(found)} summary lines, not one")
    checks, failures = found[0]
    if checks < least_checks:
        raise RecordError(f"{bench}: {checks} checks, fewer than {least_checks}")
    if failures > checks:
        raise RecordError(f"{bench}: {failures} failures in {checks} checks")
    return checks, failures
