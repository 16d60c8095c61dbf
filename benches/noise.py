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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import measure, ngspice
from esphal.measure import LSB, RecordError
from esphal.ngspice import ROOT, Setup

EVENTS = ["a_charge", "b_clear", "share", "csr", "css", "cf_reset", "dump1", "dump", "hold", "null",
          "comparator"]

# The null moves CAZ by Cu/(Cu + CAZ) of each sample, which averages its
# noise over about 30 conversions, and the auxiliary pair refers CAZ's
# voltage to the summing nodes at its design ratio gm_aux/gm.
UPDATE = 1 / 16
AUXILIARY_RATIO = 1 / 10


def code_noise(sigma, code, comparator):
    """Input-referred rms noise in volts for one code, from each event's frozen rms."""
    weights = measure.event_weights(measure.dump_signs(code))
    null = sigma["null"] * math.sqrt(UPDATE / (2 - UPDATE)) * AUXILIARY_RATIO
    events = [(sigma["csr"], 1.0), (sigma["css"], 1.0), (sigma["cf_reset"], 1.0),
              (sigma["a_charge"], weights["reference"]), (sigma["b_clear"], weights["reference"]),
              (sigma["hold"], 1.0), (null, sum(weights["dumps"]))]
    events += [(sigma["share"], weight) for weight in weights["shares"]]
    events += [(sigma["dump1"] if k == 0 else sigma["dump"], weight) for k, weight in enumerate(weights["dumps"])]
    return measure.input_noise_lsb(events, comparator) * LSB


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
    comparator = sigma["comparator"] / gain

    # -- every code, the worst kept ----------------------------------------------------
    noise = [code_noise(sigma, code, comparator) for code in range(measure.FULL_SCALE_CODE + 1)]
    worst = max(range(len(noise)), key=noise.__getitem__)

    unit = math.sqrt(measure.BOLTZMANN * (setup.temp + 273.15) / 1.5e-12)
    print("note: noise is an estimate from .noise of each event's network, not a periodic noise analysis")
    for event in EVENTS:
        print(f"{event}_uv = {sigma[event] * 1e6:.2f}")
    print(f"comparator_input_uv = {comparator * 1e6:.2f}")
    print(f"dump_factor = {(sigma['dump'] / unit) ** 2 / 2:.3f}")
    print(f"worst_code = {worst}")
    print(f"best_code_lsb = {min(noise) / LSB:.4f}")
    print(f"input_lsb = {noise[worst] / LSB:.4f}")


if __name__ == "__main__":
    main()
