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

OUTP = "v(xdut.xcol.outp)"
OUTN = "v(xdut.xcol.outn)"
DECISION = "v(xdut.xcol.q)"


@dataclasses.dataclass
class Result:
    code: int
    residue: float


def cycle_start(conversion, cycle):
    """Rising clock edge that starts a cycle; conversion 0's cycle 0 holds the reset release."""
    return RESET_CYCLES * PERIOD - PERIOD / 2 + (CYCLES * conversion + cycle) * PERIOD


def stimulus(trim_mode):
    """The shared macro bench with this run's mode, read points and length."""
    return "\n".join([
        f".include {ngspice.ROOT / 'benches/macro_bench.sp'}",
        f".param mode={int(trim_mode)} first_cycle={cycle_start(0, 0):.6g}",
        f".save v(code) {OUTP} {OUTN} {DECISION}",
        f".tran 1n {cycle_start(LONGEST, 0):.6g}",
    ])


class Column:
    """One column of the macro converting back to back in a single transient.

    The null settles fully during the reset, so the first conversion after
    it is valid and is handed out.
    """

    def __init__(self, setup, name, trim_mode=False, temp=None, vdd=None, minutes=90):
        self.vdd = setup.vdd if vdd is None else vdd
        text = ngspice.deck(setup, name, stimulus(trim_mode), temp, vdd)
        self.session = Session(setup, name, text, minutes)
        self.count = 0

    def set_trim(self, setting):
        """Takes effect from the next conversion's first strobe."""
        for bit, level in enumerate(trim.pins(setting)):
            self.session.alter(f"vt{bit}", self.vdd if level else 0)

    def convert(self, vin):
        """Convert one differential input (VRST - VSIG) and read its code and last residue."""
        if self.count >= LONGEST - 1:
            raise RecordError("more conversions than the transient holds")
        self.session.alter("vvin", vin)
        after = cycle_start(self.count + 1, 0)
        self.session.run_to(after - 1.5e-9)
        residue = self.session.value(f"{OUTP} - {OUTN}")
        self.session.run_to(after + 0.8 * PERIOD)
        level = self.session.value("v(code)")
        code = round(level)
        if abs(level - code) > 0.05 or not 0 <= code <= FULL_SCALE_CODE:
            raise RecordError(f"conversion {self.count} read {level:.3f}, not a code")
        self.count += 1
        return Result(code, residue)

    def close(self):
        self.session.close()


def trim_column(setup, temp=27, vdd=1.2, count=1):
    """The production trim, run on the simulated column in one steered transient."""
    column = Column(setup, "trim", trim_mode=True, temp=temp, vdd=vdd)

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
