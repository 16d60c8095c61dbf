#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : column model over every code, from block runs
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise as noise_bench
from esphal import measure, model, ngspice
from esphal.ngspice import ROOT, Setup

# Mismatch samples run at the typical corner alone, as sampled rows do,
# because each costs a full macro transient. The comparator's offset moves
# every transition alike, so it is left out of DNL and INL and not run.
SAMPLE_SEEDS = [3, 19]
SAMPLE_CORNERS = ["tt"]
NOISE_INPUT_CODE = 341
NOISE_CONVERSIONS = 400


def sample_setup(setup, seed):
    folder = setup.subfolder(f"sample{seed}")
    return dataclasses.replace(folder, header=model.mismatch_header(setup.header, seed), seed=seed)


def noise_sigmas(setup):
    body = (ROOT / "benches/noise.sp").read_text()
    body = body.replace(".include switches.sp", f".include {ROOT / 'benches/switches.sp'}")
    values = ngspice.run(setup, "noise", ngspice.deck(setup, "esphal noise bench", body))
    sigma = {event: values[f"sigma_{event}"] for event in noise_bench.EVENTS}
    sigma["hold"] /= values["preamp_gain"]
    sigma["cds"] = noise_bench.cds_rms(setup.folder / "cds_spectrum.txt")
    return model.noise_parameters(sigma, noise_bench.UPDATE, noise_bench.AUXILIARY_RATIO)


def block_runs(setup):
    """Every block run of the corner, three at a time, as a record of plain values."""
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        nominal = pool.submit(model.read_conversion, setup.subfolder("nominal"), "nominal")
        seeds = SAMPLE_SEEDS if os.environ.get("SIGNOFF_CORNER") in SAMPLE_CORNERS else []
        samples = {seed: pool.submit(model.read_conversion, sample_setup(setup, seed), f"sample{seed}", False)
                   for seed in seeds}
        noise = pool.submit(noise_sigmas, setup.subfolder("noise"))
        readings, cds = nominal.result()
        record = {"nominal": dataclasses.asdict(readings), "cds": dataclasses.asdict(cds),
                  "noise": noise.result()}
        for seed, run in samples.items():
            record[f"sample{seed}"] = dataclasses.asdict(run.result()[0])
    return record


def report(folder, record):
    """The model over every code for the nominal run and each sample, and its figures."""
    base = model.integrator_parameters(model.Readings(**record["nominal"]), model.CdsReadings(**record["cds"]))
    if "comparator" in record:
        base |= model.comparator_parameters(record["comparator"])
    runs = {"nominal": base}
    for name in sorted(name for name in record if name.startswith("sample")):
        runs[name] = base | model.integrator_parameters(model.Readings(**record[name]), cds_gain=base["cds_gain"])

    # -- every code, each run ----------------------------------------------------------
    worst_dnl, worst_inl = 0.0, 0.0
    for name, parameters in runs.items():
        inputs = model.ramp(lsb=model.full_scale(parameters) / (measure.FULL_SCALE_CODE + 1))
        check = model.convert(folder, parameters, [record[name]["vin"]], name=f"{name}_check")
        codes = model.convert(folder, parameters, inputs, name=name)
        dnl, inl = model.linearity(inputs, codes)
        ratio_error = max(abs(parameters[f"ratio_{k}"] / 0.5 - 1) for k in range(1, 5)) * 100
        node_error = max(abs(parameters[f"node_error_{k}"]) for k in range(1, 11))
        print(f"{name}_ratio_error_pct = {ratio_error:.4f}")
        print(f"{name}_node_error_uv = {node_error * 1e6:.2f}")
        print(f"{name}_dump_gain = {parameters['dump_gain_2']:.5f}")
        if parameters["node_slope"] != 0:
            print(f"{name}_ota_gain_db = {-20 * math.log10(abs(parameters['node_slope'])):.1f}")
        print(f"{name}_block_code = {record[name]['code']}")
        print(f"{name}_model_code = {check[0]}")
        print(f"{name}_dnl_lsb = {model.worst(dnl):.4f}")
        print(f"{name}_inl_lsb = {model.worst(inl):.4f}")
        worst_dnl = max(worst_dnl, model.worst(dnl))
        worst_inl = max(worst_inl, model.worst(inl))

    # -- noise at one code -------------------------------------------------------------
    noisy = base | record["noise"] | {"noise_scale": 1, "seed": 7}
    level = (NOISE_INPUT_CODE + 0.5) * model.full_scale(base) / (measure.FULL_SCALE_CODE + 1)
    codes = model.convert(folder, noisy, [level] * NOISE_CONVERSIONS, name="noise")
    print("note: code_noise_lsb is the model's code spread at one input, each event's rms from .noise at this corner")
    print(f"code_noise_lsb = {float(np.std(codes)):.4f}")

    print(f"cds_gain = {base['cds_gain']:.5f}")
    print(f"cds_offset_lsb = {base['cds_offset'] / measure.LSB:.3f}")
    print(f"reference_v = {base['reference']:.5f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"inl_lsb = {worst_inl:.4f}")


def main():
    # A saved record replays the model without simulating again.
    if len(sys.argv) == 2:
        path = Path(sys.argv[1])
        report(path.parent, json.loads(path.read_text()))
        return
    setup = Setup.from_signoff()
    record = block_runs(setup)
    (setup.folder / "readings.json").write_text(json.dumps(record, indent=1))
    report(setup.folder, record)


if __name__ == "__main__":
    main()
