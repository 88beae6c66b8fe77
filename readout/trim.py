"""Production trim of gain and baseline, by charge injected through the test capacitor."""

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


class TrimRefused(RuntimeError):
    """A reading that the trim will not use."""


@dataclass
class Reading:
    """One test-pulse reading of the channel output."""

    baseline_mv: float       # mean before the test step
    peak_mv: float           # highest output after the step
    end_mv: float            # output at the end of the window
    charge_fc: float         # Ct_nom x dV of the test step

    def check(self):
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
class Result:
    gain_code: int
    baseline_code: int
    gain_mv_fc: float        # at 27 C and 3.3 V, trimmed codes
    baseline_mv: float       # at 27 C and 3.3 V, trimmed codes
    readings: int            # test pulses and baseline readings taken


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


def trim(measure_pulse, measure_baseline):
    """Pick the gain code, then the baseline code.

    `measure_pulse(gain_code, baseline_code)` returns a Reading at 27 C and 3.3 V;
    `measure_baseline(gain_code, baseline_code)` returns the output baseline in mV.
    The baseline code is held at its top during the gain search, because the
    baseline code does not move the gain and a high baseline keeps the pulse clear
    of the output floor. The pulse reading at the chosen gain code also gives the
    baseline at the top code, where the baseline search starts.
    """
    count = 0
    pulses = {}

    def gain_at(code):
        nonlocal count
        count += 1
        pulses[code] = measure_pulse(code, CODE_TOP).check()
        return pulses[code].gain

    gain_code, gains = search_predicted(gain_at, GAIN_TARGET, CODE_MID, GAIN_STEP)

    def baseline_at(code):
        nonlocal count
        if code == CODE_TOP:
            return pulses[gain_code].baseline_mv
        count += 1
        return measure_baseline(gain_code, code)

    baseline_code, baselines = search_predicted(baseline_at, BASELINE_TARGET, CODE_TOP, BASELINE_STEP)
    return Result(gain_code, baseline_code, gains[gain_code], baselines[baseline_code], count)
