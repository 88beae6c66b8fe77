"""Trim bench: the production trim run on the channel netlist at one corner or sample.

Trims at 27 C, 3.3 V and 1 nA at the corner's process, then reads the gain at the
corner's own supply and temperature. Run from the project root by signoff, which
sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from readout import measure, trim
from readout.measure import MeasurementError
from readout.spice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
STEP_VOLTS = 0.1
STEP_START = 0.5e-6
STEP_MID = STEP_START + 5e-9   # middle of the 10 ns test edge
BASELINE_SPAN = 0.4e-6         # before the step
PEAK_SPAN = 2.5e-6             # after the step, twice the latest peak at any corner
PULSE_STOP = STEP_MID + 6e-6   # the pulse is back within 3 mV at slow_cold
IDLE_STOP = 1e-6
SETTLE_STOP = 20e-3            # code step: the pins move at once, then the channel settles
TEST_CAPACITANCE = 50e-15
CONDITION_TOLERANCE = 0.05     # C and V: simulated against intended conditions
PIN_RESISTANCE = 1e3           # rgainN and rbaseN of the fixture
TEMP_STEP = 6.0                # C, largest step of the condition sweep
READING_NOISE_MV = 0.0         # noiseless transient

CHANNEL = """.include {header}
.include {netlist}
.include {root}/cells/shaper.sp
.include {root}/cells/channel.sp
.temp {temp}
.param vsup={vsup} vstart={vstart} ileak=1n gcode={gain_code} bcode={baseline_code}
.include {root}/benches/fixture.sp
"""

# A reading carried over from the last operating point sets noopiter=0, so that
# Newton starts from the carried node voltages before any gmin stepping. At tt
# on the extracted core it converged in 14 iterations against about 4,000 of
# gmin stepping from the fixed seeds, to the same output within 1 uV. Newton
# straight from a kept state at other codes is no shortcut: it fell to gmin
# stepping for every baseline code step tried, and at slow_cold once for a gain
# step of one code, where gmin and source stepping took 30 s. With an
# operating point that cheap, the pulse runs twice: at 10 ns steps up to the end
# of the peak window, and at 100 ns steps to the end of the return window, which
# only has to be within 10 mV and costs a quarter of the iterations there.
DECK = """trim reading {name}
""" + CHANNEL + """{seed}vtest tsrc 0 pwl(0 1.5 {step_start} 1.5 {step_end} {low})
.option method=gear{options}
.control
set wr_singlescale
set wr_vecnames
save out therm vdd i(vtest)
tran {step} {stop} 0 {max_step}
wrdata {name}_tran.dat v(out) i(vtest) v(therm) v(vdd)
{tail}wrnodev {name}_nodes.txt
quit 0
.endc
.end
"""

# A reading at new codes starts from the operating point of the last reading,
# carried over in a transient. At t = 0 a current into each changed pin holds it
# at its old level through the fixture's pin resistor, so Newton starts from the
# carried node voltages; the holds drop within 10 ns and the channel then
# settles for 20 ms, about 18 servo time constants, so the end of the run is a
# baseline reading at the new codes as well. From fixed seeds alone the
# operating point fell to the transient fallback at slow_cold for many codes. A
# DC sweep of the holds failed wherever the baseline DAC's output jumped (80 mV
# at bit 4) and fell to gmin stepping, about 4,000 iterations a step, where this
# transient takes 400 to 600 (tt, extracted core). A hold fading over 100 us
# ended one such run on NaN node voltages, which the nodeset reader refuses.
STEP = """code step {name}
""" + CHANNEL + """.include {seed}
vtest tsrc 0 1.5
vhold hold 0 pwl(0 1 10n 0)
{holds}
.option method=gear reltol=1e-4 noopiter=0
.control
set wr_singlescale
set wr_vecnames
save out therm vdd
tran 10u {stop} 0 1m
wrdata {name}_tran.dat v(out) v(therm) v(vdd)
wrnodev {name}_nodes.txt
quit 0
.endc
.end
"""

# The last operating point is carried to the corner's supply and temperature in
# one DC sweep, the supply jumping at each temperature step. Newton straight from
# 27 C to 0 C failed at slow_cold and fell to source stepping (8,300 iterations);
# the sweep took 99.
CONDITIONS = """condition step {name}
""" + CHANNEL + """.include {seed}
vtest tsrc 0 1.5
.control
dc {sweep}
wrnodev {name}_nodes.txt
quit 0
.endc
.end
"""

# The supply and the reference ramp up from zero, as in the startup bench, and
# the channel settles for 14 ms, twice its start-up time at any corner, before
# the test step. This reading stands in when no operating point converges.
POWER_UP_STEP = 14e-3
POWER_UP = """power-up reading {name}
""" + CHANNEL + """vtest tsrc 0 pwl(0 1.5 14m 1.5 14.00001m {low})
.control
set wr_singlescale
set wr_vecnames
save out therm vdd i(vtest)
option method=gear reltol=1e-5 trtol=1
tran 10u {power_up_stop} 0 10u uic
wrdata {name}_tran.dat v(out) i(vtest) v(therm) v(vdd)
wrnodev {name}_nodes.txt
quit 0
.endc
.end
"""


def condition_sweep(old, new):
    """The dc sweep arguments from old to new (temperature, supply): supply inner, temperature outer."""
    (old_temp, old_vdd), (new_temp, new_vdd) = old, new
    parts = []
    if new_vdd != old_vdd:
        parts.append(f"vsupply {old_vdd!r} {new_vdd!r} {new_vdd - old_vdd!r}")
    if new_temp != old_temp:
        steps = math.ceil(abs(new_temp - old_temp) / TEMP_STEP)
        parts.append(f"temp {old_temp!r} {new_temp!r} {(new_temp - old_temp) / steps!r}")
    if not parts:
        raise ValueError("no change of conditions to sweep")
    return " ".join(parts)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def hold_sources(old_codes, new_codes, vdd):
    """Current sources that hold each pin whose bit changes at its old level while vhold = 1."""
    lines = []
    for pin, old, new in zip(("gain", "base"), old_codes, new_codes):
        for bit, (was, now) in enumerate(zip(code_bits(old), code_bits(new))):
            if was != now:
                current = (was - now) * vdd / PIN_RESISTANCE
                lines.append(f"ghold_{pin}{bit} 0 {pin}{bit} hold 0 {current:.6e}")
    return "\n".join(lines)


class Channel:
    """Reads of the simulated channel through ngspice, one deck a reading.

    The simulated test step never returns, and every run starts from a DC
    operating point, so each run's pre-step level is a baseline read with the
    pulser idle. Each reading's operating point and baseline are kept by codes
    and conditions. A baseline reading at codes already read is taken from that
    reading, one at new codes is the end of the code step's run, and a reading
    starts from the kept state at its own codes where there is one, else from the
    last.
    """

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.count = 0           # readings simulated
        self.runs = 0            # ngspice runs, code and condition steps included
        self.clock_s = 0.0       # simulated time of all readings
        self.states = {}         # (codes, conditions): nodeset and baseline
        self.last = None

    def _run(self, deck, name):
        self.runs += 1
        return run(deck, self.folder, name)

    def simulate(self, gain_code, baseline_code, temp, vdd, with_pulse):
        self.count += 1
        name = f"reading{self.count:02d}"
        failures = []
        for attempt, start in enumerate(self._starts()):
            label = name if attempt == 0 else f"{name}_retry{attempt}"
            try:
                run_name, timing = self._start(start, label, name, gain_code, baseline_code, temp, vdd, with_pulse)
                break
            except SimulationError as error:
                failures.append(str(error))
        else:
            raise SimulationError("; ".join(failures))
        step_mid = timing["step_mid"]
        self.clock_s += timing["stop"]
        columns = ["time", "v(out)", "v(therm)", "v(vdd)"] + (["i(vtest)"] if with_pulse else [])
        wave = measure.read_table(self.folder / f"{run_name}_tran.dat", columns)
        simulated_temp = 27.0 + (float(wave["v(therm)"][-1]) - 1.0) / 0.01
        simulated_vdd = float(wave["v(vdd)"][-1])
        if abs(simulated_temp - temp) > CONDITION_TOLERANCE or abs(simulated_vdd - vdd) > CONDITION_TOLERANCE:
            raise SimulationError(
                f"{name}: simulated {simulated_temp:.2f} C and {simulated_vdd:.3f} V, "
                f"meant {temp} C and {vdd} V")
        time, out = wave["time"], wave["v(out)"]
        base = measure.baseline(time, out, timing["base_start"], step_mid - 5e-9)
        rest = measure.value_at(time, out, timing["rest"])
        if abs(base - rest) > 1e-3:
            raise SimulationError(f"{name}: output not at rest before the test step")
        self.last = dict(codes=(gain_code, baseline_code), conditions=(temp, vdd),
                         nodeset=self._nodeset(run_name), baseline=base)
        self.states[(self.last["codes"], self.last["conditions"])] = self.last
        result = {"baseline": base, "temp": simulated_temp, "vdd": simulated_vdd, "time": time, "out": out}
        if with_pulse:
            _, peak_value = measure.peak(time, out, step_mid, step_mid + PEAK_SPAN)
            window = (time >= step_mid - 20e-9) & (time <= step_mid + 1e-6)
            charge = abs(float(np.trapezoid(wave["i(vtest)"][window], time[window])))
            if timing["tail"]:
                tail = measure.read_table(self.folder / f"{run_name}_tail.dat", ["time", "v(out)"])
                if abs(float(tail["time"][-1]) - timing["stop"]) > 1e-9:
                    raise SimulationError(f"{name}: the return run ends at {tail['time'][-1]:g} s")
                end = float(tail["v(out)"][-1])
            else:
                end = float(out[-1])
            result.update(peak=peak_value, end=end, charge=charge)
        return result

    def _start(self, start, label, name, gain_code, baseline_code, temp, vdd, with_pulse):
        """Run one way of starting a reading; returns the run whose data holds it and its timing.

        The timing gives the test step's middle, the start of the baseline window,
        the instant that must lie within 1 mV of that baseline, the end of the
        reading, and whether the end comes from a separate return run.
        """
        stop = PULSE_STOP if with_pulse else IDLE_STOP
        settings = dict(
            name=name, header=self.header, netlist=self.netlist, root=ROOT, temp=temp,
            vsup=vdd, vstart=vdd, gain_code=gain_code, baseline_code=baseline_code,
            step_start=f"{STEP_START:.6e}", step_end=f"{STEP_START + 10e-9:.6e}",
            low=1.5 - STEP_VOLTS if with_pulse else 1.5,
            step="2n" if with_pulse else "10n", stop=f"{stop:.6e}", max_step="10n" if with_pulse else "50n",
            tail="")
        timing = dict(step_mid=STEP_MID, base_start=STEP_MID - BASELINE_SPAN, rest=0.0, stop=stop, tail=False)
        seeds = f".include {ROOT}/benches/seeds.sp\n"
        if start == "power-up":
            step_mid = POWER_UP_STEP + (STEP_MID - STEP_START)
            stop = POWER_UP_STEP + (PULSE_STOP - STEP_START if with_pulse else IDLE_STOP)
            self._run(POWER_UP.format(power_up_stop=f"{stop:.6e}", **{**settings, "vstart": 0}), label)
            return name, dict(step_mid=step_mid, base_start=step_mid - 0.2e-3, rest=step_mid - 1e-3,
                              stop=stop, tail=False)
        if start == "seeds":
            self._run(DECK.format(seed=seeds, options="", **settings), label)
            return name, timing
        nodeset, settled = self._carry(label, gain_code, baseline_code, temp, vdd)
        if settled and not with_pulse:
            return settled, dict(step_mid=SETTLE_STOP, base_start=SETTLE_STOP - 2e-3, rest=SETTLE_STOP - 4e-3,
                                 stop=SETTLE_STOP, tail=False)
        if with_pulse:
            settings.update(stop=f"{STEP_MID + PEAK_SPAN + 0.1e-6:.6e}",
                            tail=f"tran 100n {stop:.6e} 0 100n\nwrdata {name}_tail.dat v(out)\n")
            timing["tail"] = True
        self._run(DECK.format(seed=seeds + f".include {nodeset}\n", options=" noopiter=0", **settings), label)
        return name, timing

    def _nodeset(self, name):
        """The node voltages at the end of a run, as .nodeset cards in a file."""
        try:
            lines = (self.folder / f"{name}_nodes.txt").read_text().splitlines()
        except OSError as error:
            raise SimulationError(f"{name}: no node voltages: {error}") from error
        cards = [".nodeset " + line[len(".ic "):] for line in lines if line.startswith(".ic ")]
        if not cards:
            raise SimulationError(f"{name}: no node voltages were written")
        for card in cards:
            try:
                value = float(card.rsplit("=", 1)[1])
            except (IndexError, ValueError):
                raise SimulationError(f"{name}: unreadable node voltage: {card}") from None
            if not math.isfinite(value):
                raise SimulationError(f"{name}: node voltage is not finite: {card}")
        path = self.folder / f"{name}_nodeset.sp"
        path.write_text("\n".join(cards) + "\n")
        return path

    def _starts(self):
        """Ways to start a reading, in turn: carried from a kept state, from the fixed seeds, from power-up."""
        return (["carried"] if self.states else []) + ["seeds", "power-up"]

    def _source(self, codes, conditions):
        """The kept state to carry from: the same codes and conditions, else the same codes, else the last."""
        if (codes, conditions) in self.states:
            return self.states[(codes, conditions)]
        same_codes = [state for (kept, _), state in self.states.items() if kept == codes]
        return same_codes[-1] if same_codes else self.last

    def _carry(self, name, gain_code, baseline_code, temp, vdd):
        """Carry a kept operating point over to new codes, then to new conditions.

        Returns the nodeset file, and the code step's run when that run ends at the
        asked codes and conditions (None otherwise).
        """
        source = self._source((gain_code, baseline_code), (temp, vdd))
        nodeset, settled = source["nodeset"], None
        old_codes, new_codes = source["codes"], (gain_code, baseline_code)
        old_temp, old_vdd = source["conditions"]
        common = dict(header=self.header, netlist=self.netlist, root=ROOT, temp=old_temp,
                      vsup=old_vdd, vstart=old_vdd, gain_code=gain_code, baseline_code=baseline_code)
        if old_codes != new_codes:
            settled = f"{name}_step"
            self._run(STEP.format(name=settled, seed=nodeset, stop=f"{SETTLE_STOP:.6e}",
                                  holds=hold_sources(old_codes, new_codes, old_vdd), **common), settled)
            nodeset = self._nodeset(settled)
        if (old_temp, old_vdd) != (temp, vdd):
            settled = None
            sweep_name = f"{name}_conditions"
            self._run(CONDITIONS.format(name=sweep_name, seed=nodeset,
                                        sweep=condition_sweep((old_temp, old_vdd), (temp, vdd)), **common),
                      sweep_name)
            nodeset = self._nodeset(sweep_name)
        return nodeset, settled

    def reading(self, gain_code, baseline_code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        shot = self.simulate(gain_code, baseline_code, temp, vdd, with_pulse=True)
        return trim.Reading(
            baseline_mv=shot["baseline"] * 1e3, peak_mv=shot["peak"] * 1e3,
            end_mv=shot["end"] * 1e3, charge_fc=TEST_CAPACITANCE * STEP_VOLTS * 1e15), shot

    def pulse_reading(self, gain_code, baseline_code):
        return self.reading(gain_code, baseline_code)[0]

    def baseline_reading(self, gain_code, baseline_code, not_before_s):
        if not_before_s is not None:
            self.clock_s = max(self.clock_s, not_before_s)
        taken = self.clock_s
        kept = self.states.get(((gain_code, baseline_code), (TRIM_TEMP, TRIM_VDD)))
        if kept:
            level = kept["baseline"]
        else:
            level = self.simulate(gain_code, baseline_code, TRIM_TEMP, TRIM_VDD, with_pulse=False)["baseline"]
        return trim.BaselineReading(level_mv=level * 1e3, taken_s=taken)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or unreadable corner setting: {error}", file=sys.stderr)
        return 2

    channel = Channel(folder, header, netlist)
    try:
        untrimmed, untrimmed_shot = channel.reading(trim.CODE_MID, trim.CODE_MID)
        print(f"untrimmed_baseline_mv = {untrimmed.baseline_mv:.2f}")
        try:
            print(f"untrimmed_gain_mv_fc = {untrimmed.check().gain:.3f}")
        except trim.TrimRefused as refusal:
            print(f"untrimmed gain reading refused: {refusal}")

        # On silicon a reading's 2.7 mV rms asks for 13 pulse and 5 baseline readings a
        # code. The transient is noiseless, so its reading noise is 0 mV and the
        # procedure reads each code once.
        result = trim.trim(channel.pulse_reading, channel.baseline_reading, READING_NOISE_MV, READING_NOISE_MV)
        final, final_shot = channel.reading(result.gain_code, result.baseline_code, corner_temp, corner_vdd)
        final.check()
    except (trim.TrimRefused, SimulationError, MeasurementError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    true_charge_fc = final_shot["charge"] * 1e15
    def conditions(value, digits):
        text = f"{value:.{digits}f}"
        return text[1:] if text.startswith("-") and float(text) == 0 else text

    print(f"trim_temp_c = {conditions(untrimmed_shot['temp'], 2)}")
    print(f"trim_vdd_v = {untrimmed_shot['vdd']:.3f}")
    print(f"read_temp_c = {conditions(final_shot['temp'], 2)}")
    print(f"read_vdd_v = {final_shot['vdd']:.3f}")
    print(f"gain_code = {result.gain_code}")
    print(f"baseline_code = {result.baseline_code}")
    print(f"trimmed_gain_27c_mv_fc = {result.gain_mv_fc:.3f}")
    print(f"gain_mv_fc = {final.gain:.3f}")
    print(f"baseline_mv = {result.baseline_mv:.2f}")
    print(f"baseline_at_corner_mv = {final.baseline_mv:.2f}")
    print(f"injected_charge_fc = {true_charge_fc:.4f}")
    print(f"gain_true_mv_fc = {(final.peak_mv - final.baseline_mv) / true_charge_fc:.3f}")
    print(f"reading_noise_mv = {READING_NOISE_MV:.1f}")
    print(f"pulses_per_code = {result.pulses_per_code}")
    print(f"baselines_per_code = {result.baselines_per_code}")
    print(f"readings = {result.readings + 2}")
    print(f"simulated_readings = {channel.count}")
    print(f"ngspice_runs = {channel.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
