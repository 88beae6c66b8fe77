"""Production trim of gain and baseline, by charge injected through the test capacitor."""

import math
from dataclasses import dataclass

GAIN_TARGET = 100.0          # mV/fC
BASELINE_TARGET = 300.0      # mV
BASELINE_LOW = 200.0         # mV, lowest pre-pulse baseline accepted
BASELINE_HIGH = 500.0        # mV, highest pre-pulse baseline accepted
RETURN_BAND = 10.0           # mV, pulse must be back this close to its baseline
CODE_TOP = 31
CODE_MID = 16
GAIN_STEP = 0.6              # mV/fC per gain code, nominal (+-10 % over 32 codes)
BASELINE_STEP = 5.0          # mV per baseline code, nominal
TEST_CHARGE_FC = 5.0         # Ct_nom x 0.1 V
CHARGE_TOLERANCE = 0.01      # relative, a reading's charge against TEST_CHARGE_FC
NOISE_TO_STEP = 0.25         # averaged reading noise, at most this share of a code step
BASELINE_IDLE_S = 5e-3       # pulser idle after the last return before a baseline reading


class TrimRefused(RuntimeError):
    """A reading that the trim will not use."""


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimRefused(f"{name} is not a finite number: {value!r}")
    return float(value)


def averaging_count(noise_mv, step_mv):
    """Readings to average so that their mean's noise lies under NOISE_TO_STEP of a code step."""
    noise = _finite(noise_mv, "reading noise")
    step = _finite(step_mv, "code step")
    if noise < 0 or step <= 0:
        raise TrimRefused(f"reading noise {noise} mV and code step {step} mV must be >= 0 and > 0")
    # strictly under the bar: the smallest n with noise / sqrt(n) < bar
    return math.floor((noise / (NOISE_TO_STEP * step)) ** 2) + 1


@dataclass
class Reading:
    """One test-pulse reading of the channel output."""

    baseline_mv: float       # mean before the test step
    peak_mv: float           # highest output after the step
    end_mv: float            # output at the end of the window
    charge_fc: float         # Ct_nom x dV of the test step
    returned_s: float | None = None  # tester clock at the step's return, None if it did not return

    def check(self):
        for name in ("baseline_mv", "peak_mv", "end_mv", "charge_fc"):
            _finite(getattr(self, name), name)
        if self.returned_s is not None:
            _finite(self.returned_s, "returned_s")
        if not BASELINE_LOW <= self.baseline_mv <= BASELINE_HIGH:
            raise TrimRefused(
                f"pre-pulse baseline {self.baseline_mv:.1f} mV lies outside "
                f"{BASELINE_LOW:.0f} to {BASELINE_HIGH:.0f} mV")
        if abs(self.end_mv - self.baseline_mv) > RETURN_BAND:
            raise TrimRefused(
                f"pulse ends {self.end_mv - self.baseline_mv:+.1f} mV from its baseline, "
                f"more than {RETURN_BAND:.0f} mV")
        if self.charge_fc <= 0:
            raise TrimRefused("test charge must be positive")
        if self.peak_mv <= self.baseline_mv:
            raise TrimRefused("no pulse above the baseline")
        return self

    @property
    def gain(self):
        return (self.peak_mv - self.baseline_mv) / self.charge_fc


@dataclass
class BaselineReading:
    """The output baseline read with the pulser idle."""

    level_mv: float
    taken_s: float           # tester clock at the start of the reading

    def check(self):
        _finite(self.level_mv, "level_mv")
        _finite(self.taken_s, "taken_s")
        return self


def average(readings):
    """Mean of pulse readings at one code; the latest return stands for all of them."""
    if not readings:
        raise TrimRefused("no pulse reading to average")
    for reading in readings:
        for name in ("baseline_mv", "peak_mv", "end_mv", "charge_fc"):
            _finite(getattr(reading, name), name)
    returns = [reading.returned_s for reading in readings if reading.returned_s is not None]
    return Reading(
        baseline_mv=sum(reading.baseline_mv for reading in readings) / len(readings),
        peak_mv=sum(reading.peak_mv for reading in readings) / len(readings),
        end_mv=sum(reading.end_mv for reading in readings) / len(readings),
        charge_fc=sum(reading.charge_fc for reading in readings) / len(readings),
        returned_s=max(returns) if returns else None)


@dataclass
class Result:
    gain_code: int
    baseline_code: int
    gain_mv_fc: float        # at 27 C and 3.3 V, trimmed codes
    baseline_mv: float       # at 27 C and 3.3 V, trimmed codes
    readings: int            # test pulses and baseline readings taken
    pulses_per_code: int     # pulse readings averaged at each gain code
    baselines_per_code: int  # baseline readings averaged at each baseline code


def _closest(candidates, value_of, target):
    return min(candidates, key=lambda code: (abs(value_of[code] - target), code))


def search_predicted(read, target, start, nominal_step, low=0, high=CODE_TOP):
    """Code whose reading lies nearest `target`, for a reading that rises with the code.

    `read(code)` returns a number. From the reading at `start` the next code is
    predicted with `nominal_step` (reading per code), and after that with the step
    measured between the two latest readings. The search ends when two adjacent
    codes bracket the target, or an end code lies short of it, so the confirming
    neighbour is always read. Every code is read at most once.
    """
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = read(code)
        return seen[code]

    value(start)
    step = nominal_step
    order = [start]
    while True:
        below = [code for code in seen if seen[code] < target]
        above = [code for code in seen if seen[code] >= target]
        under = max(below) if below else None
        over = min(above) if above else None
        if under is not None and over is not None and over - under == 1:
            break
        if under == high or over == low:
            break
        nearest = order[-1]
        guess = nearest + round((target - seen[nearest]) / step)
        guess = min(max(guess, low), high)
        if under is not None:
            guess = max(guess, under + 1)
        if over is not None:
            guess = min(guess, over - 1)
        value(guess)
        order.append(guess)
        measured = (seen[order[-1]] - seen[order[-2]]) / (order[-1] - order[-2])
        if measured <= 0:
            raise TrimRefused(f"reading does not rise from code {order[-2]} to code {order[-1]}")
        step = measured
    candidates = [code for code in (under, over) if code is not None]
    return _closest(candidates, seen, target), seen


def trim(measure_pulse, measure_baseline, pulse_noise_mv, baseline_noise_mv):
    """Pick the gain code, then the baseline code.

    `measure_pulse(gain_code, baseline_code)` returns one Reading at 27 C and 3.3 V.
    `measure_baseline(gain_code, baseline_code, not_before_s)` returns one
    BaselineReading taken no earlier than `not_before_s` on the tester clock
    (None when the test step has not returned yet). The noise arguments are the
    rms noise of one reading in mV, as the tester states it; each code is read as
    many times as averaging_count asks for its code step, and the readings are
    averaged before any check.

    The baseline code is held at its top during the gain search, because the
    baseline code does not move the gain and a high baseline keeps the pulse clear
    of the output floor. The holder lifts the baseline after every return of the
    test step and remembers it for about a millisecond, so each baseline reading
    waits BASELINE_IDLE_S after the latest return and a sooner one is refused.
    """
    pulses_per_code = averaging_count(pulse_noise_mv, GAIN_STEP * TEST_CHARGE_FC)
    baselines_per_code = averaging_count(baseline_noise_mv, BASELINE_STEP)
    count = 0
    last_return = None
    pulses = {}

    def gain_at(code):
        nonlocal count, last_return
        readings = []
        for _ in range(pulses_per_code):
            count += 1
            reading = measure_pulse(code, CODE_TOP)
            if not isinstance(reading, Reading):
                raise TrimRefused(f"pulse reading at gain code {code} is no Reading: {reading!r}")
            readings.append(reading)
            if reading.returned_s is not None:
                returned = _finite(reading.returned_s, "returned_s")
                last_return = returned if last_return is None else max(last_return, returned)
        mean = average(readings).check()
        if abs(mean.charge_fc / TEST_CHARGE_FC - 1) > CHARGE_TOLERANCE:
            raise TrimRefused(f"test charge {mean.charge_fc:.3f} fC is not the procedure's {TEST_CHARGE_FC} fC")
        pulses[code] = mean
        return mean.gain

    gain_code, gains = search_predicted(gain_at, GAIN_TARGET, CODE_MID, GAIN_STEP)

    def baseline_at(code):
        nonlocal count
        levels = []
        for _ in range(baselines_per_code):
            count += 1
            not_before = None if last_return is None else last_return + BASELINE_IDLE_S
            reading = measure_baseline(gain_code, code, not_before)
            if not isinstance(reading, BaselineReading):
                raise TrimRefused(f"baseline reading at code {code} is no BaselineReading: {reading!r}")
            reading.check()
            if not_before is not None and reading.taken_s < not_before:
                raise TrimRefused(
                    f"baseline read {(reading.taken_s - last_return) * 1e3:.2f} ms after the last return "
                    f"of the test step, sooner than {BASELINE_IDLE_S * 1e3:.0f} ms")
            levels.append(reading.level_mv)
        return sum(levels) / len(levels)

    baseline_code, baselines = search_predicted(baseline_at, BASELINE_TARGET, CODE_TOP, BASELINE_STEP)
    return Result(gain_code, baseline_code, gains[gain_code], baselines[baseline_code], count,
                  pulses_per_code, baselines_per_code)
