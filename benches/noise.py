#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py : input-referred noise, estimated from .noise per event
# ---------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so every sampling, sharing and dump event is taken from the
# .noise of the network that it freezes, integrated over the whole band,
# and weighted by its gain to the last comparison for every code.

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, ngspice
from esphal.measure import RecordError
from esphal.ngspice import ROOT, Setup

PERIOD = 125e-9
EVENTS = ["a_charge", "b_clear", "share", "csr", "css", "cf_reset", "dump1", "dump", "hold", "null"]

# The null moves CAZ by Cu/(Cu + CAZ) of each sample, which averages its
# noise over about 30 conversions, and the auxiliary pair refers CAZ's
# voltage to the summing nodes at its design ratio gm_aux/gm.
UPDATE = 1 / 16
AUXILIARY_RATIO = 1 / 10


def cds_rms(path, spacing=PERIOD):
    """The CDS-filtered rms of the spectrum that the deck wrote."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{Path(path).name}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise RecordError(f"{Path(path).name}: not a frequency and density table")
    return measure.difference_rms(table[:, 0], table[:, 1], spacing)


def code_noise(sigma, code):
    """Input-referred rms noise in LSB for one code, from each event's frozen rms."""
    weights = measure.event_weights(measure.dump_signs(code))
    null = sigma["null"] * math.sqrt(UPDATE / (2 - UPDATE)) * AUXILIARY_RATIO
    events = [(sigma["cds"], 1.0), (sigma["csr"], 1.0), (sigma["css"], 1.0), (sigma["cf_reset"], 1.0),
              (sigma["a_charge"], weights["reference"]), (sigma["b_clear"], weights["reference"]),
              (sigma["hold"], 1.0), (null, sum(weights["dumps"]))]
    events += [(sigma["share"], weight) for weight in weights["shares"]]
    events += [(sigma["dump1"] if k == 0 else sigma["dump"], weight) for k, weight in enumerate(weights["dumps"])]
    return measure.input_noise_lsb(events)


def main():
    setup = Setup.from_signoff()
    body = (ROOT / "benches/noise.sp").read_text()
    body = body.replace(".include switches.sp", f".include {ROOT / 'benches/switches.sp'}")
    values = ngspice.run(setup, "noise", ngspice.deck(setup, "esphal noise bench", body))
    try:
        sigma = {event: values[f"sigma_{event}"] for event in EVENTS}
        gain = values["preamp_gain"]
    except KeyError as missing:
        raise RecordError(f"the noise deck printed no {missing}") from None
    if gain <= 1:
        raise RecordError(f"preamplifier gain {gain:.3g} is not a gain")
    sigma["hold"] /= gain
    sigma["cds"] = cds_rms(setup.folder / "cds_spectrum.txt")

    # -- every code, the worst kept ----------------------------------------------------
    noise = [code_noise(sigma, code) for code in range(measure.FULL_SCALE_CODE + 1)]
    worst = max(range(len(noise)), key=noise.__getitem__)

    unit = math.sqrt(measure.BOLTZMANN * (setup.temp + 273.15) / 1.5e-12)
    print("note: noise is an estimate from .noise of each event's network, not a periodic noise analysis")
    for event in ["cds"] + EVENTS:
        print(f"{event}_uv = {sigma[event] * 1e6:.2f}")
    print(f"dump_factor = {(sigma['dump'] / unit) ** 2 / 2:.3f}")
    print(f"worst_code = {worst}")
    print(f"best_code_lsb = {min(noise):.4f}")
    print(f"input_lsb = {noise[worst]:.4f}")


if __name__ == "__main__":
    main()
