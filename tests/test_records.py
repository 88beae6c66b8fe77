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
    record = records.yield_record(parameters(), sigmas, 3, seed=1)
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
    corner = tmp_path / "tt"
    corner.mkdir()
    (corner / "post.log").write_text("shift_100k_mv = -2.5\nshift_200k_mv = -4.75\nother = 1\n")
    assert records.bench_shifts(tmp_path, "tt") == {100.0: -2.5, 200.0: -4.75}
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path / "absent", "tt")
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path, "fast_hot")
    (corner / "post.log").write_text("shift_100k_mv = -2.5\n")
    with pytest.raises(MeasurementError):
        records.bench_shifts(tmp_path, "tt")
    (corner / "post.log").write_text("shift_100k_mv = -2.5\nshift_200k_mv = nan-ish\n")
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
