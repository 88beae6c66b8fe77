"""Spread of bench figures over the mismatch samples of one run.

Run as `python3 -m readout.samples FOLDER LOG FIGURE...`, where FOLDER holds one
folder per sample (NAME_sample_N), LOG is the file in each that holds the printed
figures, and each FIGURE is a name, optionally with a bound (tail_pct<=1,
gain_mv_fc>=98). A sample that printed no value, or one outside its bound, is
listed by number.
"""

import math
import re
import sys
from pathlib import Path

from readout.measure import MeasurementError
from readout.spice import figures

SAMPLE = re.compile(r"_sample_(\d+)$")
BOUND = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(?:(<=|>=)([-+0-9.eE]+))?$")
CODE_TOP = 31


def read_samples(folder, log):
    """Figures printed by each sample, keyed by sample number."""
    found = {}
    for path in sorted(Path(folder).iterdir()):
        match = SAMPLE.search(path.name)
        if match and path.is_dir():
            log_path = path / log
            found[int(match.group(1))] = figures(log_path.read_text()) if log_path.exists() else {}
    if not found:
        raise MeasurementError(f"no sample folders in {folder}")
    return found


def spread(values):
    """Least, greatest, mean and sample standard deviation of at least two values."""
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return min(values), max(values), mean, sigma


def parse_figure(text):
    match = BOUND.match(text)
    if not match:
        raise MeasurementError(f"unreadable figure {text!r}")
    name, sense, limit = match.groups()
    return name, sense, float(limit) if limit else None


def report(samples, figure):
    """One line on a figure over the samples, with the samples that miss it."""
    name, sense, limit = parse_figure(figure)
    values = {number: found[name] for number, found in samples.items() if name in found}
    missing = sorted(set(samples) - set(values))
    outside = sorted(number for number, value in values.items()
                     if (sense == "<=" and value > limit) or (sense == ">=" and value < limit))
    least, greatest, mean, sigma = spread(list(values.values()))
    line = (f"{name}: {len(values)} of {len(samples)} samples, least {least:.4g}, greatest {greatest:.4g}, "
            f"mean {mean:.4g}, sigma {sigma:.3g}")
    if name.endswith("_code"):
        line += f", nearest end code {min(min(values.values()), CODE_TOP - max(values.values())):.0f} codes away"
    if sense:
        line += f"; outside {sense} {limit:g}: {', '.join(map(str, outside)) or 'none'}"
    line += f"; no value: {', '.join(map(str, missing)) or 'none'}"
    return line, bool(missing or outside)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 3:
        print("usage: python3 -m readout.samples FOLDER LOG FIGURE...", file=sys.stderr)
        return 2
    try:
        samples = read_samples(arguments[0], arguments[1])
        lines = [report(samples, figure) for figure in arguments[2:]]
    except (OSError, MeasurementError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    for line, _ in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
