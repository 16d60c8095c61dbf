#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from esphal.logic import summary
from esphal.measure import RecordError

SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL     = ROOT / "model" / "column.sv"
PARAMS    = ROOT / "tests" / "cases" / "logic_model.params"

# least checks of a complete run: the ramp alone makes about 80,000
BENCHES = {
    "sequencer": (ROOT / "benches" / "logic" / "sequencer_tb.sv", 50000),
    "reset":     (ROOT / "benches" / "logic" / "reset_tb.sv", 500),
}


def run(name, source, least_checks, work):
    image = work / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                    str(SEQUENCER), str(MODEL), str(source)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={PARAMS}"],
                            capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    if result.returncode != 0:
        raise RecordError(f"{name}: vvp exited with {result.returncode}")
    return summary(result.stdout, name, least_checks)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    total = 0
    for name, (source, least_checks) in BENCHES.items():
        checks, failures = run(name, source, least_checks, work)
        print(f"{name}_checks = {checks}")
        print(f"{name}_failures = {failures}")
        total += failures
    print(f"failures = {total}")


if __name__ == "__main__":
    main()
