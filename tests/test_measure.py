# ---------------------------------------------------------------------------
# test_measure.py : known answers for the project's own measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from esphal import measure
from esphal.measure import LSB, RecordError


# ---------------------------------------------------------------------------
# A plain non-restoring conversion, for known answers
# ---------------------------------------------------------------------------

def ideal_conversion(vin, gain=1.0, offset=0.0, comparator_offset=0.0):
    """Code and last residue of an ideal integrating SAR with a gain and offsets."""
    residue = gain * vin + offset - 0.25
    code = 0
    step = 0.125
    for bit in range(9, -1, -1):
        decision = residue + comparator_offset > 0
        code |= int(decision) << bit
        if bit:
            residue += -step if decision else step
            step /= 2
    return code, residue


def test_ideal_conversion_is_the_floor():
    for vin in (0.3 * LSB, 16.5 * LSB, 511.2 * LSB, 1007.5 * LSB, 1023.7 * LSB):
        assert ideal_conversion(vin)[0] == math.floor(vin / LSB)


def test_unquantised_reads_the_input():
    for vin in (16.5 * LSB, 700.25 * LSB, 1007.9 * LSB):
        code, residue = ideal_conversion(vin)
        assert measure.unquantised(code, residue) == pytest.approx(vin / LSB, abs=1e-9)


def test_unquantised_rejects_garbled_records():
    with pytest.raises(RecordError):
        measure.unquantised(1024, 0.0)
    with pytest.raises(RecordError):
        measure.unquantised(12, float("nan"))
    with pytest.raises(RecordError):
        measure.unquantised(12, 0.01)


def test_end_point_gain_of_a_pure_gain():
    gain = 0.9995
    readings = [measure.unquantised(*ideal_conversion(point * LSB, gain)) for point in (16.5, 1007.5)]
    assert measure.end_point_gain(*readings, 16.5, 1007.5) == pytest.approx(gain, rel=1e-9)


def test_end_point_gain_needs_low_first():
    with pytest.raises(RecordError):
        measure.end_point_gain(1007.5, 16.5, 1007.5, 16.5)


def test_pure_gain_reads_zero_error():
    # A gain the quantised metric got wrong: 1007 read back for 1008 at zero offset
    gain = 0.9995
    centres = [16, 136, 256, 384, 512, 640, 768, 888, 1008]
    readings = [measure.unquantised(*ideal_conversion(point * LSB, gain)) for point in (16.5, 1007.5)]
    measured_gain = measure.end_point_gain(*readings, 16.5, 1007.5)
    codes = [ideal_conversion(vin, gain)[0] for vin in measure.centre_inputs(centres, measured_gain)]
    assert measure.transfer_error(codes, centres) == 0


def test_offset_of_six_tenths_reads_one():
    centres = [16, 136, 256, 384, 512, 640, 768, 888, 1008]
    offset = 0.6 * LSB
    readings = [measure.unquantised(*ideal_conversion(point * LSB, offset=offset)) for point in (16.5, 1007.5)]
    gain = measure.end_point_gain(*readings, 16.5, 1007.5)
    codes = [ideal_conversion(vin, offset=offset)[0] for vin in measure.centre_inputs(centres, gain)]
    assert measure.transfer_error(codes, centres) == 1


def test_transfer_error_takes_the_worst_either_way():
    assert measure.transfer_error([16, 138], [16, 136]) == 2
    assert measure.transfer_error([14, 136], [16, 136]) == 2
    assert measure.transfer_error([17, 136], [16, 136]) == 1


def test_transfer_error_refuses_a_short_record():
    with pytest.raises(RecordError):
        measure.transfer_error([16], [16, 136])


# ---------------------------------------------------------------------------
# Halving
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Residual offset
# ---------------------------------------------------------------------------

def strobe_record(vin, threshold, span, offset=0.0):
    """Residue before and decision of each strobe of an ideal conversion with a small reference."""
    residue = vin + offset - span
    step = span / 2
    residues, decisions = [], []
    for _ in range(10):
        decision = residue > threshold
        residues.append(residue)
        decisions.append(decision)
        residue += -step if decision else step
        step /= 2
    return residues, decisions


def test_threshold_bracket_holds_the_threshold_tightly():
    span = 0.25 / 16
    for threshold in (0.37e-3, -0.21e-3, 0.0):
        bottom, top = measure.threshold_bracket(*strobe_record(span, threshold, span))
        assert bottom < threshold < top or bottom <= threshold <= top
        assert top - bottom <= 2 * span / 2 ** 9 + 1e-15


def test_threshold_bracket_is_not_swapped():
    bottom, top = measure.threshold_bracket([1e-3, -1e-3], [True, False])
    assert (bottom, top) == (-1e-3, 1e-3)
    with pytest.raises(RecordError):
        measure.threshold_bracket([1e-3, -1e-3], [False, True])


def test_threshold_bracket_refuses_garbled_records():
    with pytest.raises(RecordError):
        measure.threshold_bracket([1e-3, 2e-3], [True, True])
    with pytest.raises(RecordError):
        measure.threshold_bracket([1e-3], [True, False])
    with pytest.raises(RecordError):
        measure.threshold_bracket([], [])
    with pytest.raises(RecordError):
        measure.threshold_bracket([1e-3, float("nan")], [True, False])
    with pytest.raises(RecordError):
        measure.threshold_bracket([1e-3, -1e-3], [1.0, None])


def test_residual_offset_of_a_known_column():
    # residue 0.3 mV above a threshold of -0.1 mV: 0.4 mV, 0.8192 LSB, reading high
    span = 0.25 / 16
    bracket = measure.threshold_bracket(*strobe_record(span, -0.1e-3, span))
    offset, resolution = measure.residual_offset_lsb(0.2e-3, bracket)
    assert offset == pytest.approx(0.3e-3 / LSB, abs=resolution + 1e-9)
    assert resolution < 0.05
    below, _ = measure.residual_offset_lsb(-0.4e-3, bracket)
    assert below == pytest.approx(-0.3e-3 / LSB, abs=0.05)


def test_residual_offset_refuses_a_reversed_bracket():
    with pytest.raises(RecordError):
        measure.residual_offset_lsb(0.0, (1e-4, -1e-4))
    with pytest.raises(RecordError):
        measure.residual_offset_lsb(float("inf"), (-1e-4, 1e-4))


def test_worst_magnitude_in_either_order():
    assert measure.worst_magnitude([0.4, -1.2, 0.9]) == -1.2
    assert measure.worst_magnitude([0.9, -1.2, 0.4]) == -1.2
    assert measure.worst_magnitude([-0.3, 0.7]) == 0.7
    assert measure.worst_magnitude([0.7, -0.3]) == 0.7
    with pytest.raises(RecordError):
        measure.worst_magnitude([])


def test_exact_halving_has_no_error():
    held = [0.25 / 2 ** k for k in range(6)]
    assert measure.worst_ratio_error_pct(held) == pytest.approx(0, abs=1e-12)


def test_ratio_error_sign_and_size():
    held = [0.25, 0.125 * 1.001]
    assert measure.ratio_errors_pct(held)[0] == pytest.approx(0.1)
    held = [0.25, 0.125 * 0.999]
    assert measure.ratio_errors_pct(held)[0] == pytest.approx(-0.1)


def test_worst_ratio_error_in_either_order():
    first_bad = [0.25, 0.125 * 1.002, 0.125 * 1.002 * 0.5005]
    last_bad = [0.25, 0.125 * 1.0005, 0.125 * 1.0005 * 0.501]
    assert measure.worst_ratio_error_pct(first_bad, steps=2) == pytest.approx(0.2)
    assert measure.worst_ratio_error_pct(last_bad, steps=2) == pytest.approx(0.2)


def test_halving_record_too_short_fails():
    with pytest.raises(RecordError):
        measure.worst_ratio_error_pct([0.25, 0.125])
    with pytest.raises(RecordError):
        measure.ratio_errors_pct([0.25, float("inf")])


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def two_pole_loop(dc_gain, first_pole, second_pole, frequency):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 11, 4000)
    loop = two_pole_loop(1e4, 1e4, 1e8, frequency)
    # crossover near 1e8 / 1.27: phase margin from the exact crossing
    crossover = frequency[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossover / 1e4) + np.arctan(crossover / 1e8))
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_phase_margin_of_a_one_pole_loop_is_ninety():
    frequency = np.logspace(0, 10, 2000)
    loop = two_pole_loop(1e3, 1e3, 1e15, frequency)
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(90, abs=0.5)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 10, 200)
    with pytest.raises(RecordError):
        measure.phase_margin_deg(frequency, -two_pole_loop(1e3, 1e3, 1e8, frequency))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(RecordError):
        measure.phase_margin_deg(frequency, two_pole_loop(1e4, 1e4, 1e8, frequency))


def test_dc_gain():
    frequency = np.logspace(0, 10, 200)
    assert measure.dc_gain_db(frequency, two_pole_loop(1e4, 1e4, 1e8, frequency)) == pytest.approx(80, abs=0.01)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 1 - np.exp(-time / 1e-6)
    # within 1 % after ln(100) time constants
    assert measure.settle_time(time, value, 1.0, 0.01) == pytest.approx(1e-6 * np.log(100), rel=1e-3)


def test_settle_time_counts_from_the_start():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 2e-6, 0.0, 1 - np.exp(-(time - 2e-6) / 1e-6))
    assert measure.settle_time(time, value, 1.0, 0.01, start=1e-6) == pytest.approx(1e-6 + 1e-6 * np.log(100), rel=2e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(RecordError):
        measure.settle_time(time, np.zeros_like(time), 1.0, 0.01)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_dump_signs_follow_the_bits():
    assert measure.dump_signs(0) == [-1] + [1] * 9
    assert measure.dump_signs(1023) == [-1] * 10
    assert measure.dump_signs(512) == [-1, -1] + [1] * 8
    assert measure.dump_signs(1) == [-1] + [1] * 9
    with pytest.raises(RecordError):
        measure.dump_signs(1024)
    with pytest.raises(RecordError):
        measure.dump_signs("5")


def test_event_weights_of_a_run_of_subtractions():
    weights = measure.event_weights([-1] * 10)
    assert weights["reference"] == pytest.approx(-(1 - 2 ** -10))
    assert weights["shares"][9] == pytest.approx(1.0)
    assert weights["shares"][0] == pytest.approx(2 ** -9)
    assert weights["dumps"][9] == pytest.approx(-1.0)
    assert weights["dumps"][1] == pytest.approx(-(2 ** -8))
    assert weights["dumps"][0] == pytest.approx(-1 - 2 ** -9)


def test_event_weights_grow_when_the_signs_alternate():
    same = measure.event_weights([-1] * 10)
    alternate = measure.event_weights([-1, 1] * 5)
    assert abs(alternate["dumps"][4]) > 1.9 * abs(same["dumps"][4]) + 1.0
    assert alternate["reference"] == pytest.approx(sum((-1) ** (k + 1) * 2 ** -(k + 1) for k in range(10)))


def test_event_weights_refuse_garbled_signs():
    with pytest.raises(RecordError):
        measure.event_weights([-1] * 9)
    with pytest.raises(RecordError):
        measure.event_weights([-1] * 9 + [0])


def test_difference_rms_of_white_noise():
    # white noise up to many times 1/T: the difference of two samples has twice the power
    frequency = np.linspace(0, 1e10, 200001)
    density = np.full_like(frequency, 1e-8)
    rms = measure.difference_rms(frequency, density, 125e-9)
    assert rms == pytest.approx(math.sqrt(2 * 1e-16 * 1e10), rel=1e-3)


def test_difference_rms_cancels_slow_noise():
    frequency = np.linspace(0, 1e5, 1001)
    density = np.full_like(frequency, 1e-6)
    slow = measure.difference_rms(frequency, density, 125e-9)
    assert slow < 0.05 * math.sqrt(2 * 1e-12 * 1e5)


def test_difference_rms_refuses_garbled_records():
    with pytest.raises(RecordError):
        measure.difference_rms([1e6, 1e5], [1e-8, 1e-8], 125e-9)
    with pytest.raises(RecordError):
        measure.difference_rms([1e5, 1e6], [1e-8], 125e-9)
    with pytest.raises(RecordError):
        measure.difference_rms([1e5, 1e6], [1e-8, float("nan")], 125e-9)
    with pytest.raises(RecordError):
        measure.difference_rms([1e5, 1e6], [1e-8, 1e-8], 0)


def test_noise_adds_in_power():
    events = [(3 * LSB / 10, 1.0), (4 * LSB / 10, 1.0)]
    assert measure.input_noise_lsb(events) == pytest.approx(0.5)


def test_noise_weight_scales_amplitude():
    assert measure.input_noise_lsb([(LSB / 4, 2.0)]) == pytest.approx(0.5)


def test_noise_refuses_garbled_events():
    with pytest.raises(RecordError):
        measure.input_noise_lsb([(float("nan"), 1.0)])
    with pytest.raises(RecordError):
        measure.input_noise_lsb([(-1e-6, 1.0)])


# ---------------------------------------------------------------------------
# Unity-gain frequency
# ---------------------------------------------------------------------------

def test_unity_frequency_of_one_pole():
    frequency = np.logspace(1, 10, 400)
    gain = two_pole_loop(1e4, 1e4, 1e15, frequency)
    assert measure.unity_frequency(frequency, gain) == pytest.approx(1e8, rel=0.01)


def test_unity_frequency_needs_a_crossing():
    frequency = np.logspace(1, 5, 50)
    with pytest.raises(RecordError):
        measure.unity_frequency(frequency, two_pole_loop(1e4, 1e4, 1e15, frequency))
    with pytest.raises(RecordError):
        measure.unity_frequency(frequency, np.full(frequency.shape, 0.5))


# ---------------------------------------------------------------------------
# OTA noise factor
# ---------------------------------------------------------------------------

def noise_print(sources):
    """An ngspice noise2 print: each source as (path, rms, flicker rms)."""
    lines = ["inoise_total = 1.0e-04", "onoise_total = 9.0e-06"]
    for path, rms, flicker in sources:
        lines.append(f"onoise_total_{path} = {rms:e}")
        lines.append(f"onoise_total_{path}_flicker = 0.000000e+00")
        lines.append(f"onoise_total_{path}_flicker = {flicker:e}")
        lines.append(f"onoise_total_{path}_idid = {rms:e}")
        lines.append(f"inoise_total_{path} = {10 * rms:e}")
    return "\n".join(lines)


OTA_SOURCES = [
    ("n.xint.xm1.nsg13_lv_pmos", 3e-6, 1e-6),
    ("n.xint.xm2.nsg13_lv_pmos", 3e-6, 1e-6),
    ("n.xint.xm3.nsg13_lv_nmos", 2e-6, 0.0),
    ("n.xint.xs_ug1n.nsg13_lv_nmos", 5e-6, 0.0),
    ("r.xint.xcfp.r1", 4e-6, 0.0),
    ("n.xbias.xmni0.nsg13_lv_nmos", 7e-6, 0.0),
]


def ota_member(name):
    return name[:1] in ("m", "r")


def test_white_noise_power_is_rms_squared_without_flicker():
    power = measure.white_noise_power(noise_print(OTA_SOURCES), "xint")
    assert power["m1"] == pytest.approx(9e-12 - 1e-12)
    assert power["m3"] == pytest.approx(4e-12)
    assert "mni0" not in power


def test_noise_factor_counts_members_in_power():
    power = measure.white_noise_power(noise_print(OTA_SOURCES), "xint")
    # (8 + 8 + 4) / (8 + 8): the switch and the capacitor are not the OTA's
    assert measure.noise_factor(power, ("m1", "m2"), ota_member) == pytest.approx(1.25)


def test_noise_factor_grows_with_a_noisier_sink():
    sources = OTA_SOURCES + [("n.xint.xm4.nsg13_lv_nmos", 4e-6, 0.0)]
    power = measure.white_noise_power(noise_print(sources), "xint")
    assert measure.noise_factor(power, ("m1", "m2"), ota_member) == pytest.approx(2.25)


def test_noise_factor_needs_its_input_devices():
    power = measure.white_noise_power(noise_print(OTA_SOURCES[2:]), "xint")
    with pytest.raises(RecordError):
        measure.noise_factor(power, ("m1", "m2"), ota_member)


def test_noise_record_garbled_or_empty_fails():
    with pytest.raises(RecordError):
        measure.white_noise_power("", "xint")
    with pytest.raises(RecordError):
        measure.white_noise_power("onoise_total_n.xint.xm1.nsg13_lv_pmos = nan\n", "xint")
    with pytest.raises(RecordError):
        measure.white_noise_power("onoise_total_n.xint.xm1.nsg13_lv_pmos = 1e-6 V\n", "xint")
    with pytest.raises(RecordError):
        measure.white_noise_power(noise_print(OTA_SOURCES), "xcmp")
