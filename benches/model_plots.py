#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_plots.py : makes the model's DNL and INL plots
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from esphal import model


def read_run(folder, name):
    inputs = [float(value) for value in (folder / f"{name}.inputs").read_text().split()]
    codes = [int(value) for value in (folder / f"{name}.codes").read_text().split()]
    return model.linearity(inputs, codes)


def plot(values, first_code, label, limit, title, path):
    figure, axes = plt.subplots(figsize=(5, 2.2), dpi=100)
    codes = np.arange(first_code, first_code + len(values))
    axes.plot(codes, values, linewidth=0.6, color="tab:blue")
    for sign in (-1, 1):
        axes.axhline(sign * limit, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 1023)
    axes.set_xlabel("code")
    axes.set_ylabel(f"{label} (LSB)")
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the model bench's run folder")
    parser.add_argument("--run", default="nominal")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    dnl, inl = read_run(arguments.folder, arguments.run)
    corner = arguments.folder.name
    source = f"model, {arguments.run} block parameters, {corner}"
    plot(dnl, 1, "DNL", 0.9, f"DNL, {source}: worst {model.worst(dnl):.2f} LSB", arguments.out / "model_dnl.png")
    plot(inl, 1, "INL", 1.5, f"INL, {source}: worst {model.worst(inl):.2f} LSB", arguments.out / "model_inl.png")
    print(f"{arguments.run}: DNL {model.worst(dnl):.3f} LSB, INL {model.worst(inl):.3f} LSB at {corner}")


if __name__ == "__main__":
    main()
