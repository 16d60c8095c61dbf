#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py : the datasheet's plots from a sign-off record
# ---------------------------------------------------------------------------
# Figures come from the record that signoff leaves, never from a simulation
# of this script: values.csv for every row, and what each bench left in its
# own run folder for what a row does not carry (the nine codes, the noise
# events, the model's ramp).

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import model  # noqa: E402
from esphal.measure import RecordError  # noqa: E402

CONFIGURATION = "esphal"
COLUMNS       = ["row", "where", "value", "unit", "netlist"]
NETLISTS      = ("schematic", "layout", "model", "configured")
CENTRES       = [16, 136, 256, 384, 512, 640, 768, 888, 1008]
EVENTS        = ["cds", "a_charge", "b_clear", "share", "csr", "css",
                 "cf_reset", "dump1", "dump", "hold", "null"]
LOGS          = ("command.log", "post.log")

# The model bench leaves NAME.inputs (volts) and NAME.codes for the ramp of
# each of its runs, the nominal blocks and at tt the mismatch samples.
MODEL_RUN     = re.compile(r"^(nominal|sample[0-9]+)\.codes$")
# Rows are printed to four decimals
MODEL_MATCH   = 5e-4

TRANSFER_LIMITS = (0.75, 2.0)
NOISE_LIMITS    = (1.0, 0.8)
DNL_LIMIT       = 0.9
INL_LIMITS      = (1.5, 1.0)

COLOURS = {"tt": "#1f77b4", "ss_hot": "#d62728", "ss_cold": "#9467bd",
           "ff_cold": "#2ca02c", "ff_hot": "#ff7f0e"}
SIZE    = (7.2, 2.9)
DPI     = 100


# ---------------------------------------------------------------------------
# Reading the record
# ---------------------------------------------------------------------------

def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist) dicts."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror or error}") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise RecordError(f"{path}: header is not {','.join(COLUMNS)}")

    rows = []
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where:
            raise RecordError(f"{path}, line {number}: no row or no corner")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{path}, line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise RecordError(f"{path}, line {number}: value {value!r} is not finite")
        if netlist not in NETLISTS:
            raise RecordError(f"{path}, line {number}: netlist {netlist!r} is not one of {NETLISTS}")
        if (row, where) in seen:
            raise RecordError(f"{path}, line {number}: {row} at {where} given twice")
        seen.add((row, where))
        rows.append({"row": row, "where": where, "value": number_value, "unit": unit, "netlist": netlist})

    if not rows:
        raise RecordError(f"{path}: no figures")
    return rows


def figures(rows, row):
    """One row's figures as {where: value}, in the record's order; empty when absent."""
    return {entry["where"]: entry["value"] for entry in rows if entry["row"] == row}


def netlist_of(rows, row):
    """The netlist that a row was judged on; one only."""
    kinds = {entry["netlist"] for entry in rows if entry["row"] == row}
    if len(kinds) != 1:
        raise RecordError(f"{row}: judged on {sorted(kinds) or 'nothing'}, not on one netlist")
    return kinds.pop()


def worst(values, larger_is_worse=True):
    """The corner and value of the worst figure in {where: value}."""
    if not values:
        raise RecordError("no figures to pick a worst from")
    pick = max if larger_is_worse else min
    where = pick(values, key=values.get)
    return where, values[where]


def run_folder(spec, bench, where):
    """The folder where signoff ran one bench at one corner or sample."""
    return Path(spec) / bench / re.sub(r"[^A-Za-z0-9]+", "_", where).strip("_")


def read_printed(folder):
    """The name = value lines that a bench printed into its log."""
    folder = Path(folder)
    for name in LOGS:
        path = folder / name
        if path.is_file():
            break
    else:
        raise RecordError(f"{folder}: no bench log ({' or '.join(LOGS)})")

    printed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if " = " not in line or line.startswith("note:"):
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        try:
            printed[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}, line {number}: {name} = {value!r} is not a number") from None
    return printed


def nine_codes(printed, where="?"):
    """The codes of the nine centres, in the order of CENTRES."""
    codes = []
    for centre in CENTRES:
        name = f"code_at_{centre}"
        if name not in printed:
            raise RecordError(f"transfer at {where}: no {name}")
        code = printed[name]
        if code != int(code) or not 0 <= code <= 1023:
            raise RecordError(f"transfer at {where}: {name} = {code} is not a 10-bit code")
        codes.append(int(code))
    return codes


def code_errors(codes):
    """Each code less its ideal centre, in LSB."""
    if len(codes) != len(CENTRES):
        raise RecordError(f"{len(codes)} codes, not {len(CENTRES)}")
    return [code - centre for code, centre in zip(codes, CENTRES)]


def event_noise(printed, where="?"):
    """Each noise event's rms in uV, in the order of EVENTS."""
    missing = [event for event in EVENTS if f"{event}_uv" not in printed]
    if missing:
        raise RecordError(f"noise at {where}: no {', '.join(event + '_uv' for event in missing)}")
    return [printed[f"{event}_uv"] for event in EVENTS]


def read_model_run(folder, name):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB, from one model ramp."""
    folder = Path(folder)
    values = {}
    for kind, convert in (("inputs", float), ("codes", int)):
        path = folder / f"{name}.{kind}"
        try:
            text = path.read_text()
        except OSError as error:
            raise RecordError(f"{path}: {error.strerror or error}") from None
        try:
            values[kind] = [convert(field) for field in text.split()]
        except ValueError:
            raise RecordError(f"{path}: not a list of {kind}") from None
    try:
        return model.linearity(values["inputs"], values["codes"])
    except RecordError as error:
        raise RecordError(f"{folder}, {name}: {error}") from None


def model_runs(folder):
    """Names of the model's ramp runs in one corner's folder, nominal first."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no model run folder")
    names = [match[1] for path in folder.iterdir() if (match := MODEL_RUN.match(path.name))]
    if "nominal" not in names:
        raise RecordError(f"{folder}: no nominal model run")
    return sorted(names, key=lambda name: (name != "nominal", len(name), name))


def worst_model_run(spec, rows, row):
    """Corner, run name and DNL or INL array of the run behind a model row's worst figure."""
    corners = figures(rows, row)
    if not corners:
        raise RecordError(f"values.csv has no {row} row")
    where, value = worst(corners)
    folder = run_folder(spec, "model", where)
    index = {"dnl": 0, "inl": 1}[row]
    runs = {name: read_model_run(folder, name)[index] for name in model_runs(folder)}
    name, worst_value = worst({name: model.worst(values) for name, values in runs.items()})
    if abs(worst_value - value) > MODEL_MATCH:
        raise RecordError(f"{row} at {where}: the model runs give {worst_value:.4f} LSB, the row {value} LSB")
    return where, name, runs[name]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def colour(where):
    return COLOURS.get(where.split()[0], "#7f7f7f")


def label(where):
    return re.sub(r" temp=(-?[0-9.]+)", r", \1 C", where)


def title(text, netlist, run):
    return f"{text}, {netlist}" + (f", {run}" if run else "")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_transfer(spec, rows, path, run=""):
    corners = figures(rows, "transfer_error")
    if not corners:
        raise RecordError("values.csv has no transfer_error row")
    netlist = netlist_of(rows, "transfer_error")
    codes = {where: nine_codes(read_printed(run_folder(spec, "transfer", where)), where) for where in corners}

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot([0, 1023], [0, 1023], color="#bbbbbb", linewidth=1, label="ideal")
    for where, values in codes.items():
        left.plot(CENTRES, values, "o", markersize=3, color=colour(where), label=where)
    left.set_xlabel("ideal code")
    left.set_ylabel("code")
    left.set_title(title("Nine-point transfer", netlist, run), fontsize=9)
    left.legend(fontsize=7, frameon=False)

    for where, values in codes.items():
        right.plot(CENTRES, code_errors(values), "o-", markersize=3, linewidth=1, color=colour(where))
    for limit, style in zip(TRANSFER_LIMITS, (":", "--")):
        right.axhline(limit, color="black", linestyle=style, linewidth=0.8)
        right.axhline(-limit, color="black", linestyle=style, linewidth=0.8)
    # Symmetric log scale: linear within the 2 LSB limit, so a slow corner
    # tens of codes off does not flatten the others.
    right.set_yscale("symlog", linthresh=2, linscale=1.5)
    errors = [error for values in codes.values() for error in code_errors(values)]
    low, high = min(errors + [-2]), max(errors + [2])
    ticks = [tick for tick in (-100, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, 100)
             if low <= tick <= high or abs(tick) <= 2]
    right.set_yticks(ticks, [str(tick) for tick in ticks], fontsize=7)
    right.set_xlabel("ideal code")
    right.set_ylabel("code error (LSB)")
    right.set_title("Code less ideal, limits 0.75 (tt) and 2 LSB", fontsize=9)
    save(figure, path)


def plot_noise(spec, rows, path, run=""):
    corners = figures(rows, "noise")
    if not corners:
        raise RecordError("values.csv has no noise row")
    netlist = netlist_of(rows, "noise")
    events = {where: event_noise(read_printed(run_folder(spec, "noise", where)), where) for where in corners}
    worst_where, worst_value = worst(corners)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 2.2]})
    names = list(corners)
    left.bar(range(len(names)), list(corners.values()), color=[colour(where) for where in names])
    left.axhline(NOISE_LIMITS[0], color="black", linestyle="--", linewidth=0.8)
    left.axhline(NOISE_LIMITS[1], color="black", linestyle=":", linewidth=0.8)
    left.set_xticks(range(len(names)), [where.split()[0] for where in names], fontsize=7)
    left.set_ylabel("input noise (LSB rms)")
    left.set_title(title(f"Worst {label(worst_where)}, {worst_value:.2f} LSB", netlist, run), fontsize=8)

    width = 0.8 / len(names)
    for index, where in enumerate(names):
        offsets = [k + (index - (len(names) - 1) / 2) * width for k in range(len(EVENTS))]
        right.bar(offsets, events[where], width, color=colour(where), label=label(where))
    right.set_xticks(range(len(EVENTS)), EVENTS, fontsize=7, rotation=30)
    right.set_ylabel("rms per event (uV)")
    right.set_title("Estimate from .noise, rms of each event before its weight", fontsize=8)
    right.legend(fontsize=7, frameon=False)
    save(figure, path)


def plot_linearity(spec, rows, path, run=""):
    pictures = {row: worst_model_run(spec, rows, row) for row in ("dnl", "inl")}

    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2))
    for axis, row, limits in ((axes[0], "dnl", (DNL_LIMIT,)), (axes[1], "inl", INL_LIMITS)):
        where, name, values = pictures[row]
        axis.plot(range(1, 1 + len(values)), values, linewidth=0.6, color=colour(where))
        for limit, style in zip(limits, ("--", ":")):
            axis.axhline(limit, color="black", linestyle=style, linewidth=0.8)
            axis.axhline(-limit, color="black", linestyle=style, linewidth=0.8)
        axis.set_xlim(0, 1023)
        axis.set_ylabel(f"{row.upper()} (LSB)")
        blocks = re.sub(r"^sample", "mismatch sample ", name).replace("nominal", "nominal blocks")
        text = f"{row.upper()} at the worst corner, {label(where)}, {blocks}: {model.worst(values):.2f} LSB"
        axis.set_title(title(text, "model", run), fontsize=8)
        axis.tick_params(labelsize=7)
    axes[1].set_xlabel("code")
    save(figure, path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a sign-off record")
    parser.add_argument("signoff", nargs="?", default="build/signoff", help="signoff's build folder")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for the PNGs")
    parser.add_argument("--run", default="", help="name of the run, shown in each title")
    args = parser.parse_args(argv)

    spec = Path(args.signoff) / CONFIGURATION / "spec"
    rows = read_values(spec / "values.csv")
    out = Path(args.out)

    plot_transfer(spec, rows, out / "transfer.png", args.run)
    plot_noise(spec, rows, out / "noise.png", args.run)
    plot_linearity(spec, rows, out / "linearity.png", args.run)

    print("note: values.csv holds the total power only, so there is no power plot")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"plots.py: {error}")
