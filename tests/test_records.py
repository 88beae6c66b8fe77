import numpy as np
import pytest

from readout import records
from readout.measure import MeasurementError
from test_model import ideal


def parameters():
    part = ideal()
    part.corner = "slow_cold"     # the kit's rppd and cap_cmim spreads are drawn only at tt
    part.trim_codes = list(range(32))
    part.trim_ratio = [1 + 0.2 * (code - 16) / 31 for code in range(32)]
    part.baseline_codes = list(range(32))
    part.baseline_levels = [0.22 + 0.005 * code for code in range(32)]
    part.baseline_rest = 0.30 + 0.02
    return part


def write_samples(folder, values):
    for index, value in enumerate(values):
        sample = folder / f"tt_sample_{index + 1}"
        sample.mkdir()
        lines = [f"{name} = {value if name != 'baseline_rest_mv' else 300 + value}" for name in records.SPREAD_FIGURES]
        (sample / "command.log").write_text("\n".join(lines) + "\n")


def test_spread_gives_relative_sigma(tmp_path):
    write_samples(tmp_path, [1.0, 1.1, 0.9, 1.0, 1.05, 0.95])
    sigmas, count = records.spread(sorted(tmp_path.iterdir()))
    assert count == 6
    assert sigmas["g2"] == pytest.approx(np.std([1.0, 1.1, 0.9, 1.0, 1.05, 0.95], ddof=1), rel=1e-6)
    assert sigmas["baseline_rest_mv"] == pytest.approx(sigmas["g2"], rel=1e-6)


def test_spread_refuses_missing_figure_and_few_samples(tmp_path):
    write_samples(tmp_path, [1.0, 1.1, 0.9, 1.0, 1.05])
    (tmp_path / "tt_sample_2" / "command.log").write_text("g2 = 1.0\n")
    with pytest.raises(MeasurementError):
        records.spread(sorted(tmp_path.iterdir()))
    with pytest.raises(MeasurementError):
        records.spread(sorted(tmp_path.iterdir())[:1])


def test_trim_brings_a_low_part_to_target():
    sigmas = {name: 0.0 for name in records.SPREAD_FIGURES}
    record = records.yield_record(parameters(), sigmas, 3, seed=1, noise_mv=0.0)
    # untrimmed 100.3 mV/fC at code 16, 20 mV of servo offset above VBL
    assert record["untrimmed_gain"][0] == pytest.approx(100.26, abs=0.4)
    assert record["untrimmed_baseline"][0] == pytest.approx(320.0, abs=0.01)
    assert np.all(np.abs(record["gain"] - 100) < 0.5)
    assert np.all(np.abs(record["baseline"] - 300) <= 2.5)
    assert record["yield_pct"] == 100.0


def test_yield_falls_when_the_spread_outgrows_the_trim():
    sigmas = {name: 0.0 for name in records.SPREAD_FIGURES}
    sigmas["charge_ratio"] = 0.2
    record = records.yield_record(parameters(), sigmas, 400, seed=1)
    assert 10.0 < record["yield_pct"] < 80.0


def test_kit_spreads_only_at_tt():
    sigmas = {name: 0.0 for name in records.SPREAD_FIGURES}
    typical = parameters()
    typical.corner = "tt"
    record = records.yield_record(typical, sigmas, 400, seed=1)
    assert np.std(record["untrimmed_baseline"]) == pytest.approx(300 * records.KIT_RPPD_SIGMA, rel=0.15)
    assert np.std(record["absolute_gain"]) / 100 == pytest.approx(records.KIT_CMIM_SIGMA, rel=0.15)


# READING NOISE AND THE HOLDER

def make_tester(noise_mv=records.READING_NOISE_MV, seed=3):
    part = records.Part(parameters(), {"gain": 1.0, "code": 0.0, "baseline_shift": 0.0,
                                       "baseline_scale": 1.0, "test_capacitance": 1.0})
    nominal = 100.0 / part.parameters.code_ratio(16)
    return records.Tester(part, nominal, np.random.default_rng(seed), noise_mv)


def test_pulse_noise_scales_with_the_parts_gain():
    probe = make_tester()
    assert probe.part.gain(16, probe.nominal) == pytest.approx(100.0)
    for code, gain in ((16, 100.0), (31, probe.part.gain(31, probe.nominal))):
        heights = [reading.peak_mv - reading.baseline_mv for reading in (probe.pulse(code, 31) for _ in range(4000))]
        assert np.mean(heights) == pytest.approx(5 * gain, abs=0.2)
        assert np.std(heights) == pytest.approx(2.7 * gain / 100, rel=0.05)
    assert probe.part.gain(31, probe.nominal) > 105


def test_baseline_noise_is_one_reading_of_the_output():
    probe = make_tester()
    probe.gain_code = 16
    levels = [probe.baseline(16, 16, None).level_mv for _ in range(4000)]
    assert np.mean(levels) == pytest.approx(probe.part.baseline(16), abs=0.15)
    assert np.std(levels) == pytest.approx(2.7, rel=0.05)


def test_returns_lift_the_baseline_and_the_lift_decays():
    probe = make_tester(noise_mv=0.0)
    for _ in range(400):                 # 20 ms at 20 kHz, the lift at its steady level
        probe.pulse(16, 31)
    steady = records.HOLDER_LIFT_MV / (1 - np.exp(-records.PULSE_PERIOD_S / records.HOLDER_MEMORY_S))
    assert steady == pytest.approx(11.25, abs=0.01)
    right_after = probe.baseline(16, 31, None)
    assert right_after.level_mv - probe.part.baseline(31) == pytest.approx(steady, rel=1e-3)
    idle = probe.baseline(16, 31, probe.clock_s + 5e-3)
    assert idle.level_mv - probe.part.baseline(31) == pytest.approx(steady * np.exp(-5 / 1.1), rel=1e-3)
    assert idle.taken_s - right_after.taken_s == pytest.approx(5e-3)


def test_noisy_trim_averages_and_waits():
    probe = make_tester()
    pulses, baselines = [], []
    pulse, baseline = probe.pulse, probe.baseline
    probe.pulse = lambda g, b: pulses.append(g) or pulse(g, b)
    probe.baseline = lambda g, b, wait: baselines.append((b, wait, probe.clock_s)) or baseline(g, b, wait)
    result = records.trim.trim(probe.pulse, probe.baseline, 2.7, 2.7)
    assert (result.pulses_per_code, result.baselines_per_code) == (13, 5)
    assert all(pulses.count(code) == 13 for code in set(pulses))
    last_return = len(pulses) * records.PULSE_PERIOD_S
    assert baselines and all(wait >= last_return + 5e-3 - 1e-12 for _, wait, _ in baselines)


def test_noisy_yield_record_against_the_noiseless_one():
    sigmas = {name: 0.0 for name in records.SPREAD_FIGURES}
    sigmas["charge_ratio"] = 0.02
    sigmas["baseline_rest_mv"] = 10.0
    noiseless = records.yield_record(parameters(), sigmas, 300, seed=2, noise_mv=0.0)
    noisy = records.yield_record(parameters(), sigmas, 300, seed=2)
    assert noiseless["gain_codes_off"] == 0 and noiseless["baseline_codes_off"] == 0
    assert noisy["per_code"] == (13, 5) and noiseless["per_code"] == (1, 1)
    # a quarter step of averaged noise moves some picks by one code, never more
    assert 20 < noisy["gain_codes_off"] < 80
    assert 15 < noisy["baseline_codes_off"] < 80
    assert np.max(np.abs(noisy["gain"] - 100)) < 0.6
    assert np.max(np.abs(noisy["baseline"] - 300)) < 5
    assert noisy["yield_pct"] == 100.0
    twice = records.yield_record(parameters(), sigmas, 300, seed=2, noise_mv=5.4)
    assert twice["per_code"] == (52, 19)


@pytest.mark.parametrize("noise", [-1.0, float("nan")])
def test_tester_refuses_garbled_noise(noise):
    with pytest.raises(ValueError):
        make_tester(noise_mv=noise)


def test_yield_command_refuses_missing_and_garbled_input(tmp_path, capsys):
    assert records.main(["yield", str(tmp_path / "none.json"), "--spread", str(tmp_path)]) == 1
    write_samples(tmp_path, [1.0, 1.1, 0.9, 1.0, 1.05])
    (tmp_path / "tt_sample_3" / "command.log").write_text("g2 = garbled\n")
    assert records.main(["yield", str(tmp_path / "none.json"), "--spread", str(tmp_path)]) == 1
    assert "records:" in capsys.readouterr().err


def test_linearity_record_of_a_bent_buffer():
    part = ideal()
    part.buffer = records.model.Stage(1.0, 0.0, 0.0, [-1.0, 0.0, 0.6, 1.3], [-1.0, 0.0, 0.6, 1.25])
    charges, deviation = records.linearity_record(part, [1, 2, 4, 6, 8, 10, 12])
    assert np.max(np.abs(deviation)) > 0.3


# COUNT RATE

def test_clean_keeps_lone_pulses():
    # 25 us follows 20 us by 5 us, 41 us follows 40 us by 1 us
    arrivals = [0.0, 20e-6, 25e-6, 40e-6, 41e-6, 80e-6]
    assert list(records.clean(arrivals)) == [True, True, False, False, False, True]
    assert list(records.clean([10e-6])) == [True]


def test_trains_are_periodic_then_poisson_with_a_fixed_seed():
    first = records.trains(stop=20e-3, rates_kcps=(10, 100), seed=3)
    second = records.trains(stop=20e-3, rates_kcps=(10, 100), seed=3)
    assert len(first) == 4
    assert np.allclose(np.diff(first[1]), 10e-6)
    assert np.array_equal(first[3], second[3])
    assert len(first[3]) == pytest.approx(2000, rel=0.1)
    assert not np.array_equal(first[3], records.trains(stop=20e-3, rates_kcps=(10, 100), seed=4)[3])


def test_bench_shifts_read_and_refuse(tmp_path):
    for rate, shift in ((100, "-2.5"), (200, "-4.75")):
        folder = tmp_path / f"tt_rate_{rate}k"
        folder.mkdir()
        (folder / "post.log").write_text(f"shift_mv = -1\nsteady_shift_mv = {shift}\nother = 1\n")
    assert records.bench_shifts(tmp_path, "tt") == {100.0: -2.5, 200.0: -4.75}
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path / "absent", "tt")
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path, "fast_hot")
    (tmp_path / "tt_rate_200k" / "post.log").write_text("shift_mv = -1\n")
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path, "tt")
    (tmp_path / "tt_rate_200k" / "post.log").write_text("steady_shift_mv = nan-ish\n")
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path, "tt")

def test_line_charge():
    # 59.5 keV makes 12,823 pairs, 2.05 fC
    assert records.line_charge(59.5) == pytest.approx(2.054e-15, rel=1e-3)


def test_rate_record_of_an_ideal_holder():
    from test_model import holder
    part = ideal(integrator=2.4e-4)
    part.holder = holder(slew=2.5e3)
    rows = records.rate_record(part, 10e-15, stop=1e-3, rates_kcps=(10, 100))
    assert [row["kind"] for row in rows] == ["periodic", "periodic", "poisson", "poisson"]
    assert rows[1]["shift"] < rows[0]["shift"] < 0
    widths = records.line_rows(part, rows, 10e-15, 10e-15 / 1.602176634e-19 * 4.64e-3, 1000.0)
    assert widths[0]["wander_ev"] == pytest.approx(0.0, abs=30.0)
    assert widths[0]["total_ev"] == pytest.approx(1000.0, abs=5.0)
    assert abs(widths[1]["shift_ev"]) > abs(widths[0]["shift_ev"])
