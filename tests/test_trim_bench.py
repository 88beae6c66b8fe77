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
