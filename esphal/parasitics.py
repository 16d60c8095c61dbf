# ---------------------------------------------------------------------------
# parasitics.py : top-plate parasitics of the halving capacitors
# ---------------------------------------------------------------------------

import re
import sys

from esphal.measure import RecordError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Top and bottom plates of A and B in each half circuit
HALVES = {
    "p": (("ap", "ap_bottom"), ("bp", "bp_bottom")),
    "n": (("an", "an_bottom"), ("bn", "bn_bottom")),
}

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?$", re.IGNORECASE)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise RecordError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def wire_capacitors(netlist):
    """Capacitors of an extracted netlist as (net, net, farads)."""
    capacitors = []
    for line in netlist.splitlines():
        if not line.startswith(("C", "c")):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise RecordError(f"garbled capacitor line: {line!r}")
        capacitors.append((match.group(1), match.group(2), farads(match.group(3))))
    if not capacitors:
        raise RecordError("no wire capacitance in the netlist")
    return capacitors


def plate_parasitic(capacitors, top, bottom):
    """Capacitance from a top plate to every net but its own bottom plate."""
    total = 0.0
    seen = False
    for first, second, value in capacitors:
        if top not in (first, second):
            continue
        seen = True
        other = second if first == top else first
        if other not in (top, bottom):
            total += value
    if not seen:
        raise RecordError(f"net {top} has no wire capacitance")
    return total


def halving_mismatch(netlist):
    """Per half circuit: A's and B's top-plate parasitics and B - A, in fF."""
    capacitors = wire_capacitors(netlist)
    result = {}
    for half, ((a_top, a_bottom), (b_top, b_bottom)) in HALVES.items():
        a = plate_parasitic(capacitors, a_top, a_bottom) * 1e15
        b = plate_parasitic(capacitors, b_top, b_bottom) * 1e15
        result[half] = (a, b, b - a)
    return result


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m esphal.parasitics EXTRACTED.spice")
    try:
        with open(argv[1]) as handle:
            result = halving_mismatch(handle.read())
    except (OSError, RecordError) as error:
        raise SystemExit(f"parasitics: {error}")
    for half, (a, b, difference) in result.items():
        print(f"half {half}: A {a:.3f} fF, B {b:.3f} fF, B - A {difference:+.3f} fF")
    print(f"ab_mismatch_ff = {max(abs(entry[2]) for entry in result.values()):.3f}")


if __name__ == "__main__":
    main(sys.argv)
