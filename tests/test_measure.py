import math
import shutil
import subprocess

import numpy as np
import pytest

from readout import measure
from readout.measure import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def semigaussian(time, start, tau, height, base=0.3):
    """Third-order real-pole response, peak `height` at start + 2 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return base + height * (x * x / 4.0) * np.exp(2.0 - x)


# PULSE

def test_spice_values_with_suffixes():
    assert measure.spice_value("1.67516n") == pytest.approx(1.67516e-9)
    assert measure.spice_value("2.68u") == pytest.approx(2.68e-6)
    assert measure.spice_value("0.2m") == pytest.approx(2e-4)
    assert measure.spice_value("3meg") == pytest.approx(3e6)
    assert measure.spice_value("-1.3e-17") == pytest.approx(-1.3e-17)


def test_spice_value_unit_letters_only_when_loose():
    assert measure.spice_value("4.1fF", strict=False) == pytest.approx(4.1e-15)
    assert measure.spice_value("8.11um", strict=False) == pytest.approx(8.11e-6)
    with pytest.raises(MeasurementError):
        measure.spice_value("2.68um")


def test_spice_value_garbled_refused():
    for text in ("abc", "", "1.2.3", "u", "--1"):
        with pytest.raises(MeasurementError):
            measure.spice_value(text)
        with pytest.raises(MeasurementError):
            measure.spice_value(text, strict=False)


def test_pulse_known_shape():
    time = np.linspace(0, 8e-6, 4001)
    value = semigaussian(time, 2e-6, 0.5e-6, 0.5)
    shape = measure.pulse(time, value, 2e-6, 4e-6)
    assert shape["peaking_time"] == pytest.approx(1e-6, rel=2e-3)
    assert shape["amplitude"] == pytest.approx(0.5, rel=1e-4)
    assert shape["baseline"] == pytest.approx(0.3, abs=1e-9)


def test_pulse_on_uneven_time_steps():
    time = np.unique(np.concatenate([np.linspace(0, 8e-6, 300), np.linspace(2.8e-6, 3.2e-6, 57)]))
    value = semigaussian(time, 2e-6, 0.5e-6, 0.5)
    shape = measure.pulse(time, value, 2e-6, 4e-6)
    assert shape["peaking_time"] == pytest.approx(1e-6, rel=5e-3)
    assert shape["amplitude"] == pytest.approx(0.5, rel=1e-3)


def test_negative_pulse_refused():
    time = np.linspace(0, 8e-6, 801)
    value = semigaussian(time, 2e-6, 0.5e-6, -0.5)
    with pytest.raises(MeasurementError):
        measure.pulse(time, value, 2e-6, 4e-6)


def test_tail_of_known_residue():
    time = np.linspace(0, 12e-6, 6001)
    value = semigaussian(time, 2e-6, 0.5e-6, 0.5)
    value += np.where(time > 2e-6, 0.005 * np.exp(-(time - 2e-6) / 1e-3), 0.0)
    shape = measure.pulse(time, value, 2e-6, 4e-6)
    tail = measure.tail_percent(time, value, shape)
    # At 5 peaking times after the peak (x = 12) the shape itself still holds 36 e^-10 of its height.
    expected = 100 * (36 * math.exp(-10) + 0.01 * math.exp(-6e-6 / 1e-3))
    assert tail == pytest.approx(expected, rel=0.01)


def test_peak_at_window_edge_refused():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.peak(time, time, 0, 1e-6)


# WORST OF A SET

def test_largest_change_in_both_orders():
    assert measure.largest_change_percent([100, 101, 97], 100) == pytest.approx(3.0)
    assert measure.largest_change_percent([97, 101, 100], 100) == pytest.approx(3.0)
    assert measure.largest_change_percent([100, 101.5, 99], 100) == pytest.approx(1.5)


def test_change_keeps_its_sign():
    change = measure.change_percent([100, 101, 97], 100)
    assert change == pytest.approx([0.0, 1.0, -3.0])
    with pytest.raises(MeasurementError):
        measure.change_percent([], 100)


def test_largest_and_smallest_in_both_orders():
    assert measure.largest([0.2, 0.9]) == 0.9
    assert measure.largest([0.9, 0.2]) == 0.9
    assert measure.smallest([62.0, 48.0]) == 48.0
    assert measure.smallest([48.0, 62.0]) == 48.0
    with pytest.raises(MeasurementError):
        measure.largest([])


# LINEARITY

def test_inl_of_straight_line_is_zero():
    charges = [0.5, 1, 2, 4, 6, 8, 10, 12]
    assert measure.inl_percent(charges, [0.1 * q + 0.002 for q in charges]) == pytest.approx(0, abs=1e-9)


def test_inl_of_one_offset_point():
    charges = np.array([0, 1, 2, 3, 4], dtype=float)
    amplitudes = charges.copy()
    amplitudes[2] += 0.5
    # Fit: slope 1, intercept 0.1, so the worst residue is 0.4 at q = 2 against a full scale of 4.1.
    assert measure.inl_percent(charges, amplitudes) == pytest.approx(0.4 / 4.1 * 100, rel=1e-6)
    deviation = measure.line_deviation_percent(charges, amplitudes)
    assert deviation == pytest.approx(np.array([-0.1, -0.1, 0.4, -0.1, -0.1]) / 4.1 * 100, rel=1e-6)


# NOISE

def test_white_noise_integration():
    frequency = np.logspace(0, 6, 601)
    density = np.full_like(frequency, 10e-9)
    assert measure.integrate_density(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-9)


def test_shot_noise_resistance_matches_2qi():
    resistance = measure.shot_noise_resistance(1e-9, 27.0)
    assert resistance == pytest.approx(51.73e6, rel=1e-3)
    thermal = math.sqrt(4 * measure.BOLTZMANN * 300.15 / resistance)
    assert thermal == pytest.approx(measure.shot_noise_density(1e-9), rel=1e-9)


def test_enc_of_known_case():
    # 100 mV/fC is 16.02 uV per electron, so 1.602 mV rms is 100 electrons.
    assert measure.enc_electrons(1.602176634e-3, 0.5, 5e-15) == pytest.approx(100, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.enc_electrons(1e-3, -0.5, 5e-15)


# LOOPS

def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 9, 2001)
    s = 2j * math.pi * frequency
    gain = 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))
    crossing, margin = measure.phase_margin(frequency, gain)
    expected_crossing = 0.786e6
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)


def test_tian_probe_on_ideal_loop(tmp_path):
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    first = measure.read_table(tmp_path / "loop_v.dat", ["frequency", "v1", "i1"])
    second = measure.read_table(tmp_path / "loop_i.dat", ["frequency", "v2", "i2"])
    gain = measure.tian_loop_gain((first["v1"], first["i1"]), (second["v2"], second["i2"]))
    s = 2j * math.pi * first["frequency"]
    load = 1 / (s * 1e-9 + 1 / 100e3)
    expected = 1000 * load / (1e3 + load) * 0.1
    assert np.allclose(gain, expected, rtol=1e-4)
    assert abs(gain[0]) == pytest.approx(99.0, rel=1e-3)


# SETTLING

def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-3, 10001)
    value = 0.3 + 0.5 * np.exp(-time / 1e-3)
    assert measure.settle_time(time, value, 0.3, 0.01, 0.0) == pytest.approx(1e-3 * math.log(50), rel=1e-3)


def test_unsettled_waveform_refused():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, time, 0.0, 1e-6, 0.0)


# RETURN FROM AN OVERLOAD

def test_settled_at_interpolates_between_coarse_steps():
    time = np.linspace(0, 10e-3, 501)
    value = 0.3 + 0.5 * np.exp(-time / 1e-3)
    expected = 1e-3 * math.log(50)
    assert measure.settled_at(time, value, 0.3, 0.01, 0.0) == pytest.approx(expected, rel=2e-3)
    assert measure.settled_at(time, 0.6 - value, 0.3, 0.01, 0.0) == pytest.approx(expected, rel=2e-3)


def test_settled_at_after_a_late_excursion():
    time = np.linspace(0, 100e-6, 10001)
    value = np.where((time > 20e-6) & (time < 30e-6), 0.32, 0.3)
    assert measure.settled_at(time, value, 0.3, 0.01, 0.0) == pytest.approx(30e-6, abs=20e-9)
    assert measure.first_return(time, value, 0.3, 0.01, 0.0) == pytest.approx(30e-6, abs=20e-9)


def test_first_return_before_a_second_excursion():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.3 + 0.05 * ((time > 10e-6) & (time < 20e-6)) - 0.02 * ((time > 50e-6) & (time < 60e-6))
    assert measure.first_return(time, value, 0.3, 0.01, 5e-6) == pytest.approx(20e-6, abs=20e-9)
    assert measure.settled_at(time, value, 0.3, 0.01, 5e-6) == pytest.approx(60e-6, abs=20e-9)


def test_return_refused_without_excursion_or_return():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.settled_at(time, np.full_like(time, 0.3), 0.3, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.first_return(time, np.full_like(time, 0.3), 0.3, 0.01, 0.0)
    rising = 0.3 + 0.1 * time / time[-1]
    with pytest.raises(MeasurementError):
        measure.settled_at(time, rising, 0.3, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.first_return(time, rising, 0.3, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        measure.settled_at(time, rising, 0.3, 0.0, 0.0)


def test_largest_deviation_in_both_orders():
    time = np.linspace(0, 100e-6, 1001)
    dip = -0.005 * ((time > 30e-6) & (time < 40e-6))
    bump = 0.003 * ((time > 60e-6) & (time < 70e-6))
    when, deviation = measure.largest_deviation(time, 0.3 + dip + bump, 0.3, 10e-6, 90e-6)
    assert deviation == pytest.approx(-0.005, abs=1e-9)
    assert 30e-6 < when < 40e-6
    when, deviation = measure.largest_deviation(time, 0.3 - dip - bump, 0.3, 10e-6, 90e-6)
    assert deviation == pytest.approx(0.005, abs=1e-9)
    when, deviation = measure.largest_deviation(time, 0.3 + 0.6 * dip - 2 * bump, 0.3, 10e-6, 90e-6)
    assert deviation == pytest.approx(-0.006, abs=1e-9)
    assert 60e-6 < when < 70e-6
    with pytest.raises(MeasurementError):
        measure.largest_deviation(time, 0.3 + dip, 0.3, 95e-6, 95.05e-6)


# TABLES

def test_read_table_joins_complex(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" frequency v(out) v(out)\n 1 0.5 0.1\n 10 0.4 0.2\n")
    table = measure.read_table(path, ["frequency", "v(out)"])
    assert table["v(out)"][1] == pytest.approx(0.4 + 0.2j)


@pytest.mark.parametrize("text", ["", " time v(out)\n", " time v(out)\n 0 1\n 1e-9 nan\n",
                                  " time v(out)\n 0 1\n 1e-9 x\n", " time v(out)\n 0 1 2\n 1 2 3\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_table(tmp_path / "none.dat")
    path = tmp_path / "t.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasurementError):
        measure.read_table(path, ["v(out)"])


def second_order_step(time, start, damping, natural, height, droop=0.0):
    t = np.clip(time - start, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * t) * (np.cos(damped * t)
                                                   + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    return height * shape * (1 - droop * t / 1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_overshoot_known_damping(sign):
    time = np.linspace(0, 1.6e-6, 16001)
    value = 1.0 + sign * second_order_step(time, 1e-6, 0.5, 2 * math.pi * 20e6, 5e-3, droop=0.03)
    overshoot = measure.step_overshoot_percent(time, value, 1e-6, 1.2e-6, 1.5e-6, sign)
    assert overshoot == pytest.approx(16.30, abs=0.3)
    with pytest.raises(measure.MeasurementError):
        measure.step_overshoot_percent(time, value, 1e-6, 1.2e-6, 1.5e-6, -sign)


def test_equivalent_phase_margin_known_answers():
    assert measure.equivalent_phase_margin(16.30) == pytest.approx(51.8, abs=0.2)
    assert measure.equivalent_phase_margin(4.6) == pytest.approx(65.2, abs=0.3)
    assert measure.equivalent_phase_margin(0.0) == pytest.approx(76.3, abs=0.1)
    assert measure.equivalent_phase_margin(30.0) < measure.equivalent_phase_margin(15.0)


# BASELINE UNDER A PULSE TRAIN

def pulse_train(period, count, sag, tau=0.3e-6, start=20e-6, step=10e-9):
    """1 V pulses from `start` whose resting level sinks by `sag` volts per pulse."""
    time = np.arange(0, start + count * period, step)
    value = np.full(time.size, 0.3)
    for index in range(count):
        begin = start + index * period
        value += semigaussian(time, begin, tau, 1.0, base=0.0)
        value -= sag * (time >= begin)
    return time, value


def test_train_levels_known_sag():
    time, value = pulse_train(10e-6, 40, 0.1e-3)
    starts = measure.train_starts(time, value, 0.3, 0.5)
    assert starts.size == 40
    assert np.median(np.diff(starts)) == pytest.approx(10e-6, rel=1e-3)
    levels = measure.levels_before(time, value, 20e-6 + 10e-6 * np.arange(1, 40), 20e-9) - 0.3
    assert levels[0] == pytest.approx(-0.1e-3, abs=2e-6)
    assert levels[-1] == pytest.approx(-3.9e-3, abs=2e-6)


def test_interval_means_drop_partial_group():
    means = measure.interval_means([1, 2, 3, 4, 5, 6, 7], 2)
    assert list(means) == [1.5, 3.5, 5.5]


@pytest.mark.parametrize("levels, size", [([1, 2, 3, 4, 5], 2), ([1, 2, 3], 0)])
def test_interval_means_too_short(levels, size):
    with pytest.raises(MeasurementError):
        measure.interval_means(levels, size)


@pytest.mark.parametrize("sign", [1, -1])
def test_steady_shift_of_a_linear_loop(sign):
    gain = -12.0                                   # error per volt of level
    shifts = sign * np.array([0.1e-3, 0.5e-3, 1.0e-3, 1.4e-3])
    rest = -20e-3
    final = sign * 4e-3
    errors = rest + gain * (shifts - final)
    assert measure.steady_shift(shifts, errors, rest) == pytest.approx(final, rel=1e-9)


def test_steady_shift_refuses_a_still_level_or_short_train():
    with pytest.raises(MeasurementError):
        measure.steady_shift([1e-3, 1e-3, 1.01e-3], [0.0, 0.1, 0.2], 0.0)
    with pytest.raises(MeasurementError):
        measure.steady_shift([1e-3, 2e-3], [0.0, 0.1], 0.0)


def test_train_starts_needs_pulses():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(MeasurementError):
        measure.train_starts(time, np.full(time.size, 0.3), 0.3, 0.5)
