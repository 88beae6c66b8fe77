import json
import math

import numpy as np
import pytest

from readout import measure, model, model_bench
from readout.measure import MeasurementError

TAU = 465e-9


def ideal(charge_ratio=50.0, g2=2.0, g3=4.0, c1=1.08e-12, error1=0.0, integrator=0.0):
    core = model.Core(leakage=1e-9, charge_ratio=charge_ratio, dc_ratio=charge_ratio * (1 + error1),
                      error1=error1, error2=0.0, tau1=5e-6, tau2=3e-6, delay=0.0, delay2=0.0,
                      test_capacitance=50e-15, noise_parallel=0.0, noise_flicker=0.0, noise_series=0.0,
                      input_capacitance=1e-12)
    return model.Parameters(
        corner="tt", cores=[core],
        s1=model.Stage(TAU / c1, TAU, 0.0), s2=model.Stage(-g2, TAU, 0.0), s3=model.Stage(-g3, TAU, 0.0),
        buffer=model.Stage(1.0, 0.0, 0.0), servo_integrator=integrator, servo_filter=10e-6,
        trim_codes=[0, 16, 31], trim_ratio=[0.9, 1.0, 1.1], trim_reference=16,
        shaper_noise_frequency=[1.0, 1e8], shaper_noise_density=[0.0, 0.0],
        baseline_codes=[0, 16, 31], baseline_levels=[0.22, 0.30, 0.375], baseline_rest=0.303)


# EQUATIONS

def test_gain_of_the_planned_values():
    assert model.gain_mv_fc(ideal()) == pytest.approx(100.26, abs=0.3)


def test_gain_scales_with_charge_ratio_and_stage_gains():
    assert model.gain_mv_fc(ideal(charge_ratio=100.0)) == pytest.approx(2 * model.gain_mv_fc(ideal()), rel=1e-3)
    assert model.gain_mv_fc(ideal(c1=2.16e-12)) == pytest.approx(model.gain_mv_fc(ideal()) / 2, rel=1e-3)


def test_swapped_stage_sign_gives_no_pulse():
    with pytest.raises(model.ModelError):
        model.gain_mv_fc(ideal(g2=-2.0))


def test_trim_code_scales_the_gain():
    parameters = ideal()
    assert model.gain_mv_fc(parameters, code=31) / model.gain_mv_fc(parameters, code=0) == pytest.approx(1.1 / 0.9, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.gain_mv_fc(parameters, code=5)


def test_tail_of_an_ideal_shaper_and_of_a_pole_zero_error():
    # (t/tau)^2 exp(-t/tau) at 12 tau against its peak at 2 tau is 36 exp(-10) = 0.163 %
    plain = model.pulse_figures(ideal(), 5e-15)["tail_pct"]
    assert plain == pytest.approx(0.163, abs=0.01)
    # a 2 % error of the PMOS stage at tau1 = 5 us adds about 0.145 e1 of the peak
    plus = model.pulse_figures(ideal(error1=0.02), 5e-15)["tail_pct"] - plain
    minus = model.pulse_figures(ideal(error1=-0.02), 5e-15)["tail_pct"] - plain
    assert plus == pytest.approx(0.29, abs=0.04)
    assert minus == pytest.approx(-plus, rel=0.05)


def test_servo_pulls_the_tail_down():
    assert model.pulse_figures(ideal(integrator=1e-3), 5e-15)["tail_pct"] < model.pulse_figures(ideal(), 5e-15)["tail_pct"]


def test_shot_noise_enc_of_an_ideal_shaper():
    # ENC^2 = 2 I tau / q * 3 / (32 * 0.2707^2) for three equal poles
    expected = math.sqrt(2 * 1e-9 * TAU / measure.ELECTRON_CHARGE * 3 / (32 * (2 * math.exp(-2)) ** 2))
    assert model.enc(ideal())["shot"] == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(86.2, abs=0.5)


def test_baseline_follows_the_dac():
    assert ideal().baseline(31) == pytest.approx(0.378)
    assert ideal().baseline(0) == pytest.approx(0.223)
    with pytest.raises(model.ModelError):
        ideal().baseline(7)


def test_line_width():
    assert model.line_width_ev(100) == pytest.approx(2.3548 * 100 * 4.64, rel=1e-4)


def test_static_transfer_bends_the_peak():
    parameters = ideal()
    parameters.buffer = model.Stage(1.0, 0.0, 0.0, [-1.0, 0.0, 0.5, 1.0, 2.0], [-1.0, 0.0, 0.5, 0.99, 1.96])
    heights = model.linearity(parameters, [1e-15, 10e-15])
    assert heights[1] / heights[0] == pytest.approx(9.9, abs=0.02)
    with pytest.raises(model.ModelError):
        model.linearity(parameters, [40e-15])


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(ideal(), path)
    assert model.gain_mv_fc(model.load(path)) == pytest.approx(model.gain_mv_fc(ideal()), rel=1e-9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "cores": [')
    with pytest.raises(model.ModelError):
        model.load(path)


def test_missing_or_non_numeric_parameter_fails(tmp_path):
    record = model.to_dict(ideal())
    del record["cores"][0]["charge_ratio"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load(path)
    record = model.to_dict(ideal())
    record["stages"]["s2"]["gain"] = "two"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load(path)


# EXTRACTION FROM BLOCK RUNS

FREQUENCY = np.logspace(0, 8, 161)


def test_stage_fit_recovers_gain_and_time_constants():
    s = 2j * math.pi * FREQUENCY
    fit = model_bench.stage_fit(FREQUENCY, -4.0 / ((1 + s * 460e-9) * (1 + s * 8e-9)))
    assert fit["gain"] == pytest.approx(-4.0)
    assert fit["first"] == pytest.approx(468e-9, rel=1e-3)
    assert fit["second"] == pytest.approx(460e-9 * 8e-9, rel=1e-2)


def test_core_fit_recovers_pole_zero_errors():
    s = 2j * math.pi * FREQUENCY
    ratio = 49.8 * (1 + 0.004 / (1 + s * 7e-6) - 0.002 / (1 + s * 3e-6)) / (1 + 20e-9 * s + 1.5e-16 * s * s)
    fit = model_bench.core_fit(FREQUENCY, ratio, 7e-6, 3e-6)
    assert fit["charge_ratio"] == pytest.approx(49.8, rel=1e-4)
    assert fit["error1"] == pytest.approx(0.004, abs=1e-5)
    assert fit["error2"] == pytest.approx(-0.002, abs=1e-5)
    assert fit["delay"] == pytest.approx(20e-9, rel=1e-3)


def test_servo_fit_recovers_integrator():
    s = 2j * math.pi * FREQUENCY
    fit = model_bench.servo_fit(FREQUENCY, 2e-4 / (s * (1 + s * 10e-6)))
    assert fit["integrator"] == pytest.approx(2e-4, rel=1e-3)
    assert fit["filter"] == pytest.approx(10e-6, rel=2e-2)


def test_noise_split_recovers_sources():
    f = FREQUENCY
    parallel, flicker, white, c_in = 2.5e-28, 1e-22, 3e-18, 1.5e-12

    def density(detector):
        return parallel + (2 * math.pi * f * (detector + c_in)) ** 2 * (white + flicker / f)

    split = model_bench.noise_split(f, density(2e-12), density(4e-12))
    assert split["parallel"] == pytest.approx(parallel, rel=1e-3)
    assert split["input_capacitance"] == pytest.approx(c_in, rel=1e-3)
    assert split["series"] == pytest.approx((2 * math.pi * 3.5e-12) ** 2 * white, rel=1e-3)
    assert split["flicker"] == pytest.approx((2 * math.pi * 3.5e-12) ** 2 * flicker, rel=1e-3)


def test_noise_split_refuses_swapped_runs():
    f = FREQUENCY
    low = 1e-28 + (2 * math.pi * f * 3e-12) ** 2 * 3e-18
    high = 1e-28 + (2 * math.pi * f * 5e-12) ** 2 * 3e-18
    with pytest.raises(MeasurementError):
        model_bench.noise_split(f, high, low)


def test_reset_time_constant():
    f = FREQUENCY
    s = 2j * math.pi * f
    transimpedance = 75e6 / (1 + s * 7.5e-6)
    assert model_bench.reset_time_constant(75e6, f, transimpedance) == pytest.approx(7.5e-6, rel=5e-3)


def test_crossing_and_short_band():
    assert model_bench.crossing([0, 1, 2], [0.1, 0.3, 0.5], 0.4) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        model_bench.crossing([0, 1, 2], [0.1, 0.3, 0.5], 0.7)
    with pytest.raises(MeasurementError):
        model_bench.stage_fit([1.0, 2.0], np.array([1.0, 1.0]))
