# ---------------------------------------------------------------------------
# conversion.py : the macro converting in a steered transient
# ---------------------------------------------------------------------------

import dataclasses

from . import ngspice, trim
from .measure import FULL_SCALE_CODE, RecordError
from .session import Session

PERIOD = 125e-9
CYCLES = 12
RESET_CYCLES = 16
LONGEST = 64

REFERENCE_MID = 0.6
STROBES = range(3, CYCLES + 1)     # cycle 12 is the next conversion's cycle 0
MODE_CHANGE = 10                   # before cycle 0's phase-1 enables are registered

OUTP = "v(xdut.xcol.outp)"
OUTN = "v(xdut.xcol.outn)"
DECISION = "v(xdut.xcol.q)"


@dataclasses.dataclass
class Result:
    code: int
    residue: float
    probes: dict = dataclasses.field(default_factory=dict)


def cycle_start(conversion, cycle):
    """Rising clock edge that starts a cycle; conversion 0's cycle 0 holds the reset release."""
    return RESET_CYCLES * PERIOD - PERIOD / 2 + (CYCLES * conversion + cycle) * PERIOD


def stimulus(trim_mode, span=None, probes=(), reltol=None):
    """The shared macro bench with this run's mode, references, read points and length.

    span, where given, replaces VREFP - VREFN about the same mid-point, and
    reltol the bench's tolerance.
    """
    references = ""
    if span is not None:
        references = f" vrefp={REFERENCE_MID + span / 2:.9g} vrefn={REFERENCE_MID - span / 2:.9g}"
    return "\n".join([
        f".include {ngspice.ROOT / 'benches/macro_bench.sp'}",
        f".options reltol={reltol:g}" if reltol else "",
        f".param mode={int(trim_mode)} first_cycle={cycle_start(0, 0):.6g}{references}",
        f".save v(code) {OUTP} {OUTN} {DECISION} {' '.join(probes)}",
        f".tran 1n {cycle_start(LONGEST, 0):.6g}",
    ])


class Column:
    """One column of the macro converting back to back in a single transient.

    The null settles fully during the reset, so the first conversion after
    it is valid and is handed out.
    """

    def __init__(self, setup, name, trim_mode=False, temp=None, vdd=None, minutes=90, span=None, probes=(),
                 reltol=None):
        self.vdd = setup.vdd if vdd is None else vdd
        text = ngspice.deck(setup, name, stimulus(trim_mode, span, probes, reltol), temp, vdd)
        self.session = Session(setup, name, text, minutes)
        self.count = 0
        self.next_mode = None

    def set_trim(self, setting):
        """Takes effect from the next conversion's first strobe."""
        for bit, level in enumerate(trim.pins(setting)):
            self.session.alter(f"vt{bit}", self.vdd if level else 0)

    def _start(self, vin, then):
        if self.count >= LONGEST - 1:
            raise RecordError("more conversions than the transient holds")
        self.session.alter("vvin", vin)
        self.next_mode = then

    def _mode_change(self):
        """TRIM_MODE for the next conversion.

        The sequencer registers cycle 0's phase-1 enables in cycle 11 of the
        conversion before, so the pin moves in cycle 10 of the running one.
        """
        if self.next_mode is not None:
            self.session.run_to(cycle_start(self.count, MODE_CHANGE) + 40e-9)
            self.session.alter("vmode", self.vdd if self.next_mode else 0)
            self.next_mode = None

    def _finish(self):
        after = cycle_start(self.count + 1, 0)
        self.session.run_to(after + 0.8 * PERIOD)
        level = self.session.value("v(code)")
        code = round(level)
        if abs(level - code) > 0.05 or not 0 <= code <= FULL_SCALE_CODE:
            raise RecordError(f"conversion {self.count} read {level:.3f}, not a code")
        self.count += 1
        return code

    def convert(self, vin, then=None, peek=None):
        """Convert one differential input (VRST - VSIG) and read its code and last residue.

        then, where given, is TRIM_MODE for the conversion that follows.
        peek, a cycle and named expressions, reads those 2 ns before that
        cycle starts.
        """
        self._start(vin, then)
        probes = {}
        if peek is not None:
            cycle, expressions = peek
            self.session.run_to(cycle_start(self.count, cycle) - 2e-9)
            probes = {name: self.session.value(expression) for name, expression in expressions.items()}
        self._mode_change()
        self.session.run_to(cycle_start(self.count + 1, 0) - 1.5e-9)
        residue = self.session.value(f"{OUTP} - {OUTN}")
        return Result(self._finish(), residue, probes)

    def record(self, vin, then=None):
        """Convert one input and read the residue before, and the decision of, each strobe.

        The SR latch holds each decision until the next strobe, so it is read
        with the next residue, and the last one is the code's LSB. One stop a
        strobe: a stop 20 ns after the strobe, then a run across the falling
        edge, ended in "timestep too small" at node ibias in two runs.
        """
        self._start(vin, then)
        residues, decisions = [], []
        for cycle in STROBES:
            self.session.run_to(cycle_start(self.count, cycle) - 1.5e-9)
            if residues:
                decisions.append(self.decision())
            residues.append(self.session.value(f"{OUTP} - {OUTN}"))
            if cycle == MODE_CHANGE:
                self._mode_change()
        code = self._finish()
        decisions.append(bool(code & 1))
        return Result(code, residues[-1]), residues, decisions

    def decision(self):
        """The comparator's SR latch, read as high or low."""
        level = self.session.value(DECISION) / self.vdd
        if 0.2 < level < 0.8:
            raise RecordError(f"the decision reads {level:.2f} of the supply, neither 0 nor 1")
        return level > 0.5

    def close(self):
        self.session.close()


def trim_column(setup, temp=27, vdd=1.2, count=1, reltol=None):
    """The production trim, run on the simulated column in one steered transient."""
    column = Column(setup, "trim", trim_mode=True, temp=temp, vdd=vdd, reltol=reltol)

    def trial(setting, repeats):
        codes = []
        for _ in range(repeats):
            column.set_trim(setting)
            codes.append(column.convert(0.0).code)
        return codes

    try:
        return trim.bisect(trial, count)
    finally:
        column.close()
