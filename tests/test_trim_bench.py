import re

import pytest

from readout import trim_bench


def hold_currents(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^ghold_(\w+) 0 \1 hold 0 (\S+)$", text, re.M)}


def test_hold_sources_keep_old_levels():
    vdd = 3.3
    currents = hold_currents(trim_bench.hold_sources((16, 16), (15, 31), vdd))
    assert set(currents) == {"gain0", "gain1", "gain2", "gain3", "gain4", "base0", "base1", "base2", "base3"}
    for pin, current in currents.items():
        bit = int(pin[-1])
        new = (15 if pin.startswith("gain") else 31) >> bit & 1
        old = 16 >> bit & 1
        assert new * vdd + trim_bench.PIN_RESISTANCE * current == pytest.approx(old * vdd)
    assert currents["gain4"] == pytest.approx(3.3e-3)
    assert currents["gain0"] == pytest.approx(-3.3e-3)


def test_hold_sources_none_for_same_codes():
    assert trim_bench.hold_sources((7, 21), (7, 21), 3.0) == ""


def test_code_bits_low_bit_first():
    assert trim_bench.code_bits(6) == [0, 1, 1, 0, 0]
    assert trim_bench.code_bits(31) == [1, 1, 1, 1, 1]


# CONDITION SWEEP

def sweep_values(text):
    words = text.split()
    return {words[index]: [float(value) for value in words[index + 1:index + 4]] for index in range(0, len(words), 4)}


@pytest.mark.parametrize("new, steps", [((0.0, 3.0), 5), ((70.0, 3.6), 8)])
def test_condition_sweep_reaches_the_corner(new, steps):
    sweep = sweep_values(trim_bench.condition_sweep((27.0, 3.3), new))
    start, stop, increment = sweep["temp"]
    assert (start, stop) == (27.0, new[0])
    assert abs(increment) <= trim_bench.TEMP_STEP
    assert (stop - start) / increment == pytest.approx(steps)
    assert start + steps * increment == pytest.approx(stop, abs=1e-12)
    start, stop, increment = sweep["vsupply"]
    assert (start, stop) == (3.3, new[1])
    assert start + increment == pytest.approx(stop)
    back = sweep_values(trim_bench.condition_sweep(new, (27.0, 3.3)))
    assert back["temp"][2] == pytest.approx(-sweep["temp"][2])


def test_condition_sweep_of_one_condition_and_of_none():
    assert trim_bench.condition_sweep((27.0, 3.3), (27.0, 3.0)).startswith("vsupply 3.3 3.0 ")
    assert trim_bench.condition_sweep((27.0, 3.3), (30.0, 3.3)) == "temp 27.0 30.0 3.0"
    with pytest.raises(ValueError):
        trim_bench.condition_sweep((27.0, 3.3), (27.0, 3.3))


# CARRIED OPERATING POINTS

NODES = """* Intermediate Transient Solution
* Circuit: trim reading
.ic v(out) = 0.298236
.ic v(xdut.vbl) = 0.295656
"""


def test_nodeset_from_node_voltages(tmp_path):
    (tmp_path / "run_nodes.txt").write_text(NODES)
    path = trim_bench.Channel(tmp_path, "h", "n")._nodeset("run")
    assert path.read_text().splitlines() == [".nodeset v(out) = 0.298236", ".nodeset v(xdut.vbl) = 0.295656"]


@pytest.mark.parametrize("text", [
    NODES.replace("0.298236", "-nan"),
    NODES.replace("0.298236", "inf"),
    NODES.replace("= 0.298236", "0.298236"),
    "* no node written\n",
    None,
])
def test_nodeset_refuses_missing_and_garbled_voltages(tmp_path, text):
    if text is not None:
        (tmp_path / "run_nodes.txt").write_text(text)
    with pytest.raises(trim_bench.SimulationError):
        trim_bench.Channel(tmp_path, "h", "n")._nodeset("run")


def test_baseline_reading_reuses_a_reading_at_the_same_codes(tmp_path, monkeypatch):
    calls = []

    def simulate(self, gain_code, baseline_code, temp, vdd, with_pulse):
        calls.append((gain_code, baseline_code, with_pulse))
        return {"baseline": 0.2951}

    monkeypatch.setattr(trim_bench.Channel, "simulate", simulate)
    channel = trim_bench.Channel(tmp_path, "h", "n")
    trim_conditions = (trim_bench.TRIM_TEMP, trim_bench.TRIM_VDD)
    for codes, baseline in (((14, 31), 0.3781), ((13, 31), 0.3779)):
        channel.last = dict(codes=codes, conditions=trim_conditions, nodeset=None, baseline=baseline)
        channel.states[(codes, trim_conditions)] = channel.last
    assert channel.baseline_reading(14, 31, None).level_mv == pytest.approx(378.1)
    assert channel.baseline_reading(13, 31, None).level_mv == pytest.approx(377.9)
    assert calls == []
    assert channel.baseline_reading(14, 15, None).level_mv == pytest.approx(295.1)
    assert calls == [(14, 15, False)]


def test_carry_source_prefers_the_same_codes(tmp_path):
    channel = trim_bench.Channel(tmp_path, "h", "n")
    trim_conditions = (trim_bench.TRIM_TEMP, trim_bench.TRIM_VDD)
    for codes in ((14, 15), (14, 16)):
        channel.last = dict(codes=codes, conditions=trim_conditions, nodeset=f"{codes}", baseline=0.3)
        channel.states[(codes, trim_conditions)] = channel.last
    assert channel._source((14, 15), trim_conditions)["codes"] == (14, 15)
    assert channel._source((14, 15), (70.0, 3.6))["codes"] == (14, 15)
    assert channel._source((14, 14), trim_conditions)["codes"] == (14, 16)
