import pytest

from readout import trim
from readout.trim import Reading, TrimRefused


class FakeChannel:
    """A channel whose gain rises 0.6 % a code and whose baseline rises 5 mV a code."""

    def __init__(self, gain_error=0.0, baseline_offset=0.0, clip_below=None):
        self.gain_error = gain_error
        self.baseline_offset = baseline_offset
        self.clip_below = clip_below
        self.pulses = []

    def baseline(self, gain_code, baseline_code):
        return 300.0 + self.baseline_offset + 5.0 * (baseline_code - 16)

    def gain(self, gain_code):
        return 100.0 * (1 + self.gain_error) * (1 + 0.006 * (gain_code - 16))

    def pulse(self, gain_code, baseline_code):
        self.pulses.append((gain_code, baseline_code))
        base = self.baseline(gain_code, baseline_code)
        return Reading(base, base + 5 * self.gain(gain_code), base + 1.0, 5.0)


@pytest.mark.parametrize("error, code", [(0.0, 16), (0.03, 11), (-0.03, 21), (0.06, 7)])
def test_gain_code_of_known_error(error, code):
    channel = FakeChannel(gain_error=error)
    result = trim.trim(channel.pulse, channel.baseline)
    assert result.gain_code == code
    assert abs(result.gain_mv_fc - 100) < 0.31


@pytest.mark.parametrize("offset, code", [(30.0, 10), (-30.0, 22), (12.0, 14)])
def test_baseline_code_of_known_offset(offset, code):
    channel = FakeChannel(baseline_offset=offset)
    result = trim.trim(channel.pulse, channel.baseline)
    assert result.baseline_code == code
    assert abs(result.baseline_mv - 300) <= 2.5


def test_gain_search_holds_baseline_code_at_top():
    channel = FakeChannel(gain_error=0.02)
    trim.trim(channel.pulse, channel.baseline)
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
    result = trim.trim(channel.pulse, channel.baseline)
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
        trim.trim(channel.pulse, channel.baseline)


def test_gain_of_reading():
    assert Reading(300.0, 800.0, 300.0, 5.0).gain == pytest.approx(100.0)
    assert Reading(300.0, 550.0, 300.0, 2.5).gain == pytest.approx(100.0)
