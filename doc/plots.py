"""Datasheet plots from the typical-corner runs that `make` leaves in build/signoff.

Writes doc/pulse.png, doc/leakage.png and doc/linearity.png. The plots are
generated files; rerun `make plots` after the circuits change.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readout import measure, post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"


def run_folder(bench):
    folder = RUNS / f"channel.sim.{bench}" / "spec" / bench / "tt"
    if not folder.is_dir():
        raise SystemExit(f"plots: no tt run of {bench} in {folder}; run `make` first")
    return folder


def finish(figure, axes, labels, name):
    """Label, grid and save one plot as doc/NAME.png."""
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / f"{name}.png")


def pulse_plot():
    table = measure.read_table(run_folder("pulse") / "pulse.dat", ["time", "v(out)"])
    time = (table["time"] - post.PULSE_MID) * 1e6
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(time, table["v(out)"] * 1e3)
    finish(figure, axes, ("time from test step (us)", "OUT (mV)",
                          "5 fC at 1 nA, codes 16/16, tt, extracted core"), "pulse")


def leakage_plot():
    folder = run_folder("leakage")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for leakage in post.LEAKAGES:
        table = measure.read_table(folder / f"pulse_{leakage}.dat", ["time", "v(out)"])
        time = (table["time"] - post.PULSE_MID) * 1e6
        base = measure.baseline(table["time"], table["v(out)"], post.PULSE_MID - 1e-6, post.PULSE_MID - 5e-9)
        axes.plot(time, (table["v(out)"] - base) * 1e3, label=f"{leakage}A")
    axes.legend()
    finish(figure, axes, ("time from test step (us)", "OUT - baseline (mV)",
                          "5 fC at 1 to 10 nA leakage, tt, extracted core"), "leakage")


def linearity_plot():
    folder = run_folder("linearity")
    table = measure.read_table(folder / "linearity.dat", ["time", "v(out)"])
    amplitudes = []
    for index, _ in enumerate(post.LINEARITY_CHARGES_FC):
        mid = post.LINEARITY_FIRST_MID + index * post.LINEARITY_SPACING
        amplitudes.append(measure.pulse(table["time"], table["v(out)"], mid, 4e-6)["amplitude"])
    charges = np.array(post.LINEARITY_CHARGES_FC)
    amplitudes = np.array(amplitudes)
    slope, intercept = measure.line_fit(charges, amplitudes)
    error = (amplitudes - (slope * charges + intercept)) / (slope * charges.max() + intercept) * 100
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(charges, error, "o-")
    axes.axhline(1, color="grey", linestyle=":")
    axes.axhline(-1, color="grey", linestyle=":")
    finish(figure, axes, ("test charge (fC)", "deviation from line (% of 12 fC)",
                          "Integral non-linearity, tt, extracted core"), "linearity")


if __name__ == "__main__":
    pulse_plot()
    leakage_plot()
    linearity_plot()
