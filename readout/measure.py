"""Waveform and spectrum measurements used by the benches and the production trim."""

import math
import re

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class MeasurementError(ValueError):
    """A waveform or table that cannot give the asked figure."""


# SPICE NUMBERS
SPICE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SPICE_NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[afpnum]?)([a-z]*)$")


def spice_value(text, strict=True):
    """A SPICE number such as 2.68u, 1.9p or 4.1e-15.

    Strict refuses unit letters after the scale (2.68um), which a netlist that is written
    back out must not carry; otherwise they are dropped as ngspice drops them (4.1fF).
    """
    match = SPICE_NUMBER.match(text.lower())
    if not match or (strict and match.group(3)):
        raise MeasurementError(f"unreadable number {text!r}")
    suffix = match.group(2)
    return float(match.group(1)) * (1e6 if suffix == "meg" else SPICE_SCALE[suffix])


# DATA FILES

def read_table(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array. Complex vectors come as a
    real and an imaginary column under the same name and are joined.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data row")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number row") from error
        if len(values) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    table = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    if columns:
        missing = [name for name in columns if name not in table]
        if missing:
            raise MeasurementError(f"{path}: missing columns {missing}")
    return table


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError("waveform needs matching time and value arrays of three points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time is not increasing")
    return time, value


def _window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")
    return mask


# PULSE FIGURES

def value_at(time, value, when):
    """Linear interpolation of a waveform at one instant inside its span."""
    time, value = _check_wave(time, value)
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def baseline(time, value, start, stop):
    """Time-weighted mean of the waveform over [start, stop]."""
    time, value = _check_wave(time, value)
    mask = _window(time, start, stop)
    span = time[mask][-1] - time[mask][0]
    return float(np.trapezoid(value[mask], time[mask]) / span)


def peak(time, value, start, stop, sign=1):
    """Time and height of the largest excursion (sign=1) or lowest point (sign=-1).

    A parabola through the extreme sample and its neighbours refines both.
    """
    if sign not in (1, -1):
        raise MeasurementError("sign must be 1 or -1")
    time, value = _check_wave(time, value)
    mask = _window(time, start, stop)
    indices = np.flatnonzero(mask)
    local = sign * value[indices]
    best = indices[int(np.argmax(local))]
    if best in (indices[0], indices[-1]):
        raise MeasurementError("the extreme lies on the edge of the window")

    t0, t1, t2 = time[best - 1:best + 2]
    y0, y1, y2 = sign * value[best - 1:best + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    if a >= 0:
        return float(time[best]), float(value[best])
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return float(time[best]), float(value[best])
    height = a * vertex * vertex + b * vertex + (y1 - a * t1 * t1 - b * t1)
    return float(vertex), float(sign * height)


def pulse(time, value, step_mid, window, settle=1e-6):
    """Baseline, peak time, peak height and peaking time of one positive pulse.

    The baseline is the mean over `settle` before the step; the peak is searched
    over `window` after the step's midpoint.
    """
    base = baseline(time, value, step_mid - settle, step_mid - 5e-9)
    peak_time, peak_value = peak(time, value, step_mid, step_mid + window)
    amplitude = peak_value - base
    if amplitude <= 0:
        raise MeasurementError("the pulse does not rise above its baseline")
    return {
        "baseline": base,
        "peak_time": peak_time,
        "peak": peak_value,
        "amplitude": amplitude,
        "peaking_time": peak_time - step_mid,
    }


def tail_percent(time, value, shape):
    """|V(t_peak + 5 t_p) - V_base| as a share of the amplitude, in percent."""
    when = shape["peak_time"] + 5 * shape["peaking_time"]
    return 100.0 * abs(value_at(time, value, when) - shape["baseline"]) / shape["amplitude"]


def change_percent(gains, reference):
    """G/G_ref - 1 of each gain in a set, in percent."""
    if reference == 0 or not len(gains):
        raise MeasurementError("need a non-zero reference and at least one gain")
    return (np.asarray(gains, dtype=float) / reference - 1.0) * 100.0


def largest_change_percent(gains, reference):
    """Largest |G/G_ref - 1| over a set of gains, in percent."""
    return float(np.max(np.abs(change_percent(gains, reference))))


def largest(values):
    """The largest of a set of figures, which must not be empty."""
    values = list(values)
    if not values:
        raise MeasurementError("no figure to take the largest of")
    return float(max(values))


def smallest(values):
    """The smallest of a set of figures, which must not be empty."""
    values = list(values)
    if not values:
        raise MeasurementError("no figure to take the smallest of")
    return float(min(values))


# LOOP DAMPING

def step_overshoot_percent(time, value, step_time, settle_start, settle_stop, sign):
    """Overshoot of a step response past its settled level, in percent of the step.

    The level before the step is the mean over the last 100 ns before it. The settled
    level is a straight line fitted over [settle_start, settle_stop] and extended back
    to the extreme, so a slow droop after the step does not count as overshoot.
    `sign` is +1 for a step up and -1 for a step down.
    """
    if sign not in (1, -1):
        raise MeasurementError("sign must be 1 or -1")
    time, value = _check_wave(time, value)
    before = baseline(time, value, step_time - 100e-9, step_time)
    mask = _window(time, settle_start, settle_stop)
    slope, intercept = np.polyfit(time[mask], value[mask], 1)
    extreme_time, extreme = peak(time, value, step_time, settle_start, sign)
    settled = slope * extreme_time + intercept
    step = settled - before
    if sign * step <= 0:
        raise MeasurementError("the response does not step the stated way")
    return 100.0 * (extreme - settled) / step


def equivalent_phase_margin(overshoot_percent):
    """Phase margin of the second-order loop that gives this overshoot, in degrees.

    No overshoot is read as critical damping, 76.3 degrees, which is a lower bound.
    """
    if overshoot_percent <= 0.01:
        damping = 1.0
    else:
        decrement = math.log(overshoot_percent / 100.0)
        damping = -decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


# LINEARITY

def line_fit(charges, amplitudes):
    """Least-squares line through (charge, amplitude); returns slope and intercept."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.shape != amplitudes.shape or charges.size < 3:
        raise MeasurementError("a line fit needs three points or more")
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    return float(slope), float(intercept)


def line_deviation_percent(charges, amplitudes):
    """Distance of each amplitude from the least-squares line, as a share of the line at the top charge."""
    slope, intercept = line_fit(charges, amplitudes)
    charges = np.asarray(charges, dtype=float)
    line = slope * charges + intercept
    full_scale = slope * charges.max() + intercept
    if full_scale <= 0:
        raise MeasurementError("the fitted line is not positive at full scale")
    return (np.asarray(amplitudes, dtype=float) - line) / full_scale * 100.0


def inl_percent(charges, amplitudes):
    """Largest distance from the least-squares line, as a share of the line at the top charge."""
    return float(np.max(np.abs(line_deviation_percent(charges, amplitudes))))


# NOISE

def integrate_density(frequency, density):
    """RMS value of a noise density in units per root hertz, over the given frequencies."""
    frequency = np.asarray(frequency, dtype=float).real
    density = np.abs(np.asarray(density))
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise integration needs matching arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and increasing")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def shot_noise_density(current):
    """Current noise density of shot noise, sqrt(2 q I), in A per root hertz."""
    return math.sqrt(2 * ELECTRON_CHARGE * abs(current))


def shot_noise_resistance(current, temperature_c):
    """Resistance whose thermal current noise 4kT/R equals 2qI at this temperature."""
    if current <= 0:
        raise MeasurementError("the leakage current must be positive")
    kelvin = temperature_c + 273.15
    return 2 * BOLTZMANN * kelvin / (ELECTRON_CHARGE * current)


def enc_electrons(output_rms, amplitude, charge):
    """Equivalent noise charge in electrons from output rms and the gain of a known charge."""
    if amplitude <= 0 or charge <= 0:
        raise MeasurementError("gain must come from a positive pulse of a positive charge")
    volts_per_electron = amplitude / (charge / ELECTRON_CHARGE)
    return float(output_rms / volts_per_electron)


# FREQUENCY RESPONSE

def rejection_db(gain):
    """Supply rejection in dB from the output-referred gain magnitude."""
    gain = np.abs(np.asarray(gain))
    if np.any(gain <= 0):
        raise MeasurementError("a supply gain of zero has no rejection figure")
    return -20.0 * np.log10(gain)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's double injection.

    Each run gives (V(x), I(Vprobe)) with the probe written as
    `Vprobe feedback_side x ac 1` and `Iprobe 0 x ac 1`, x being the amplifier side.
    """
    v1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) - v1 - i2))


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain that falls through 1."""
    frequency = np.asarray(frequency, dtype=float).real
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError("loop gain never falls below 1")
    index = below[0]
    low, high = index - 1, index
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    phase_at = phase[low] + fraction * (phase[high] - phase[low])
    return float(crossing), float(180.0 + math.degrees(phase_at))


# TIME TO SETTLE

def settle_time(time, value, final, band, start):
    """Time after `start` from which the waveform stays within `band` of `final`."""
    time, value = _check_wave(time, value)
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("the waveform has not settled by the end of the run")
    return float(time[last + 1] - start)


# RETURN FROM AN OVERLOAD

def _band_crossing(time, deviation, inside, band):
    """Instant between samples inside - 1 (outside) and inside where the deviation meets the band's edge."""
    before, after = deviation[inside - 1], deviation[inside]
    edge = math.copysign(band, before)
    fraction = (before - edge) / (before - after)
    return float(time[inside - 1] + fraction * (time[inside] - time[inside - 1]))


def settled_at(time, value, level, band, start):
    """Instant after `start` from which the waveform stays within `band` of `level`.

    The band's edge is met by linear interpolation between the last sample outside
    and the next one. A waveform that never leaves the band after `start`, or is
    still outside it at its last sample, has no such instant.
    """
    if band <= 0:
        raise MeasurementError("the band must be positive")
    time, value = _check_wave(time, value)
    deviation = value - level
    outside = np.flatnonzero((time >= start) & (np.abs(deviation) > band))
    if outside.size == 0:
        raise MeasurementError(f"the waveform never leaves {band * 1e3:g} mV of {level:g} V after {start:g} s")
    if outside[-1] == time.size - 1:
        raise MeasurementError(f"the waveform is not back within {band * 1e3:g} mV by the end of the run")
    return _band_crossing(time, deviation, outside[-1] + 1, band)


def first_return(time, value, level, band, start):
    """First instant after `start` at which the waveform, having left the band, is back within it."""
    if band <= 0:
        raise MeasurementError("the band must be positive")
    time, value = _check_wave(time, value)
    deviation = value - level
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(deviation) > band))
    if outside.size == 0:
        raise MeasurementError(f"the waveform never leaves {band * 1e3:g} mV of {level:g} V after {start:g} s")
    back = np.flatnonzero((np.arange(time.size) > outside[0]) & (np.abs(deviation) <= band))
    if back.size == 0:
        raise MeasurementError(f"the waveform never comes back within {band * 1e3:g} mV")
    return _band_crossing(time, deviation, back[0], band)


def largest_deviation(time, value, level, start, stop):
    """Time and signed distance from `level` of the sample farthest from it in [start, stop]."""
    time, value = _check_wave(time, value)
    indices = np.flatnonzero(_window(time, start, stop))
    deviation = value[indices] - level
    worst = int(np.argmax(np.abs(deviation)))
    return float(time[indices[worst]]), float(deviation[worst])


# BASELINE UNDER A PULSE TRAIN

def train_starts(time, value, level, threshold):
    """Instants at which the waveform rises through `level + threshold`, one per pulse."""
    time, value = _check_wave(time, value)
    above = value - level > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:]) + 1
    if rising.size < 2:
        raise MeasurementError("fewer than two pulses in the train")
    return time[rising]


def levels_before(time, value, starts, lead):
    """The waveform `lead` before each pulse start, where it rests between pulses."""
    return np.array([value_at(time, value, start - lead) for start in starts])


def interval_means(levels, size):
    """Means of consecutive groups of `size` levels, the last partial group dropped."""
    levels = np.asarray(levels, dtype=float)
    count = levels.size // size if size >= 1 else 0
    if count < 3:
        raise MeasurementError("a train must hold at least three whole intervals")
    return levels[: count * size].reshape(count, size).mean(axis=1)


def steady_shift(shifts, errors, rest_error, smallest_move=50e-6):
    """Level shift at which an integrating loop comes to rest under a pulse train.

    `shifts` and `errors` are interval means of the level between pulses and of the
    integrator's input error. The loop rests where the error is back at `rest_error`;
    the error's slope against the level, taken from the second interval to the last,
    gives the move still to come.
    """
    shifts = np.asarray(shifts, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if shifts.size < 3 or shifts.shape != errors.shape:
        raise MeasurementError("need at least three intervals of shift and error")
    move = shifts[-1] - shifts[1]
    if abs(move) < smallest_move:
        raise MeasurementError("the level did not move enough over the train to read the loop's slope")
    slope = (errors[-1] - errors[1]) / move
    if slope == 0:
        raise MeasurementError("the integrator's error does not follow the level")
    return float(shifts[-1] + (rest_error - errors[-1]) / slope)
