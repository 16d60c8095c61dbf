# ---------------------------------------------------------------------------
# test_model.py : column model parameters, runs and linearity
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from esphal import model
from esphal.measure import LSB, RecordError
from esphal.ngspice import ROOT

PER_CODE = 16


def ramp_codes(transitions, per_code=PER_CODE):
    """A rising ramp and the codes of a converter with the given transition levels in LSB."""
    inputs = np.array(model.ramp(per_code))
    codes = np.searchsorted(np.asarray(transitions) * LSB, inputs, side="right")
    return inputs, codes


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def test_ideal_ramp_is_linear():
    dnl, inl = model.linearity(*ramp_codes(ideal_transitions()))
    assert dnl.size == 1022 and inl.size == 1023
    assert model.worst(dnl) < 1e-9 and model.worst(inl) < 1e-9


def test_moved_transition_gives_its_dnl_and_inl_with_sign():
    transitions = ideal_transitions()
    transitions[512] += 0.5                      # transition into code 513
    dnl, inl = model.linearity(*ramp_codes(transitions))
    assert dnl[511] == pytest.approx(0.5, abs=0.01)     # code 512 wide
    assert dnl[512] == pytest.approx(-0.5, abs=0.01)    # code 513 narrow
    assert inl[512] == pytest.approx(0.5, abs=0.01)
    assert model.worst(dnl) == pytest.approx(0.5, abs=0.01)


def test_missing_code_reads_minus_one():
    transitions = ideal_transitions()
    transitions[300] = transitions[301]           # code 301 never appears
    dnl, _ = model.linearity(*ramp_codes(transitions))
    assert dnl[300] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[299] == pytest.approx(1.0, abs=0.01)


def test_gain_and_offset_are_removed_but_a_bow_is_not():
    dnl, inl = model.linearity(*ramp_codes(0.3 + 1.002 * ideal_transitions()))
    assert model.worst(dnl) < 0.07 and model.worst(inl) < 0.07
    k = ideal_transitions()
    bow = k + 2.0 * 4 * (k - 1) * (1023 - k) / 1022 ** 2
    _, inl = model.linearity(*ramp_codes(bow))
    assert inl[511] == pytest.approx(2.0, abs=0.07)


def test_worst_reads_either_order():
    assert model.worst([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert model.worst([0.5, 0.7, -0.2]) == pytest.approx(0.7)


def test_bad_ramps_fail():
    inputs, codes = ramp_codes(ideal_transitions())
    with pytest.raises(RecordError):
        model.linearity(inputs[:-1], codes)
    with pytest.raises(RecordError):
        model.linearity(inputs[::-1], codes)
    with pytest.raises(RecordError):
        model.linearity(inputs[PER_CODE * 200:], codes[PER_CODE * 200:])
    garbled = codes.copy()
    garbled[5] = 1024
    with pytest.raises(RecordError):
        model.linearity(inputs, garbled)
    with pytest.raises(RecordError):
        model.linearity([], [])


# ---------------------------------------------------------------------------
# Integrator parameters
# ---------------------------------------------------------------------------

RATIO = 0.501
GAIN = 0.98
ERROR = 20e-6
SLOPE = -1e-4
OPENING = 3e-6
CDS_GAIN = 0.99
CDS_OFFSET = 1e-3


def conversion(vin, reference=0.5, add_opening=OPENING):
    """A record of the model's equations with known parameters."""
    held = [reference * RATIO ** k for k in range(11)]
    out = CDS_GAIN * vin + CDS_OFFSET
    end, node, strobe = [], [], []
    sign = -1
    for k in range(1, 11):
        if k > 1:
            sign = -1 if out > 0 else 1
        out = (out + GAIN * (sign * held[k] + ERROR)) / (1 - GAIN * SLOPE)
        end.append(out)
        node.append(ERROR + SLOPE * out)
        out += add_opening if sign > 0 and k >= 3 else OPENING
        strobe.append(out)
    return held, end, node, strobe


def records():
    held, end, node, strobe = conversion(0.3)
    trim_held, trim_end, trim_node, _ = conversion(0.1, reference=0.002)
    return (model.Readings(0.3, held, end, node, strobe),
            model.CdsReadings(0.1, trim_held[:2], trim_end[0], trim_node[0]))


def test_parameters_come_back_from_a_known_record():
    readings, cds = records()
    parameters = model.integrator_parameters(readings, cds)
    assert parameters["reference"] == pytest.approx(0.5)
    assert parameters["ratio_3"] == pytest.approx(RATIO)
    assert parameters["dump_gain_4"] == pytest.approx(GAIN, rel=1e-6)
    assert parameters["node_slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert parameters["node_error_7"] == pytest.approx(ERROR, rel=1e-3)
    assert parameters["release_2"] == pytest.approx(OPENING, rel=1e-6)
    assert parameters["release_add"] == pytest.approx(OPENING, rel=1e-6)
    assert parameters["release_subtract"] == pytest.approx(OPENING, rel=1e-6)
    assert parameters["cds_gain"] == pytest.approx(CDS_GAIN, rel=1e-6)
    assert parameters["cds_offset"] == pytest.approx(CDS_OFFSET, rel=1e-4)
    assert parameters["trim_reference"] == pytest.approx(0.002)


def test_opening_steps_are_read_by_dump_sign():
    held, end, node, strobe = conversion(0.3, add_opening=-5 * OPENING)
    parameters = model.integrator_parameters(model.Readings(0.3, held, end, node, strobe))
    assert parameters["release_add"] == pytest.approx(-5 * OPENING, rel=1e-6)
    assert parameters["release_subtract"] == pytest.approx(OPENING, rel=1e-6)
    assert parameters["release_5"] == 0


def test_cds_gain_is_the_dump_gain_without_a_trim_conversion():
    readings, _ = records()
    parameters = model.integrator_parameters(readings)
    assert parameters["cds_gain"] == pytest.approx(GAIN, rel=1e-6)
    assert model.integrator_parameters(readings, cds_gain=0.97)["cds_gain"] == 0.97


def test_bad_conversion_records_fail():
    readings, cds = records()
    negative = model.Readings(readings.vin, [-value for value in readings.held], readings.end,
                              readings.node, readings.strobe)
    with pytest.raises(RecordError):
        model.integrator_parameters(negative)
    short = model.Readings(readings.vin, readings.held[:-1], readings.end, readings.node, readings.strobe)
    with pytest.raises(RecordError):
        model.integrator_parameters(short)
    garbled = model.Readings(readings.vin, readings.held, readings.end[:3] + [math.nan] + readings.end[4:],
                             readings.node, readings.strobe)
    with pytest.raises(RecordError):
        model.integrator_parameters(garbled)
    flipped = model.Readings(readings.vin, readings.held, readings.strobe, readings.node, readings.end)
    swapped = model.Readings(readings.vin, readings.held, readings.end, readings.node,
                             [-readings.strobe[0]] + readings.strobe[1:])
    with pytest.raises(RecordError):
        model.integrator_parameters(swapped)
    same = model.CdsReadings(readings.vin, cds.held, cds.end, cds.node)
    with pytest.raises(RecordError):
        model.integrator_parameters(readings, same)
    assert model.integrator_parameters(flipped)["release_2"] == pytest.approx(-OPENING, rel=1e-6)


# ---------------------------------------------------------------------------
# Comparator, noise and header
# ---------------------------------------------------------------------------

def comparator_printout(fine=0.24, coarse=0.64, negative=1.1):
    values = {"offset_mv": 1.3}
    for setting in (1, 2, 8, 15):
        values[f"trim_p{setting}_mv"] = fine * setting
    for setting in (16, 17, 31):
        values[f"trim_p{setting}_mv"] = 16 * fine + coarse * (setting - 16)
    values["trim_m1_mv"] = -negative * fine
    values["trim_m2_mv"] = -negative * 2 * fine
    values["trim_m16_mv"] = -negative * 16 * fine
    values["trim_m31_mv"] = -negative * (16 * fine + 15 * coarse)
    return values


def test_comparator_table_interpolates_each_segment():
    parameters = model.comparator_parameters(comparator_printout())
    assert parameters["comparator_offset"] == pytest.approx(1.3e-3)
    assert parameters["trim_p0"] == 0
    assert parameters["trim_p5"] == pytest.approx(1.2e-3)
    assert parameters["trim_p20"] == pytest.approx(3.84e-3 + 4 * 0.64e-3)
    assert parameters["trim_m5"] == pytest.approx(-1.1 * 1.2e-3)
    assert parameters["trim_m20"] == pytest.approx(-1.1 * 3.84e-3 - 4 / 15 * 1.1 * 15 * 0.64e-3)
    assert len([name for name in parameters if name.startswith("trim_")]) == 63


def test_bad_comparator_printouts_fail():
    values = comparator_printout()
    del values["trim_p17_mv"]
    with pytest.raises(RecordError):
        model.comparator_parameters(values)
    with pytest.raises(RecordError):
        model.comparator_parameters(comparator_printout(fine=-0.24))
    values = comparator_printout()
    values["offset_mv"] = math.nan
    with pytest.raises(RecordError):
        model.comparator_parameters(values)


def test_noise_events_map_to_the_model():
    sigma = {"cds": 30e-6, "csr": 40e-6, "css": 0.0, "cf_reset": 0.0, "a_charge": 1e-6, "b_clear": 2e-6,
             "share": 3e-6, "dump1": 4e-6, "dump": 5e-6, "null": 160e-6, "hold": 6e-6}
    parameters = model.noise_parameters(sigma, 1 / 16, 1 / 10)
    assert parameters["noise_cds"] == pytest.approx(50e-6)
    assert parameters["noise_null"] == pytest.approx(160e-6 * math.sqrt(1 / 31) / 10)
    assert parameters["noise_first_dump"] == 4e-6 and parameters["noise_dump"] == 5e-6
    del sigma["share"]
    with pytest.raises(RecordError):
        model.noise_parameters(sigma, 1 / 16, 1 / 10)


def test_mismatch_header_takes_the_mismatch_sections():
    header = "\n".join(["* tt", ".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerCAP.lib cap_typ",
                        ".lib /kit/cornerDIO.lib dio_tt", ".option seed=1 method=gear reltol=1e-4", ".temp 27"])
    text = model.mismatch_header(header, 19)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert "method=gear reltol=1e-4" in text and "seed=1 " not in text
    assert text.rstrip().endswith(".option seed=19")
    with pytest.raises(RecordError):
        model.mismatch_header("* nothing\n.temp 27", 3)
    with pytest.raises(ValueError):
        model.mismatch_header(header, 0)


# ---------------------------------------------------------------------------
# The model itself
# ---------------------------------------------------------------------------

@pytest.fixture
def compiled_model():
    # A missing model fails these tests rather than skipping them: make build compiles it.
    assert (ROOT / model.MODEL).exists(), f"{model.MODEL} is missing: run make build first"


needs_model = pytest.mark.usefixtures("compiled_model")


@needs_model
def test_ideal_model_converts_code_centres(tmp_path):
    inputs = [(code + 0.5) * LSB for code in (0, 1, 341, 511, 512, 1022, 1023)]
    assert model.convert(tmp_path, {}, inputs) == [0, 1, 341, 511, 512, 1022, 1023]


@needs_model
def test_model_summing_node_error_moves_the_middle_edge_by_nine_e(tmp_path):
    error = 0.05 * LSB
    parameters = {f"node_error_{k}": error for k in range(1, 11)}
    inputs = model.ramp(32)
    codes = model.convert(tmp_path, parameters, inputs)
    dnl, _ = model.linearity(inputs, codes)
    assert dnl[510] == pytest.approx(9 * 0.05, abs=0.04)       # code 511
    assert dnl[511] == pytest.approx(-9 * 0.05, abs=0.04)      # code 512
    assert model.worst(dnl) == pytest.approx(9 * 0.05, abs=0.04)


@needs_model
def test_model_trim_moves_the_threshold(tmp_path):
    parameters = {"comparator_offset": -3 * LSB, "trim_p6": 3 * LSB}
    inputs = [(code + 0.5) * LSB for code in (100, 700)]
    assert model.convert(tmp_path, parameters, inputs) == [97, 697]
    assert model.convert(tmp_path, parameters, inputs, setting=6) == [100, 700]


@needs_model
def test_model_rejects_a_garbled_parameter_file(tmp_path):
    with pytest.raises(RecordError):
        model.convert(tmp_path, {"ratio_x": 0.5}, [0.1])


def test_full_scale_is_twice_the_first_dump_through_the_cds():
    parameters = {"dump_gain_1": 1.04, "ratio_1": 0.5, "reference": 0.5, "cds_gain": 0.99}
    assert model.full_scale(parameters) == pytest.approx(2 * 1.04 * 0.25 / 0.99)
    del parameters["ratio_1"]
    with pytest.raises(RecordError):
        model.full_scale(parameters)


@needs_model
def test_model_first_opening_step_shifts_every_code(tmp_path):
    inputs = [(code + 0.5) * LSB for code in (100, 700)]
    assert model.convert(tmp_path, {"release_1": 2 * LSB}, inputs) == [102, 702]
    assert model.convert(tmp_path, {"release_1": -2 * LSB}, inputs) == [98, 698]
