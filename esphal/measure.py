# ---------------------------------------------------------------------------
# measure.py : figures computed from simulation records
# ---------------------------------------------------------------------------

import math

import numpy as np

LSB = 0.25 / 512
FULL_SCALE_CODE = 1023


class RecordError(ValueError):
    """A record that is missing, garbled or cannot give the figure."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise RecordError(f"{what}: empty or not finite")
    return array


# ---------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------

def last_threshold(code):
    """The comparison level of the last strobe, in LSB, for a given code.

    The non-restoring search compares against odd multiples of one LSB at
    its last step, so the code's upper nine bits fix that level.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_SCALE_CODE:
        raise RecordError(f"code {code!r} is not a 10-bit code")
    return 2 * (int(code) // 2) + 1


def unquantised(code, residue, lsb=LSB):
    """The input in LSB read from a code and the integrator residue at its last strobe."""
    residue = float(_finite([residue], "residue")[0])
    if abs(residue) > 4 * lsb:
        raise RecordError(f"residue {residue:.3e} V is more than 4 LSB: the search did not converge")
    return last_threshold(code) + residue / lsb


def end_point_gain(low_reading, high_reading, low_input, high_input):
    """Codes per ideal code, from two unquantised end-point readings in LSB."""
    readings = _finite([low_reading, high_reading, low_input, high_input], "end points")
    span = readings[3] - readings[2]
    if span <= 0:
        raise RecordError("end points must be given low first, with distinct inputs")
    gain = (readings[1] - readings[0]) / span
    if not 0.5 < gain < 2:
        raise RecordError(f"end-point gain {gain:.4f} is not a converter's")
    return gain


def centre_inputs(codes, gain, lsb=LSB):
    """Input voltages that land at the centre of each code after the gain."""
    return [(code + 0.5) * lsb / gain for code in codes]


def transfer_error(measured, ideal):
    """Largest code difference, in LSB."""
    if len(measured) != len(ideal) or not measured:
        raise RecordError(f"{len(measured)} codes measured against {len(ideal)} asked")
    for code in measured:
        last_threshold(code)
    return max(abs(int(got) - int(want)) for got, want in zip(measured, ideal))


# ---------------------------------------------------------------------------
# Halving
# ---------------------------------------------------------------------------

def ratio_errors_pct(held):
    """Error of each halving step against one half, in percent.

    held lists the differential voltage that A holds before the first share
    and after each share in turn.
    """
    values = _finite(held, "held voltages")
    if values.size < 2:
        raise RecordError("a halving record needs the value before and after at least one share")
    if np.any(values[:-1] == 0):
        raise RecordError("a held voltage of exactly zero gives no ratio")
    ratios = values[1:] / values[:-1]
    return list((ratios / 0.5 - 1) * 100)


def worst_ratio_error_pct(held, steps=4):
    errors = ratio_errors_pct(held)
    if len(errors) < steps:
        raise RecordError(f"{len(errors)} halving steps recorded, {steps} needed")
    return max(abs(error) for error in errors[:steps])


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def _loop(frequency, loop_gain):
    frequency = _finite(frequency, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise RecordError("loop gain and frequency differ in length or are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("frequencies must rise")
    return frequency, loop_gain


def dc_gain_db(frequency, gain):
    """Gain at the lowest frequency of a sweep, in dB."""
    frequency, gain = _loop(frequency, gain)
    return 20 * math.log10(abs(gain[0]))


def unity_frequency(frequency, gain):
    """Frequency where a falling gain magnitude first reaches one, log-interpolated."""
    frequency, gain = _loop(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise RecordError("the gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RecordError("the gain never falls to one in the sweep")
    index = below[0]
    log_magnitude = np.log10(magnitude[index - 1:index + 1])
    log_frequency = np.log10(frequency[index - 1:index + 1])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    return 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a return ratio that is positive at low frequency.

    The phase is unwrapped from the lowest frequency and read where the
    magnitude first falls through one, interpolated on a log axis.
    """
    frequency, loop_gain = _loop(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise RecordError("the loop gain is below one at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise RecordError("the loop gain is not positive at the lowest frequency: positive feedback or a sign slip")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RecordError("the loop gain never falls to one in the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_magnitude = np.log10(magnitude[index - 1:index + 1])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + crossing


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_time(time, value, final, tolerance, start=0.0):
    """Time from start until value last enters final +/- tolerance for good."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or tolerance <= 0:
        raise RecordError("time and value differ in length, or the tolerance is not positive")
    after = time >= start
    if not np.any(after):
        raise RecordError("the record ends before the start time")
    time, value = time[after], value[after]
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise RecordError("the value is still outside its band at the end of the record")
    return time[outside[-1] + 1] - start


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def input_noise_lsb(events, comparator_rms=0.0, lsb=LSB):
    """Input-referred rms noise in LSB from kT/C-like events.

    Each event is (rms volts where it is frozen, gain from there to the
    last comparison); independent events add in power.
    """
    power = comparator_rms ** 2
    for rms, weight in events:
        if not (math.isfinite(rms) and math.isfinite(weight)) or rms < 0:
            raise RecordError(f"noise event ({rms}, {weight}) is not a variance")
        power += (rms * weight) ** 2
    return math.sqrt(power) / lsb


# ---------------------------------------------------------------------------
# OTA noise factor
# ---------------------------------------------------------------------------

FLICKER_SUFFIXES = ("_flicker", "_1overf")


def white_noise_power(text, instance):
    """White output noise power of each element of one instance, in V^2.

    text is ngspice's print of the integrated noise (noise2 plot), one
    "onoise_total_<kind>.<path> = <rms volts>" line per source. Each
    element's total has its flicker parts taken out in power; elements are
    keyed by their name under the instance, without the leading x.
    """
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total_"):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise RecordError(f"noise line {line.strip()!r} is garbled") from None
    if not values:
        raise RecordError("no integrated output noise in the record")
    _finite(list(values.values()), "integrated noise")

    marker = f".{instance}.x"
    power = {}
    for name, rms in values.items():
        if marker not in name or name.endswith(FLICKER_SUFFIXES):
            continue
        if not any(other.startswith(name + "_") for other in values):
            continue
        element = name.split(marker, 1)[1].split(".", 1)[0]
        flicker = sum(values[other] ** 2 for other in values
                      if other.startswith(name + "_") and other.endswith(FLICKER_SUFFIXES))
        power[element] = power.get(element, 0.0) + rms ** 2 - flicker
    if not power:
        raise RecordError(f"no noise source of {instance} in the record")
    return power


def noise_factor(power, inputs, members):
    """Noise of the members over that of the input devices, in power."""
    missing = [name for name in inputs if name not in power]
    if missing:
        raise RecordError(f"input devices {missing} have no noise in the record")
    chosen = [value for name, value in power.items() if members(name)]
    for name in inputs:
        if not members(name):
            raise RecordError(f"input device {name} is not counted as a member")
    total = sum(chosen)
    reference = sum(power[name] for name in inputs)
    if reference <= 0 or min(chosen) < 0:
        raise RecordError("negative or zero noise power")
    return total / reference
