# ---------------------------------------------------------------------------
# test_trim.py : trim search on synthetic code sequences
# ---------------------------------------------------------------------------

import random

import pytest

from esphal import trim
from esphal.measure import RecordError

STEP = 0.23   # mV per trim setting, the fine segment


def column(offset_mv, noise_mv=0.0, seed=1):
    """Trim-mode conversions of a column: full scale when offset plus trim reads positive."""
    generator = random.Random(seed)

    def convert(setting, count):
        codes = []
        for _ in range(count):
            total = offset_mv + setting * STEP + generator.gauss(0, noise_mv)
            codes.append(1023 if total > 0 else 0)
        return codes

    return convert


@pytest.mark.parametrize("offset", [0.0, 0.05, 1.37, -1.37, 3.3, -5.9])
def test_trim_centres_the_offset(offset):
    found = trim.bisect(column(offset), count=1)
    assert found.status == "trimmed"
    residual = offset + found.setting * STEP
    assert 0 < residual <= STEP + 1e-12


def test_trim_signs_are_not_swapped():
    assert trim.bisect(column(2.0), count=1).setting < 0
    assert trim.bisect(column(-2.0), count=1).setting > 0


def test_offsets_beyond_the_range_are_reported():
    high = trim.bisect(column(9.0), count=1)
    low = trim.bisect(column(-9.0), count=1)
    assert high.status == "offset above range" and high.setting == trim.LOWEST
    assert low.status == "offset below range" and low.setting == trim.HIGHEST


def test_six_steps_decide():
    assert len(trim.bisect(column(1.0), count=1).steps) == 6


def test_majority_holds_near_a_threshold():
    # 0.4 mV of noise against 0.23 mV steps: single decisions wander, majorities of 16 do not
    misses_single = misses_majority = 0
    for seed in range(20):
        offset = 1.0 + 0.01 * seed
        single = trim.bisect(column(offset, 0.4, seed), count=1)
        majority = trim.bisect(column(offset, 0.4, seed), count=17)
        misses_single += abs(offset + single.setting * STEP) > 2 * STEP
        misses_majority += abs(offset + majority.setting * STEP) > 2 * STEP
    assert misses_majority < misses_single
    assert misses_majority <= 2


def test_pins_follow_sign_and_magnitude():
    assert trim.pins(0) == [0, 0, 0, 0, 0, 0]
    assert trim.pins(5) == [1, 0, 1, 0, 0, 1]
    assert trim.pins(-5) == [1, 0, 1, 0, 0, 0]
    assert trim.pins(31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.pins(32)


def test_garbled_or_missing_records_fail():
    with pytest.raises(RecordError):
        trim.bisect(lambda setting, count: [], count=1)
    with pytest.raises(RecordError):
        trim.bisect(lambda setting, count: [2048] * count, count=1)
    with pytest.raises(RecordError):
        trim.bisect(lambda setting, count: ["1023"] * count, count=1)


def test_mixed_codes_count_by_their_last_strobe():
    # 960 read high on its first four strobes and low on the last; 63 the reverse
    assert trim.reads_high([960]) is False
    assert trim.reads_high([63]) is True
    assert trim.reads_high([960, 63, 63]) is True
    assert trim.reads_high([63, 960, 960]) is False


def test_trim_follows_the_last_strobe_when_the_strobes_disagree():
    # strobe j sees the offset less j e: with e = 0.1 mV the early strobes
    # read high over nine settings where the last one reads low
    error = 0.1

    def convert(setting, count):
        codes = []
        for _ in range(count):
            bits = [1 if 0.5 + setting * STEP - j * error > 0 else 0 for j in range(10)]
            codes.append(sum(bit << (9 - j) for j, bit in enumerate(bits)))
        return codes

    found = trim.bisect(convert, count=1)
    last = 0.5 + found.setting * STEP - 9 * error
    assert 0 < last <= STEP + 1e-12


def test_an_even_tie_fails():
    with pytest.raises(RecordError):
        trim.reads_high([0, 1023])


def test_record_is_written():
    found = trim.bisect(column(1.0), count=1)
    assert '"status": "trimmed"' in found.record()
