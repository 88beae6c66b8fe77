"""Datasheet plots of the whole channel with the extracted core at tt, slow_cold and fast_hot.

Writes doc/pulse.png, doc/leakage.png, doc/linearity.png, doc/noise.png,
doc/psrr.png, doc/enc.png, doc/rate.png and doc/events.png from the pulse,
leakage, linearity (1 nA), noise, psrr, model, rate and events folders of a whole
sign-off run of signoff/channel.toml. The ENC and rate plots draw the model from
the parameter set that the model bench left at each corner, with the transistor
figures beside it. The run root defaults to
build/signoff/channel/spec, where `signoff run signoff/channel.toml` leaves it,
and `make plots RUNS=FOLDER` or `python3 doc/plots.py FOLDER` reads another one.

The PNGs are generated files, redrawn with `make plots` after a sign-off run.
Every table is read before anything is drawn, so a missing folder or table, or a
run on the core's schematic, stops the script with exit status 1 and no plot written.
"""

import argparse
import re
import sys
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from readout import measure, model, post, records  # noqa: E402
from readout.measure import MeasurementError  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "channel" / "spec"
DOC = ROOT / "doc"
CORNERS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
EXTRACTED = re.compile(r"^\*\s*core, extracted", re.MULTILINE)

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


class InputError(Exception):
    """A run folder or table that the plots need and cannot have."""


# RUN FOLDERS

def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise InputError(f"no {corner} run of the {bench} bench in {folder}")
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise InputError(f"cannot tell which core {folder} simulated: {error}") from error

    # The titles say "extracted core", so a run on the core's schematic
    # (make schematic) is refused rather than drawn under that title.
    if not EXTRACTED.search(cells):
        raise InputError(f"{folder} simulated the core's schematic, not its extraction")
    return folder


def each_corner(runs, bench, read):
    """The data of one bench at every corner, keyed by corner."""
    return {corner: read(run_folder(runs, bench, corner)) for corner in CORNERS}


# READERS

def read_pulse(folder):
    time, value, shape = post.checked_pulse(folder, "pulse.dat")
    return (time - post.PULSE_MID) * 1e6, (value - shape["baseline"]) * 1e3


def read_leakage(folder):
    pulses = post.leakage_pulses(folder)
    gains = [shape["gain"] for shape in pulses.values()]
    currents = [float(leakage.rstrip("n")) for leakage in pulses]
    return currents, measure.change_percent(gains, pulses["1n"]["gain"])


def read_linearity(folder):
    table = measure.read_table(folder / "linearity.dat", ["time", "v(out)"])
    amplitudes = post.linearity_amplitudes(table["time"], table["v(out)"])
    return post.LINEARITY_CHARGES_FC, measure.line_deviation_percent(post.LINEARITY_CHARGES_FC, amplitudes)


def read_noise(folder):
    spectrum = measure.read_table(folder / "onoise.dat", ["frequency", "onoise_spectrum"])
    return np.real(spectrum["frequency"]), np.abs(spectrum["onoise_spectrum"]) * 1e9


def read_psrr(folder):
    return post.psrr_rejection(folder)


def read_model(folder):
    return model.load(folder / "model_parameters.json")


def read_rate(runs):
    """Model shift against rate, periodic and Poisson, and the rate bench's steady shifts."""
    curves = {}
    for corner in CORNERS:
        parameters = read_model(run_folder(runs, "model", corner))
        rows = records.rate_record(parameters, records.RATE_CHARGE)
        bench = records.bench_shifts(runs / "rate", corner)
        periodic = [(row["rate_kcps"], row["shift"] * 1e3) for row in rows if row["kind"] == "periodic"]
        poisson = [(row["rate_kcps"], row["shift"] * 1e3) for row in rows if row["kind"] == "poisson"]
        curves[corner] = (periodic, poisson, sorted(bench.items()))
    return curves


def read_events(runs):
    """OUT against its rest after each event, from the events bench at every corner."""
    curves = {}
    for corner in CORNERS:
        for event in ("150f", "1p"):
            folder = run_folder(runs, "events", f"{corner}_event_{event}")
            table = measure.read_table(folder / "events.dat", ["time", "v(out)"])
            time, value = table["time"], table["v(out)"]
            rest = measure.baseline(time, value, *post.REST_WINDOW)
            after = (time > post.EVENT_START + 1e-6) & (time < post.PROBE_SECOND_MID - 5e-9)
            curves[(corner, event)] = ((time[after] - post.EVENT_START) * 1e6, (value[after] - rest) * 1e3)
    return curves


def read_enc(runs):
    """Model ENC from 1 to 10 nA and the noise bench's ENC at 1 nA, at every corner."""
    parameters = each_corner(runs, "model", read_model)
    bench = each_corner(runs, "noise", lambda folder: post.noise_enc(folder)[0])
    leakages = np.logspace(-9, -8, 13)
    return {corner: (leakages * 1e9, [records.enc_at(parameters[corner], leakage)["total"] for leakage in leakages],
                     bench[corner]) for corner in CORNERS}


# PLOTS

def axes_for(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def save(figure, axes, name):
    axes.legend()
    figure.tight_layout()
    figure.savefig(DOC / f"{name}.png")
    plt.close(figure)


def draw_pulse(curves):
    figure, axes = axes_for("5 fC at 1 nA, codes 16/16, extracted core",
                            "time from test step (us)", "OUT - baseline (mV)")
    for corner, (time, output) in curves.items():
        axes.plot(time, output, color=CORNERS[corner], label=corner)
    save(figure, axes, "pulse")


def draw_leakage(curves):
    figure, axes = axes_for("Gain against leakage, 5 fC, codes 16/16, extracted core",
                            "leakage current (nA)", "gain change from 1 nA (%)")
    for corner, (currents, change) in curves.items():
        axes.plot(currents, change, "o-", color=CORNERS[corner], label=corner)
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10], ["1", "2", "5", "10"])
    save(figure, axes, "leakage")


def draw_linearity(curves):
    figure, axes = axes_for("Integral non-linearity at 1 nA, codes 16/16, extracted core",
                            "test charge (fC)", "deviation from line (% of 12 fC)")
    for corner, (charges, deviation) in curves.items():
        axes.plot(charges, deviation, "o-", color=CORNERS[corner], label=corner)
    save(figure, axes, "linearity")


def draw_noise(curves):
    figure, axes = axes_for("Output noise, 2 pF detector at 1 nA, extracted core",
                            "frequency (Hz)", "output noise (nV/sqrt(Hz))")
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, density, color=CORNERS[corner], label=corner)
    save(figure, axes, "noise")


def draw_psrr(curves):
    figure, axes = axes_for("Output-referred PSRR, 1 nA, codes 16/16, extracted core",
                            "supply frequency (Hz)", "PSRR (dB)")
    for corner, (dc_rejection, frequency, rejection) in curves.items():
        axes.semilogx(frequency, rejection, color=CORNERS[corner], label=f"{corner}, DC {dc_rejection:.1f} dB")
    save(figure, axes, "psrr")


def draw_enc(curves):
    figure, axes = axes_for("ENC against leakage, 2 pF detector, model and extracted core",
                            "leakage current (nA)", "ENC (e- rms)")
    for corner, (currents, enc, bench) in curves.items():
        axes.plot(currents, enc, color=CORNERS[corner], label=f"{corner}, model")
        axes.plot([1.0], [bench], "o", color=CORNERS[corner], label=f"{corner}, noise bench")
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10], ["1", "2", "5", "10"])
    save(figure, axes, "enc")


def draw_rate(curves):
    figure, axes = axes_for("Baseline shift against rate, 10 fC at 1 nA",
                            "rate (kcps)", "baseline shift (mV)")
    for corner, (periodic, poisson, bench) in curves.items():
        color = CORNERS[corner]
        axes.semilogx(*zip(*periodic), color=color, label=f"{corner}, model, periodic")
        axes.semilogx(*zip(*poisson), "--", color=color, label=f"{corner}, model, Poisson")
        axes.plot(*zip(*bench), "o", color=color, label=f"{corner}, rate bench")
    axes.set_ylim(-30, 5)
    axes.axhspan(-5, 5, color="tab:green", alpha=0.08)
    save(figure, axes, "rate")


def draw_events(curves):
    figure, axes = axes_for("Return after a large event at IN, 1 nA, extracted core",
                            "time after the event (us)", "OUT - rest (mV)")
    for (corner, event), (time, output) in curves.items():
        axes.semilogx(time, output, "-" if event == "150f" else ":", color=CORNERS[corner],
                      label=f"{corner}, {'150 fC' if event == '150f' else '1 pC'}")
    axes.set_ylim(-20, 5)
    axes.axvline(post.EVENT_QUIET * 1e6, color="grey", lw=0.5)
    axes.axvline(post.EVENT_SETTLE * 1e6, color="grey", lw=0.5)
    save(figure, axes, "events")


PLOTS = (
    ("pulse", partial(each_corner, bench="pulse", read=read_pulse), draw_pulse),
    ("leakage", partial(each_corner, bench="leakage", read=read_leakage), draw_leakage),
    ("linearity", partial(each_corner, bench="linearity", read=read_linearity), draw_linearity),
    ("noise", partial(each_corner, bench="noise", read=read_noise), draw_noise),
    ("psrr", partial(each_corner, bench="psrr", read=read_psrr), draw_psrr),
    ("enc", read_enc, draw_enc),
    ("rate", read_rate, draw_rate),
    ("events", read_events, draw_events),
)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run of signoff/channel.toml.")
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS,
                        help=f"run root holding one folder per bench (default {RUNS.relative_to(ROOT)})")
    runs = parser.parse_args(arguments).runs
    if not runs.is_dir():
        print(f"plots: no run root {runs}; run `signoff run signoff/channel.toml` or give RUNS", file=sys.stderr)
        return 1

    try:
        data = [(name, read(runs), draw) for name, read, draw in PLOTS]
    except (InputError, MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name, curves, draw in data:
        draw(curves)
        print(f"plots: wrote {DOC / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
