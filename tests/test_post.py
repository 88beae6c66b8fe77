import numpy as np
import pytest

from readout import post


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def semigaussian(time, start, tau, height, base):
    x = np.clip((time - start) / tau, 0, None)
    return base + height * (x * x / 4.0) * np.exp(2.0 - x)


def test_pulse_bench_known_answer(tmp_path, capsys):
    time = np.linspace(0, 11e-6, 5501)
    value = semigaussian(time, post.PULSE_MID, 0.475e-6, 0.5, 0.3)
    write_table(tmp_path / "pulse.dat", ["time", "v(out)"], [time, value])
    assert post.main(["pulse", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["peaking_ns"]) == pytest.approx(950, abs=2)
    assert float(printed["gain_mv_fc"]) == pytest.approx(100, rel=1e-3)
    assert float(printed["baseline_mv"]) == pytest.approx(300, abs=0.01)


def test_pulse_bench_false_operating_point(tmp_path):
    time = np.linspace(0, 11e-6, 5501)
    value = semigaussian(time, post.PULSE_MID, 0.475e-6, 0.5, 0.3)
    value[0] = 0.35
    write_table(tmp_path / "pulse.dat", ["time", "v(out)"], [time, value])
    assert post.main(["pulse", str(tmp_path)]) == 1
    value[:] = 0.1
    write_table(tmp_path / "pulse.dat", ["time", "v(out)"], [time, value])
    assert post.main(["pulse", str(tmp_path)]) == 1


def test_missing_run_folder_fails(tmp_path):
    assert post.main(["pulse", str(tmp_path / "none")]) == 1
    assert post.main(["stability", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2


LINEARITY_COLUMNS = ["time", "v(out)", "v(xdut.xcore.out1)", "v(xdut.xcore.out2)", "@ileak[current]"]


def linearity_run(out1_bumps=(0.05, 0.02), out2_dips=(0.03, 0.08), leakage=10e-9):
    """A staircase run with a slightly compressive gain, and OUT1 and OUT2 each with two unequal excursions."""
    time = np.linspace(0, 160e-6, 64001)
    value = np.full_like(time, 0.3)
    for index, charge in enumerate(post.LINEARITY_CHARGES_FC):
        mid = post.LINEARITY_FIRST_MID + index * post.LINEARITY_SPACING
        height = 0.1 * charge * (1 - 0.002 * charge)
        value += semigaussian(time, mid, 0.5e-6, height, 0.0)
    out1 = np.full_like(time, 2.2)
    out2 = np.full_like(time, 0.6)
    for start, bump, dip in zip((40e-6, 120e-6), out1_bumps, out2_dips):
        out1 += semigaussian(time, start, 0.5e-6, bump, 0.0)
        out2 -= semigaussian(time, start, 0.5e-6, dip, 0.0)
    return [time, value, out1, out2, np.full_like(time, leakage)]


def test_linearity_bench_known_answer(tmp_path, capsys):
    write_table(tmp_path / "linearity.dat", LINEARITY_COLUMNS, linearity_run())
    assert post.main(["linearity", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    charges = np.array(post.LINEARITY_CHARGES_FC)
    heights = 0.1 * charges * (1 - 0.002 * charges)
    slope, intercept = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(heights - slope * charges - intercept)) / (slope * 12 + intercept) * 100
    assert float(printed["inl_pct"]) == pytest.approx(expected, rel=0.02)
    assert float(printed["ileak_na"]) == pytest.approx(10.0, rel=1e-4)
    assert float(printed["out1_max_v"]) == pytest.approx(2.25, abs=1e-4)
    assert float(printed["out2_min_v"]) == pytest.approx(0.52, abs=1e-4)


def test_linearity_bench_picks_extremes_in_both_orders(tmp_path, capsys):
    for bumps, dips in (((0.05, 0.02), (0.03, 0.08)), ((0.02, 0.05), (0.08, 0.03))):
        write_table(tmp_path / "linearity.dat", LINEARITY_COLUMNS, linearity_run(bumps, dips, 1e-9))
        assert post.main(["linearity", str(tmp_path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["ileak_na"]) == pytest.approx(1.0, rel=1e-4)
        assert float(printed["out1_max_v"]) == pytest.approx(2.25, abs=1e-4)
        assert float(printed["out2_min_v"]) == pytest.approx(0.52, abs=1e-4)


def test_linearity_bench_refuses_bad_tables(tmp_path):
    table = tmp_path / "linearity.dat"
    write_table(table, LINEARITY_COLUMNS, linearity_run(leakage=-10e-9))
    assert post.main(["linearity", str(tmp_path)]) == 1

    write_table(table, LINEARITY_COLUMNS[:-1], linearity_run()[:-1])
    assert post.main(["linearity", str(tmp_path)]) == 1

    write_table(table, LINEARITY_COLUMNS, linearity_run())
    lines = table.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    table.write_text("\n".join(lines) + "\n")
    assert post.main(["linearity", str(tmp_path)]) == 1

    table.unlink()
    assert post.main(["linearity", str(tmp_path)]) == 1


def test_psrr_bench_picks_worst_in_both_orders(tmp_path, capsys):
    frequency = np.logspace(0, 6, 61)
    for rising in (True, False):
        gain = np.where(frequency < 1e5, 0.01, 0.05) if rising else np.where(frequency < 1e5, 0.05, 0.01)
        write_table(tmp_path / "psrr.dat", ["frequency", "v(out)", "v(out)"], [frequency, gain, 0 * gain])
        write_table(tmp_path / "op_low.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.2]), np.array([0.301, 0.300])])
        write_table(tmp_path / "op_high.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.4]), np.array([0.301, 0.302])])
        assert post.main(["psrr", str(tmp_path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["psrr_dc_db"]) == pytest.approx(40.0, abs=0.01)
        assert float(printed["psrr_db"]) == pytest.approx(26.02, abs=0.01)
        expected_1mhz = 40.0 if rising is False else 26.02
        assert float(printed["psrr_1mhz_db"]) == pytest.approx(expected_1mhz, abs=0.01)


def test_psrr_rejection_gives_dc_and_curve(tmp_path):
    frequency = np.logspace(0, 6, 61)
    gain = np.where(frequency < 1e3, 0.01, 0.1)
    write_table(tmp_path / "psrr.dat", ["frequency", "v(out)", "v(out)"], [frequency, 0 * gain, gain])
    write_table(tmp_path / "op_low.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.2]), np.array([0.301, 0.300])])
    write_table(tmp_path / "op_high.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.4]), np.array([0.301, 0.302])])
    dc_rejection, swept, rejection = post.psrr_rejection(tmp_path)
    assert dc_rejection == pytest.approx(40.0, abs=0.01)
    assert swept == pytest.approx(frequency)
    assert rejection == pytest.approx(np.where(frequency < 1e3, 40.0, 20.0), abs=1e-6)


def test_psrr_bench_refuses_a_short_sweep(tmp_path):
    frequency = np.logspace(0, 6, 61)
    gain = np.full_like(frequency, 0.01)
    write_table(tmp_path / "psrr.dat", ["frequency", "v(out)", "v(out)"], [frequency, gain, 0 * gain])
    write_table(tmp_path / "op_low.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.25]), np.array([0.301, 0.3005])])
    write_table(tmp_path / "op_high.dat", ["v-sweep", "v(out)"], [np.array([3.3, 3.4]), np.array([0.301, 0.302])])
    assert post.main(["psrr", str(tmp_path)]) == 1


def write_op_nodes(path, rig, channel):
    names, columns = [], []
    for (_, rig_name, channel_name), rig_value, channel_value in zip(post.OP_PAIRS, rig, channel):
        names += [rig_name, channel_name]
        columns += [np.array([rig_value]), np.array([channel_value])]
    write_table(path / "op_nodes.dat", names, columns)


def test_stability_op_largest_difference(tmp_path, capsys):
    channel = [0.3, 1.95, 0.9, 1.3, 1.175, 1.55, 0.3, 1.2, 1.8]
    rig = list(channel)
    rig[1] += 0.4e-3
    rig[4] -= 2.5e-3
    write_op_nodes(tmp_path, rig, channel)
    assert post.main(["stability_op", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["op_difference_mv"]) == pytest.approx(2.5, abs=1e-3)
    assert float(printed["v1_difference_mv"]) == pytest.approx(-2.5, abs=1e-3)
    assert float(printed["out1_difference_mv"]) == pytest.approx(0.4, abs=1e-3)
    write_op_nodes(tmp_path, channel, rig)
    assert post.main(["stability_op", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["op_difference_mv"]) == pytest.approx(2.5, abs=1e-3)
    assert float(printed["v1_difference_mv"]) == pytest.approx(2.5, abs=1e-3)


def test_stability_op_missing_or_false_fails(tmp_path):
    assert post.main(["stability_op", str(tmp_path)]) == 1
    channel = [0.05, 1.95, 0.9, 1.3, 1.175, 1.55, 0.3, 1.2, 1.8]
    write_op_nodes(tmp_path, channel, channel)
    assert post.main(["stability_op", str(tmp_path)]) == 1
    (tmp_path / "op_nodes.dat").write_text(" v(out) v(out_ref)\n 0.3 0.3\n")
    assert post.main(["stability_op", str(tmp_path)]) == 1


def test_core_step_bench_smaller_margin_wins(tmp_path, capsys):
    import math
    time = np.linspace(0, 1.6e-6, 16001)

    def response(damping, height):
        t = np.clip(time - post.CORE_STEP_TIME, 0, None)
        natural = 2 * math.pi * 15e6
        damped = natural * math.sqrt(1 - damping ** 2)
        return height * (1 - np.exp(-damping * natural * t) * (
            np.cos(damped * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t)))

    for first, second in ((0.5, 0.7), (0.7, 0.5)):
        out1 = 1.95 + response(first, 5e-3)
        out2 = 0.9 - response(second, 8e-3)
        write_table(tmp_path / "core_step.dat", ["time", "v(xdut.xcore.out1)", "v(xdut.xcore.out2)"],
                    [time, out1, out2])
        assert post.main(["core_step", str(tmp_path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["loops_pm_deg"]) == pytest.approx(51.8, abs=0.5)


def test_core_step_bench_missing_or_wrong_way_fails(tmp_path):
    assert post.main(["core_step", str(tmp_path)]) == 1
    time = np.linspace(0, 1.6e-6, 1601)
    flat = np.full_like(time, 1.0)
    write_table(tmp_path / "core_step.dat", ["time", "v(xdut.xcore.out1)", "v(xdut.xcore.out2)"], [time, flat, flat])
    assert post.main(["core_step", str(tmp_path)]) == 1


def test_core_step_bench_refuses_a_start_not_at_rest(tmp_path, capsys):
    time = np.linspace(0, 0.8e-6, 8001)
    step = np.where(time > post.CORE_STEP_TIME, 5e-3, 0.0)
    drift = np.where(time < post.CORE_STEP_TIME - 100e-9, 2e-3 * (1 - time / post.CORE_STEP_TIME), 0.0)
    write_table(tmp_path / "core_step.dat", ["time", "v(xdut.xcore.out1)", "v(xdut.xcore.out2)"],
                [time, 1.95 + step + drift, 0.9 - step])
    assert post.main(["core_step", str(tmp_path)]) == 1
    assert "before the step" in capsys.readouterr().err


OVERLOAD_CLIP = 2e-6       # s that OUT stays clipped after the 60 fC step
OVERLOAD_FALL = 0.7e-6     # s, fall from the clip
SHIFT = -5e-3              # V, undershoot reached 20 us after the step
SHIFT_RISE = 20e-6
SHIFT_DECAY = 15e-6


def overload_shape(time, shift_decay=SHIFT_DECAY, shift=SHIFT, start=None):
    """Clip, exponential fall and an undershoot, all after the overload step."""
    after = time - (post.OVERLOAD_MID if start is None else start)
    fall = np.where(after < OVERLOAD_CLIP, 2.5,
                    2.5 * np.exp(-np.clip(after - OVERLOAD_CLIP, 0, None) / OVERLOAD_FALL))
    undershoot = np.where(after < SHIFT_RISE, shift * after / SHIFT_RISE,
                          shift * np.exp(-np.clip(after - SHIFT_RISE, 0, None) / shift_decay))
    return np.where(after < 0, 0.0, fall + undershoot)


def expected_return(band, shift=SHIFT):
    """Instant after the step where the analytic shape falls to `band`, by bisection."""
    low, high = OVERLOAD_CLIP, 20e-6
    for _ in range(100):
        middle = 0.5 * (low + high)
        level = overload_shape(np.array([post.OVERLOAD_MID + middle]), shift=shift)[0]
        low, high = (middle, high) if level > band else (low, middle)
    return low


def write_overload_run(folder, shift_decay=SHIFT_DECAY, shift=SHIFT):
    time = np.linspace(0, 246e-6, 24601)
    value = 0.3 + overload_shape(time, shift_decay, shift)
    value = semigaussian(time, post.PAIR_FIRST_MID, 0.475e-6, 0.5, value)
    value = semigaussian(time, post.SECOND_MID, 0.475e-6, 0.49, value)
    write_table(folder / "overload.dat", ["time", "v(out)"], [time, value])


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_overload_bench_known_answer(tmp_path, capsys):
    write_overload_run(tmp_path)
    assert post.main(["overload", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["baseline_mv"] == pytest.approx(300, abs=1e-3)
    assert printed["out_max_v"] == pytest.approx(2.8, abs=1e-3)
    assert printed["settle_10mv_us"] == pytest.approx(expected_return(10e-3) * 1e6, abs=0.01)
    assert printed["first_return_us"] == pytest.approx(printed["settle_10mv_us"], abs=1e-6)
    assert printed["shift_mv"] == pytest.approx(SHIFT * 1e3, abs=0.01)
    assert printed["shift_at_us"] == pytest.approx(SHIFT_RISE * 1e6, abs=0.2)
    settle = SHIFT_RISE + SHIFT_DECAY * np.log(abs(SHIFT) / 1e-3)
    assert printed["settle_1mv_us"] == pytest.approx(settle * 1e6, abs=0.1)
    assert printed["gain_before_mv_fc"] == pytest.approx(100, rel=1e-3)
    assert printed["gain_after_mv_fc"] == pytest.approx(98, rel=1e-3)
    assert printed["gain_change_pct"] == pytest.approx(-2, abs=0.02)


def test_overload_bench_undershoot_beyond_10mv(tmp_path, capsys):
    write_overload_run(tmp_path, shift=-20e-3)
    assert post.main(["overload", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["first_return_us"] == pytest.approx(expected_return(10e-3, -20e-3) * 1e6, abs=0.01)
    settle = SHIFT_RISE + SHIFT_DECAY * np.log(2)
    assert printed["settle_10mv_us"] == pytest.approx(settle * 1e6, abs=0.1)
    settle = SHIFT_RISE + SHIFT_DECAY * np.log(20)
    assert printed["settle_1mv_us"] == pytest.approx(settle * 1e6, abs=0.1)
    assert printed["shift_mv"] == pytest.approx(-20, abs=0.01)


def test_overload_bench_refuses_missing_or_garbled_runs_and_marks_a_late_return(tmp_path, capsys):
    assert post.main(["overload", str(tmp_path)]) == 1

    write_overload_run(tmp_path, shift_decay=1e-3)
    assert post.main(["overload", str(tmp_path)]) == 0
    assert "settle_beyond_run = 1" in capsys.readouterr().out

    write_overload_run(tmp_path)
    run = tmp_path / "overload.dat"
    lines = run.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    run.write_text("\n".join(lines) + "\n")
    assert post.main(["overload", str(tmp_path)]) == 1


def test_overload_bench_refuses_a_run_with_no_overload(tmp_path):
    time = np.linspace(0, 246e-6, 2461)
    write_table(tmp_path / "overload.dat", ["time", "v(out)"], [time, np.full_like(time, 0.3)])
    assert post.main(["overload", str(tmp_path)]) == 1

    value = 0.3 + overload_shape(time)
    value[0] = 0.31
    write_table(tmp_path / "overload.dat", ["time", "v(out)"], [time, value])
    assert post.main(["overload", str(tmp_path)]) == 1


# LARGE EVENTS
EVENT_SHIFT_DECAY = 200e-6


def write_event_run(folder, shift, decay=EVENT_SHIFT_DECAY, after_gain=0.5):
    time = np.linspace(0, 2080e-6, 208001)
    value = 0.3 + overload_shape(time, decay, shift, start=post.EVENT_START)
    value = semigaussian(time, post.PROBE_FIRST_MID, 0.475e-6, 0.5, value)
    value = semigaussian(time, post.PROBE_SECOND_MID, 0.475e-6, after_gain, value)
    write_table(folder / "events.dat", ["time", "v(out)"], [time, value])


@pytest.mark.parametrize("shift", [-8e-3, 6e-3])
def test_events_bench_known_answer(tmp_path, capsys, shift):
    write_event_run(tmp_path, shift, after_gain=0.501)
    assert post.main(["events", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    depth = shift * np.exp(-(post.EVENT_QUIET - SHIFT_RISE) / EVENT_SHIFT_DECAY)
    assert printed["excursion_mv"] == pytest.approx(depth * 1e3, abs=0.01)
    assert printed["excursion_at_us"] == pytest.approx(post.EVENT_QUIET * 1e6, abs=0.1)
    settle = SHIFT_RISE + EVENT_SHIFT_DECAY * np.log(abs(shift) / 1e-3)
    assert printed["settle_1mv_us"] == pytest.approx(settle * 1e6, abs=0.1)
    assert printed["gain_change_pct"] == pytest.approx(0.2, abs=0.005)
    assert printed["settle_beyond_run"] == 0


def test_events_bench_late_return_reads_the_window_end(tmp_path, capsys):
    write_event_run(tmp_path, -20e-3, decay=2e-3)
    assert post.main(["events", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["settle_beyond_run"] == 1
    assert printed["settle_1mv_us"] == pytest.approx((post.PROBE_SECOND_MID - 5e-9 - post.EVENT_START) * 1e6, abs=0.1)
    assert printed["settle_1mv_us"] > post.EVENT_SETTLE * 1e6


def test_events_bench_refuses_missing_runs(tmp_path):
    assert post.main(["events", str(tmp_path)]) == 1


# PULSE TRAIN
def write_train_run(folder, period, count, final=-3e-3, gain=-12.0, rest_error=-20e-3, tau=1e-3):
    """Pulses on a level that sinks towards `final`, and the follower error that drives it."""
    time = np.arange(0, post.TRAIN_START + count * period, 10e-9)
    after = np.clip(time - post.TRAIN_START, 0, None)
    level = final * (1 - np.exp(-after / tau))
    value = 0.3 + level
    for index in range(count):
        value = semigaussian(time, post.TRAIN_START + index * period, 0.3e-6, 1.0, value)
    error = rest_error + gain * (level - final) * (time >= post.TRAIN_START)
    fr = np.full(time.size, 1.0)
    write_table(folder / "rate.dat", ["time", "v(out)", "v(xdut.xservo.f)", "v(xdut.xservo.fr)"],
                [time, value, fr + error, fr])


@pytest.mark.parametrize("period", [10e-6, 5e-6])
def test_rate_bench_known_answer(tmp_path, capsys, period):
    count = int(round(600e-6 / period))
    write_train_run(tmp_path, period, count)
    assert post.main(["rate", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["rate_kcps"] == pytest.approx(1e-3 / period, rel=1e-3)
    assert printed["baseline_mv"] == pytest.approx(300, abs=1e-3)
    assert -2.0 < printed["shift_mv"] < -1.0
    assert printed["steady_shift_mv"] == pytest.approx(-3.0, abs=0.05)
    assert 0 < printed["settle_mv"] < 0.5


def test_rate_bench_refuses_missing_or_flat_runs(tmp_path):
    assert post.main(["rate", str(tmp_path)]) == 1
    time = np.linspace(0, 500e-6, 5001)
    flat = np.full_like(time, 0.3)
    write_table(tmp_path / "rate.dat", ["time", "v(out)", "v(xdut.xservo.f)", "v(xdut.xservo.fr)"],
                [time, flat, flat, flat])
    assert post.main(["rate", str(tmp_path)]) == 1


def test_leakage_noise_known_offset(tmp_path, capsys):
    time = np.linspace(0, 10e-3, 20001)
    noise = 4e-3 * np.sin(2 * np.pi * 1e5 * time)
    write_table(tmp_path / "noisy.dat", ["time", "v(out)"], [time, 0.3025 + noise])
    write_table(tmp_path / "quiet.dat", ["time", "v(out)"], [time, 0.3 + 0.0 * time])
    assert post.main(["leakage_noise", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "noise_offset_mv = 2.5" in printed
    assert "out_rms_mv = 2.82" in printed
    # the other order gives the opposite sign
    write_table(tmp_path / "noisy.dat", ["time", "v(out)"], [time, 0.3 + 0.0 * time])
    write_table(tmp_path / "quiet.dat", ["time", "v(out)"], [time, 0.3025 + noise])
    assert post.main(["leakage_noise", str(tmp_path)]) == 0
    assert "noise_offset_mv = -2.5" in capsys.readouterr().out


def test_leakage_noise_short_or_missing_run_fails(tmp_path):
    time = np.linspace(0, 8e-3, 1001)
    write_table(tmp_path / "noisy.dat", ["time", "v(out)"], [time, 0.3 + 0.0 * time])
    assert post.main(["leakage_noise", str(tmp_path)]) == 1
    write_table(tmp_path / "quiet.dat", ["time", "v(out)"], [time, 0.3 + 0.0 * time])
    assert post.main(["leakage_noise", str(tmp_path)]) == 1


# RETURN FROM LEAKAGE BEYOND THE RANGE
RECOVERY_COLUMNS = ["time", "v(out)", "v(xdut.xservo.vint)"]
FLOOR_HELD = 3e-3          # s that OUT sits on its floor after the return


def write_recovery_run(folder, tau=0.5e-3, overshoot=0.0):
    """OUT pinned high by the burst, on its floor after the return, then back to rest from below."""
    time = np.arange(0, 25.3e-3, 1e-6)
    release = post.BURST_RETURN + FLOOR_HELD
    after = np.clip(time - release, 0, None)
    approach = 0.3 - 0.21 * np.exp(-after / tau) + overshoot * (after / tau) * np.exp(1 - after / tau)
    value = np.where(time < post.BURST_START, 0.3,
                     np.where(time < post.BURST_RETURN, 3.0, np.where(time < release, 0.09, approach)))
    integrator = np.where(time < post.BURST_START, 1.84, np.where(time < release, 0.2, 1.84))
    write_table(folder / "recovery.dat", RECOVERY_COLUMNS, [time, value, integrator])


def test_recovery_bench_known_answer(tmp_path, capsys):
    write_recovery_run(tmp_path)
    assert post.main(["recovery", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    settle = FLOOR_HELD + 0.5e-3 * np.log(0.21 / 10e-3)
    assert printed["settle_ms"] == pytest.approx(settle * 1e3, abs=2e-3)
    assert printed["settle_beyond_run"] == 0
    assert printed["baseline_mv"] == pytest.approx(300, abs=1e-3)
    assert printed["burst_out_max_v"] == pytest.approx(3.0)
    assert printed["return_out_min_v"] == pytest.approx(0.09)
    assert printed["integrator_min_v"] == pytest.approx(0.2)


def test_recovery_bench_overshoot_above_the_band(tmp_path, capsys):
    write_recovery_run(tmp_path, tau=0.2e-3, overshoot=0.15)
    assert post.main(["recovery", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    time = np.arange(0, 25.3e-3, 1e-7)
    after = np.clip(time - post.BURST_RETURN - FLOOR_HELD, 0, None)
    error = -0.21 * np.exp(-after / 0.2e-3) + 0.15 * (after / 0.2e-3) * np.exp(1 - after / 0.2e-3)
    last_outside = time[np.flatnonzero(np.abs(error) > 10e-3)[-1]]
    assert printed["settle_ms"] > (FLOOR_HELD + 0.2e-3 * np.log(21)) * 1e3
    assert printed["settle_ms"] == pytest.approx((last_outside - post.BURST_RETURN) * 1e3, abs=2e-3)


def test_recovery_bench_late_return_fails_the_row(tmp_path, capsys):
    write_recovery_run(tmp_path, tau=10e-3)
    assert post.main(["recovery", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["settle_beyond_run"] == 1
    assert printed["settle_ms"] > 20


def test_recovery_bench_refuses_missing_garbled_or_empty_runs(tmp_path):
    assert post.main(["recovery", str(tmp_path)]) == 1

    write_recovery_run(tmp_path)
    run = tmp_path / "recovery.dat"
    lines = run.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    run.write_text("\n".join(lines) + "\n")
    assert post.main(["recovery", str(tmp_path)]) == 1

    time = np.arange(0, 25.3e-3, 1e-6)
    write_table(run, ["time", "v(out)"], [time, np.full_like(time, 0.3)])
    assert post.main(["recovery", str(tmp_path)]) == 1

    write_table(run, RECOVERY_COLUMNS, [time, np.full_like(time, 0.3), np.full_like(time, 1.84)])
    assert post.main(["recovery", str(tmp_path)]) == 1

    value = np.where(time < post.BURST_RETURN, 0.3, 0.09)
    value[0] = 0.31
    write_table(run, RECOVERY_COLUMNS, [time, value, np.full_like(time, 1.84)])
    assert post.main(["recovery", str(tmp_path)]) == 1
