import math

import numpy as np
import pytest

from readout import trim
from readout.trim import BaselineReading, Reading, TrimRefused

PULSE_PERIOD = 50e-6     # 20 kHz of test pulses
HOLDER_LIFT = 0.5        # mV per return of the test step
HOLDER_MEMORY = 1.1e-3   # s


class FakeChannel:
    """A channel whose gain rises 0.6 % a code and whose baseline rises 5 mV a code.

    A tester clock runs with the readings: each test pulse takes one period and
    its step returns at the end of it. With `lift`, every return raises the
    baseline by HOLDER_LIFT and the rise decays with HOLDER_MEMORY. `idle` sets
    how long the tester waits after the last return before a baseline reading;
    None waits as long as the trim asks.
    """

    def __init__(self, gain_error=0.0, baseline_offset=0.0, noise=0.0, seed=1, lift=False, idle=None):
        self.gain_error = gain_error
        self.baseline_offset = baseline_offset
        self.noise = noise
        self.generator = np.random.default_rng(seed)
        self.lift = lift
        self.idle = idle
        self.clock = 0.0
        self.returns = []
        self.pulses = []
        self.baselines = []

    def level(self, baseline_code):
        return 300.0 + self.baseline_offset + 5.0 * (baseline_code - 16)

    def lifted(self, baseline_code):
        rise = sum(HOLDER_LIFT * math.exp(-(self.clock - when) / HOLDER_MEMORY) for when in self.returns)
        return self.level(baseline_code) + (rise if self.lift else 0.0)

    def gain(self, gain_code):
        return 100.0 * (1 + self.gain_error) * (1 + 0.006 * (gain_code - 16))

    def draw(self):
        return self.noise * self.generator.standard_normal() if self.noise else 0.0

    def pulse(self, gain_code, baseline_code):
        self.pulses.append((gain_code, baseline_code))
        base = self.lifted(baseline_code)
        reading = Reading(base, base + 5 * self.gain(gain_code) + self.draw(), base + 1.0, 5.0)
        self.clock += PULSE_PERIOD
        self.returns.append(self.clock)
        reading.returned_s = self.clock
        return reading

    def baseline(self, gain_code, baseline_code, not_before):
        if self.returns and self.idle is not None:
            self.clock = self.returns[-1] + self.idle
        elif not_before is not None:
            self.clock = max(self.clock, not_before)
        self.baselines.append((baseline_code, self.clock))
        return BaselineReading(self.lifted(baseline_code) + self.draw(), self.clock)


def run(channel, pulse_noise=0.0, baseline_noise=0.0):
    return trim.trim(channel.pulse, channel.baseline, pulse_noise, baseline_noise)


@pytest.mark.parametrize("error, code", [(0.0, 16), (0.03, 11), (-0.03, 21), (0.06, 7)])
def test_gain_code_of_known_error(error, code):
    channel = FakeChannel(gain_error=error)
    result = run(channel)
    assert result.gain_code == code
    assert abs(result.gain_mv_fc - 100) < 0.31


@pytest.mark.parametrize("offset, code", [(30.0, 10), (-30.0, 22), (12.0, 14)])
def test_baseline_code_of_known_offset(offset, code):
    channel = FakeChannel(baseline_offset=offset)
    result = run(channel)
    assert result.baseline_code == code
    assert abs(result.baseline_mv - 300) <= 2.5


def test_gain_search_holds_baseline_code_at_top():
    channel = FakeChannel(gain_error=0.02)
    run(channel)
    assert channel.pulses and all(code == trim.CODE_TOP for _, code in channel.pulses)


def test_search_reads_each_code_once_and_nearest_wins():
    reads = []

    def read(code):
        reads.append(code)
        return 10.0 * code

    code, seen = trim.search_predicted(read, 123.0, 16, 7.0)
    assert code == 12
    assert len(reads) == len(set(reads))
    assert {12, 13} <= set(reads)
    assert trim.search_predicted(lambda c: 10.0 * c, 127.0, 16, 7.0)[0] == 13
    assert trim.search_predicted(lambda c: 10.0 * c, 127.0, 2, 25.0)[0] == 13


def test_search_beyond_range_picks_end_code():
    assert trim.search_predicted(lambda c: float(c), 100.0, 16, 1.0)[0] == 31
    assert trim.search_predicted(lambda c: float(c), -5.0, 16, 1.0)[0] == 0


def test_search_confirms_with_the_neighbour():
    reads = []

    def read(code):
        reads.append(code)
        return 100.0 * (1 + 0.006 * (code - 16))

    code, _ = trim.search_predicted(read, 103.1, 16, 0.6)
    assert code == 21
    assert reads[:2] == [16, 21]
    assert 22 in reads and len(reads) == 3


def test_search_with_wrong_nominal_step_still_brackets():
    for nominal in (0.1, 3.0):
        code, seen = trim.search_predicted(lambda c: 100.0 * (1 + 0.006 * (c - 16)), 96.5, 16, nominal)
        assert code == 10
        assert 10 in seen and 11 in seen


def test_search_refuses_a_falling_reading():
    with pytest.raises(TrimRefused):
        trim.search_predicted(lambda c: -float(c), -20.0, 16, 1.0)


def test_trim_takes_few_readings():
    channel = FakeChannel(gain_error=0.03, baseline_offset=30.0)
    result = run(channel)
    assert (result.gain_code, result.baseline_code) == (11, 10)
    assert result.readings <= 6


@pytest.mark.parametrize("reading", [
    Reading(180.0, 680.0, 181.0, 5.0),     # clipped near the output floor
    Reading(520.0, 1020.0, 521.0, 5.0),    # baseline too high
    Reading(300.0, 800.0, 315.0, 5.0),     # pulse not returned
    Reading(300.0, 800.0, 285.0, 5.0),     # undershoot not returned
    Reading(300.0, 800.0, 300.0, 0.0),     # no charge
    Reading(300.0, 290.0, 300.0, 5.0),     # no pulse
])
def test_refused_readings(reading):
    with pytest.raises(TrimRefused):
        reading.check()


def test_trim_stops_on_clipped_part():
    channel = FakeChannel(baseline_offset=-180.0)
    with pytest.raises(TrimRefused):
        run(channel)


def test_gain_of_reading():
    assert Reading(300.0, 800.0, 300.0, 5.0).gain == pytest.approx(100.0)
    assert Reading(300.0, 550.0, 300.0, 2.5).gain == pytest.approx(100.0)


# AVERAGING

@pytest.mark.parametrize("noise, step, count", [
    (2.7, 3.0, 13),      # silicon pulse reading against a gain code step on 5 fC
    (5.4, 3.0, 52),      # twice the noise, four times the readings
    (2.7, 6.0, 4),
    (2.7, 5.0, 5),       # against a baseline code step
    (3.0, 2.7, 20),      # arguments swapped
    (0.0, 3.0, 1),       # a noiseless reading
])
def test_averaging_count(noise, step, count):
    assert trim.averaging_count(noise, step) == count
    assert noise / math.sqrt(count) < trim.NOISE_TO_STEP * step
    if count > 1:
        assert noise / math.sqrt(count - 1) >= trim.NOISE_TO_STEP * step


def test_averaging_count_from_the_procedures_own_step():
    assert trim.GAIN_STEP * trim.TEST_CHARGE_FC == pytest.approx(3.0)
    channel = FakeChannel(gain_error=0.03)
    result = run(channel, pulse_noise=2.7, baseline_noise=2.7)
    assert (result.pulses_per_code, result.baselines_per_code) == (13, 5)
    per_code = {}
    for code, _ in channel.pulses:
        per_code[code] = per_code.get(code, 0) + 1
    assert set(per_code.values()) == {13}
    assert result.readings == len(channel.pulses) + len(channel.baselines)
    assert len(channel.baselines) == 5 * len({code for code, _ in channel.baselines})


@pytest.mark.parametrize("noise, step", [(-1.0, 3.0), (2.7, 0.0), (2.7, -3.0), (float("nan"), 3.0), (None, 3.0), ("2.7", 3.0)])
def test_averaging_count_refuses_garbled_input(noise, step):
    with pytest.raises(TrimRefused):
        trim.averaging_count(noise, step)


def test_average_of_known_readings():
    mean = trim.average([Reading(300.0, 800.0, 301.0, 5.0, 1e-3), Reading(302.0, 806.0, 303.0, 5.0, 2e-3)])
    assert (mean.baseline_mv, mean.peak_mv, mean.end_mv) == pytest.approx((301.0, 803.0, 302.0))
    assert mean.gain == pytest.approx(100.4)
    assert mean.returned_s == pytest.approx(2e-3)
    assert trim.average([Reading(300.0, 800.0, 301.0, 5.0, 2e-3), Reading(300.0, 800.0, 301.0, 5.0, 1e-3)]).returned_s == 2e-3


def test_averaging_finds_the_noiseless_code():
    """With 2.7 mV per reading, averaged trims pick the noiseless code far more often than single reads."""
    errors = np.linspace(-0.06, 0.06, 41)
    exact = [run(FakeChannel(gain_error=error)).gain_code for error in errors]
    averaged = [run(FakeChannel(gain_error=error, noise=2.7, seed=index), 2.7, 2.7).gain_code
                for index, error in enumerate(errors)]
    single = []
    for index, error in enumerate(errors):
        try:
            single.append(run(FakeChannel(gain_error=error, noise=2.7, seed=index), 0.0, 0.0).gain_code)
        except TrimRefused:      # a noisy single read that falls as the code rises
            single.append(None)
    assert all(abs(a - b) <= 1 for a, b in zip(averaged, exact))
    hits_averaged = sum(a == b for a, b in zip(averaged, exact))
    hits_single = sum(a == b for a, b in zip(single, exact))
    # a quarter step of noise still flips picks that lie near the middle of a step
    assert hits_averaged >= 30
    assert hits_single <= 24


# BASELINE AFTER THE PULSER

def test_baseline_waits_after_the_last_return():
    channel = FakeChannel(baseline_offset=12.0, lift=True)
    result = run(channel)
    last_return = channel.returns[-1]
    assert channel.baselines and all(when - last_return >= trim.BASELINE_IDLE_S for _, when in channel.baselines)
    assert result.baseline_code == 14
    assert abs(result.baseline_mv - 302.0) < 0.1


def test_baseline_one_ms_after_a_return_is_refused():
    channel = FakeChannel(lift=True, idle=1e-3)
    with pytest.raises(TrimRefused, match="1.00 ms"):
        run(channel)


@pytest.mark.parametrize("idle, refused", [(4.9e-3, True), (5e-3, False), (20e-3, False)])
def test_idle_bar(idle, refused):
    channel = FakeChannel(idle=idle)
    if refused:
        with pytest.raises(TrimRefused):
            run(channel)
    else:
        assert run(channel).baseline_code == 16


def test_baseline_without_any_return_needs_no_wait():
    waits = []

    def pulse(gain_code, baseline_code):
        base = 300.0 + 5.0 * (baseline_code - 16)
        return Reading(base, base + 500.0 * (1 + 0.006 * (gain_code - 16)), base, 5.0)

    def baseline(gain_code, baseline_code, not_before):
        waits.append(not_before)
        return BaselineReading(300.0 + 5.0 * (baseline_code - 16), 0.0)

    assert trim.trim(pulse, baseline, 0.0, 0.0).baseline_code == 16
    assert waits and all(wait is None for wait in waits)


# GARBLED READINGS

@pytest.mark.parametrize("pulse", [
    lambda g, b: Reading(300.0, float("nan"), 300.0, 5.0),
    lambda g, b: Reading(300.0, 800.0, 300.0, 5.0, "soon"),
    lambda g, b: Reading(None, 800.0, 300.0, 5.0),
    lambda g, b: (300.0, 800.0, 300.0, 5.0),
    lambda g, b: Reading(300.0, 400.0, 300.0, 2.5),      # 2.5 fC, not the procedure's charge
])
def test_garbled_pulse_readings_are_refused(pulse):
    with pytest.raises(TrimRefused):
        trim.trim(pulse, FakeChannel().baseline, 0.0, 0.0)


@pytest.mark.parametrize("baseline", [
    lambda g, b, wait: 300.0,
    lambda g, b, wait: BaselineReading(float("inf"), 1.0),
    lambda g, b, wait: BaselineReading(300.0, None),
    lambda g, b, wait: None,
])
def test_garbled_baseline_readings_are_refused(baseline):
    with pytest.raises(TrimRefused):
        trim.trim(FakeChannel().pulse, baseline, 0.0, 0.0)
