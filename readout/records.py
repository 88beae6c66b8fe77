"""Long records from the channel model: linearity, noise, trim yield and count rate.

    python3 -m readout.records linearity PARAMETERS... [--bench RUNS]
    python3 -m readout.records noise PARAMETERS...
    python3 -m readout.records yield PARAMETERS... --spread SAMPLES [--parts N] [--noise MV]
    python3 -m readout.records rate PARAMETERS... [--bench RUNS] [--seed N]

PARAMETERS are model_parameters.json files that the model bench wrote at one corner
each; RUNS holds a bench's run folders, one per corner (the linearity bench, or the
rate bench's spec/rate folder, with a run folder CORNER_rate_<N>k for each rate);
SAMPLES holds the run folders of the
spread bench over mismatch samples.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from readout import measure, model, post, trim
from readout.measure import MeasurementError

LINEARITY_CHARGES_FC = np.round(np.arange(1, 121) * 0.1, 1)
LEAKAGE_RECORD = (1e-9, 1.5e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9)
DETECTOR_RECORD = (1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12)
LINES_KEV = (59.5, 122.0)
TEST_CHARGE_FC = 5.0
NOMINAL_TEST_CAPACITANCE = 50e-15
SPREAD_FIGURES = ("charge_ratio", "test_capacitance_ff", "c1_pf", "g2", "g3", "buffer_gain",
                  "trim_ratio_0", "trim_ratio_31", "baseline_rest_mv", "baseline_step_mv")
KIT_RPPD_SIGMA = 0.033         # sheet resistance, one sigma, from the kit's statistical library
KIT_CMIM_SIGMA = 0.033         # area capacitance, one sigma, from the kit's statistical library
RATES_KCPS = (1, 2, 5, 10, 20, 50, 100, 200, 500)
BENCH_RATES_KCPS = (100, 200)
RATE_CHARGE = 10e-15           # C, 1 V at OUT
RATE_RUN = 10e-3               # s, each train
RATE_START = 20e-6             # s, first arrival
PILEUP_BEFORE = 8e-6           # s, a pulse this close before another distorts its peak
PILEUP_AFTER = 2e-6            # s, the same after it
BENCH_SHIFT = re.compile(r"^\s*steady_shift_mv\s*=\s*(\S+)\s*$")
GAIN_LIMITS = (98.0, 102.0)    # mV/fC
BASELINE_LIMITS = (290.0, 310.0)  # mV
READING_NOISE_MV = 2.7         # rms of one silicon reading at 100 mV/fC, the ENC of about 170 e- at OUT
PULSE_PERIOD_S = 50e-6         # 20 kHz of test pulses
HOLDER_LIFT_MV = 0.5           # baseline lift per return of the test step
HOLDER_MEMORY_S = 1.1e-3


def _load_all(paths):
    loaded = []
    for path in paths:
        loaded.append(model.load(path))
    if not loaded:
        raise model.ModelError("no parameter file given")
    return loaded


# LINEARITY

def linearity_record(parameters, charges_fc=LINEARITY_CHARGES_FC):
    """Deviation from the best straight line of each charge, percent of the line at the top charge."""
    charges = np.asarray(charges_fc) * 1e-15
    heights = model.linearity(parameters, charges)
    return np.asarray(charges_fc), measure.line_deviation_percent(charges_fc, heights)


def linearity(arguments):
    for parameters in _load_all(arguments.parameters):
        charges, deviation = linearity_record(parameters)
        print(f"[{parameters.corner}] model, 0.1 to 12 fC in 0.1 fC steps at 1 nA, mid codes")
        print(f"model_inl_pct = {np.max(np.abs(deviation)):.4f}")
        worst = int(np.argmax(np.abs(deviation)))
        print(f"model_inl_charge_fc = {charges[worst]:.1f}")
        shown = [0.1, 0.5, 1, 2, 4, 6, 8, 10, 12]
        print("charge_fc  model_pct")
        for charge in shown:
            index = int(np.argmin(np.abs(charges - charge)))
            print(f"{charge:9.1f}  {deviation[index]:+.4f}")
        if arguments.bench:
            folder = Path(arguments.bench) / parameters.corner
            table = measure.read_table(folder / "linearity.dat", ["time", "v(out)"])
            amplitudes = post.linearity_amplitudes(table["time"], table["v(out)"])
            bench_charges = post.LINEARITY_CHARGES_FC
            bench = measure.line_deviation_percent(bench_charges, amplitudes)
            print("transistors, linearity bench of the run given, 0.5 to 12 fC")
            print("charge_fc  transistors_pct")
            for charge, value in zip(bench_charges, bench):
                print(f"{charge:9.1f}  {value:+.4f}")
            print(f"bench_inl_pct = {np.max(np.abs(bench)):.4f}")


# NOISE

def enc_at(parameters, leakage, detector=model.DETECTOR_CAPACITANCE):
    """ENC with the core parameters taken between the measured leakages."""
    core = model.interpolate_core(parameters, leakage)
    scaled = model.Parameters(**{**parameters.__dict__, "cores": [core]})
    return model.enc(scaled, leakage, detector)


def _line_shares(width_ev):
    """The line width as a share of each CZT line energy, in percent."""
    return "  ".join(f"{width_ev / (line * 1e3) * 100:.3f}" for line in LINES_KEV)


def noise(arguments):
    for parameters in _load_all(arguments.parameters):
        print(f"[{parameters.corner}] model, electronics alone, 4.64 eV per electron-hole pair")
        print("leakage_na  enc_e  shot_e  parallel_e  flicker_e  white_e  shaper_e  fwhm_ev  "
              + "  ".join(f"fwhm_{line:g}kev_pct" for line in LINES_KEV))
        for leakage in LEAKAGE_RECORD:
            parts = enc_at(parameters, leakage)
            width = model.line_width_ev(parts["total"])
            lines = f"{width:7.0f}  {_line_shares(width)}"
            print(f"{leakage * 1e9:10.1f}  {parts['total']:5.1f}  {parts['shot']:6.1f}  {parts['parallel']:10.1f}  "
                  f"{parts['series_flicker']:9.1f}  {parts['series_white']:7.1f}  {parts['shaper']:8.1f}  {lines}")
        print("detector_pf  enc_e_at_1na  fwhm_ev  " + "  ".join(f"fwhm_{line:g}kev_pct" for line in LINES_KEV))
        for detector in DETECTOR_RECORD:
            parts = enc_at(parameters, 1e-9, detector)
            width = model.line_width_ev(parts["total"])
            print(f"{detector * 1e12:11.1f}  {parts['total']:12.1f}  {width:7.0f}  {_line_shares(width)}")


# TRIM YIELD

def spread(folders):
    """Relative sigma of each spread figure over mismatch samples, and the sample count."""
    values = {name: [] for name in SPREAD_FIGURES}
    for folder in folders:
        log = Path(folder) / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {log}: {error}") from error
        figures = {}
        for line in text.splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in SPREAD_FIGURES:
                figures[parts[0].strip()] = float(parts[1])
        missing = [name for name in SPREAD_FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{log}: missing {', '.join(missing)}")
        for name in SPREAD_FIGURES:
            values[name].append(figures[name])
    if len(folders) < 5:
        raise MeasurementError("a spread needs five samples or more")
    sigmas = {}
    for name, series in values.items():
        series = np.asarray(series)
        if name == "baseline_rest_mv":
            sigmas[name] = float(np.std(series, ddof=1))
        else:
            sigmas[name] = float(np.std(series, ddof=1) / abs(np.mean(series)))
    return sigmas, len(folders)


class Part:
    """One model part: the corner's parameters moved by its own draws."""

    def __init__(self, parameters, draws):
        self.parameters = parameters
        self.gain_scale = draws["gain"]
        self.code_scale = draws["code"]
        self.baseline_shift = draws["baseline_shift"]
        self.baseline_scale = draws["baseline_scale"]
        self.test_capacitance = draws["test_capacitance"]

    def gain(self, code, nominal):
        ratio = self.parameters.code_ratio(code) * (1 + self.code_scale * (code - 16) / 15)
        return nominal * self.gain_scale * ratio

    def baseline(self, code):
        """VBL scales with the DAC's rppd, and the servo adds its offset; in mV."""
        parameters = self.parameters
        reference = parameters.baseline_levels[parameters.baseline_codes.index(parameters.trim_reference)]
        level = parameters.baseline_levels[parameters.baseline_codes.index(code)]
        offset = parameters.baseline_rest - reference + self.baseline_shift
        return (level * self.baseline_scale + offset) * 1e3


def draw_parts(parameters, sigmas, count, generator, kit_rppd=True, kit_cmim=True):
    """Normal draws of each part's spread; rppd and cap_cmim spreads only where the corner is typical."""
    normal = generator.standard_normal
    gain = ((1 + sigmas["charge_ratio"] * normal(count)) * (1 + sigmas["test_capacitance_ff"] * normal(count))
            / (1 + sigmas["c1_pf"] * normal(count)) * (1 + sigmas["g2"] * normal(count))
            * (1 + sigmas["g3"] * normal(count)) * (1 + sigmas["buffer_gain"] * normal(count)))
    code = 0.5 * (sigmas["trim_ratio_0"] + sigmas["trim_ratio_31"]) * normal(count)
    shift = sigmas["baseline_rest_mv"] * 1e-3 * normal(count)
    scale = 1 + sigmas["baseline_step_mv"] * normal(count)
    if kit_rppd:
        scale = scale + KIT_RPPD_SIGMA * normal(count)
    cmim = 1 + KIT_CMIM_SIGMA * normal(count) if kit_cmim else np.ones(count)
    return [{"gain": gain[index], "code": code[index], "baseline_shift": shift[index],
             "baseline_scale": scale[index], "test_capacitance": cmim[index]} for index in range(count)]


class Tester:
    """The production tester on one model part.

    Its readings carry the channel's own noise, which is charge noise at IN and so
    scales with the part's gain: READING_NOISE_MV at 100 mV/fC on a pulse's peak,
    and the same on a baseline reading, which is taken as one sample of OUT. The
    pre-pulse level of a pulse reading is a long mean and is drawn noiseless. The
    test step returns at the end of each pulse period, and each return lifts the
    baseline by HOLDER_LIFT_MV, which decays with HOLDER_MEMORY_S.
    """

    def __init__(self, part, nominal, generator, noise_mv=READING_NOISE_MV):
        if not noise_mv >= 0:
            raise ValueError(f"reading noise must be 0 mV or more, not {noise_mv}")
        self.part = part
        self.nominal = nominal
        self.generator = generator
        self.noise_mv = noise_mv
        self.clock_s = 0.0
        self.lift_mv = 0.0           # at lift_s
        self.lift_s = 0.0
        self.gain_code = None

    def lift(self):
        return self.lift_mv * math.exp(-(self.clock_s - self.lift_s) / HOLDER_MEMORY_S)

    def noise(self, gain_code):
        scale = self.part.gain(gain_code, self.nominal) / trim.GAIN_TARGET
        return self.noise_mv * scale * self.generator.standard_normal() if self.noise_mv else 0.0

    def pulse(self, gain_code, baseline_code):
        self.gain_code = gain_code
        base = self.part.baseline(baseline_code) + self.lift()
        peak = base + self.part.gain(gain_code, self.nominal) * TEST_CHARGE_FC + self.noise(gain_code)
        self.clock_s += PULSE_PERIOD_S
        self.lift_mv, self.lift_s = self.lift() + HOLDER_LIFT_MV, self.clock_s
        return trim.Reading(baseline_mv=base, peak_mv=peak, end_mv=base, charge_fc=TEST_CHARGE_FC,
                            returned_s=self.clock_s)

    def baseline(self, gain_code, baseline_code, not_before_s):
        if not_before_s is not None:
            self.clock_s = max(self.clock_s, not_before_s)
        level = self.part.baseline(baseline_code) + self.lift() + self.noise(gain_code)
        return trim.BaselineReading(level_mv=level, taken_s=self.clock_s)


def trim_part(part, nominal, generator, noise_mv=READING_NOISE_MV):
    """The production trim, driven by the part's model readings through a tester."""
    tester = Tester(part, nominal, generator, noise_mv)
    return trim.trim(tester.pulse, tester.baseline, noise_mv, noise_mv)


def yield_record(parameters, sigmas, count, seed, noise_mv=READING_NOISE_MV):
    generator = np.random.default_rng(seed)
    nominal = model.gain_mv_fc(parameters) \
        * parameters.cores[0].test_capacitance / NOMINAL_TEST_CAPACITANCE
    typical = parameters.corner == "tt"
    corner_capacitance = parameters.cores[0].test_capacitance
    parts = [Part(parameters, draws) for draws in
             draw_parts(parameters, sigmas, count, generator, kit_rppd=typical, kit_cmim=typical)]
    untrimmed_gain = np.array([part.gain(16, nominal) for part in parts])
    untrimmed_baseline = np.array([part.baseline(16) for part in parts])
    readings = np.random.default_rng([seed, 1])
    gains, baselines, absolute, refused, off_gain, off_baseline = [], [], [], 0, 0, 0
    counts = None
    for part in parts:
        try:
            result = trim_part(part, nominal, readings, noise_mv)
            exact = trim_part(part, nominal, readings, 0.0)
        except trim.TrimRefused:
            refused += 1
            continue
        counts = (result.pulses_per_code, result.baselines_per_code)
        off_gain += result.gain_code != exact.gain_code
        off_baseline += result.baseline_code != exact.baseline_code
        gains.append(part.gain(result.gain_code, nominal))
        baselines.append(part.baseline(result.baseline_code))
        absolute.append(gains[-1] * NOMINAL_TEST_CAPACITANCE / (corner_capacitance * part.test_capacitance))
    gains, baselines, absolute = map(np.asarray, (gains, baselines, absolute))
    inside = ((gains >= GAIN_LIMITS[0]) & (gains <= GAIN_LIMITS[1])
              & (baselines >= BASELINE_LIMITS[0]) & (baselines <= BASELINE_LIMITS[1]))
    return {
        "parts": count, "refused": refused, "noise_mv": noise_mv, "per_code": counts,
        "untrimmed_gain": untrimmed_gain, "untrimmed_baseline": untrimmed_baseline,
        "gain": gains, "baseline": baselines, "absolute_gain": absolute,
        "gain_codes_off": off_gain, "baseline_codes_off": off_baseline,
        "yield_pct": 100.0 * np.count_nonzero(inside) / count,
    }


def _summary(name, values, unit):
    return (f"{name}: mean {np.mean(values):.2f} {unit}, sigma {np.std(values, ddof=1):.2f}, "
            f"min {np.min(values):.2f}, max {np.max(values):.2f}")


def yield_(arguments):
    folders = sorted(path for path in Path(arguments.spread).iterdir() if path.is_dir())
    sigmas, samples = spread(folders)
    print(f"spreads from {samples} mismatch samples of the block runs at tt (relative sigma, "
          f"baseline rest in mV): " + ", ".join(f"{name} {value:.5f}" for name, value in sigmas.items()))
    print(f"kit tolerances at tt: rppd sheet sigma {KIT_RPPD_SIGMA * 100:.1f} %, "
          f"cap_cmim area sigma {KIT_CMIM_SIGMA * 100:.1f} %")
    print(f"reading noise {arguments.noise} mV rms at 100 mV/fC, scaled with each part's gain, on each "
          f"pulse peak and each baseline reading; each return of the test step lifts the baseline "
          f"{HOLDER_LIFT_MV} mV for {HOLDER_MEMORY_S * 1e3:.1f} ms, pulses every {PULSE_PERIOD_S * 1e6:.0f} us")
    for parameters in _load_all(arguments.parameters):
        record = yield_record(parameters, sigmas, arguments.parts, arguments.seed, arguments.noise)
        print(f"[{parameters.corner}] model, {record['parts']} parts, seed {arguments.seed}")
        if record["per_code"]:
            print(f"pulses_per_code = {record['per_code'][0]}")
            print(f"baselines_per_code = {record['per_code'][1]}")
        print(_summary("untrimmed gain", record["untrimmed_gain"], "mV/fC"))
        print(_summary("untrimmed baseline", record["untrimmed_baseline"], "mV"))
        print(_summary("trimmed gain", record["gain"], "mV/fC"))
        print(_summary("trimmed baseline", record["baseline"], "mV"))
        print(_summary("gain against true charge", record["absolute_gain"], "mV/fC"))
        print(f"gain_codes_off_noiseless = {record['gain_codes_off']}")
        print(f"baseline_codes_off_noiseless = {record['baseline_codes_off']}")
        print(f"refused = {record['refused']}")
        print(f"yield_pct = {record['yield_pct']:.3f}")


# COUNT RATE

def trains(stop=RATE_RUN, rates_kcps=RATES_KCPS, seed=1, start=RATE_START):
    """Periodic trains, then fixed-seed Poisson trains, one of each at every rate."""
    periodic = [np.arange(start, stop, 1e-3 / rate) for rate in rates_kcps]
    generator = np.random.default_rng(seed)
    poisson = []
    for rate in rates_kcps:
        count = int(rate * 1e3 * stop * 1.5) + 20
        times = start + np.cumsum(generator.exponential(1e-3 / rate, count))
        poisson.append(times[times < stop])
    return periodic + poisson


def clean(arrivals, before=PILEUP_BEFORE, after=PILEUP_AFTER):
    """True for each arrival with no other arrival from `before` ahead of it to `after` past it."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size < 2:
        return np.ones(arrivals.size, dtype=bool)
    gap_before = np.concatenate([[np.inf], np.diff(arrivals)])
    gap_after = np.concatenate([np.diff(arrivals), [np.inf]])
    return (gap_before >= before) & (gap_after >= after)


def rate_record(parameters, charge, seed=1, stop=RATE_RUN, rates_kcps=RATES_KCPS, step=20e-9):
    """Baseline shift and peak heights of every train, read over the run's second half.

    Returns one dict a train, periodic trains first, with the shift (V, the servo's
    share of OUT), its drift between the two quarters of the window, each arrival's
    peak against the idle baseline and whether a pile-up inspector keeps it.
    """
    arrivals = trains(stop, rates_kcps, seed)
    grid, output, servo, indices, lag = model.holder_train(parameters, arrivals, charge, stop, step)
    half, quarter = grid.size // 2, (3 * grid.size) // 4
    rows = []
    for number, (times, out, share, index) in enumerate(zip(arrivals, output, servo, indices)):
        inside = (index >= half) & (index + lag < grid.size)
        heights = out[index[inside] + lag]
        kept = clean(grid[index])[inside]
        rows.append({
            "kind": "periodic" if number < len(rates_kcps) else "poisson",
            "rate_kcps": rates_kcps[number % len(rates_kcps)],
            "shift": float(np.mean(share[half:])),
            "drift": float(np.mean(share[quarter:]) - np.mean(share[half:quarter])),
            "heights": heights, "clean": kept})
    return rows


def bench_shifts(folder, corner):
    """steady_shift_mv of the rate bench at one corner, in mV by rate in kcps."""
    root = Path(folder)
    if not root.is_dir():
        raise MeasurementError(f"rate bench folder {root} does not exist")
    shifts = {}
    for rate_kcps in BENCH_RATES_KCPS:
        log = root / f"{corner}_rate_{rate_kcps}k" / "post.log"
        if not log.is_file():
            raise MeasurementError(f"{log} does not exist")
        for line in log.read_text().splitlines():
            match = BENCH_SHIFT.match(line)
            if match:
                try:
                    shifts[float(rate_kcps)] = float(match.group(1))
                except ValueError as error:
                    raise MeasurementError(f"{log}: unreadable line {line!r}") from error
        if float(rate_kcps) not in shifts:
            raise MeasurementError(f"{log}: no steady_shift_mv")
    return shifts


def line_charge(energy_kev):
    return energy_kev * 1e3 / model.PAIR_ENERGY_EV * measure.ELECTRON_CHARGE


def line_rows(parameters, rows, charge, energy_kev, noise_ev, step=20e-9):
    """Line position and width of each train: periodic trains take every pulse, Poisson
    trains those that the pile-up inspector keeps."""
    open_loop = model.Parameters(**{**parameters.__dict__, "servo_integrator": 0.0})
    ratio = int(round(step / model.TIME_STEP))
    isolated = float(np.max(model.response(open_loop, [charge], stop=6e-6)[1][::ratio]))
    volts_per_ev = isolated / (energy_kev * 1e3)
    table = []
    for row in rows:
        heights = row["heights"] if row["kind"] == "periodic" else row["heights"][row["clean"]]
        share = 100.0 * np.count_nonzero(row["clean"]) / max(row["clean"].size, 1)
        if heights.size < 2:
            table.append({**row, "count": int(heights.size), "clean_pct": share, "shift_ev": math.nan,
                          "wander_ev": math.nan, "total_ev": math.nan})
            continue
        wander = model.FWHM_PER_SIGMA * float(np.std(heights, ddof=1)) / volts_per_ev
        table.append({**row, "count": int(heights.size), "clean_pct": share,
                      "shift_ev": (float(np.mean(heights)) - isolated) / volts_per_ev,
                      "wander_ev": wander, "total_ev": math.hypot(noise_ev, wander)})
    return table


def _cell(value, form):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else format(value, form)


def rate(arguments):
    for parameters in _load_all(arguments.parameters):
        holder = parameters.holder
        if holder is None:
            raise model.ModelError(f"{parameters.corner}: the parameter set has no holder")
        sigma, sigma_gate, offset = model.holder_noise(parameters)
        bench = bench_shifts(arguments.bench, parameters.corner) if arguments.bench else {}
        print(f"[{parameters.corner}] model, holder loop closed, 10 fC pulses (1 V at OUT), 1 nA, mid codes, "
              f"{RATE_RUN * 1e3:g} ms a train, shift averaged over its second half, Poisson seed {arguments.seed}")
        print(f"noise envelope: OUT {sigma * 1e3:.3f} mV rms, node A {sigma_gate * 1e3:.2f} mV rms, "
              f"G_d {holder.amplifier_gain:.2f}, n {holder.slope:.3f}, kappa {holder.follower_gain:.3f}, "
              f"n U_T {holder.scale * 1e3:.2f} mV")
        print(f"noise_offset_mv = {offset * 1e3:.3f}")
        rows = rate_record(parameters, RATE_CHARGE, arguments.seed)
        periodic = [row for row in rows if row["kind"] == "periodic"]
        poisson = [row for row in rows if row["kind"] == "poisson"]
        print("rate_kcps  periodic_mv  poisson_mv  periodic_drift_mv  poisson_drift_mv  "
              "periodic_with_noise_mv  poisson_with_noise_mv  transistors_mv")
        for first, second in zip(periodic, poisson):
            measured = bench.get(float(first["rate_kcps"])) if first["rate_kcps"] in BENCH_RATES_KCPS else None
            label = _cell(measured, "+.3f") if arguments.bench or first["rate_kcps"] not in BENCH_RATES_KCPS \
                else "(no run)"
            print(f"{first['rate_kcps']:9g}  {first['shift'] * 1e3:+11.3f}  {second['shift'] * 1e3:+10.3f}  "
                  f"{first['drift'] * 1e3:+17.3f}  {second['drift'] * 1e3:+16.3f}  "
                  f"{(first['shift'] + offset) * 1e3:+22.3f}  {(second['shift'] + offset) * 1e3:+21.3f}  {label}")
        noise_ev = model.line_width_ev(model.enc(parameters)["total"])
        print(f"line widths: electronic noise {noise_ev:.0f} eV FWHM at 1 nA; each pulse's peak is read "
              f"against the idle baseline at the peaking time, so the held baseline's wander widens the "
              f"line and its mean shift moves it; Poisson trains keep only pulses with no other arrival "
              f"from {PILEUP_BEFORE * 1e6:g} us before to {PILEUP_AFTER * 1e6:g} us after, as a pile-up "
              f"inspector would, and periodic trains keep every pulse")
        print("line_kev  rate_kcps  train     pulses  clean_pct  shift_ev  wander_fwhm_ev  total_fwhm_ev  total_pct")
        for energy in LINES_KEV:
            charge = line_charge(energy)
            for row in line_rows(parameters, rate_record(parameters, charge, arguments.seed), charge, energy,
                                 noise_ev):
                print(f"{energy:8g}  {row['rate_kcps']:9g}  {row['kind']:8s}  {row['count']:6d}  "
                      f"{row['clean_pct']:9.1f}  {_cell(row['shift_ev'], '+8.0f')}  "
                      f"{_cell(row['wander_ev'], '14.0f')}  {_cell(row['total_ev'], '13.0f')}  "
                      f"{_cell(row['total_ev'] / (energy * 10), '9.3f')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("linearity")
    command.add_argument("parameters", nargs="+")
    command.add_argument("--bench")
    command = commands.add_parser("noise")
    command.add_argument("parameters", nargs="+")
    command = commands.add_parser("yield")
    command.add_argument("parameters", nargs="+")
    command.add_argument("--spread", required=True)
    command.add_argument("--parts", type=int, default=10000)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--noise", type=float, default=READING_NOISE_MV, help="mV rms of one reading")
    command = commands.add_parser("rate")
    command.add_argument("parameters", nargs="+")
    command.add_argument("--bench")
    command.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        {"linearity": linearity, "noise": noise, "yield": yield_, "rate": rate}[arguments.command](arguments)
    except (model.ModelError, MeasurementError, OSError, trim.TrimRefused, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
