# ---------------------------------------------------------------------------
# model.py : block runs, parameters and linearity of the column model
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import ngspice
from .conversion import MODE_CHANGE, cycle_start, stimulus
from .measure import FULL_SCALE_CODE, LSB, RecordError
from .session import Session

STEPS = 10
MODEL = "build/model/column.vvp"

HELD = "v(xdut.xcol.xint.ap) - v(xdut.xcol.xint.an)"
NODE = "v(xdut.xcol.snp) - v(xdut.xcol.snn)"
OUT = "v(xdut.xcol.outp) - v(xdut.xcol.outn)"
PROBES = ["v(xdut.xcol.xint.ap)", "v(xdut.xcol.xint.an)", "v(xdut.xcol.snp)", "v(xdut.xcol.snn)"]

# The block run converts a mid-range input with both dump signs, then the
# CDS alone: a trim-mode conversion charges A from VCM, so its first dump
# carries almost nothing beside the transfer.
BLOCK_INPUT = 0.3
CDS_INPUT = 0.1

# Dumps from SETTLED on end within the dump phase, so their summing-node
# error follows the output alone; dumps from BY_SIGN on are read by sign.
SETTLED = 4
BY_SIGN = 3

# A residue this far from zero is beyond any comparator offset, so the dump
# after it must bring the output back towards zero.
CLEAR_RESIDUE = 0.02

# The macro bench runs at reltol 1e-3. At these corners (process and
# temperature) the halving deck's held values moved by up to 38 uV (ss,
# -20 C) and 117 uV (ff, 80 C) against 1e-4, where tt and ss at 80 C held
# within 25 uV, so the block runs there keep 1e-4. The fast cold corner was
# not compared and keeps 1e-4 too.
TIGHT_CORNERS = {("ss", -20), ("ff", -20), ("ff", 80)}
TIGHT_RELTOL = 1e-4

TABLE_END = "*-- decision time and current"
BISECTION_STEP = "tran 1n 31n 0 0.1n"
COMPARATOR_SETTINGS = [1, 2, 8, 15, 16, 17, 31, -1, -2, -16, -31]


# ---------------------------------------------------------------------------
# Block run readings
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Readings:
    """One conversion read through its shares and dumps, in volts.

    held[k] is A after share k (held[0] before the first), end[k - 1] the
    output and node[k - 1] the summing-node error at the end of dump k, and
    strobe[k - 1] the output after dump k's switches have opened.
    """

    vin: float
    held: list
    end: list
    node: list
    strobe: list
    code: int = -1


@dataclasses.dataclass
class CdsReadings:
    """A trim-mode conversion's first dump, which carries the CDS transfer alone."""

    vin: float
    held: list
    end: float
    node: float


def read_conversion(setup, name, cds=True, minutes=60):
    """Run the macro through one conversion, and a trim-mode CDS step after it."""
    reltol = TIGHT_RELTOL if (setup.process, round(setup.temp)) in TIGHT_CORNERS else None
    text = ngspice.deck(setup, name, stimulus(False, probes=PROBES, reltol=reltol))
    session = Session(setup, name, text, minutes)
    try:
        session.alter("vvin", BLOCK_INPUT)

        def at(moment, expression):
            session.run_to(moment)
            return session.value(expression)

        held = [at(cycle_start(0, 2) - 1e-9, HELD)]
        end, node, strobe = [], [], []
        for k in range(1, STEPS + 1):
            cycle = k + 1
            held.append(at(cycle_start(0, cycle) + 100e-9, HELD))
            if cycle == MODE_CHANGE and cds:
                session.alter("vmode", setup.vdd)
                session.alter("vvin", CDS_INPUT)
            node.append(at(cycle_start(0, cycle + 1) - 1e-9, NODE))
            end.append(session.value(OUT))
            strobe.append(at(cycle_start(0, cycle + 1) + 10e-9, OUT))
        session.run_to(cycle_start(1, 0) + 100e-9)
        code = round(session.value("v(code)"))
        readings = Readings(BLOCK_INPUT, held, end, node, strobe, code)

        if not cds:
            return readings, None
        trim_held = [at(cycle_start(1, 2) - 1e-9, HELD), at(cycle_start(1, 2) + 100e-9, HELD)]
        trim_node = at(cycle_start(1, 3) - 1e-9, NODE)
        trim_end = session.value(OUT)
        return readings, CdsReadings(CDS_INPUT, trim_held, trim_end, trim_node)
    finally:
        session.close()


def comparator_run(setup):
    """The comparator bench's offset and trim table at the setup's corner, in mV.

    The bench is cut after its trim table, because its decision-time runs
    are not needed here.
    """
    body = (ngspice.ROOT / "benches/comparator.sp").read_text()
    if TABLE_END not in body or BISECTION_STEP not in body:
        raise RecordError("the comparator bench no longer has the trim table and bisection step read here")
    body = body[:body.index(TABLE_END)] + ".endc\n"
    return ngspice.run(setup, "comparator", ngspice.deck(setup, "esphal comparator offset and trim", body))


def block_parameters(setup):
    """Noiseless model parameters at the setup's corner, from its nominal block runs side by side."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        conversion = pool.submit(read_conversion, setup.subfolder("conversion"), "conversion")
        comparator = pool.submit(comparator_run, setup.subfolder("comparator"))
        readings, cds = conversion.result()
        return integrator_parameters(readings, cds) | comparator_parameters(comparator.result())


# ---------------------------------------------------------------------------
# Parameters from the readings
# ---------------------------------------------------------------------------

def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise RecordError(f"{what}: empty or not finite")
    return array


def integrator_parameters(readings, cds=None, cds_gain=None):
    """Model parameters of the halving pair and the integrator from one conversion.

    Dump k moves the output by g_k (s_k held_k + e_k), with e_k the
    summing-node error at its end. Its sign s_k is read from the step. The
    first dump coincides with the CDS transfer, so its gain is taken as the
    least-squares gain of the others; cds, a trim-mode first dump, splits
    the transfer into gain and offset. Without it the CDS gain is
    cds_gain where given, else taken equal to the dump gain.
    """
    held = _finite(readings.held, "held voltages")
    end = _finite(readings.end, "outputs at the dump ends")
    node = _finite(readings.node, "summing-node errors")
    strobe = _finite(readings.strobe, "outputs after the dumps")
    if held.size != STEPS + 1 or end.size != STEPS or node.size != STEPS or strobe.size != STEPS:
        raise RecordError(f"a conversion record needs {STEPS + 1} held values and {STEPS} of the rest")
    if np.any(held[:-1] == 0):
        raise RecordError("a held voltage of exactly zero gives no ratio")
    if held[0] <= 0:
        raise RecordError(f"A holds {held[0]:.4g} V before the first share: a reference of the wrong sign")

    parameters = {"reference": held[0]}
    for k in range(1, STEPS + 1):
        parameters[f"ratio_{k}"] = held[k] / held[k - 1]

    # output-following part of e, over the dumps that settle fully
    late = slice(SETTLED - 1, STEPS)
    spread = end[late] - end[late].mean()
    if not np.dot(spread, spread) > 0:
        raise RecordError("the output did not move over the late dumps, so the OTA gain is not seen")
    slope = float(np.dot(spread, node[late] - node[late].mean()) / np.dot(spread, spread))
    errors = node - slope * end
    parameters["node_slope"] = slope

    # dumps 2 to 10 against the output after the dump before
    steps = end[1:] - strobe[:-1]
    signs = np.sign(steps)
    if np.any(signs == 0):
        raise RecordError("a dump left the output where it was")
    clear = np.abs(strobe[:-1]) > CLEAR_RESIDUE
    if np.any(signs[clear] != -np.sign(strobe[:-1][clear])):
        raise RecordError("a dump moved the output away from zero: a sign slip or a garbled record")
    carried = signs * held[2:] + node[1:]
    gains = steps / carried
    if np.any(gains <= 0) or np.any(np.abs(signs * held[2:]) <= np.abs(node[1:])):
        raise RecordError("a dump moved the output against its charge: sign slip or a garbled record")
    gain = float(np.dot(steps, carried) / np.dot(carried, carried))
    if not 0.5 < gain < 2:
        raise RecordError(f"dump gain {gain:.4f} is not a capacitor ratio")

    # The dump switches opening move the output once more. The first two
    # dumps keep their own step; the later ones take the mean step of
    # their sign, because the switch sets of the two signs differ. The
    # last dump's step is not read, since the null follows it.
    opening = strobe - end
    sign_of = np.concatenate([[-1.0], signs])
    for k in range(1, STEPS + 1):
        parameters[f"dump_gain_{k}"] = gain if k == 1 else float(gains[k - 2])
        parameters[f"node_error_{k}"] = float(errors[k - 1])
        parameters[f"release_{k}"] = float(opening[k - 1]) if k < BY_SIGN else 0.0
    later = np.arange(BY_SIGN - 1, STEPS - 1)
    for name, sign in (("release_add", 1.0), ("release_subtract", -1.0)):
        chosen = later[sign_of[later] == sign]
        parameters[name] = float(np.mean(opening[chosen] if chosen.size else opening[later]))

    # transfer of the first dump's conversion, solved back from its end
    def transfer(level, held_first, node_first):
        error = node_first - slope * level
        return level * (1 - gain * slope) - gain * (-held_first + error)

    first = transfer(end[0], held[1], node[0])
    if cds is None:
        cds_gain = gain if cds_gain is None else cds_gain
    else:
        cds_held = _finite(cds.held, "trim-mode held voltages")
        second = transfer(float(_finite([cds.end], "trim-mode output")[0]), cds_held[1],
                          float(_finite([cds.node], "trim-mode node error")[0]))
        if readings.vin == cds.vin:
            raise RecordError("the CDS step needs two different inputs")
        cds_gain = (first - second) / (readings.vin - cds.vin)
        parameters["trim_reference"] = float(cds_held[0])
    if not 0.5 < cds_gain < 2:
        raise RecordError(f"CDS gain {cds_gain:.4f} is not a capacitor ratio")
    parameters["cds_gain"] = float(cds_gain)
    parameters["cds_offset"] = float(first - cds_gain * readings.vin)
    return parameters


def comparator_parameters(values):
    """Comparator offset and the trim table, in volts, from the comparator bench's printout.

    Settings between the measured ones are interpolated along each segment
    (fine below 16, coarse from 16). The fine negative settings beyond -2
    follow the positive fine table, scaled by the ratio of the -2 and +2
    steps.
    """
    try:
        offset = values["offset_mv"] * 1e-3
        measured = {0: 0.0}
        for setting in COMPARATOR_SETTINGS:
            name = f"trim_{'p' if setting > 0 else 'm'}{abs(setting)}_mv"
            measured[setting] = values[name] * 1e-3
    except KeyError as missing:
        raise RecordError(f"the comparator bench printed no {missing}") from None
    _finite(list(measured.values()) + [offset], "comparator offset and trim")
    if not measured[1] > 0 > measured[-1]:
        raise RecordError("the trim's first steps do not move the offset in their sign's direction")

    def along(points, setting):
        known = sorted(points)
        return float(np.interp(setting, known, [points[k] for k in known]))

    fine = {k: measured[k] for k in (0, 1, 2, 8, 15)}
    coarse = {k: measured[k] for k in (16, 17, 31)}
    negative_coarse = {-16: measured[-16], -31: measured[-31]}
    scale = measured[-2] / -measured[2]
    table = {}
    for setting in range(-31, 32):
        magnitude = abs(setting)
        if setting >= 0:
            table[setting] = along(fine, setting) if setting < 16 else along(coarse, setting)
        elif magnitude <= 2:
            table[setting] = measured[setting]
        elif magnitude < 16:
            table[setting] = -scale * along(fine, magnitude)
        else:
            table[setting] = along(negative_coarse, setting)

    parameters = {"comparator_offset": offset}
    for setting, value in table.items():
        parameters[f"trim_{'p' if setting >= 0 else 'm'}{abs(setting)}"] = value
    return parameters


def noise_parameters(sigma, update, auxiliary_ratio):
    """Each event's rms for the model, from the noise bench's frozen rms per event.

    The null moves CAZ by update of each sample and reaches the summing
    nodes at the auxiliary ratio, so its frozen part is that much smaller.
    """
    try:
        values = {name: float(sigma[name]) for name in
                  ("cds", "csr", "css", "cf_reset", "a_charge", "b_clear", "share", "dump1", "dump", "null", "hold")}
    except KeyError as missing:
        raise RecordError(f"no noise for event {missing}") from None
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise RecordError("a noise event is negative or not a number")
    if not 0 < update < 1:
        raise RecordError(f"null update {update} is not a fraction")
    return {
        "noise_cds":         math.sqrt(sum(values[name] ** 2 for name in ("cds", "csr", "css", "cf_reset"))),
        "noise_reference":   values["a_charge"],
        "noise_clear":       values["b_clear"],
        "noise_share":       values["share"],
        "noise_first_dump":  values["dump1"],
        "noise_dump":        values["dump"],
        "noise_null":        values["null"] * math.sqrt(update / (2 - update)) * auxiliary_ratio,
        "noise_comparator":  values["hold"],
    }


# ---------------------------------------------------------------------------
# Running the model
# ---------------------------------------------------------------------------

def write_parameters(path, parameters):
    lines = [f"{name:<20} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def convert(folder, parameters, inputs, setting=0, name="model", minutes=20):
    """Codes of the model for a list of inputs (VRST - VSIG, in volts)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model = ngspice.ROOT / MODEL
    if not model.exists():
        raise RecordError(f"{MODEL} is not built: run make build")
    parameter_path = folder / f"{name}.params"
    input_path = folder / f"{name}.inputs"
    code_path = folder / f"{name}.codes"
    write_parameters(parameter_path, parameters)
    input_path.write_text("".join(f"{level:.12e}\n" for level in inputs))
    code_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(model), f"+params={parameter_path}", f"+inputs={input_path}",
                           f"+codes={code_path}", f"+trim={setting}"],
                          cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?i)fatal|error", done.stdout + done.stderr):
        raise RecordError(f"the model failed; see {folder / name}.log")
    codes = [int(line) for line in code_path.read_text().split()]
    if len(codes) != len(inputs):
        raise RecordError(f"the model returned {len(codes)} codes for {len(inputs)} inputs")
    return codes


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def full_scale(parameters):
    """Input span of the model's 1024 codes: twice the first dump, referred back through the CDS gain."""
    try:
        span = 2 * parameters["dump_gain_1"] * parameters["ratio_1"] * parameters["reference"] / parameters["cds_gain"]
    except (KeyError, ZeroDivisionError) as missing:
        raise RecordError(f"no full scale without {missing}") from None
    if not span > 0:
        raise RecordError(f"full scale {span:.4g} V is not positive")
    return span


def ramp(per_code=16, margin=160, lsb=LSB):
    """A fine ramp over every code, from margin codes below zero to margin above full scale."""
    count = (FULL_SCALE_CODE + 1 + 2 * margin) * per_code
    return [((index + 0.5) / per_code - margin) * lsb for index in range(count)]


def linearity(inputs, codes):
    """DNL of codes 1 to 1022 and end-point INL of transitions 1 to 1023, in LSB, from a rising ramp.

    Each code's width is its count of ramp points times the ramp step; the
    end-point LSB is the span from the first to the last transition over
    1022 codes.
    """
    levels = _finite(inputs, "ramp inputs")
    codes = np.asarray(codes)
    if codes.shape != levels.shape or levels.size < 2:
        raise RecordError(f"{levels.size} inputs against {codes.size} codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > FULL_SCALE_CODE:
        raise RecordError("a code is not a 10-bit code")
    steps = np.diff(levels)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise RecordError("the inputs are not a rising ramp of equal steps")
    counts = np.bincount(codes, minlength=FULL_SCALE_CODE + 1)
    if counts[0] == 0 or counts[FULL_SCALE_CODE] == 0:
        raise RecordError("the ramp does not reach both end codes")
    widths = counts[1:FULL_SCALE_CODE] * steps.mean()
    average = widths.sum() / (FULL_SCALE_CODE - 1)
    dnl = widths / average - 1
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    inl = transitions / average - np.arange(FULL_SCALE_CODE)
    return dnl, inl


def worst(values):
    """The largest magnitude of an array."""
    return float(np.max(np.abs(_finite(values, "linearity"))))


# ---------------------------------------------------------------------------
# Mismatch samples
# ---------------------------------------------------------------------------

def mismatch_header(header, seed):
    """The same corner with the kit's mismatch sections and a fixed seed."""
    if seed < 1:
        raise ValueError("a mismatch seed must be 1 or more")
    lines = []
    for line in header.splitlines():
        match = re.match(r"(?i)^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", line)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
        elif re.match(r"(?i)^\.option\s", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\d+", "", line)
        lines.append(line)
    if not any("_mismatch" in line for line in lines):
        raise RecordError("the header names no kit library to take the mismatch sections of")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"
