import pytest

from readout import extracted
from readout.measure import MeasurementError

CASE = "tests/cases/extracted_core.spice"
UNIT_P = 1.5e-3 * 8.11e-6 ** 2 + 2 * 40e-12 * 2 * 8.11e-6
UNIT_N = 1.5e-3 * 19.95e-6 ** 2 + 2 * 40e-12 * 2 * 19.95e-6
TEST_UNIT = 1.5e-3 * 5.685e-6 ** 2 + 2 * 40e-12 * 2 * 5.685e-6


def read_case():
    with open(CASE) as handle:
        return extracted.capacitors(handle.read())


def test_between_sums_both_orders():
    found = read_case()
    total, devices = extracted.between(found, "vdd", "in")
    assert total == pytest.approx(0.033e-15)
    assert devices == 0
    assert extracted.between(found, "in", "out1")[0] == pytest.approx(UNIT_P + 0.5e-15)


def test_cmim_matches_the_kit_model():
    # 5.72 um square: 49.993 fF in ngspice with the kit's cap_cmim at typical
    found = extracted.capacitors(".subckt core test in\nX0 test in cap_cmim w=5.72u l=5.72u\n.ends\n")
    assert found[0][2] == pytest.approx(49.993e-15, rel=1e-4)


def test_test_capacitance_known_answer():
    total, error = extracted.test_capacitance(read_case())
    assert TEST_UNIT == pytest.approx(49.388e-15, rel=1e-4)
    assert total == pytest.approx(TEST_UNIT + 0.59e-15, rel=1e-9)
    assert error == pytest.approx(100 * (total / 50e-15 - 1), rel=1e-9)
    assert error == pytest.approx(-0.0431, abs=1e-3)


def test_test_capacitance_sign_and_absolute(tmp_path, capsys):
    high = tmp_path / "high.spice"
    high.write_text(".subckt core test in\nX0 in test cap_cmim w=5.72u l=5.72u\nC0 test in 0.6f\n.ends\n")
    total, error = extracted.test_capacitance(extracted.capacitors(high.read_text()))
    assert error == pytest.approx(100 * ((49.993e-15 + 0.6e-15) / 50e-15 - 1), abs=2e-3)
    assert error > 1.1
    extracted.main([str(high)])
    out = capsys.readouterr().out
    assert f"test_cap_offset_pct = {error:.4f}" in out
    assert f"test_cap_error_pct = {error:.4f}" in out
    low = tmp_path / "low.spice"
    low.write_text(".subckt core test in\nX0 test in cap_cmim w=5.6u l=5.6u\nC0 test in 0.1f\n.ends\n")
    extracted.main([str(low)])
    out = capsys.readouterr().out
    offset = float(out.split("test_cap_offset_pct = ")[1].split()[0])
    assert offset < -3
    assert f"test_cap_error_pct = {-offset:.4f}" in out


def test_test_capacitance_refuses_missing_or_doubled_ct():
    with pytest.raises(MeasurementError):
        extracted.test_capacitance([("test", "in", 0.6e-15, False)])
    doubled = [("test", "in", 25e-15, True), ("in", "test", 25e-15, True)]
    with pytest.raises(MeasurementError):
        extracted.test_capacitance(doubled)
    with pytest.raises(MeasurementError):
        extracted.capacitors(".subckt core test in\nX0 test in cap_cmim w=5.72u\n.ends\n")


def test_balance_known_answer_and_sign():
    found = read_case()
    balance = extracted.balance_percent(found, ("out1", "in"), ("out1", "in2"), 2)
    expected = 100 * ((UNIT_P + 0.5e-15) / ((2 * UNIT_P + 0.8e-15) / 2) - 1)
    assert balance == pytest.approx(expected, rel=1e-9)
    assert balance > 0
    assert extracted.balance_percent(found, ("in2", "out2"), ("out2", "sum1"), 1) == pytest.approx(
        100 * ((UNIT_N + 1.0e-15) / (UNIT_N + 0.6e-15) - 1))


def test_balance_refuses_wrong_unit_count():
    with pytest.raises(MeasurementError):
        extracted.balance_percent(read_case(), ("out1", "in"), ("out1", "in2"), 10)


def test_main_prints_figures(capsys):
    assert extracted.main([CASE]) == 1  # the case has two PMOS and one NMOS replica unit
    captured = capsys.readouterr()
    assert "in_vdd_ff = 0.0330" in captured.out
    assert f"test_in_ff = {(TEST_UNIT + 0.59e-15) * 1e15:.4f}" in captured.out
    assert "test_in_wiring_ff = 0.5900" in captured.out
    assert "expected 1 and 10" in captured.err


def test_missing_or_garbled_netlist_fails(tmp_path, capsys):
    assert extracted.main([str(tmp_path / "none.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt core in vdd\nC0 in vdd four\n.ends\n")
    assert extracted.main([str(garbled)]) == 1
    other = tmp_path / "other.spice"
    other.write_text(".subckt preamp in vdd\nC0 in vdd 1f\n.ends\n")
    assert extracted.main([str(other)]) == 1
    no_ct = tmp_path / "no_ct.spice"
    no_ct.write_text(".subckt core in test vdd\nC0 in vdd 1f\nC1 in test 0.6f\n.ends\n")
    assert extracted.main([str(no_ct)]) == 1
    assert "expected one cmim from test to in" in capsys.readouterr().err


def test_wiring_only_balance():
    found = read_case()
    assert extracted.balance_percent(found, ("out1", "in"), ("out1", "in2"), 2, wiring_only=True) == pytest.approx(
        100 * (0.5 / 0.4 - 1))
    assert extracted.balance_percent(found, ("in2", "out2"), ("out2", "sum1"), 1, wiring_only=True) == pytest.approx(
        100 * (1.0 / 0.6 - 1))
