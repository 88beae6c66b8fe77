"""Behavioural model of the channel, built from the equations of its blocks.

The charge Q at IN reaches SUM1 as a current through the compensated reset,

    N(s) = N_q * (1 + e1 / (1 + s tau1) + e2 / (1 + s tau2)) / (1 + a s + b s^2)

where N_q is the charge ratio, e1 and e2 the pole-zero errors of the PMOS and
NMOS reset stages with their time constants tau1 and tau2, and a, b the finite
speed of A1 and A2. S1 turns the current into V1 through R1 || C1, S2 and S3
amplify by -G2 and -G3 with their own time constants, and the buffer follows:

    stage(s) = G / (1 + S s + P s^2)

where S is the sum and P the product of the stage's RC time constant and the
delay of its amplifier. G3 follows the gain-trim ratio of the code. With three
equal stages and no errors the peak is 0.2707 N G2 G3 / C1 per unit charge.

The servo is a baseline holder. Its amplifier turns OUT into A through the static
transfer of a DC sweep (gain G_d at rest, saturating where the tail current meets
the load) and the pole of node A. The NMOS follower F on A carries the EKV current

    I_F = I_S ln^2(1 + exp((kappa A - F - V_0) / (2 n U_T) + c)),  c = ln(exp(sqrt(I_P / I_S)) - 1)

which is I_P at kappa A - F = V_0, exponential below a few I_S and square-law above,
and its drain source caps it at I_D. So C_P dF/dt = min(I_F, I_D) - I_P against its sink
I_P into C_P. kappa, the follower's gain at I_P, carries the body effect of a source that
is not on its bulk. F falls at most I_P / C_P and rises at most (I_D - I_P) / C_P. The integrator sources
K / (1 + s tau_r) times the error of F, referred to OUT by G_d kappa, into SUM1.
Without holder parameters the servo is the linear K / (s (1 + s tau_f)).

Each shaper stage also carries its static transfer from a DC sweep, applied at
its output, so the model's INL comes from the circuit.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from readout.measure import ELECTRON_CHARGE, integrate_density, shot_noise_density

PAIR_ENERGY_EV = 4.64          # eV per electron-hole pair in CZT
FWHM_PER_SIGMA = 2.0 * math.sqrt(2.0 * math.log(2.0))
TEST_EDGE = 10e-9              # s, rise of the test step
TIME_STEP = 2e-9               # s
FOLLOWER_ITERATIONS = 30       # Newton steps of the follower at most; it converges in a few
NOISE_RUN = 2e-3               # s of seeded noise for the holder's noise-envelope offset
NOISE_STEP = 10e-9             # s
NOISE_BATCH = 4                # noise records averaged
NOISE_SEED = 11
DETECTOR_CAPACITANCE = 2e-12   # F, the pixel that the core noise run sees
BOLTZMANN_PER_CHARGE = 8.617333262e-5   # V/K


class ModelError(ValueError):
    """A parameter set that the model cannot use, or a request outside its range."""


# PARAMETERS

@dataclass
class Core:
    leakage: float             # A
    charge_ratio: float        # N_q
    dc_ratio: float            # N at DC, N_q (1 + e1) (1 + e2) to first order
    error1: float              # pole-zero error of the PMOS reset stage
    error2: float              # pole-zero error of the NMOS reset stage
    tau1: float                # s, Cf1 over the conductance of M1
    tau2: float                # s, Cf2 over the conductance of M2
    delay: float               # s, a
    delay2: float              # s^2, b
    test_capacitance: float    # F, Ct with its wiring as the core sees it
    noise_parallel: float      # A^2/Hz, white at IN, leakage shot noise excluded
    noise_flicker: float       # A^2/Hz^2, series 1/f through the input capacitance
    noise_series: float        # A^2/Hz^3, series white through the input capacitance
    input_capacitance: float   # F, at IN besides the detector


@dataclass
class Stage:
    gain: float                # V/V, or V/A for S1
    first: float               # s, S
    second: float              # s^2, P
    static_input: list = field(default_factory=list)    # deviation from the operating point
    static_output: list = field(default_factory=list)


@dataclass
class Holder:
    temperature: float         # K
    amplifier_input: list      # OUT from its rest, V
    amplifier_output: list     # A from its rest, V
    amplifier_first: float     # s, S of node A
    amplifier_second: float    # s^2, P of node A
    amplifier_gain: float      # G_d, -dA/dOUT at rest
    follower_gain: float       # kappa, dF/dA at I_P
    slope: float               # n
    offset: float              # V, V_0 = kappa A - F at I_P
    slew: float                # V/s, I_P / C_P
    gate_rest: float           # V, A at rest
    rise: float                # V/s, most that F rises, (I_D - I_P) / C_P from the drain source I_D
    specific: float = 1e6      # I_S / I_P of the EKV law; large is weak inversion throughout

    @property
    def scale(self):
        """n U_T."""
        return self.slope * BOLTZMANN_PER_CHARGE * self.temperature

    @property
    def loop_gain(self):
        """F per OUT at DC, G_d kappa."""
        return self.amplifier_gain * self.follower_gain

    @property
    def follower_time(self):
        """Small-signal time constant of the follower, n U_T C_P / I_P."""
        return self.scale / self.slew

    def current(self, drive):
        """I_F / I_P, uncapped, for kappa A - F - V_0 = drive."""
        shift = math.log(math.expm1(1.0 / math.sqrt(self.specific)))
        return self.specific * np.logaddexp(0.0, np.asarray(drive) / (2.0 * self.scale) + shift) ** 2

    def noise_offset(self, sigma_gate):
        """Rise of the held baseline at OUT from gate noise sigma_gate (V rms at A).

        The follower settles where the mean of exp(kappa A / n U_T) holds, which lifts F by
        kappa^2 sigma^2 / (2 n U_T); the loop takes that back at OUT through G_d kappa.
        """
        return self.follower_gain * sigma_gate ** 2 / (2.0 * self.scale * self.amplifier_gain)


class HolderRun:
    """Amplifier, node A and follower stepped together; F is returned from its rest."""

    def __init__(self, holder, step):
        self.holder = holder
        self.step_size = step
        self.node = Section(1.0, holder.amplifier_first, holder.amplifier_second, step)
        self.table = (np.asarray(holder.amplifier_input), np.asarray(holder.amplifier_output))
        self.decay = holder.slew * step / holder.scale
        self.most_rise = holder.rise * step

    def start(self, batch):
        return {"node": self.node.start(batch), "follower": np.zeros(batch)}

    def gate(self, out):
        """A from its rest for OUT from its rest; the sweep's ends hold outside it."""
        return np.interp(out, *self.table)

    def step(self, state, out):
        state["node"], gate = self.node.step(state["node"], self.gate(out))
        state["follower"] = self.follow(state["follower"], self.holder.follower_gain * gate)
        return state, state["follower"]

    def follow(self, follower, target):
        """F after one backward-Euler step with kappa A held at `target` (both from rest).

        In w = drive / (2 n U_T) + c the step solves K - 2 n U_T w - h (I_P / C_P) s softplus(w)^2 = 0,
        whose left side falls and is concave, so Newton from above its root comes down onto
        it without overshoot. The drain source's cap then holds F to its steepest rise.
        """
        holder = self.holder
        width = 2.0 * holder.scale
        shift = math.log(math.expm1(1.0 / math.sqrt(holder.specific)))
        known = target - follower + self.decay * holder.scale + width * shift
        weight = self.decay * holder.scale * holder.specific
        guess = known / width
        squared = np.sqrt(np.maximum(known, 1e-300) / weight)
        start = np.log(np.expm1(np.minimum(squared, 700.0)))
        closer = (known > 0) & (start < guess)
        closer[closer] &= (known[closer] - width * start[closer]
                           - weight * np.logaddexp(0.0, start[closer]) ** 2) <= 0
        point = np.where(closer, start, guess)
        for _ in range(FOLLOWER_ITERATIONS):
            soft = np.logaddexp(0.0, point)
            residual = known - width * point - weight * soft ** 2
            slope = width + 2.0 * weight * soft * 0.5 * (1.0 + np.tanh(point / 2.0))
            change = residual / slope
            point = point + change
            if np.max(np.abs(change)) < 1e-9:
                break
        drive = width * (point - shift)
        return np.minimum(target - drive, follower + self.most_rise)


def follower_response(holder, time, gate, step):
    """F from its rest for A from its rest given at `time`: the follower alone, node A given."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    run = HolderRun(holder, step)
    follower = np.zeros(grid.size)
    drive = holder.follower_gain * np.interp(grid, time, gate)
    value = np.zeros(1)
    for index in range(1, grid.size):
        value = run.follow(value, drive[index - 1:index] * 0.5 + drive[index:index + 1] * 0.5)
        follower[index] = value[0]
    return grid, follower


def holder_response(holder, time, out, step):
    """F from its rest for OUT from its rest given at `time`, with SUM1 held (the loop open)."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    run = HolderRun(holder, step)
    state = run.start(1)
    follower = np.zeros(grid.size)
    drive = np.interp(grid, time, out)
    for index in range(1, grid.size):
        state, value = run.step(state, drive[index - 1:index] * 0.5 + drive[index:index + 1] * 0.5)
        follower[index] = value[0]
    return grid, follower


@dataclass
class Parameters:
    corner: str
    cores: list                # Core at each leakage, rising
    s1: Stage
    s2: Stage
    s3: Stage
    buffer: Stage
    servo_integrator: float    # A/(V s), K
    servo_filter: float        # s, tau_f
    trim_codes: list           # gain codes
    trim_ratio: list           # G3(code) / G3(reference code)
    trim_reference: int
    shaper_noise_frequency: list   # Hz
    shaper_noise_density: list     # V^2/Hz at OUT, servo open
    baseline_codes: list       # baseline codes
    baseline_levels: list      # V, VBL of each code
    baseline_rest: float       # V, OUT with the servo closed at the reference code
    holder: Holder = None

    @property
    def c1(self):
        """C1 from the larger root of S1's time constants and R1."""
        return _larger_root(self.s1.first, self.s1.second) / self.s1.gain

    def core(self, leakage):
        for core in self.cores:
            if math.isclose(core.leakage, leakage, rel_tol=1e-6):
                return core
        raise ModelError(f"no core parameters at {leakage:.3g} A")

    def baseline(self, code):
        """OUT at rest: the servo holds it at VBL plus its own offset."""
        if code not in self.baseline_codes:
            raise ModelError(f"baseline code {code} was not measured")
        reference = self.baseline_levels[self.baseline_codes.index(self.trim_reference)]
        return self.baseline_rest + self.baseline_levels[self.baseline_codes.index(code)] - reference

    def code_ratio(self, code):
        if code not in self.trim_codes:
            raise ModelError(f"gain code {code} was not measured")
        return self.trim_ratio[self.trim_codes.index(code)]


def _larger_root(first, second):
    discriminant = first * first - 4.0 * second
    if second <= 0 or discriminant < 0:
        return first
    return (first + math.sqrt(discriminant)) / 2.0


def _number(record, key, where):
    if key not in record:
        raise ModelError(f"{where}: missing {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number")
    return float(value)


def _numbers(record, key, where):
    if key not in record or not isinstance(record[key], list):
        raise ModelError(f"{where}: missing list {key}")
    return [_number({"value": value}, "value", f"{where}.{key}") for value in record[key]]


def _stage(record, where):
    if not isinstance(record, dict):
        raise ModelError(f"{where}: not a table")
    stage = Stage(*(_number(record, key, where) for key in ("gain", "first", "second")),
                  _numbers(record, "static_input", where), _numbers(record, "static_output", where))
    if stage.gain == 0 or stage.first < 0 or stage.second < 0:
        raise ModelError(f"{where}: gain must be non-zero and time constants not negative")
    if len(stage.static_input) != len(stage.static_output):
        raise ModelError(f"{where}: static transfer columns differ in length")
    if stage.static_input and np.any(np.diff(stage.static_input) <= 0):
        raise ModelError(f"{where}: static transfer input must rise")
    return stage


HOLDER_NUMBERS = ("temperature", "amplifier_first", "amplifier_second", "amplifier_gain", "follower_gain",
                  "slope", "offset", "slew", "gate_rest", "rise", "specific")


def _holder(record):
    """The holder's parameters; an explicit null stands for the linear servo."""
    where = "holder"
    if "holder" not in record:
        raise ModelError("parameters: missing holder")
    record = record["holder"]
    if record is None:
        return None
    if not isinstance(record, dict):
        raise ModelError("holder: not a table")
    values = {name: _number(record, name, where) for name in HOLDER_NUMBERS}
    values["amplifier_input"] = _numbers(record, "amplifier_input", where)
    values["amplifier_output"] = _numbers(record, "amplifier_output", where)
    holder = Holder(**values)
    if len(holder.amplifier_input) != len(holder.amplifier_output) or len(holder.amplifier_input) < 3:
        raise ModelError("holder: amplifier transfer columns differ in length or hold fewer than three points")
    if np.any(np.diff(holder.amplifier_input) <= 0):
        raise ModelError("holder: amplifier transfer input must rise")
    if not holder.amplifier_input[0] < 0 < holder.amplifier_input[-1]:
        raise ModelError("holder: amplifier transfer does not hold the rest")
    # the saturated ends of a DC sweep wiggle by a fraction of a microvolt
    if np.any(np.diff(holder.amplifier_output) > 1e-6):
        raise ModelError("holder: A must fall as OUT rises")
    for name in ("temperature", "amplifier_gain", "follower_gain", "slope", "slew", "rise", "specific"):
        if getattr(holder, name) <= 0:
            raise ModelError(f"holder: {name} must be positive")
    if holder.amplifier_first < 0 or holder.amplifier_second < 0:
        raise ModelError("holder: node A time constants must not be negative")
    return holder


def from_dict(record):
    """Parameters from a plain dict; every field is checked."""
    if not isinstance(record, dict):
        raise ModelError("parameters: not a table")
    cores = []
    for index, entry in enumerate(record.get("cores") or []):
        where = f"cores[{index}]"
        if not isinstance(entry, dict):
            raise ModelError(f"{where}: not a table")
        cores.append(Core(**{name: _number(entry, name, where) for name in Core.__dataclass_fields__}))
    if not cores:
        raise ModelError("parameters: no core entry")
    cores.sort(key=lambda core: core.leakage)
    stages = record.get("stages")
    if not isinstance(stages, dict):
        raise ModelError("parameters: missing stages")
    servo = record.get("servo")
    if not isinstance(servo, dict):
        raise ModelError("parameters: missing servo")
    trim = record.get("trim")
    if not isinstance(trim, dict):
        raise ModelError("parameters: missing trim")
    noise = record.get("shaper_noise")
    if not isinstance(noise, dict):
        raise ModelError("parameters: missing shaper_noise")
    codes = [int(code) for code in _numbers(trim, "codes", "trim")]
    ratios = _numbers(trim, "ratio", "trim")
    if len(codes) != len(ratios) or not codes:
        raise ModelError("trim: codes and ratios differ in length")
    frequency = _numbers(noise, "frequency", "shaper_noise")
    density = _numbers(noise, "density", "shaper_noise")
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ModelError("shaper_noise: columns differ in length")
    baseline = record.get("baseline")
    if not isinstance(baseline, dict):
        raise ModelError("parameters: missing baseline")
    baseline_codes = [int(code) for code in _numbers(baseline, "codes", "baseline")]
    levels = _numbers(baseline, "levels", "baseline")
    if len(baseline_codes) != len(levels) or not levels:
        raise ModelError("baseline: codes and levels differ in length")
    corner = record.get("corner")
    if not isinstance(corner, str):
        raise ModelError("parameters: missing corner")
    return Parameters(
        corner=corner, cores=cores,
        s1=_stage(stages.get("s1"), "stages.s1"), s2=_stage(stages.get("s2"), "stages.s2"),
        s3=_stage(stages.get("s3"), "stages.s3"), buffer=_stage(stages.get("buffer"), "stages.buffer"),
        servo_integrator=_number(servo, "integrator", "servo"),
        servo_filter=_number(servo, "filter", "servo"),
        trim_codes=codes, trim_ratio=ratios,
        trim_reference=int(_number(trim, "reference", "trim")),
        shaper_noise_frequency=frequency, shaper_noise_density=density,
        baseline_codes=baseline_codes, baseline_levels=levels,
        baseline_rest=_number(baseline, "rest", "baseline"),
        holder=_holder(record))


def to_dict(parameters):
    def stage(item):
        return {"gain": item.gain, "first": item.first, "second": item.second,
                "static_input": list(item.static_input), "static_output": list(item.static_output)}
    return {
        "corner": parameters.corner,
        "cores": [dict(core.__dict__) for core in parameters.cores],
        "stages": {name: stage(getattr(parameters, name)) for name in ("s1", "s2", "s3", "buffer")},
        "servo": {"integrator": parameters.servo_integrator, "filter": parameters.servo_filter},
        "trim": {"codes": list(parameters.trim_codes), "ratio": list(parameters.trim_ratio),
                 "reference": parameters.trim_reference},
        "shaper_noise": {"frequency": list(parameters.shaper_noise_frequency),
                         "density": list(parameters.shaper_noise_density)},
        "baseline": {"codes": list(parameters.baseline_codes), "levels": list(parameters.baseline_levels),
                     "rest": parameters.baseline_rest},
        "holder": None if parameters.holder is None else {
            **{name: getattr(parameters.holder, name) for name in HOLDER_NUMBERS},
            "amplifier_input": list(parameters.holder.amplifier_input),
            "amplifier_output": list(parameters.holder.amplifier_output)},
    }


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}") from error
    return from_dict(record)


def save(parameters, path):
    Path(path).write_text(json.dumps(to_dict(parameters), indent=1) + "\n")


# TIME DOMAIN

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Section:
    """gain / (1 + first s + second s^2), stepped exactly for an input held over each step."""

    def __init__(self, gain, first, second, step=TIME_STEP):
        self.gain = gain
        if second > 0:
            a = np.array([[0.0, 1.0], [-1.0 / second, -first / second]])
            b = np.array([0.0, gain / second])
            c = np.array([1.0, 0.0])
        elif first > 0:
            a = np.array([[-1.0 / first]])
            b = np.array([gain / first])
            c = np.array([1.0])
        else:
            a = None
        if a is None:
            self.size = 0
            return
        size = a.shape[0]
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = a
        augmented[:size, size] = b
        stepped = _expm(augmented * step)
        self.state_matrix = stepped[:size, :size]
        self.input_vector = stepped[:size, size]
        self.output_vector = c
        self.size = size

    def start(self, batch):
        return np.zeros((self.size, batch))

    def step(self, state, value):
        """Advance one step with `value` held; returns the output at the end of the step."""
        if self.size == 0:
            return state, self.gain * value
        state = self.state_matrix @ state + np.outer(self.input_vector, value)
        return state, self.output_vector @ state


def _static(stage):
    """Output deviation of a stage against its linear output, from the DC sweep."""
    if not stage.static_input:
        return None
    linear = np.asarray(stage.static_input) * stage.gain
    actual = np.asarray(stage.static_output)
    if stage.gain < 0:
        linear, actual = linear[::-1], actual[::-1]
    return linear, actual


def _apply(static, value, name):
    if static is None:
        return value
    linear, actual = static
    if np.any(value < linear[0] - 1e-12) or np.any(value > linear[-1] + 1e-12):
        raise ModelError(f"{name}: output {float(np.max(np.abs(value))):.3f} lies outside the measured static transfer")
    return np.interp(value, linear, actual)


def response(parameters, charges, leakage=1e-9, code=None, stop=10e-6, step=TIME_STEP, static=True):
    """OUT minus its baseline, in volts, for charges (C at IN) injected at t = 0.

    Returns the time axis and an array of shape (len(time), len(charges)).
    """
    charges = np.atleast_1d(np.asarray(charges, dtype=float))
    core = parameters.core(leakage)
    ratio = 1.0 if code is None else parameters.code_ratio(code)
    sections = {
        "core": Section(1.0, core.delay, core.delay2, step),
        "reset1": Section(1.0, core.tau1, 0.0, step),
        "reset2": Section(1.0, core.tau2, 0.0, step),
        "s1": Section(parameters.s1.gain, parameters.s1.first, parameters.s1.second, step),
        "s2": Section(parameters.s2.gain, parameters.s2.first, parameters.s2.second, step),
        "s3": Section(parameters.s3.gain * ratio, parameters.s3.first, parameters.s3.second, step),
        "buffer": Section(parameters.buffer.gain, parameters.buffer.first, parameters.buffer.second, step),
        "filter": Section(1.0, servo_rest(parameters), 0.0, step),
    }
    holder = None if parameters.holder is None else HolderRun(parameters.holder, step)
    statics = {name: _static(getattr(parameters, name)) if static else None
               for name in ("s1", "s2", "s3", "buffer")}
    states = {name: section.start(charges.size) for name, section in sections.items()}
    if holder is not None:
        states["holder"] = holder.start(charges.size)
    count = int(round(stop / step)) + 1
    time = np.arange(count) * step
    output = np.zeros((count, charges.size))
    servo_current = np.zeros(charges.size)
    out = np.zeros(charges.size)
    for index in range(1, count):
        middle = (index - 0.5) * step
        input_current = charges / TEST_EDGE if middle < TEST_EDGE else np.zeros(charges.size)
        states["reset1"], tail1 = sections["reset1"].step(states["reset1"], input_current)
        states["reset2"], tail2 = sections["reset2"].step(states["reset2"], input_current)
        replica = core.charge_ratio * (input_current + core.error1 * tail1 + core.error2 * tail2)
        states["core"], sum_current = sections["core"].step(states["core"], replica)
        value = sum_current - servo_current
        for name in ("s1", "s2", "s3", "buffer"):
            states[name], value = sections[name].step(states[name], value)
            value = _apply(statics[name], value, name)
        out = value
        error = out
        if holder is not None:
            states["holder"], follower = holder.step(states["holder"], out)
            error = -follower / parameters.holder.loop_gain
        states["filter"], filtered = sections["filter"].step(states["filter"], error)
        servo_current = servo_current + parameters.servo_integrator * filtered * step
        output[index] = out
    return time, output


def _shaper_resistance(parameters, code=None):
    """OUT per current out of SUM1 at DC."""
    ratio = 1.0 if code is None else parameters.code_ratio(code)
    return parameters.s1.gain * parameters.s2.gain * parameters.s3.gain * ratio * parameters.buffer.gain


def holder_train(parameters, arrivals, charge, stop, step=20e-9, leakage=1e-9, code=None):
    """OUT from its rest under pulse trains, with the holder's loop closed.

    arrivals holds one array of arrival times for each train. The channel's pulse
    response is taken once, open loop, and the trains are its sums; the servo current
    reaches OUT through the shaper's DC transresistance, since it moves only at the
    loop's bandwidth. Arrivals fall on the step grid. Returns the grid, OUT of shape
    (len(arrivals), len(grid)), the servo's share of OUT, the grid index of each
    arrival and the pulse's peaking time in steps.
    """
    if parameters.holder is None:
        raise ModelError("the parameter set has no holder")
    ratio = int(round(step / TIME_STEP))
    if ratio < 1 or not math.isclose(ratio * TIME_STEP, step, rel_tol=1e-9):
        raise ModelError(f"the train step must be a multiple of {TIME_STEP:g} s")
    open_loop = Parameters(**{**parameters.__dict__, "servo_integrator": 0.0})
    _, pulse = response(open_loop, [charge], leakage, code, stop=30e-6)
    pulse = pulse[::ratio, 0]
    lag = int(np.argmax(pulse))
    count = int(round(stop / step)) + 1
    grid = np.arange(count) * step
    size = 1 << int(math.ceil(math.log2(count + pulse.size)))
    kernel = np.fft.rfft(pulse, size)
    indices, opens = [], []
    for times in arrivals:
        index = np.round(np.asarray(times, dtype=float) / step).astype(int)
        index = index[(index >= 0) & (index < count)]
        impulses = np.bincount(index, minlength=count).astype(float)
        opens.append(np.fft.irfft(np.fft.rfft(impulses, size) * kernel, size)[:count])
        indices.append(index)
    opens = np.ascontiguousarray(np.array(opens).T)
    batch = opens.shape[1]
    resistance = _shaper_resistance(parameters, code)
    run = HolderRun(parameters.holder, step)
    state = run.start(batch)
    section = Section(1.0, servo_rest(parameters), 0.0, step)
    filter_state = section.start(batch)
    current = np.zeros(batch)
    servo = np.zeros_like(opens)
    for index in range(1, count):
        state, follower = run.step(state, opens[index] - resistance * current)
        filter_state, filtered = section.step(filter_state, -follower / parameters.holder.loop_gain)
        current = current + parameters.servo_integrator * filtered * step
        servo[index] = -resistance * current
    output = opens + servo
    return grid, output.T, servo.T, indices, lag


def output_density(parameters, frequency, leakage=1e-9, detector=DETECTOR_CAPACITANCE):
    """Noise density at OUT in V^2/Hz, every core source and the shaper's own, loop closed."""
    frequency = np.asarray(frequency, dtype=float)
    current, shaper, sensitivity = transfers(parameters, frequency, leakage)
    weight = np.abs(current * shaper * sensitivity) ** 2
    total = sum(density * weight for density in core_noise(parameters.core(leakage), frequency, detector).values())
    shaper_density = np.interp(frequency, parameters.shaper_noise_frequency, parameters.shaper_noise_density,
                               left=0.0, right=0.0)
    return total + shaper_density * np.abs(sensitivity) ** 2


def holder_noise(parameters, leakage=1e-9, seed=NOISE_SEED, duration=NOISE_RUN, step=NOISE_STEP,
                 batch=NOISE_BATCH):
    """OUT noise in V rms, the same at node A in V rms, and the held baseline's rise in V.

    The rise comes from the holder's own law run on seeded Gaussian noise with OUT's
    density, open loop, so the follower's soft maximum and its drain cap both act on
    the noise peaks. The loop takes the mean rise of F back at OUT through G_d kappa.
    """
    if parameters.holder is None:
        raise ModelError("the parameter set has no holder")
    holder = parameters.holder
    frequency = np.logspace(0, 8, 1601)
    density = output_density(parameters, frequency, leakage)
    s = 2j * math.pi * frequency
    node = holder.amplifier_gain / (1.0 + s * holder.amplifier_first + s * s * holder.amplifier_second)
    sigma = integrate_density(frequency, np.sqrt(density))
    sigma_gate = integrate_density(frequency, np.sqrt(density) * np.abs(node))

    noise = noise_wave(lambda grid: output_density(parameters, grid, leakage), duration, step, batch, seed)
    return sigma, sigma_gate, follower_rise(holder, noise, step) / holder.loop_gain


def follower_rise(holder, noise, step):
    """Mean of F from its rest over the second half of OUT's noise columns, loop open."""
    run = HolderRun(holder, step)
    state = run.start(noise.shape[1])
    settled = noise.shape[0] // 2
    total = np.zeros(noise.shape[1])
    for index in range(noise.shape[0]):
        state, follower = run.step(state, noise[index])
        if index >= settled:
            total += follower
    return float(np.mean(total)) / (noise.shape[0] - settled)


def noise_wave(density, duration, step, batch, seed):
    """Columns of seeded Gaussian noise with the one-sided density(frequency) in V^2/Hz."""
    count = int(round(duration / step))
    frequency = np.fft.rfftfreq(count, step)
    generator = np.random.default_rng(seed)
    amplitude = np.zeros(frequency.size)
    amplitude[1:] = np.sqrt(np.asarray(density(frequency[1:])) * count / (4.0 * step))
    spectrum = amplitude[:, None] * (generator.standard_normal((frequency.size, batch))
                                     + 1j * generator.standard_normal((frequency.size, batch)))
    return np.fft.irfft(spectrum, count, axis=0)


def servo_rest(parameters):
    """The servo's filter besides the holder's own poles, from the fitted tau_f."""
    if parameters.holder is None:
        return parameters.servo_filter
    holder = parameters.holder
    return max(parameters.servo_filter - holder.follower_time - holder.amplifier_first, 0.0)


def peaks(time, output):
    """Peak height and time of each column."""
    index = np.argmax(output, axis=0)
    return output[index, np.arange(output.shape[1])], time[index]


def pulse_figures(parameters, charge, leakage=1e-9, code=None):
    """Amplitude, peaking time and tail five peaking times after the peak, in percent."""
    time, output = response(parameters, [charge], leakage, code, stop=12e-6)
    wave = output[:, 0]
    top = int(np.argmax(wave))
    amplitude = float(wave[top])
    if amplitude <= 0:
        raise ModelError("the model gives no positive pulse")
    peaking = float(time[top])
    late = peaking + 5.0 * peaking
    if late > time[-1]:
        raise ModelError("the window ends before five peaking times")
    tail = float(np.interp(late, time, wave)) / amplitude * 100.0
    return {"amplitude": amplitude, "peaking_time": peaking, "tail_pct": tail}


def gain_mv_fc(parameters, leakage=1e-9, code=None, charge=5e-15):
    """Peak per charge at IN, in mV/fC."""
    return pulse_figures(parameters, charge, leakage, code)["amplitude"] / charge * 1e-12


def linearity(parameters, charges, leakage=1e-9):
    """Peak amplitude of each charge, static transfers included."""
    time, output = response(parameters, charges, leakage, stop=4e-6)
    heights, _ = peaks(time, output)
    return heights


# FREQUENCY DOMAIN

def _section(stage, s, gain=None):
    return (stage.gain if gain is None else gain) / (1.0 + stage.first * s + stage.second * s * s)


def transfers(parameters, frequency, leakage=1e-9, code=None):
    """Charge ratio N, SUM1-to-OUT transimpedance and the servo's sensitivity at each frequency."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    core = parameters.core(leakage)
    ratio = 1.0 if code is None else parameters.code_ratio(code)
    current = core.charge_ratio * (1.0 + core.error1 / (1.0 + s * core.tau1) + core.error2 / (1.0 + s * core.tau2))
    current = current / (1.0 + core.delay * s + core.delay2 * s * s)
    shaper = (_section(parameters.s1, s) * _section(parameters.s2, s)
              * _section(parameters.s3, s, parameters.s3.gain * ratio) * _section(parameters.buffer, s))
    servo = parameters.servo_integrator / (s * (1.0 + s * servo_rest(parameters)))
    if parameters.holder is not None:
        holder = parameters.holder
        servo = servo / ((1.0 + s * holder.follower_time)
                         * (1.0 + s * holder.amplifier_first + s * s * holder.amplifier_second))
    sensitivity = 1.0 / (1.0 + shaper * servo)
    return current, shaper, sensitivity


def core_noise(core, frequency, detector=DETECTOR_CAPACITANCE):
    """Input-referred current noise of the core, A^2/Hz, for a detector capacitance."""
    frequency = np.asarray(frequency, dtype=float)
    scale = ((detector + core.input_capacitance) / (DETECTOR_CAPACITANCE + core.input_capacitance)) ** 2
    return {
        "parallel": np.full(frequency.shape, core.noise_parallel),
        "series_flicker": core.noise_flicker * frequency * scale,
        "series_white": core.noise_series * frequency ** 2 * scale,
        "shot": np.full(frequency.shape, shot_noise_density(core.leakage) ** 2),
    }


def enc(parameters, leakage=1e-9, detector=DETECTOR_CAPACITANCE, volts_per_charge=None):
    """ENC in electrons rms, in total and by source, each through the shaper's weighting."""
    frequency = np.logspace(0, 8, 1601)
    current, shaper, sensitivity = transfers(parameters, frequency, leakage)
    weight = np.abs(current * shaper * sensitivity) ** 2
    if volts_per_charge is None:
        volts_per_charge = gain_mv_fc(parameters, leakage) * 1e12
    volts_per_electron = volts_per_charge * ELECTRON_CHARGE
    parts = {}
    for name, density in core_noise(parameters.core(leakage), frequency, detector).items():
        parts[name] = integrate_density(frequency, np.sqrt(density * weight)) / volts_per_electron
    shaper_frequency = np.asarray(parameters.shaper_noise_frequency)
    _, _, shaper_sensitivity = transfers(parameters, shaper_frequency, leakage)
    shaper_density = np.asarray(parameters.shaper_noise_density) * np.abs(shaper_sensitivity) ** 2
    parts["shaper"] = integrate_density(shaper_frequency, np.sqrt(shaper_density)) / volts_per_electron
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def interpolate_core(parameters, leakage):
    """Core parameters between two measured leakages, linear in log leakage."""
    leakages = [core.leakage for core in parameters.cores]
    if not leakages[0] * (1 - 1e-6) <= leakage <= leakages[-1] * (1 + 1e-6):
        raise ModelError(f"{leakage:.3g} A lies outside the measured leakages")
    position = np.interp(math.log(leakage), np.log(leakages), np.arange(len(leakages)))
    low = int(math.floor(position))
    high = min(low + 1, len(leakages) - 1)
    weight = position - low
    values = {}
    for name in Core.__dataclass_fields__:
        below, above = getattr(parameters.cores[low], name), getattr(parameters.cores[high], name)
        values[name] = below + (above - below) * weight
    values["leakage"] = leakage
    return Core(**values)


def line_width_ev(enc_electrons):
    """FWHM in eV that an ENC sets in CZT."""
    return FWHM_PER_SIGMA * enc_electrons * PAIR_ENERGY_EV
