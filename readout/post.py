"""Figures of the channel benches, from the tables that each deck writes into its run folder.

Run as `python3 -m readout.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from readout import measure
from readout.measure import MeasurementError

TEST_CAPACITANCE = 50e-15     # Ct_nom, F
PULSE_STEP = 0.1              # V, the 5 fC test step
PULSE_MID = 2.005e-6          # s, midpoint of the 10 ns test edge
LEAKAGES = ("1n", "2n", "5n", "10n")
LINEARITY_CHARGES_FC = (0.5, 1, 2, 4, 6, 8, 10, 12)
LINEARITY_FIRST_MID = 5.005e-6
LINEARITY_SPACING = 20e-6
PSRR_DC_SPAN = 0.2            # V, nominal supply less and plus 0.1 V
OP_AGREEMENT = 1e-3           # V, transient baseline against the operating point
BASELINE_RANGE = (0.15, 0.55)  # V, a plausible output baseline at any code
SHOT_CHECK_TOLERANCE = 1.0    # %, modelled leakage noise against 2qI
NOISE_CHARGE = 5e-15          # C, the current pulse that the noise bench draws from IN
NOISE_WINDOW = (7e-3, 10e-3)  # s, where the held baseline is read with and without shot noise


def _print(name, value, digits=5):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def _op_value(folder, name, column, row=0):
    table = measure.read_table(folder / name, [column])
    return float(np.real(table[column][row]))


def _wave(folder, name, column):
    table = measure.read_table(folder / name, ["time", column])
    return table["time"], table[column]


def _check_level(level):
    """An output level outside the plausible baseline range marks a false operating point."""
    if not BASELINE_RANGE[0] <= level <= BASELINE_RANGE[1]:
        raise MeasurementError(f"operating point puts OUT at {level * 1e3:.2f} mV")
    return level


def _check_op(time, value, step_mid, op_level=None, settle=1e-6):
    """The baseline before the step must sit on the operating point, or the operating point was false.

    The operating point is the transient's first sample unless a separate one is given.
    """
    op_level = _check_level(float(value[0]) if op_level is None else op_level)
    base = measure.baseline(time, value, step_mid - settle, step_mid - 5e-9)
    if abs(base - op_level) > OP_AGREEMENT:
        raise MeasurementError(
            f"baseline {base * 1e3:.2f} mV differs from the operating point {op_level * 1e3:.2f} mV")
    return op_level


def checked_pulse(folder, name, op_level=None):
    """Time, OUT and shape of the 5 fC pulse in one table, once its baseline is found on the operating point."""
    time, value = _wave(folder, name, "v(out)")
    _check_op(time, value, PULSE_MID, op_level)
    return time, value, measure.pulse(time, value, PULSE_MID, 4e-6)


def pulse_bench(folder):
    _, _, shape = checked_pulse(folder, "pulse.dat")
    charge_fc = TEST_CAPACITANCE * PULSE_STEP * 1e15
    _print("peaking_ns", shape["peaking_time"] * 1e9)
    _print("amplitude_mv", shape["amplitude"] * 1e3)
    _print("gain_mv_fc", shape["amplitude"] * 1e3 / charge_fc)
    _print("baseline_mv", shape["baseline"] * 1e3)


def leakage_pulses(folder):
    """Shape of the pulse at each leakage, with its gain in V/C and its tail in percent."""
    pulses = {}
    for leakage in LEAKAGES:
        time, value, shape = checked_pulse(folder, f"pulse_{leakage}.dat")
        shape["gain"] = shape["amplitude"] / (TEST_CAPACITANCE * PULSE_STEP)
        shape["tail_pct"] = measure.tail_percent(time, value, shape)
        pulses[leakage] = shape
    return pulses


def leakage_bench(folder):
    pulses = leakage_pulses(folder)
    for leakage, shape in pulses.items():
        _print(f"gain_{leakage}_mv_fc", shape["gain"] * 1e-12)
        _print(f"tail_{leakage}_pct", shape["tail_pct"])
        _print(f"peaking_{leakage}_ns", shape["peaking_time"] * 1e9)
        _print(f"baseline_{leakage}_mv", shape["baseline"] * 1e3)
    gains = [shape["gain"] for shape in pulses.values()]
    _print("gain_change_pct", measure.largest_change_percent(gains, pulses["1n"]["gain"]))
    _print("tail_pct", measure.largest(shape["tail_pct"] for shape in pulses.values()))


def linearity_amplitudes(time, value):
    """Amplitude of every step of the charge staircase, once its baseline is found on the operating point."""
    _check_op(time, value, LINEARITY_FIRST_MID)
    amplitudes = []
    for index in range(len(LINEARITY_CHARGES_FC)):
        mid = LINEARITY_FIRST_MID + index * LINEARITY_SPACING
        amplitudes.append(measure.pulse(time, value, mid, 4e-6)["amplitude"])
    return amplitudes


def linearity_bench(folder):
    table = measure.read_table(folder / "linearity.dat", ["time", "v(out)", "v(xdut.xcore.out1)",
                                                          "v(xdut.xcore.out2)", "@ileak[current]"])
    time, value = table["time"], table["v(out)"]
    leakage = measure.baseline(time, table["@ileak[current]"], time[0], time[-1])
    if leakage <= 0:
        raise MeasurementError(f"the leakage source draws {leakage * 1e9:.3g} nA from IN")
    amplitudes = linearity_amplitudes(time, value)
    for index, amplitude in enumerate(amplitudes):
        _print(f"amplitude_{index}_mv", amplitude * 1e3)
    slope, _ = measure.line_fit(LINEARITY_CHARGES_FC, amplitudes)
    _print("inl_pct", measure.inl_percent(LINEARITY_CHARGES_FC, amplitudes))
    _print("slope_mv_fc", slope * 1e3)
    _print("ileak_na", leakage * 1e9)
    _print("out1_max_v", measure.largest(table["v(xdut.xcore.out1)"]))
    _print("out2_min_v", measure.smallest(table["v(xdut.xcore.out2)"]))


def noise_enc(folder):
    """ENC in electrons and output rms in volts, from the noise spectrum and the pulse of the same run."""
    spectrum = measure.read_table(folder / "onoise.dat", ["frequency", "onoise_spectrum"])
    output_rms = measure.integrate_density(spectrum["frequency"], spectrum["onoise_spectrum"])
    _, _, shape = checked_pulse(folder, "pulse.dat", _op_value(folder, "op.dat", "v(out)"))
    return measure.enc_electrons(output_rms, shape["amplitude"], NOISE_CHARGE), output_rms


def noise_bench(folder):

    check = measure.read_table(folder / "shotcheck.dat", ["frequency", "onoise_spectrum"])
    temperature = 27.0 + (_op_value(folder, "op.dat", "v(therm)") - 1.0) / 0.01
    leakage = _op_value(folder, "op.dat", "ileak_value")
    resistance = _op_value(folder, "op.dat", "check_ohms")
    expected = measure.shot_noise_density(leakage) * resistance
    modelled = float(np.median(np.abs(check["onoise_spectrum"])))
    error = (modelled / expected - 1.0) * 100.0
    _print("shot_check_pct", error, 3)
    _print("noise_temp_c", temperature, 4)
    if abs(error) > SHOT_CHECK_TOLERANCE:
        raise MeasurementError(f"modelled leakage noise is {error:+.2f} % from 2qI")

    enc, output_rms = noise_enc(folder)
    _print("output_rms_mv", output_rms * 1e3)
    _print("enc_e", enc)


def psrr_rejection(folder):
    """Output-referred rejection in dB: one DC figure from the two supply sweeps, and the .ac curve.

    Returns the DC figure, the frequencies and the rejection at each.
    """
    low = _op_value(folder, "op_low.dat", "v(out)", row=-1)
    high = _op_value(folder, "op_high.dat", "v(out)", row=-1)
    for level in (low, high):
        _check_level(level)
    span = _op_value(folder, "op_high.dat", "v-sweep", row=-1) - _op_value(folder, "op_low.dat", "v-sweep", row=-1)
    if abs(span - PSRR_DC_SPAN) > 1e-3:
        raise MeasurementError(f"the DC sweeps end {span:.3f} V apart, not {PSRR_DC_SPAN} V")
    dc_gain = abs(high - low) / span
    dc_rejection = float(measure.rejection_db(max(dc_gain, 1e-9)))
    table = measure.read_table(folder / "psrr.dat", ["frequency", "v(out)"])
    frequency = np.real(table["frequency"])
    rejection = measure.rejection_db(table["v(out)"])
    return dc_rejection, frequency, rejection


def psrr_bench(folder):
    dc_rejection, frequency, rejection = psrr_rejection(folder)
    at_1mhz = float(np.interp(math.log10(1e6), np.log10(frequency), rejection))
    worst_index = int(np.argmin(rejection))
    _print("psrr_dc_db", dc_rejection)
    _print("psrr_ac_worst_db", float(rejection[worst_index]))
    _print("psrr_ac_worst_hz", float(frequency[worst_index]))
    _print("psrr_db", measure.smallest([dc_rejection, float(rejection[worst_index])]))
    _print("psrr_1mhz_db", at_1mhz)


def power_bench(folder):
    table = measure.read_table(folder / "supply.dat", ["time", "i(vsupply)", "v(vdd)", "v(out)"])
    time = table["time"]
    _check_op(time, table["v(out)"], time[-1])
    power = -table["i(vsupply)"] * table["v(vdd)"]
    average = measure.baseline(time, power, 2e-6, time[-1])
    if average <= 0:
        raise MeasurementError("the channel draws no power from vdd")
    _print("power_mw", average * 1e3)
    _print("supply_ua", measure.baseline(time, -table["i(vsupply)"], 2e-6, time[-1]) * 1e6)


def startup_bench(folder):
    op_level = _check_level(_op_value(folder, "op.dat", "v(out)"))
    time, value = _wave(folder, "startup.dat", "v(out)")
    final = float(value[-1])
    if abs(final - op_level) > 10e-3:
        raise MeasurementError(
            f"output ends at {final * 1e3:.1f} mV, {abs(final - op_level) * 1e3:.1f} mV from "
            f"its operating point {op_level * 1e3:.1f} mV")
    ramp_end = 10e-6
    _print("settle_ms", measure.settle_time(time, value, final, 10e-3, ramp_end) * 1e3)
    _print("final_mv", final * 1e3)
    _print("op_out_mv", op_level * 1e3)


def stability_bench(folder):
    _check_level(_op_value(folder, "op.dat", "v(out)"))
    loops = [name[len("loop_"):-len("_v.dat")] for name in sorted(os.listdir(folder))
             if name.startswith("loop_") and name.endswith("_v.dat")]
    if not loops:
        raise MeasurementError("no loop tables in the run folder")
    margins = []
    for loop in loops:
        voltage_run = measure.read_table(folder / f"loop_{loop}_v.dat", ["frequency", "v1", "i1"])
        current_run = measure.read_table(folder / f"loop_{loop}_i.dat", ["frequency", "v2", "i2"])
        gain = measure.tian_loop_gain((voltage_run["v1"], voltage_run["i1"]),
                                      (current_run["v2"], current_run["i2"]))
        crossing, margin = measure.phase_margin(voltage_run["frequency"], gain)
        _print(f"{loop}_pm_deg", margin)
        _print(f"{loop}_crossing_hz", crossing)
        margins.append(margin)
        amplifier = folder / f"loop_{loop}_a.dat"
        if amplifier.exists():
            table = measure.read_table(amplifier, ["frequency", "a"])
            unity = measure.phase_margin(table["frequency"], table["a"])[0]
            _print(f"{loop}_opamp_ugf_hz", unity)
    _print("phase_margin_deg", measure.smallest(margins))


CORE_STEP_TIME = 0.2005e-6   # s, midpoint of the 1 ns test edge
CORE_SETTLE = (0.2e-6, 0.5e-6)  # s after the step, where the level is fitted


def core_step_bench(folder):
    """Damping of the A1 and A2 loops inside the core, from the step of OUT1 (up) and OUT2 (down)."""
    table = measure.read_table(folder / "core_step.dat", ["time", "v(xdut.xcore.out1)", "v(xdut.xcore.out2)"])
    time = table["time"]
    settle = (CORE_STEP_TIME + CORE_SETTLE[0], CORE_STEP_TIME + CORE_SETTLE[1])
    margins = []
    for loop, column, sign in (("a1", "v(xdut.xcore.out1)", 1), ("a2", "v(xdut.xcore.out2)", -1)):
        before = measure.baseline(time, table[column], CORE_STEP_TIME - 100e-9, CORE_STEP_TIME - 1e-9)
        if abs(before - float(table[column][0])) > OP_AGREEMENT:
            raise MeasurementError(f"{column} moves by {abs(before - table[column][0]) * 1e3:.2f} mV before the step")
        overshoot = measure.step_overshoot_percent(time, table[column], CORE_STEP_TIME, *settle, sign)
        margin = measure.equivalent_phase_margin(overshoot)
        _print(f"{loop}_overshoot_pct", overshoot)
        _print(f"{loop}_equivalent_pm_deg", margin)
        margins.append(margin)
    _print("loops_pm_deg", measure.smallest(margins))


OP_PAIRS = (
    ("out", "v(out)", "v(out_ref)"),
    ("out1", "v(out1)", "v(xref.xcore.out1)"),
    ("out2", "v(out2)", "v(xref.xcore.out2)"),
    ("sum1", "v(sum1)", "v(xref.sum1)"),
    ("v1", "v(v1)", "v(xref.xshaper.v1)"),
    ("v2", "v(v2)", "v(xref.xshaper.v2)"),
    ("v3", "v(v3)", "v(xref.v3)"),
    ("vg1", "v(vg1)", "v(xref.vg1)"),
    ("vg2", "v(vg2)", "v(xref.vg2)"),
)


def stability_op_bench(folder):
    """The probed loop rig must rest where cells/channel.sp rests."""
    columns = [column for _, rig, channel in OP_PAIRS for column in (rig, channel)]
    table = measure.read_table(folder / "op_nodes.dat", columns)
    differences = {node: float(np.real(table[rig][0]) - np.real(table[channel][0]))
                   for node, rig, channel in OP_PAIRS}
    _check_level(float(np.real(table["v(out_ref)"][0])))
    for node, difference in differences.items():
        _print(f"{node}_difference_mv", difference * 1e3)
    _print("op_difference_mv", measure.largest(abs(value) for value in differences.values()) * 1e3)


PAIR_FIRST_MID = 5.005e-6      # s, the 5 fC pulse before the overload
OVERLOAD_MID = 40.005e-6       # s, midpoint of the 60 fC edge
SECOND_MID = OVERLOAD_MID + 200e-6  # s, the 5 fC pulse after the overload
REST_WINDOW = (30e-6, 39.9e-6)  # s, rest before the overload or the event
SETTLE_BANDS = (10e-3, 1e-3)   # V
SHIFT_DELAY = 5e-6             # s, five peaking times, so the overload's own fall stays out of the shift


def _settled_or_end(time, value, rest, band, start):
    """Instant from which OUT stays within `band` of rest, and 1.0 where that is past the run.

    A return later than the run is given as the run's end, which lies above every
    row's limit, so the row fails with a figure in place of no figure.
    """
    if abs(value[-1] - rest) > band:
        return float(time[-1]), 1.0
    return measure.settled_at(time, value, rest, band, start), 0.0


def _rest(time, value, first_mid, settle=1e-6):
    _check_op(time, value, first_mid, settle=settle)
    return measure.baseline(time, value, *REST_WINDOW)


def _gain_pair(time, value, first_mid, second_mid, charge_fc, settle=1e-6):
    before = measure.pulse(time, value, first_mid, 4e-6, settle)
    after = measure.pulse(time, value, second_mid, 4e-6, settle)
    _print("gain_before_mv_fc", before["amplitude"] * 1e3 / charge_fc)
    _print("gain_after_mv_fc", after["amplitude"] * 1e3 / charge_fc)
    _print("gain_change_pct", 100.0 * (after["amplitude"] / before["amplitude"] - 1.0))


def overload_bench(folder):
    """Return from 60 fC through Ct, and the gain of 5 fC 200 us after it against 5 fC before it.

    The shift is the farthest OUT gets from its rest from SHIFT_DELAY after the first
    return within 10 mV to the second pulse's step.
    """
    time, value = _wave(folder, "overload.dat", "v(out)")
    rest = _rest(time, value, PAIR_FIRST_MID)
    before_second = time <= SECOND_MID - 5e-9
    early_time, early_value = time[before_second], value[before_second]
    back = measure.first_return(early_time, early_value, rest, SETTLE_BANDS[0], OVERLOAD_MID)
    shift_time, shift = measure.largest_deviation(time, value, rest, back + SHIFT_DELAY, SECOND_MID - 5e-9)

    _print("baseline_mv", rest * 1e3)
    _print("out_max_v", measure.largest(early_value))
    _print("first_return_us", (back - OVERLOAD_MID) * 1e6)
    late = 0.0
    for band in SETTLE_BANDS:
        instant, beyond = _settled_or_end(early_time, early_value, rest, band, OVERLOAD_MID)
        late = max(late, beyond)
        _print(f"settle_{band * 1e3:.0f}mv_us", (instant - OVERLOAD_MID) * 1e6)
    _print("settle_beyond_run", late)
    _print("shift_mv", shift * 1e3)
    _print("shift_at_us", (shift_time - OVERLOAD_MID) * 1e6)
    _gain_pair(time, value, PAIR_FIRST_MID, SECOND_MID, TEST_CAPACITANCE * PULSE_STEP * 1e15)


# LARGE EVENTS AT IN
PROBE_FIRST_MID = 10.005e-6    # s, the 5 fC current pulse before the event
EVENT_START = 40e-6            # s, leading edge of the 100 ns event
EVENT_QUIET = 50e-6            # s, the event's own return, left out of the excursion
EVENT_SETTLE = 1e-3            # s, by when OUT must be back within 1 mV
PROBE_SECOND_MID = 2060.005e-6  # s, the 5 fC current pulse after the event
EVENT_PROBE_SETTLE = 5e-6      # s, the run's 1 us steps need a longer baseline window


def events_bench(folder):
    """Deepest excursion from 50 us after a large event, its return within 1 mV, and the gain after it."""
    time, value = _wave(folder, "events.dat", "v(out)")
    rest = _rest(time, value, PROBE_FIRST_MID, EVENT_PROBE_SETTLE)
    before_probe = time <= PROBE_SECOND_MID - 5e-9
    early_time, early_value = time[before_probe], value[before_probe]
    deep_time, deep = measure.largest_deviation(
        early_time, early_value, rest, EVENT_START + EVENT_QUIET, EVENT_START + EVENT_SETTLE)
    settled, late = _settled_or_end(early_time, early_value, rest, SETTLE_BANDS[1], EVENT_START)

    _print("baseline_mv", rest * 1e3)
    _print("out_max_v", measure.largest(early_value))
    _print("excursion_mv", deep * 1e3)
    _print("excursion_at_us", (deep_time - EVENT_START) * 1e6)
    _print("settle_1mv_us", (settled - EVENT_START) * 1e6)
    _print("settle_beyond_run", late)
    _gain_pair(time, value, PROBE_FIRST_MID, PROBE_SECOND_MID, NOISE_CHARGE * 1e15, EVENT_PROBE_SETTLE)


# BASELINE UNDER A PULSE TRAIN
TRAIN_START = 20e-6            # s, the first current pulse
TRAIN_REST = (10e-6, 19.9e-6)  # s, rest before the train
TRAIN_THRESHOLD = 0.5          # V above rest, where each 1 V pulse is counted
TRAIN_LEAD = 20e-9             # s, the level is read this long before each current pulse
TRAIN_INTERVAL = 100e-6        # s, length of the intervals whose mean shifts are compared


def rate_bench(folder):
    """Shift of the level between pulses against the rest before the train.

    The shift and the holder's integrator error (follower against its reference) are
    read over 100 us intervals. steady_shift_mv is where the loop comes to rest, from
    the error still left at the end of the train; settle_mv is the change over the
    last two intervals.
    """
    table = measure.read_table(folder / "rate.dat", ["time", "v(out)", "v(xdut.xservo.f)", "v(xdut.xservo.fr)"])
    time, value = table["time"], table["v(out)"]
    error = table["v(xdut.xservo.f)"] - table["v(xdut.xservo.fr)"]
    _check_op(time, value, TRAIN_START)
    rest = measure.baseline(time, value, *TRAIN_REST)
    rest_error = measure.baseline(time, error, *TRAIN_REST)
    starts = measure.train_starts(time, value, rest, TRAIN_THRESHOLD)
    period = float(np.median(np.diff(starts)))
    count = int(round((time[-1] - TRAIN_START) / period))
    size = max(1, int(round(TRAIN_INTERVAL / period)))
    pulses = TRAIN_START + period * np.arange(1, count)
    levels = measure.levels_before(time, value, pulses, TRAIN_LEAD) - rest
    shifts = measure.interval_means(levels, size)
    edges = TRAIN_START + period * size * np.arange(shifts.size + 1)
    errors = np.array([measure.baseline(time, error, start, stop) for start, stop in zip(edges[:-1], edges[1:])])

    _print("rate_kcps", 1e-3 / period)
    _print("baseline_mv", rest * 1e3)
    _print("pulses", float(count))
    _print("shift_mv", shifts[-1] * 1e3)
    _print("settle_mv", abs(shifts[-1] - shifts[-2]) * 1e3)
    _print("follower_error_mv", (errors[-1] - rest_error) * 1e3)
    _print("steady_shift_mv", measure.steady_shift(shifts, errors, rest_error) * 1e3)


def leakage_noise_bench(folder, window=NOISE_WINDOW):
    """Mean of OUT over the window with the leakage's shot noise and without it."""
    means = {}
    for name in ("noisy", "quiet"):
        time, value = _wave(folder, f"{name}.dat", "v(out)")
        if time[0] > window[0] or time[-1] < window[1]:
            raise MeasurementError(f"{name}.dat does not cover {window[0]:g} to {window[1]:g} s")
        means[name] = measure.baseline(time, value, *window)
        if name == "noisy":
            inside = (time >= window[0]) & (time <= window[1])
            _print("out_rms_mv", float(np.std(np.real(value[inside]))) * 1e3)
    _print("out_mean_noisy_mv", means["noisy"] * 1e3)
    _print("out_mean_quiet_mv", means["quiet"] * 1e3)
    _print("noise_offset_mv", (means["noisy"] - means["quiet"]) * 1e3)


# RETURN FROM LEAKAGE BEYOND THE RANGE
BURST_START = 0.2e-3           # s, start of the burst's leading edge
BURST_RETURN = 4.205e-3        # s, midpoint of the return to 1 nA
BURST_REST = (0.1e-3, 0.195e-3)  # s, rest before the burst
RECOVERY_BAND = 10e-3          # V


def recovery_bench(folder):
    """Time from the return of the leakage to 1 nA until OUT stays within 10 mV of its rest before the burst.

    A run still outside the band at its end gives the window's length, which lies
    above the row's limit.
    """
    table = measure.read_table(folder / "recovery.dat", ["time", "v(out)", "v(xdut.xservo.vint)"])
    time, value, integrator = table["time"], table["v(out)"], table["v(xdut.xservo.vint)"]
    _check_op(time, value, BURST_REST[1], settle=BURST_REST[1] - BURST_REST[0])
    rest = measure.baseline(time, value, *BURST_REST)
    burst = (time >= BURST_START) & (time <= BURST_RETURN)
    after = time >= BURST_RETURN
    instant, beyond = _settled_or_end(time, value, rest, RECOVERY_BAND, BURST_RETURN)

    _print("baseline_mv", rest * 1e3)
    _print("burst_out_max_v", measure.largest(value[burst]))
    _print("return_out_min_v", measure.smallest(value[after]))
    _print("integrator_min_v", measure.smallest(integrator[burst | after]))
    _print("settle_ms", (instant - BURST_RETURN) * 1e3)
    _print("settle_beyond_run", beyond)


BENCHES = {
    "pulse": pulse_bench,
    "leakage": leakage_bench,
    "linearity": linearity_bench,
    "noise": noise_bench,
    "psrr": psrr_bench,
    "power": power_bench,
    "startup": startup_bench,
    "stability": stability_bench,
    "stability_op": stability_op_bench,
    "core_step": core_step_bench,
    "overload": overload_bench,
    "events": events_bench,
    "rate": rate_bench,
    "leakage_noise": leakage_noise_bench,
    "recovery": recovery_bench,
}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m readout.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Path(folder))
    except MeasurementError as error:
        print(f"{arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
