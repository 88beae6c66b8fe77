"""Model bench: block runs that parameterise readout.model, then the whole channel against it.

Run by signoff at each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. `--parameters FILE` stops after the
block runs and writes the parameter set, for the long records.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from readout import measure, model
from readout.measure import MeasurementError
from readout.spice import SimulationError, run
from readout.trim_bench import STEP_VOLTS, Channel

ROOT = Path(__file__).resolve().parent.parent
LEAKAGES = (1e-9, 2e-9, 5e-9, 10e-9)
CORE_BAND = (1e3, 2e6)           # Hz, below the A1 and A2 crossings
STAGE_BAND = (1e3, 3e6)          # Hz
SERVO_BAND = (1.0, 300.0)        # Hz, where the servo loop is strong
NOISE_BAND = (1e2, 1e6)          # Hz
CHARGE_FREQUENCY = 4e5           # Hz, above every reset pole and below the amplifiers
OUT_REST = 0.3                   # V, OUT of the open shaper during its AC and noise runs
SWEEP_TOP = 1.5e-6               # A out of SUM1, V1 about 0.78 V above its rest
SECOND_DETECTOR = 4e-12          # F
MIDDLE_CODE = 16
HOLDER_REST_OUT = 0.3            # V, VBL of the holder runs and the middle of the baseline range
HOLDER_SUM1 = 1.3                # V, SUM1 held at VREF, so the integrator stays open
HOLDER_SWEEP = (0.0, 1.6, 0.002) # V, OUT of the amplifier's static transfer
HOLDER_FIT = 0.003               # V, OUT either side of rest for G_d and kappa
TRAIN_START = 10e-6              # s
TRAIN_PERIOD = 10e-6             # s, 100 kcps
TRAIN_PULSES = 20
TRAIN_CHARGE = 10e-15            # C, its pulse scaled to 1 V
TRAIN_GRID = 100e-9              # s, points of the pulse train
TRAIN_FLOOR = 1e-4               # V, train points below this are left to the linear interpolation
SLEW_STEP = 0.5                  # V at OUT, A saturates and the follower is off
SLEW_START = 10e-6               # s, the step of the slew run, from rest
SLEW_DELAY = 5e-6                # s, from the end of the train to the step whose return gives the rise
SLEW_WINDOW = (5e-6, 19e-6)      # s, after the step
SLEW_HOLD = 20e-6                # s
RISE_WINDOW = (0.5e-6, 2.5e-6)   # s after the step's return, where F climbs back
RISE_TAIL = 4e-6                 # s of run after the return
HOLDER_STEP = 10e-9              # s, model steps of the agreement
FOLLOWER_CURRENTS = (1.0, 2.0, 5.0)   # the follower's DC points, in I_P
WEAK_SPECIFIC = 1e6              # I_S in I_P, weak inversion throughout
STRONG_SPECIFIC = 1e-4           # I_S in I_P, square law throughout
ORDERS = ("first", "second", "third")
REST_TOLERANCE = 1e-4            # V, F drift before the train

# cells/shaper.sp brings S3's network for the trim run; the netlist's own shaper, extracted or not,
# is defined first and stays.
PREAMBLE = """.include {header}
.include {netlist}
.include {root}/cells/shaper.sp
.option rshunt=1e12 gmin=1e-14
vsupply vdd 0 {vdd}
"""

# The core sinks its replica current from a copy of VREF, as S1's virtual ground
# would hold SUM1.
CORE = """core block at {leakage}
""" + PREAMBLE + """
* BIAS AND CORE
iref_src vdd iref 10u
xbias iref vref vref2 vg1 vg2 ib_a1 ib_a2 vdd vdd vdd vdd vdd vdd vdd 0 bias
xcore in test sum1 vg1 vg2 vref2 ib_a1 ib_a2 vdd 0 core
cdet in 0 2p
ileak in 0 dc {leakage} ac 1
rtest tsrc test 50
vtest tsrc 0 dc 1.5 ac 0

* S1 VIRTUAL GROUND
esum1 hold 0 vref 0 1
vsum hold sum1 dc 0
hsense sense 0 vsum 1

.option noopiter
.nodeset v(vref)=1.3 v(vref2)=1.3 v(vg1)=1.2 v(vg2)=1.8 v(in)=0.63
.nodeset v(xcore.out1)={out1} v(xcore.in2)=1.3 v(xcore.out2)={out2}

.control
set wr_singlescale
set wr_vecnames
op
dc ileak {leakage} {leakage_high} {leakage_step}
wrdata {name}_dc.dat v(xcore.out1) v(xcore.out2) i(vsum)
ac dec 20 100 100meg
wrdata {name}_ac.dat v(xcore.out1) v(xcore.out2) i(vsum)
noise v(sense) ileak dec 20 100 10meg
setplot previous
wrdata {name}_noise.dat inoise_spectrum
alter cdet {second_detector}
noise v(sense) ileak dec 20 100 10meg
setplot previous
wrdata {name}_noise_second.dat inoise_spectrum
alter cdet 2p
alter @ileak[acmag] = 0
alter @vtest[acmag] = 1
ac dec 20 100 100meg
wrdata {name}_test.dat i(vsum)
quit 0
.endc
.end
"""

# The five Cf2 units of the NMOS replica stand on SUM1 as the core loads it.
SHAPER = """.subckt shaper_rig sum1 out vdd
iref_src vdd iref 10u
xbias iref vref vref2 vg1 vg2 vdd vdd ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd 0 bias
xshaper sum1 v3 vref 0 0 0 0 vdd ib_s1 ib_s2 ib_s3 vdd 0 shaper
xbuffer v3 out ib_buf vdd 0 buffer
cload out 0 2p
cw_v3 v3 0 20f
cw_out out 0 50f
xcs1 sum1 0 cap_cmim w=19.95u l=19.95u
xcs2 sum1 0 cap_cmim w=19.95u l=19.95u
xcs3 sum1 0 cap_cmim w=19.95u l=19.95u
xcs4 sum1 0 cap_cmim w=19.95u l=19.95u
xcs5 sum1 0 cap_cmim w=19.95u l=19.95u
{servo}
.ends shaper_rig
"""

SERVO = """xdac vbl 0 0 0 0 vdd ib_dac vdd 0 baseline_dac
xservo out vbl sum1 ib_servo vdd 0 servo
cw_vbl vbl 0 10f"""

SHAPER_SWEEP = """shaper sweep
""" + PREAMBLE + SHAPER.format(servo="") + """
xopen sum1 out vdd shaper_rig
isig sum1 0 0
.control
set wr_singlescale
set wr_vecnames
dc isig {low} {high} {step}
wrdata {name}.dat v(sum1) v(xopen.xshaper.v1) v(xopen.xshaper.v2) v(xopen.v3) v(out)
quit 0
.endc
.end
"""

SHAPER_AC = """shaper and servo
""" + PREAMBLE + SHAPER.format(servo="") + SHAPER.format(servo=SERVO).replace(
    "shaper_rig", "servo_rig") + """
xopen sum1 out vdd shaper_rig
isig sum1 0 dc {rest} ac 1
xclosed sumc outc vdd servo_rig
isigc sumc 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
let rest_closed = v(outc)
echo "rest_closed = $&rest_closed"
ac dec 20 1 100meg
wrdata {name}_ac.dat v(xopen.xshaper.v1) v(xopen.xshaper.v2) v(xopen.v3) v(out) v(outc)
noise v(out) isig dec 20 1 100meg
setplot previous
wrdata {name}_noise.dat onoise_spectrum
quit 0
.endc
.end
"""

# The drawn shaper is one flat cell, so the trim ladder is read from its schematic in S3's
# network; ngspice keeps the first definition of a subcircuit, so a netlist that already
# holds gain_trim keeps its own.
TRIM = """gain trim codes
""" + PREAMBLE + """.include {root}/cells/gain_trim.sp
vv2 v2 0 1.55
vn3 n3 0 1.3
vv3 v3 0 0.3
xnet v2 n3 v3 g0 g1 g2 g3 g4 vdd 0 shaper_net3
vcode code 0 0
bg0 g0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bg1 g1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bg2 g2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bg3 g3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bg4 g4 0 v = v(vdd) * floor((v(code) + 0.5) / 16)
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let gain = (i(vv2) / 0.25) / (-i(vv3) / 1.0)
wrdata {name}.dat gain
quit 0
.endc
.end
"""

DAC = """baseline dac codes
""" + PREAMBLE + """
iref_src vdd iref 10u
xbias iref vref vref2 vg1 vg2 vdd vdd vdd vdd vdd vdd vdd ib_dac vdd 0 bias
xdac vbl b0 b1 b2 b3 b4 ib_dac vdd 0 baseline_dac
cw_vbl vbl 0 10f
vcode code 0 0
bb0 b0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bb1 b1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4 0 v = v(vdd) * floor((v(code) + 0.5) / 16)
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata {name}.dat v(vbl)
quit 0
.endc
.end
"""


# Servo alone, from an ideal 10 uA bias as in its block bench. SUM1 is held, so the
# loop stays open and the integrator plays no part. The boost's followers are seeded
# idle, D above T, and a run whose D sits below T is refused.
HOLDER = """servo alone: {name}
.include {header}
.include {netlist}
.option rshunt=1e12 gmin=1e-14 method=gear
vsupply vdd 0 {vdd}
ibias ib 0 10u
vbl vbl 0 {vbl}
vsum sum1 0 {sum1}
vout out 0 {drive}
xservo out vbl sum1 ib vdd 0 servo
iextra xservo.f 0 0
vforce fset 0 0
rforce fset xservo.f 1e15
rdrain xservo.fd vdd 1e15
vvint vintset 0 0
rvint vintset xservo.vint 1e15
.nodeset v(xservo.t)=0.8 v(xservo.d)=1.1
.control
set wr_singlescale
set wr_vecnames
{analyses}
quit 0
.endc
.end
"""

# The slew run steps OUT from rest, with FD settled. After a train the follower's drain
# node climbs back to vdd once the gate falls, and through xcfd it lifts F in the slew
# window: after the long-tailed pulse of a faulty channel F then rose with its gate low.
HOLDER_SLEW_RUN = """op
let boost_v = v(xservo.t) - v(xservo.d)
echo "boost_v = $&boost_v"
tran 100n {stop}
wrdata {name}.dat v(xservo.f)
"""

HOLDER_SWEEP_RUN = """op
let boost_v = v(xservo.t) - v(xservo.d)
echo "boost_v = $&boost_v"
dc vout {low} {high} {step}
wrdata {name}.dat v(xservo.a) v(xservo.f) v(xservo.fr)
"""

# Three DC points of the follower at one gate: at its sink current I_P, then with I_P
# and with 4 I_P more drawn from F. I_P is read with the gate low, where the follower
# carries nothing and a source forces F to its first level. The follower's drain is tied
# to vdd for these points, since 5 I_P is beyond its drain source, which the transient
# below measures as the rise rate. The integrator is held at its level of the first point
# while the follower is loaded: F then stands below FR, and an open integrator would pin
# VINT at a rail, which left the drawn points ill-conditioned (Newton and the gmin and
# source steps failed, and the transient op ended 3 to 15 mV off, on the extracted servo
# at tt). The drawn points come from one DC sweep of the extra current in steps of I_P.
HOLDER_TRAIN_RUN = """alter rdrain resistance = 1
op
let boost_v = v(xservo.t) - v(xservo.d)
echo "boost_v = $&boost_v"
let gate_first = v(xservo.a)
let follower_first = v(xservo.f)
echo "gate_first = $&gate_first"
echo "follower_first = $&follower_first"
let vint_first = v(xservo.vint)
alter vvint dc = $&vint_first
alter rvint resistance = 1
alter vout dc = {low_gate}
alter vforce dc = $&follower_first
alter rforce resistance = 1
op
let sink = -i(vforce)
let extra = 4 * sink
set sink_current = "$&sink"
set extra_current = "$&extra"
echo "sink = $&sink"
alter rforce resistance = 1e15
alter vout dc = {rest}
dc iextra 0 $extra_current $sink_current
let sweep_points = length(v(xservo.f))
let gate_second = v(xservo.a)[1]
let follower_second = v(xservo.f)[1]
let gate_third = v(xservo.a)[4]
let follower_third = v(xservo.f)[4]
echo "sweep_points = $&sweep_points"
echo "gate_second = $&gate_second"
echo "follower_second = $&follower_second"
echo "gate_third = $&gate_third"
echo "follower_third = $&follower_third"
alter rdrain resistance = 1e15
alter rvint resistance = 1e15
ac dec 20 1k 100meg
wrdata {name}_ac.dat v(xservo.a)
tran 100n {stop}
wrdata {name}.dat v(xservo.f) v(xservo.fr) v(xservo.a)
"""


# EXTRACTION

def _band(frequency, low, high):
    frequency = np.real(np.asarray(frequency))
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < 4:
        raise MeasurementError(f"fewer than four points between {low:g} and {high:g} Hz")
    return mask


def _solve(columns, target):
    """Least squares over real and imaginary parts, with each column scaled to one."""
    matrix = np.stack(columns, axis=1)
    matrix = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([np.real(target), np.imag(target)])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("a fit column is zero")
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    return solution


def reset_time_constant(dc_transresistance, frequency, transimpedance, at=CHARGE_FREQUENCY):
    """tau = R_dc C, with C from the charge sensitivity |Z| = 1 / (omega C) above the reset pole."""
    frequency = np.real(np.asarray(frequency))
    index = int(np.argmin(np.abs(frequency - at)))
    sensitivity = 2 * math.pi * frequency[index] * abs(transimpedance[index])
    if sensitivity <= 0 or dc_transresistance == 0:
        raise MeasurementError("no charge sensitivity or DC transresistance")
    return abs(dc_transresistance) / sensitivity


def core_fit(frequency, ratio, tau1, tau2, band=CORE_BAND):
    """N_q, e1, e2, a and b of N(s) from its measured values, at known tau1 and tau2."""
    mask = _band(frequency, *band)
    s = 2j * math.pi * np.real(np.asarray(frequency))[mask]
    value = np.asarray(ratio)[mask]
    constant, first, second, delay, delay2 = _solve(
        [np.ones_like(s), 1 / (1 + s * tau1), 1 / (1 + s * tau2), -s * value, -s * s * value], value)
    if constant == 0:
        raise MeasurementError("no charge ratio")
    return {"charge_ratio": float(constant), "error1": float(first / constant),
            "error2": float(second / constant), "delay": float(delay), "delay2": float(delay2)}


def stage_fit(frequency, transfer, band=STAGE_BAND):
    """G, S and P of G / (1 + S s + P s^2) from a measured transfer; G from its lowest frequency."""
    transfer = np.asarray(transfer)
    gain = float(np.real(transfer[0]))
    if gain == 0:
        raise MeasurementError("stage gain is zero")
    mask = _band(frequency, *band)
    s = 2j * math.pi * np.real(np.asarray(frequency))[mask]
    first, second = _solve([s, s * s], gain / transfer[mask] - 1)
    return {"gain": gain, "first": float(first), "second": float(max(second, 0.0))}


def servo_fit(frequency, admittance, band=SERVO_BAND):
    """K and tau_f of Y = K / (s (1 + s tau_f)), from 1/Y = s/K + s^2 tau_f/K."""
    mask = _band(frequency, *band)
    s = 2j * math.pi * np.real(np.asarray(frequency))[mask]
    inverse, filter_over = _solve([s, s * s], 1 / np.asarray(admittance)[mask])
    if inverse <= 0:
        raise MeasurementError("servo admittance does not integrate")
    return {"integrator": float(1 / inverse), "filter": float(max(filter_over / inverse, 0.0))}


def noise_split(frequency, density, density_second, first=model.DETECTOR_CAPACITANCE, second=SECOND_DETECTOR,
                band=NOISE_BAND):
    """Parallel, series 1/f and series white noise at IN, and C_in, from two detector capacitances.

    The series noise e_n^2 (f) = e_w^2 + K_f / f reaches IN as (2 pi f C_T)^2 e_n^2, with
    C_T = C_det + C_in, and the parallel noise does not depend on C_det. The difference of
    the two densities therefore holds the series noise alone,

        dS = (2 pi f)^2 (e_w^2 + K_f / f) ((second + C_in)^2 - (first + C_in)^2),

    and S_first = parallel + rho dS, with rho = (first + C_in)^2 / (the bracket).
    Densities in A^2/Hz; returns A^2/Hz, A^2/Hz^2, A^2/Hz^3 and F.
    """
    frequency = np.real(np.asarray(frequency))
    mask = _band(frequency, *band)
    f = frequency[mask]
    low, high = np.asarray(density)[mask], np.asarray(density_second)[mask]
    if np.any(low <= 0) or np.any(high <= 0):
        raise MeasurementError("noise density must be positive")
    difference = high - low
    if np.any(difference <= 0):
        raise MeasurementError("series noise must grow with the detector capacitance")
    weights = 1 / low
    matrix = np.stack([np.ones_like(f), difference], axis=1) * weights[:, None]
    scale = np.max(np.abs(matrix), axis=0)
    parallel, rho = np.linalg.lstsq(matrix / scale, low * weights, rcond=None)[0] / scale
    if rho <= 0:
        raise MeasurementError("no series noise in the core")
    omega = 2 * math.pi * f
    matrix = np.stack([omega ** 2, omega ** 2 / f], axis=1) / difference[:, None]
    scale = np.max(np.abs(matrix), axis=0)
    white, flicker = np.linalg.lstsq(matrix / scale, np.ones_like(f), rcond=None)[0] / scale
    # (first + C_in)^2 = rho ((second + C_in)^2 - (first + C_in)^2), solved for x = first + C_in
    gap = second - first
    x = rho * gap + math.sqrt((rho * gap) ** 2 + rho * gap * gap)
    scale_two = (2 * math.pi) ** 2 * rho
    return {"parallel": float(max(parallel, 0.0)), "flicker": float(max(flicker, 0.0) * scale_two),
            "series": float(max(white, 0.0) * scale_two), "input_capacitance": float(x - first)}


def crossing(x, y, level):
    """x where y first reaches level, by linear interpolation; y must rise there."""
    x, y = np.asarray(x), np.asarray(y)
    above = np.flatnonzero(y >= level)
    if not above.size or above[0] == 0:
        raise MeasurementError(f"the sweep does not cross {level:g}")
    index = above[0]
    return float(x[index - 1] + (level - y[index - 1]) * (x[index] - x[index - 1]) / (y[index] - y[index - 1]))


def holder_statics(out, gate, follower, reference, fit=HOLDER_FIT):
    """Rest, G_d, kappa and the amplifier's transfer from a DC sweep of OUT.

    The rest is the OUT where F meets its reference FR, as the integrator would hold it.
    """
    out, gate, follower, reference = (np.real(np.asarray(column)) for column in (out, gate, follower, reference))
    if np.any(np.diff(out) <= 0):
        raise MeasurementError("the holder sweep does not rise in OUT")
    error = reference - follower
    rest = crossing(out, error, 0.0)
    near = np.abs(out - rest) <= fit
    if np.count_nonzero(near) < 3:
        raise MeasurementError("fewer than three sweep points near the holder's rest")
    gain = -np.polyfit(out[near], gate[near], 1)[0]
    kappa = np.polyfit(gate[near], follower[near], 1)[0]
    if gain <= 0 or kappa <= 0:
        raise MeasurementError("the holder's amplifier or follower has the wrong sign")
    gate_rest = float(np.interp(rest, out, gate))
    return {"rest": rest, "gain": float(gain), "follower_gain": float(kappa), "gate_rest": gate_rest,
            "input": out - rest, "output": gate - gate_rest}


def follower_law(points, kappa, temperature_c, currents=FOLLOWER_CURRENTS):
    """n, V_0 and I_S / I_P of the follower's EKV law from DC points at I_P, 2 I_P and 5 I_P.

    points holds the gate and follower voltages at each current. With g(i) = 2 ln(exp(sqrt(i)) - 1),
    kappa A - F = V_E + n U_T g(I / I_S), so the ratio of the two drops fixes I_S alone: ln 5 / ln 2
    in weak inversion, (sqrt 5 - 1) / (sqrt 2 - 1) in strong. A ratio at the weak end or below
    reads as weak inversion throughout.
    """
    thermal = model.BOLTZMANN_PER_CHARGE * (temperature_c + 273.15)
    drive = [kappa * point["gate"] - point["follower"] for point in points]
    drops = [drive[1] - drive[0], drive[2] - drive[0]]
    if drops[0] <= 0 or drops[1] <= drops[0]:
        raise MeasurementError("the follower's gate-source voltage does not grow with its current")
    first, second, third = currents

    def g(level):
        return 2.0 * math.log(math.expm1(math.sqrt(level)))

    def ratio(specific):
        return (g(third / specific) - g(first / specific)) / (g(second / specific) - g(first / specific))

    measured = drops[1] / drops[0]
    weak, strong = ratio(WEAK_SPECIFIC), ratio(STRONG_SPECIFIC)
    if measured <= weak:
        specific = WEAK_SPECIFIC
    elif measured >= strong:
        raise MeasurementError(f"the follower's drops ratio {measured:.3f} lies beyond square law")
    else:
        low, high = math.log(STRONG_SPECIFIC), math.log(WEAK_SPECIFIC)
        for _ in range(100):
            middle = 0.5 * (low + high)
            if ratio(math.exp(middle)) > measured:
                low = middle
            else:
                high = middle
        specific = math.exp(0.5 * (low + high))
    slope = drops[0] / (thermal * (g(second / specific) - g(first / specific)))
    return {"slope": float(slope), "offset": float(drive[0]), "specific": float(specific / first)}


def rise_rate(time, follower, start, window=RISE_WINDOW):
    """Rise of F per second after its gate returns high, the median slope over the window.

    The follower climbs at what its drain source gives less I_P. The window starts half a
    microsecond after the return, once the drain node's own charge has gone into F.
    """
    time, follower = np.real(np.asarray(time)), np.real(np.asarray(follower))
    mask = (time >= start + window[0]) & (time <= start + window[1])
    if np.count_nonzero(mask) < 5:
        raise MeasurementError("fewer than five points in the rise window")
    slope = float(np.median(np.diff(follower[mask]) / np.diff(time[mask])))
    if slope <= 0:
        raise MeasurementError("the follower does not rise when its gate returns")
    return slope


def slew_rate(time, follower, start, window=SLEW_WINDOW):
    """Fall of F per second while the follower is off, from a line through the window."""
    time, follower = np.real(np.asarray(time)), np.real(np.asarray(follower))
    mask = (time >= start + window[0]) & (time <= start + window[1])
    if np.count_nonzero(mask) < 5:
        raise MeasurementError("fewer than five points in the slew window")
    slope = -np.polyfit(time[mask], follower[mask], 1)[0]
    if slope <= 0:
        raise MeasurementError("the follower does not fall while its gate is low")
    return float(slope)


def window_mean(time, value, start, stop):
    """Time average of a waveform between two instants."""
    time, value = np.real(np.asarray(time)), np.real(np.asarray(value))
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    if grid.size < 3 or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the waveform does not cover {start:g} to {stop:g} s")
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def train_wave(pulse_time, pulse, start=TRAIN_START, period=TRAIN_PERIOD, count=TRAIN_PULSES,
               grid=TRAIN_GRID, floor=TRAIN_FLOOR):
    """PWL points of a pulse train at OUT from its rest, pulses scaled to 1 V peak.

    Points where the train and both neighbours lie within `floor` of zero are left out.
    """
    pulse = np.asarray(pulse) / np.max(pulse)
    stop = start + period * count
    time = np.arange(0.0, stop + grid / 2, grid)
    wave = np.zeros(time.size)
    for index in range(count):
        wave += np.interp(time - start - index * period, pulse_time, pulse, left=0.0, right=0.0)
    quiet = np.abs(wave) < floor
    keep = ~(quiet & np.roll(quiet, 1) & np.roll(quiet, -1))
    keep[0] = keep[-1] = True
    return time[keep], wave[keep]


def pwl(time, value, offset):
    pairs = [f"{t:.9e} {v + offset:.7f}" for t, v in zip(time, value)]
    return "\n".join("+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4))


# BLOCK RUNS

class Bench:
    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder = Path(folder)
        self.settings = dict(header=header, netlist=netlist, root=ROOT, vdd=vdd)
        self.temp = temp

    def _run(self, template, name, wanted=(), **values):
        return run(template.format(name=name, **self.settings, **values), self.folder, name, wanted)

    def _table(self, name, columns):
        return measure.read_table(self.folder / name, columns)

    def core(self, leakage):
        name = f"core_{leakage * 1e9:g}n"
        rise = (leakage - 1e-9) / 9e-9
        self._run(CORE, name, leakage=f"{leakage:.4g}", leakage_high=f"{leakage * 1.05:.5g}",
                  leakage_step=f"{leakage * 0.05:.4g}", second_detector=f"{SECOND_DETECTOR:g}",
                  out1=f"{1.95 + 0.3 * rise:.3f}", out2=f"{0.9 - 0.23 * rise:.3f}")
        dc = self._table(f"{name}_dc.dat", ["i-sweep", "v(xcore.out1)", "v(xcore.out2)", "i(vsum)"])
        ac = self._table(f"{name}_ac.dat", ["frequency", "v(xcore.out1)", "v(xcore.out2)", "i(vsum)"])
        step = float(np.diff(dc["i-sweep"])[0])
        resistance1 = float(np.diff(dc["v(xcore.out1)"])[0]) / step
        resistance2 = float(np.diff(dc["v(xcore.out2)"])[0]) / step
        dc_ratio = float(np.diff(dc["i(vsum)"])[0]) / step
        frequency = np.real(ac["frequency"])
        tau1 = reset_time_constant(resistance1, frequency, ac["v(xcore.out1)"])
        tau2 = reset_time_constant(resistance2, frequency, ac["v(xcore.out2)"])
        fit = core_fit(frequency, ac["i(vsum)"], tau1, tau2)

        test = self._table(f"{name}_test.dat", ["frequency", "i(vsum)"])
        index = int(np.argmin(np.abs(frequency - CHARGE_FREQUENCY)))
        omega = 2 * math.pi * frequency[index]
        test_capacitance = abs(test["i(vsum)"][index] / (omega * ac["i(vsum)"][index]))

        noise = self._table(f"{name}_noise.dat", ["frequency", "inoise_spectrum"])
        second = self._table(f"{name}_noise_second.dat", ["frequency", "inoise_spectrum"])
        if not np.allclose(np.real(noise["frequency"]), np.real(second["frequency"])):
            raise MeasurementError("the two core noise runs differ in frequency")
        split = noise_split(noise["frequency"], np.abs(noise["inoise_spectrum"]) ** 2,
                            np.abs(second["inoise_spectrum"]) ** 2)
        return model.Core(
            leakage=leakage, charge_ratio=fit["charge_ratio"], dc_ratio=dc_ratio,
            error1=fit["error1"], error2=fit["error2"], tau1=tau1, tau2=tau2,
            delay=fit["delay"], delay2=fit["delay2"], test_capacitance=test_capacitance,
            noise_parallel=split["parallel"], noise_flicker=split["flicker"], noise_series=split["series"],
            input_capacitance=split["input_capacitance"])

    def shaper(self):
        self._run(SHAPER_SWEEP, "shaper_sweep", low="-0.35u", high=f"{SWEEP_TOP:g}", step="0.005u")
        sweep = self._table("shaper_sweep.dat", ["i-sweep", "v(xopen.xshaper.v1)", "v(xopen.xshaper.v2)",
                                                  "v(xopen.v3)", "v(out)"])
        current = np.real(sweep["i-sweep"])
        rest = crossing(current, np.real(sweep["v(out)"]), OUT_REST)

        printed = self._run(SHAPER_AC, "shaper", wanted=("rest_closed",), rest=f"{rest:.6e}")
        ac = self._table("shaper_ac.dat", ["frequency", "v(xopen.xshaper.v1)", "v(xopen.xshaper.v2)",
                                           "v(xopen.v3)", "v(out)", "v(outc)"])
        frequency = np.real(ac["frequency"])
        v1, v2, v3, out = (ac[key] for key in ("v(xopen.xshaper.v1)", "v(xopen.xshaper.v2)",
                                               "v(xopen.v3)", "v(out)"))
        stages = {"s1": stage_fit(frequency, v1), "s2": stage_fit(frequency, v2 / v1),
                  "s3": stage_fit(frequency, v3 / v2), "buffer": stage_fit(frequency, out / v3)}
        admittance = (out / ac["v(outc)"] - 1) / out
        servo = servo_fit(frequency, admittance)

        nodes = [current, *(np.real(sweep[key]) for key in ("v(xopen.xshaper.v1)", "v(xopen.xshaper.v2)",
                                                            "v(xopen.v3)", "v(out)"))]
        rests = [float(np.interp(rest, current, node)) for node in nodes]
        result = {}
        for index, name in enumerate(("s1", "s2", "s3", "buffer")):
            stage = stages[name]
            x = nodes[index] - rests[index]
            y = nodes[index + 1] - rests[index + 1]
            order = np.argsort(x)
            result[name] = model.Stage(stage["gain"], stage["first"], stage["second"],
                                       [float(v) for v in x[order]], [float(v) for v in y[order]])
        noise = self._table("shaper_noise.dat", ["frequency", "onoise_spectrum"])
        return result, servo, noise, printed["rest_closed"]

    def trim(self):
        self._run(TRIM, "trim_codes")
        table = self._table("trim_codes.dat", ["v-sweep", "gain"])
        codes = [int(round(float(code))) for code in np.real(table["v-sweep"])]
        gains = np.real(table["gain"])
        if codes != list(range(32)) or np.any(gains <= 0):
            raise MeasurementError("the gain trim sweep does not hold codes 0 to 31")
        return codes, [float(value) for value in gains / gains[codes.index(MIDDLE_CODE)]]

    def dac(self):
        self._run(DAC, "dac_codes")
        table = self._table("dac_codes.dat", ["v-sweep", "v(vbl)"])
        codes = [int(round(float(code))) for code in np.real(table["v-sweep"])]
        levels = np.real(table["v(vbl)"])
        if codes != list(range(32)) or np.any(np.diff(levels) <= 0):
            raise MeasurementError("the baseline DAC sweep does not rise over codes 0 to 31")
        return codes, [float(value) for value in levels]

    def holder_sweep(self):
        low, high, step = HOLDER_SWEEP
        analyses = HOLDER_SWEEP_RUN.format(name="holder_sweep", low=low, high=high, step=step)
        printed = self._run(HOLDER, "holder_sweep", wanted=("boost_v",), vbl=HOLDER_REST_OUT,
                            sum1=HOLDER_SUM1, drive=f"{HOLDER_REST_OUT}", analyses=analyses)
        self._idle(printed)
        table = self._table("holder_sweep.dat", ["v-sweep", "v(xservo.a)", "v(xservo.f)", "v(xservo.fr)"])
        return holder_statics(table["v-sweep"], table["v(xservo.a)"], table["v(xservo.f)"],
                              table["v(xservo.fr)"])

    def _idle(self, printed):
        if printed["boost_v"] > 0:
            raise MeasurementError("the servo's operating point has its start-up boost on")

    def holder_slew(self, rest):
        """F's fall per second with its gate low, from a step of OUT at rest."""
        edge = 10e-9
        points = [(0.0, 0.0), (SLEW_START, 0.0), (SLEW_START + edge, SLEW_STEP),
                  (SLEW_START + SLEW_HOLD, SLEW_STEP), (SLEW_START + SLEW_HOLD + edge, 0.0)]
        time, value = (np.array(column) for column in zip(*points))
        drive = f"dc {rest:.6f} ac 1 pwl(\n{pwl(time, value, rest)})"
        stop = SLEW_START + SLEW_HOLD + 2 * edge + RISE_TAIL
        analyses = HOLDER_SLEW_RUN.format(name="holder_slew", stop=f"{stop:.6e}")
        printed = self._run(HOLDER, "holder_slew", wanted=("boost_v",), vbl=HOLDER_REST_OUT,
                            sum1=HOLDER_SUM1, drive=drive, analyses=analyses)
        self._idle(printed)
        wave = self._table("holder_slew.dat", ["time", "v(xservo.f)"])
        return slew_rate(wave["time"], wave["v(xservo.f)"], SLEW_START)

    def holder(self, pulse_time, pulse):
        """Holder parameters, and the F and FR waveforms of the 100 kcps train on transistors.

        The slew comes from a step at rest; the rise from the return of a step just after the
        train, where the train leaves the follower's deficit and its drain node, on which
        F's climb depends.
        """
        statics = self.holder_sweep()
        rest = statics["rest"]
        slew = self.holder_slew(rest)
        train_time, train = train_wave(pulse_time, pulse)
        step_start = train_time[-1] + SLEW_DELAY
        edge = 10e-9
        time = np.concatenate([train_time, [step_start, step_start + edge, step_start + SLEW_HOLD,
                                            step_start + SLEW_HOLD + edge]])
        value = np.concatenate([train, [0.0, SLEW_STEP, SLEW_STEP, 0.0]])
        stop = step_start + SLEW_HOLD + 2 * edge + RISE_TAIL
        drive = f"dc {rest:.6f} ac 1 pwl(\n{pwl(time, value, rest)})"
        analyses = HOLDER_TRAIN_RUN.format(name="holder_train", low_gate=f"{rest + SLEW_STEP:.6f}",
                                           rest=f"{rest:.6f}", stop=f"{stop:.6e}")
        printed = self._run(HOLDER, "holder_train", vbl=HOLDER_REST_OUT, sum1=HOLDER_SUM1, drive=drive,
                            analyses=analyses, wanted=("boost_v", "sink", "sweep_points") + tuple(
                                f"{kind}_{order}" for order in ORDERS for kind in ("gate", "follower")))
        self._idle(printed)
        if printed["sink"] <= 0:
            raise MeasurementError("the follower's sink carries no current")
        if printed["sweep_points"] != 5:
            raise MeasurementError(f"the follower's sweep of 0 to 4 I_P gave {printed['sweep_points']:g} points, not 5")
        law = follower_law([{"gate": printed[f"gate_{order}"], "follower": printed[f"follower_{order}"]}
                            for order in ORDERS], statics["follower_gain"], self.temp)

        ac = self._table("holder_train_ac.dat", ["frequency", "v(xservo.a)"])
        node = stage_fit(np.real(ac["frequency"]), ac["v(xservo.a)"])
        wave = self._table("holder_train.dat", ["time", "v(xservo.f)", "v(xservo.fr)", "v(xservo.a)"])
        wave_time = np.real(wave["time"])
        rise = rise_rate(wave_time, wave["v(xservo.f)"], step_start + SLEW_HOLD + edge)
        holder = model.Holder(
            temperature=self.temp + 273.15,
            amplifier_input=[float(v) for v in statics["input"]],
            amplifier_output=[float(v) for v in statics["output"]],
            amplifier_first=node["first"], amplifier_second=node["second"],
            amplifier_gain=statics["gain"], follower_gain=statics["follower_gain"],
            slope=law["slope"], offset=law["offset"], slew=slew, gate_rest=statics["gate_rest"], rise=rise,
            specific=law["specific"])
        train = {"time": wave_time, "follower": np.real(wave["v(xservo.f)"]),
                 "reference": np.real(wave["v(xservo.fr)"]), "gate": np.real(wave["v(xservo.a)"]),
                 "drive_time": train_time, "drive": train}
        return holder, train

    def parameters(self, corner, leakages=LEAKAGES, holder=True):
        cores = [self.core(leakage) for leakage in leakages]
        stages, servo, noise, rest = self.shaper()
        codes, ratios = self.trim()
        baseline_codes, levels = self.dac()
        parameters = model.Parameters(
            corner=corner, cores=cores, s1=stages["s1"], s2=stages["s2"], s3=stages["s3"],
            buffer=stages["buffer"], servo_integrator=servo["integrator"], servo_filter=servo["filter"],
            trim_codes=codes, trim_ratio=ratios, trim_reference=MIDDLE_CODE,
            shaper_noise_frequency=[float(v) for v in np.real(noise["frequency"])],
            shaper_noise_density=[float(v) for v in np.abs(noise["onoise_spectrum"]) ** 2],
            baseline_codes=baseline_codes, baseline_levels=levels, baseline_rest=rest)
        if holder:
            open_loop = model.Parameters(**{**parameters.__dict__, "servo_integrator": 0.0})
            pulse_time, pulse = model.response(open_loop, [TRAIN_CHARGE], leakages[0], MIDDLE_CODE, stop=30e-6)
            parameters.holder, self.train = self.holder(pulse_time, pulse[:, 0])
        return parameters


# FIGURES

def holder_agreement(holder, train, start=TRAIN_START, stop=TRAIN_START + TRAIN_PERIOD * TRAIN_PULSES,
                     before=5e-6, step=HOLDER_STEP):
    """Mean shift of F - FR over the train against before it, on transistors and in the model."""
    time = train["time"]
    shifts = {}
    for name in ("follower", "reference"):
        wave = train[name]
        rest = window_mean(time, wave, start - before, start)
        if abs(wave[0] - rest) > REST_TOLERANCE:
            raise MeasurementError(f"the holder run's {name} drifts {abs(wave[0] - rest) * 1e3:.3f} mV "
                                   "before the train")
        shifts[name] = window_mean(time, wave, start, stop) - rest
    grid, follower = model.holder_response(holder, train["drive_time"], train["drive"], step)
    modelled = window_mean(grid, follower, start, stop) - window_mean(grid, follower, start - before, start)
    measured = shifts["follower"] - shifts["reference"]

    # the model's follower alone, driven by the transistors' own node A
    gate = train["gate"] - window_mean(time, train["gate"], start - before, start)
    grid, follower = model.follower_response(holder, time, gate, step)
    alone = window_mean(grid, follower, start, stop) - window_mean(grid, follower, start - before, start)
    return {"transistors": measured, "follower": shifts["follower"], "reference": shifts["reference"],
            "model": modelled, "difference": abs(modelled - measured),
            "follower_alone": alone, "follower_difference": abs(alone - measured)}


def holder_report(holder, train):
    agreement = holder_agreement(holder, train)
    print(f"holder_gain = {holder.amplifier_gain:.4f}")
    print(f"holder_node_ns = {holder.amplifier_first * 1e9:.1f}")
    print(f"follower_gain = {holder.follower_gain:.4f}")
    print(f"follower_slope = {holder.slope:.4f}")
    print(f"follower_offset_v = {holder.offset:.4f}")
    print(f"follower_slew_mv_us = {holder.slew * 1e-3:.4f}")
    print(f"follower_rise_mv_us = {holder.rise * 1e-3:.4f}")
    print(f"holder_follower_shift_mv = {agreement['follower'] * 1e3:.3f}")
    print(f"holder_reference_shift_mv = {agreement['reference'] * 1e3:.3f}")
    print(f"holder_shift_mv = {agreement['transistors'] * 1e3:.3f}")
    print(f"holder_model_shift_mv = {agreement['model'] * 1e3:.3f}")
    print(f"holder_agreement_mv = {agreement['difference'] * 1e3:.3f}")
    print(f"follower_specific = {holder.specific:.4g}")
    print(f"holder_follower_alone_mv = {agreement['follower_difference'] * 1e3:.3f}")


def noise_report(parameters):
    """The held baseline's noise-envelope offset at the ends of the leakage range."""
    offsets = {}
    for leakage in (LEAKAGES[0], LEAKAGES[-1]):
        sigma, _, offsets[leakage] = model.holder_noise(parameters, leakage)
        label = f"{leakage * 1e9:g}n"
        print(f"out_noise_{label}_mv = {sigma * 1e3:.3f}")
        print(f"noise_offset_{label}_mv = {offsets[leakage] * 1e3:.3f}")
    print(f"leakage_baseline_noise_mv = {(offsets[LEAKAGES[-1]] - offsets[LEAKAGES[0]]) * 1e3:.3f}")


def report(parameters, measured_amplitude):
    """Print the model's figures; measured_amplitude is the transistors' 5 fC peak in volts."""
    core = parameters.core(LEAKAGES[0])
    charge = core.test_capacitance * STEP_VOLTS
    predicted = model.pulse_figures(parameters, charge, LEAKAGES[0], MIDDLE_CODE)
    error = (predicted["amplitude"] / measured_amplitude - 1.0) * 100.0
    print(f"amplitude_mv = {predicted['amplitude'] * 1e3:.3f}")
    print(f"channel_amplitude_mv = {measured_amplitude * 1e3:.3f}")
    print(f"peaking_ns = {predicted['peaking_time'] * 1e9:.1f}")
    print(f"peak_error_pct = {abs(error):.3f}")
    print(f"peak_error_signed_pct = {error:.3f}")

    gains, tails = {}, {}
    for leakage in LEAKAGES:
        figures = model.pulse_figures(parameters, charge, leakage, MIDDLE_CODE)
        label = f"{leakage * 1e9:g}n"
        gains[label] = figures["amplitude"] / charge * 1e-12
        tails[label] = abs(figures["tail_pct"])
        print(f"gain_{label}_mv_fc = {gains[label]:.3f}")
        print(f"tail_{label}_pct = {tails[label]:.4f}")
    print(f"gain_change_pct = {measure.largest_change_percent(list(gains.values()), gains['1n']):.4f}")
    print(f"tail_pct = {measure.largest(list(tails.values())):.4f}")

    test_charge = 50e-15 * STEP_VOLTS
    for code in (0, MIDDLE_CODE, 31):
        figures = model.pulse_figures(parameters, charge, LEAKAGES[0], code)
        print(f"gain_code{code}_mv_fc = {figures['amplitude'] / test_charge * 1e-12:.3f}")

    noise = model.enc(parameters, LEAKAGES[0])
    for name, value in noise.items():
        print(f"enc_{name}_e = {value:.2f}")
    print(f"enc_e = {noise['total']:.2f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.4f}")
    print(f"charge_ratio = {core.charge_ratio:.4f}")


def spread_report(parameters):
    """Figures of one mismatch sample, whose spread sets the model parts of the trim yield."""
    core = parameters.cores[0]
    print(f"charge_ratio = {core.charge_ratio:.5f}")
    print(f"test_capacitance_ff = {core.test_capacitance * 1e15:.4f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.5f}")
    print(f"g2 = {abs(parameters.s2.gain):.5f}")
    print(f"g3 = {abs(parameters.s3.gain):.5f}")
    print(f"buffer_gain = {parameters.buffer.gain:.5f}")
    for code in (0, 31):
        print(f"trim_ratio_{code} = {parameters.code_ratio(code):.5f}")
    print(f"baseline_rest_mv = {parameters.baseline_rest * 1e3:.3f}")
    step = (parameters.baseline_levels[-1] - parameters.baseline_levels[0]) / (len(parameters.baseline_levels) - 1)
    print(f"baseline_step_mv = {step * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", help="write the parameter set here and stop")
    parser.add_argument("--spread", action="store_true",
                        help="block runs at 1 nA only, printing the figures whose spread the trim yield uses")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: missing or unreadable corner setting: {error}", file=sys.stderr)
        return 2

    bench = Bench(folder, header, netlist, vdd, temp)
    try:
        if arguments.spread:
            parameters = bench.parameters(corner, LEAKAGES[:1], holder=False)
            spread_report(parameters)
            return 0
        parameters = bench.parameters(corner)
        model.save(parameters, Path(folder) / "model_parameters.json")
        if arguments.parameters:
            model.save(parameters, arguments.parameters)
            return 0
        shot = Channel(folder, header, netlist).simulate(MIDDLE_CODE, MIDDLE_CODE, temp, vdd, with_pulse=True)
        report(parameters, shot["peak"] - shot["baseline"])
        holder_report(parameters.holder, bench.train)
        noise_report(parameters)
    except (SimulationError, MeasurementError, model.ModelError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
