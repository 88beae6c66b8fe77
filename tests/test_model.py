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


# BASELINE HOLDER

def holder(slope=1.3, kappa=0.8, gain=10.0, slew=200.0, first=0.0, rise=1e9):
    swing = 0.9
    out = [-1.0, -0.2, -0.1, 0.0, 0.1, 0.2, 1.0]
    gate = [float(swing * math.tanh(-gain * value / swing)) for value in out]
    return model.Holder(temperature=300.0, amplifier_input=out, amplifier_output=gate, amplifier_first=first,
                        amplifier_second=0.0, amplifier_gain=gain, follower_gain=kappa, slope=slope,
                        offset=0.5, slew=slew, gate_rest=2.35, rise=rise)


def rectangles(duty, step, period=10e-6, stop=3e-3, height=1.0):
    """Each step holds the mean of its ends, so an edge on a grid point holds the pulse one step longer."""
    time, value = [0.0], [0.0]
    for start in np.arange(period, stop, period):
        end = start + duty * period - step
        time += [start, start + 1e-9, end, end + 1e-9]
        value += [0.0, height, height, 0.0]
    return np.array(time), np.array(value)


def test_follower_settles_on_the_soft_minimum_of_a_rectangular_train():
    # off for a share d of each period, the follower falls by n U_T ln(1 / (1 - d))
    part = holder()
    for duty in (0.2, 0.5):
        time, value = rectangles(duty, 100e-9)
        grid, follower = model.holder_response(part, time, value, 100e-9)
        late = grid > 2e-3
        expected = -part.scale * math.log(1.0 / (1.0 - duty))
        assert np.mean(follower[late]) == pytest.approx(expected, rel=0.04)
    assert part.scale == pytest.approx(1.3 * 0.025864, rel=1e-3)


def test_follower_rises_at_once_and_falls_at_its_slew_rate():
    part = holder(slew=2.5e3)
    time = np.array([0.0, 1e-6, 1.001e-6, 5e-6, 5.001e-6, 8e-6])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    grid, follower = model.holder_response(part, time, value, 10e-9)
    fall = np.interp(4e-6, grid, follower) - np.interp(2e-6, grid, follower)
    assert fall == pytest.approx(-2.5e3 * 2e-6, rel=0.01)
    # a negative excursion at OUT lifts A by 0.72 V, and F comes within n U_T ln(tau / t) of it
    grid, follower = model.holder_response(part, time, -0.1 * value, 10e-9)
    target = 0.8 * 0.9 * math.tanh(1 / 0.9)
    expected = target + part.scale * math.log(1 - math.exp(-3e-6 / part.follower_time))
    assert np.interp(4e-6, grid, follower) == pytest.approx(expected, rel=0.01)
    assert expected > target - 2 * part.scale


def test_noise_offset_and_follower_time():
    part = holder()
    # kappa sigma_A^2 / (2 n U_T G_d): 0.8 x (20 mV)^2 / (2 x 33.6 mV x 10)
    assert part.noise_offset(0.02) == pytest.approx(0.8 * 0.02 ** 2 / (2 * part.scale * 10), rel=1e-9)
    assert part.noise_offset(0.02) == pytest.approx(0.476e-3, rel=0.01)
    assert part.follower_time == pytest.approx(part.scale / 200.0)
    assert part.loop_gain == pytest.approx(8.0)


def test_noise_wave_has_its_density():
    step = 100e-9
    noise = model.noise_wave(lambda frequency: np.where(frequency < 1e5, 4e-12, 1e-12), 20e-3, step, 2, 5)
    assert noise.shape == (200000, 2)
    # 4e-12 V^2/Hz to 100 kHz and 1e-12 from there to 5 MHz
    assert np.var(noise) == pytest.approx(4e-12 * 1e5 + 1e-12 * 4.9e6, rel=0.03)
    spectrum = np.abs(np.fft.rfft(noise[:, 0])) ** 2 * 2 * step / noise.shape[0]
    frequency = np.fft.rfftfreq(noise.shape[0], step)
    low, high = np.mean(spectrum[(frequency > 1e3) & (frequency < 9e4)]), np.mean(spectrum[frequency > 2e5])
    assert low / high == pytest.approx(4.0, rel=0.1)
    again = model.noise_wave(lambda frequency: np.full(frequency.shape, 1e-12), 1e-3, step, 2, 5)
    assert np.array_equal(again, model.noise_wave(lambda frequency: np.full(frequency.shape, 1e-12), 1e-3, step, 2, 5))


def test_follower_rides_the_soft_maximum_of_noise():
    # a weak follower far slower than the noise settles kappa^2 sigma_A^2 / (2 n U_T) above rest
    part = holder(slew=2.5e3)
    step = 100e-9
    sigma_out = 3e-3
    noise = model.noise_wave(lambda frequency: np.full(frequency.shape, 2 * sigma_out ** 2 * step), 10e-3, step, 4, 3)
    rise = model.follower_rise(part, noise, step)
    gain = -np.interp(0.1, part.amplifier_input, part.amplifier_output) / 0.1   # the table's own slope at rest
    expected = (0.8 * gain * sigma_out) ** 2 / (2 * part.scale)
    assert rise == pytest.approx(expected, rel=0.15)
    capped = holder(slew=2.5e3, rise=1.25e3)
    assert 0 < model.follower_rise(capped, noise, step) < 0.7 * rise


def test_holder_in_the_loop_pulls_a_pulse_train_down_more_at_higher_rate():
    parameters = ideal(integrator=2.4e-4)
    parameters.holder = holder(slew=2.5e3)
    arrivals = [np.arange(20e-6, 1e-3, period) for period in (100e-6, 10e-6)]
    grid, output, servo, indices, lag = model.holder_train(parameters, arrivals, 10e-15, 1e-3)
    slow, fast = np.mean(servo[0][grid.size // 2:]), np.mean(servo[1][grid.size // 2:])
    assert fast < slow < 0
    assert output[1][indices[1][5] + lag] == pytest.approx(1.0, abs=0.05)
    with pytest.raises(model.ModelError):
        model.holder_train(ideal(), arrivals, 10e-15, 1e-3)


@pytest.mark.parametrize("rise", [2e4, 8e4])
def test_follower_rises_no_faster_than_its_drain_source(rise):
    part = holder(slew=2.5e3, rise=rise)
    step = 10e-9
    time = np.array([0.0, 20e-6, 20e-6 + step, 40e-6])
    out = np.array([0.5, 0.5, -0.2, -0.2])     # gate low, then far above rest at 20 us
    grid, follower = model.holder_response(part, time, out, step)
    low = float(np.interp(20e-6, grid, follower))
    assert low == pytest.approx(-2.5e3 * 20e-6, rel=0.05)
    climb = float(np.interp(21e-6, grid, follower)) - float(np.interp(20.2e-6, grid, follower))
    assert climb == pytest.approx(rise * 0.8e-6, rel=0.05)


def test_holder_parameters_round_trip_and_garbled_holder_fails(tmp_path):
    parameters = ideal()
    parameters.holder = holder()
    path = tmp_path / "parameters.json"
    model.save(parameters, path)
    assert model.load(path).holder.slope == pytest.approx(1.3)
    for change in ({"slope": "one"}, {"slope": -1.3}, {"rise": 0.0}, {"amplifier_output": [0.0, 0.1, 0.0]},
                   {"amplifier_input": [0.1, 0.2, 0.3], "amplifier_output": [0.0, -0.1, -0.2]},
                   {"amplifier_output": [0.5, 0.4, 0.3, 0.2, 0.1, 0.0, 0.1]}):
        record = model.to_dict(parameters)
        record["holder"].update(change)
        path.write_text(json.dumps(record))
        with pytest.raises(model.ModelError):
            model.load(path)
    record = model.to_dict(parameters)
    del record["holder"]
    path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_holder_statics_from_a_sweep():
    out = np.arange(0.0, 1.6, 0.002)
    gate = 2.35 - 0.94 * np.tanh(10 * (out - 0.304) / 0.94)
    follower = 0.83 * gate - 0.5
    reference = np.full(out.shape, 0.83 * 2.35 - 0.5)
    statics = model_bench.holder_statics(out, gate, follower, reference)
    assert statics["rest"] == pytest.approx(0.304, abs=1e-4)
    assert statics["gain"] == pytest.approx(10.0, rel=2e-3)
    assert statics["follower_gain"] == pytest.approx(0.83, rel=1e-6)
    assert statics["gate_rest"] == pytest.approx(2.35, abs=1e-3)
    with pytest.raises(MeasurementError):
        model_bench.holder_statics(out, 4.7 - gate, 0.83 * (4.7 - gate) - 0.5, reference)


def ekv_points(slope, specific, offset=0.5, kappa=0.83, gate=2.35, currents=(1.0, 2.0, 5.0)):
    """Gate and follower voltages of an EKV follower at the given currents in I_P."""
    thermal = model.BOLTZMANN_PER_CHARGE * 300.15

    def level(current):
        return 2.0 * math.log(math.expm1(math.sqrt(current / specific)))

    return [{"gate": gate, "follower": kappa * gate - offset - slope * thermal * (level(current) - level(1.0))}
            for current in currents]


def test_follower_law_weak_inversion():
    law = model_bench.follower_law(ekv_points(1.34, 1e7), 0.83, 27.0)
    assert law["slope"] == pytest.approx(1.34, rel=1e-3)
    assert law["offset"] == pytest.approx(0.5)
    assert law["specific"] >= 1e5


@pytest.mark.parametrize("specific", [0.3, 3.0])
def test_follower_law_moderate_inversion(specific):
    law = model_bench.follower_law(ekv_points(1.25, specific), 0.83, 27.0)
    assert law["specific"] == pytest.approx(specific, rel=1e-3)
    assert law["slope"] == pytest.approx(1.25, rel=1e-3)
    assert law["offset"] == pytest.approx(0.5)


def test_follower_law_refuses_a_shrinking_drop():
    points = ekv_points(1.34, 1e7)
    with pytest.raises(MeasurementError):
        model_bench.follower_law(points[::-1], 0.83, 27.0)
    with pytest.raises(MeasurementError):
        model_bench.follower_law([points[0], points[2], points[1]], 0.83, 27.0)


def test_ekv_current_limits():
    weak, moderate = holder(), holder()
    moderate.specific = 0.5
    for part in (weak, moderate):
        assert float(part.current(0.0)) == pytest.approx(1.0, rel=1e-9)
    # weak inversion: one n U_T more is e times the current
    assert float(weak.current(weak.scale)) == pytest.approx(math.e, rel=1e-3)
    # far above I_S the current grows with the square of the drive
    high, higher = float(moderate.current(20 * moderate.scale)), float(moderate.current(40 * moderate.scale))
    assert higher / high == pytest.approx(4.0, rel=0.15)
    assert float(moderate.current(moderate.scale)) < math.e


@pytest.mark.parametrize("specific", [1e6, 0.5])
def test_follower_step_against_a_fine_integration(specific):
    part = holder(slew=2.5e3, rise=5e4)
    part.specific = specific
    step, fine = 10e-9, 1e-11
    target = 0.15
    run = model.HolderRun(part, step)
    coarse = np.zeros(1)
    for _ in range(300):
        coarse = run.follow(coarse, np.array([target]))
    follower = 0.0
    for _ in range(300 * int(round(step / fine))):
        current = min(float(part.current(target - follower)), 1.0 + part.rise / part.slew)
        follower += fine * part.slew * (current - 1.0)
    assert float(coarse[0]) == pytest.approx(follower, abs=2e-4)
    assert 0.0 < follower < target


def test_slew_rate_and_window_mean():
    time = np.linspace(0, 30e-6, 301)
    follower = 1.45 - 2.5e3 * np.clip(time - 5e-6, 0, None)
    assert model_bench.slew_rate(time, follower, 5e-6) == pytest.approx(2.5e3, rel=1e-6)
    with pytest.raises(MeasurementError):
        model_bench.slew_rate(time, 2.9 - follower, 5e-6)
    with pytest.raises(MeasurementError):
        model_bench.slew_rate(time[:100], follower[:100], 5e-6)
    assert model_bench.window_mean([0, 1, 2], [0, 1, 0], 0, 2) == pytest.approx(0.5)
    assert model_bench.window_mean([0, 1, 2], [0, 1, 0], 0.5, 1.5) == pytest.approx(0.75)
    with pytest.raises(MeasurementError):
        model_bench.window_mean([0, 1, 2], [0, 1, 0], 0, 3)


def test_train_wave_holds_twenty_one_volt_pulses():
    pulse_time = np.linspace(0, 10e-6, 5001)
    pulse = 0.5 * (pulse_time / TAU) ** 2 * np.exp(-pulse_time / TAU)
    time, wave = model_bench.train_wave(pulse_time, pulse)
    assert np.max(wave) == pytest.approx(1.0, abs=0.01)
    assert np.count_nonzero((wave[1:-1] > wave[:-2]) & (wave[1:-1] >= wave[2:]) & (wave[1:-1] > 0.5)) == 20
    assert time[-1] == pytest.approx(210e-6)


def test_holder_agreement_refuses_a_run_that_drifts_before_the_train():
    part = holder(slew=2.5e3)
    drive_time, drive = model_bench.train_wave(np.linspace(0, 5e-6, 51), np.sin(np.linspace(0, np.pi, 51)))
    time = np.linspace(0, 215e-6, 2151)
    # node A on transistors as the model's own amplifier makes it, so the follower alone agrees
    gate = 2.35 + np.interp(np.interp(time, drive_time, drive), part.amplifier_input, part.amplifier_output)
    train = {"time": time, "follower": 1.45 + 0.0 * time, "reference": 1.46 + 0.0 * time, "gate": gate,
             "drive_time": drive_time, "drive": drive}
    agreement = model_bench.holder_agreement(part, train)
    assert agreement["transistors"] == pytest.approx(0.0, abs=1e-12)
    assert agreement["difference"] == pytest.approx(abs(agreement["model"]))
    assert agreement["model"] < -1e-3
    assert agreement["follower_alone"] == pytest.approx(agreement["model"], rel=0.02)
    train["follower"] = 1.45 + 100.0 * np.clip(10e-6 - time, 0, None)
    with pytest.raises(MeasurementError):
        model_bench.holder_agreement(part, train)


@pytest.mark.parametrize("first, second", [(2e4, 8e4), (8e4, 2e4)])
def test_rise_rate_takes_the_climb_after_the_drain_charge(first, second):
    time = np.linspace(0, 3e-6, 301)
    surge = np.where(time < 0.5e-6, 5 * first * time, 5 * first * 0.5e-6)
    later = np.where(time < 1e-6, first * np.clip(time - 0.5e-6, 0, None),
                     first * 0.5e-6 + second * (time - 1e-6))
    assert model_bench.rise_rate(time, surge + later, 0.0) == pytest.approx(second, rel=1e-6)
    with pytest.raises(MeasurementError):
        model_bench.rise_rate(time, np.zeros(time.size), 0.0)
    with pytest.raises(MeasurementError):
        model_bench.rise_rate(time[:100], surge[:100], 0.0)
