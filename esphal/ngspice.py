# ---------------------------------------------------------------------------
# ngspice.py : deck assembly and batch runs for command benches
# ---------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LEVELS = ["spice/pixel.sp", "spice/macro.sp", "spice/column.sp"]
SEQUENCER = "build/rtl/sequencer.vvp"

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such vector|failed!|unable to open|too (few|many) parameters",
                   re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    """Where and at which conditions a bench simulates."""

    folder: Path
    header: str
    netlist: Path
    process: str
    vdd: float
    temp: float
    seed: int = 0

    @classmethod
    def from_signoff(cls):
        """The corner, sample and cells that signoff hands a command bench."""
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]),
                       Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                       Path(os.environ["SIGNOFF_NETLIST"]),
                       os.environ["SIGNOFF_PROCESS"],
                       float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]),
                       int(os.environ.get("SIGNOFF_SEED") or 0))
        except KeyError as missing:
            raise SimulationError(f"not started by signoff: {missing} is not set") from None

    def subfolder(self, name):
        """The same conditions in a run folder of its own, for a run beside others."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        settings = self.folder / ".spiceinit"
        if settings.exists():
            shutil.copyfile(settings, folder / ".spiceinit")
        return dataclasses.replace(self, folder=folder)

    @classmethod
    def standalone(cls, folder, process="tt", vdd=1.2, temp=27.0, seed=0):
        """The same for a run outside signoff, from the committed netlists."""
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        models = KIT / "libs.tech/ngspice/models"
        end = "_mismatch" if seed else ""
        passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
        lines = [f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
                 f".lib {models}/cornerCAP.lib cap_{passive}{end}",
                 f".lib {models}/cornerRES.lib res_{passive}{end}",
                 f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
        cells = []
        for path in sorted((ROOT / "build/netlist").glob("*.spice")):
            cells.append(top_cell(path.read_text()))
        cells.append(f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join(cells))
        osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
        (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                                                     [f"osdi {path}" for path in osdi]) + "\n")
        return cls(folder, "\n".join(lines) + "\n", netlist, process, vdd, temp, seed)


def top_cell(text):
    """xschem comments out its top cell's .subckt and .ends; restore them."""
    text = re.sub(r"(?m)^\*\*\.subckt", ".subckt", text)
    text = re.sub(r"(?m)^\*\+", "+", text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def levels(setup):
    """The column, macro and pixel levels, with the sequencer linked into the run folder."""
    link = setup.folder / "sequencer.vvp"
    if not link.exists():
        link.symlink_to(ROOT / SEQUENCER)
    text = []
    for name in LEVELS:
        body = (ROOT / name).read_text()
        body = body.replace(f"$ROOT/{SEQUENCER}", "sequencer.vvp")
        text.append(body)
    return "\n".join(text)


def deck(setup, title, body, temp=None, vdd=None):
    """A whole deck: conditions, cells, the levels above them and the bench body.

    temp and vdd replace the corner's, for a step such as a trim that runs
    at fixed conditions on the corner's process.
    """
    lines = [f"* {title}", setup.header]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines += [f".include {setup.netlist}", levels(setup), body, ".end"]
    return "\n".join(lines) + "\n"


def run(setup, name, text, minutes=60):
    """Run a deck in the setup's folder and return its printed values."""
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    # Standard error joins a line-buffered standard output as ngspice writes
    # them, so an error line stays beside the step where it happened.
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=setup.folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of its {minutes} minutes") from None
    log = done.stdout
    (setup.folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[:2] or done.returncode}); see {setup.folder / name}.log")
    return {key.lower(): float(value) for key, value in VALUE.findall(log)}


def printed_values(path, names):
    """The named values that a deck printed as 'name = number' in its log; every one must be there."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"no log to read: {error}") from None
    found = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{path} printed no {', '.join(missing)}")
    return [found[name.lower()] for name in names]
