# ---------------------------------------------------------------------------
# measure.py : figures computed from simulation records
# ---------------------------------------------------------------------------

import math

import numpy as np

LSB = 0.25 / 512
FULL_SCALE_CODE = 1023
BOLTZMANN = 1.380649e-23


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
# Residual offset
# ---------------------------------------------------------------------------

def threshold_bracket(residues, decisions):
    """The comparator's threshold, in volts of residue, bracketed by a conversion's strobes.

    Each strobe that read high saw a residue above the threshold and each
    that read low one below it, so the threshold lies between the highest
    low reading and the lowest high one.
    """
    values = _finite(residues, "residues")
    if len(decisions) != values.size:
        raise RecordError(f"{values.size} residues against {len(decisions)} decisions")
    if any(decision not in (True, False) for decision in decisions):
        raise RecordError("a decision is neither high nor low")
    high = [value for value, decision in zip(values, decisions) if decision]
    low = [value for value, decision in zip(values, decisions) if not decision]
    if not high or not low:
        raise RecordError("every strobe read the same way: the threshold is outside the record")
    bottom, top = max(low), min(high)
    if bottom >= top:
        raise RecordError(f"a strobe read low at {bottom:.3e} V and another high at {top:.3e} V")
    return bottom, top


def residual_offset_lsb(residue, bracket, lsb=LSB):
    """Column offset in LSB and its resolution, from the trim-mode residue at the last strobe.

    A positive offset reads high: the residue lies above the comparator's
    threshold. The resolution is half the bracket's width.
    """
    residue = float(_finite([residue], "residue")[0])
    bottom, top = (float(value) for value in _finite(bracket, "bracket"))
    if bottom >= top:
        raise RecordError("the bracket is empty or reversed")
    return (residue - (bottom + top) / 2) / lsb, (top - bottom) / 2 / lsb


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    array = _finite(values, "values")
    return float(array[np.argmax(np.abs(array))])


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

DUMPS = 10


def difference_rms(frequency, density, spacing):
    """Rms of the difference of two samples of a noise taken spacing apart, from its density.

    The difference passes |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T) of the
    noise power, so what drifts slower than the spacing cancels.
    """
    frequency = _finite(frequency, "frequency")
    density = _finite(density, "noise density")
    if frequency.shape != density.shape or frequency.size < 2 or spacing <= 0:
        raise RecordError("frequency and density differ in length, or the spacing is not positive")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise RecordError("frequencies must rise and densities must not be negative")
    power = density ** 2 * 4 * np.sin(math.pi * frequency * spacing) ** 2
    return math.sqrt(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def dump_signs(code):
    """Sign of each of the ten dumps that convert a code, -1 for a subtraction.

    The first dump always subtracts; the strobes that give bits 9 to 1 set
    the sign of the dump after each, a high decision subtracting.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_SCALE_CODE:
        raise RecordError(f"code {code!r} is not a 10-bit code")
    return [-1] + [-1 if (code >> bit) & 1 else 1 for bit in range(9, 0, -1)]


def carried(signs, start, sign=1):
    """Gain of a voltage left on A or B before dump start, as it halves through the shares."""
    return sum(sign * signs[k] * 0.5 ** (k - start + 1) for k in range(start, len(signs)))


def event_weights(signs, released=1.0):
    """Gain from each noise event of one half circuit to the last comparison.

    The reference on A and the residue of B's clear halve into every dump.
    A share leaves +q on A and -q on B: B dumps its part at once and A
    carries its part on. A dump freezes the summing-node voltage on B, so
    the output loses it once (and once more for each capacitor released
    with B, CSR and CSS counted as released with the first dump) while B
    carries it into the later dumps with their signs.
    """
    if len(signs) != DUMPS or any(sign not in (-1, 1) for sign in signs):
        raise RecordError(f"dump signs {signs!r} are not ten signs")
    reference = carried(signs, 0)
    shares = [-signs[k] + carried(signs, k + 1) for k in range(DUMPS)]
    dumps = [-(1 + (released if k == 0 else 0)) + carried(signs, k + 1, signs[k]) for k in range(DUMPS)]
    return {"reference": reference, "shares": shares, "dumps": dumps}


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
