# ---------------------------------------------------------------------------
# trim.py : production offset trim of one column
# ---------------------------------------------------------------------------

import dataclasses
import json

from .measure import FULL_SCALE_CODE, RecordError

# The comparator trim is sign and magnitude: TRIM[5] is the sign (1 adds a
# positive offset), TRIM[4:0] the magnitude.
LOWEST = -31
HIGHEST = 31


def pins(setting):
    """TRIM[5:0] for a signed setting, as a list of bits t0 to t5."""
    if not LOWEST <= setting <= HIGHEST:
        raise ValueError(f"trim setting {setting} is outside {LOWEST} to {HIGHEST}")
    magnitude = abs(setting)
    bits = [(magnitude >> k) & 1 for k in range(5)]
    return bits + [1 if setting > 0 else 0]


def last_decision(code):
    """The decision of the last strobe, which is the code's LSB: True where it read high."""
    if not isinstance(code, int) or not 0 <= code <= FULL_SCALE_CODE:
        raise RecordError(f"trim-mode code {code!r} is not a 10-bit code")
    return bool(code & 1)


def reads_high(codes):
    """Majority vote of trim-mode conversions: True where the offset reads positive.

    Each conversion counts by its last strobe alone. With a summing-node
    error e, strobe j of a trim-mode conversion sees the offset less j e, so
    near the trimmed point a code such as 960 or 63 is neither 0 nor full
    scale, and only the last strobe sees the offset at which the residual is
    read.
    """
    if not codes:
        raise RecordError("no conversion in this trim step")
    votes = sum(1 if last_decision(code) else -1 for code in codes)
    if votes == 0:
        raise RecordError(f"a tie in {len(codes)} conversions: use an odd count")
    return votes > 0


@dataclasses.dataclass
class Trim:
    setting: int
    status: str          # "trimmed", "offset below range" or "offset above range"
    steps: list          # (setting, codes, reads high) in the order run

    @property
    def code(self):
        """TRIM[5:0] as an integer."""
        return sum(bit << k for k, bit in enumerate(pins(self.setting)))

    def record(self):
        return json.dumps(dataclasses.asdict(self) | {"trim_code": self.code})


def bisect(convert, count=16):
    """Search the trim setting where the column offset changes sign.

    convert(setting, count) runs count trim-mode conversions at that setting
    and returns their codes. The search runs over -32 to 32, whose ends stand
    for an offset beyond the trim and are never converted, so six steps
    decide. The result is the lowest setting that reads high, which leaves
    the residual offset within one step above zero. An offset that the end
    setting cannot cross is reported in status, with that end setting kept.
    """
    steps = []

    def high_at(setting):
        codes = convert(setting, count)
        if len(codes) != count:
            raise RecordError(f"{len(codes)} conversions returned at setting {setting}, {count} asked")
        high = reads_high(list(codes))
        steps.append((setting, list(codes), high))
        return high

    low, high = LOWEST - 1, HIGHEST + 1
    while high - low > 1:
        middle = (low + high) // 2
        if high_at(middle):
            high = middle
        else:
            low = middle
    if high > HIGHEST:
        return Trim(HIGHEST, "offset below range", steps)
    if high == LOWEST:
        return Trim(LOWEST, "offset above range", steps)
    return Trim(high, "trimmed", steps)
