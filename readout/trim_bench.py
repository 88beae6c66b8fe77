"""Trim bench: the production trim run on the channel netlist at one corner or sample.

Trims at 27 C, 3.3 V and 1 nA at the corner's process, then reads the gain at the
corner's own supply and temperature. Run from the project root by signoff, which
sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
"""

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
STEP_START = 2e-6
STEP_MID = STEP_START + 5e-9   # middle of the 10 ns test edge
TEST_CAPACITANCE = 50e-15
CONDITION_TOLERANCE = 0.05     # C and V: simulated against intended conditions
PIN_RESISTANCE = 1e3           # rgainN and rbaseN of the fixture

CHANNEL = """.include {header}
.include {netlist}
.include {root}/cells/shaper.sp
.include {root}/cells/channel.sp
.temp {temp}
.param vsup={vsup} vstart={vstart} ileak=1n gcode={gain_code} bcode={baseline_code}
.include {root}/benches/fixture.sp
"""

DECK = """trim reading {name}
""" + CHANNEL + """{seed}vtest tsrc 0 pwl(0 1.5 2u 1.5 2.01u {low})
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out therm vdd i(vtest)
tran {step} {stop} 0 10n
wrdata {name}_tran.dat v(out) i(vtest) v(therm) v(vdd)
wrnodev {name}_nodes.txt
quit 0
.endc
.end
"""

# A reading at new codes starts from the operating point of the last reading,
# carried over in a DC sweep. At vhold = 1 a current into each changed pin holds
# it at its old level through the fixture's pin resistor, and at vhold = 0 every
# pin sits at its new level. From fixed seeds alone the operating point fell to
# the transient fallback at slow_cold for many codes.
STEP = """code step {name}
""" + CHANNEL + """.include {seed}
vtest tsrc 0 1.5
vhold hold 0 1
{holds}
.control
dc vhold 1 0 -0.05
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
    """Reads of the simulated channel through ngspice, one deck a reading."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.count = 0
        self.last = None

    def simulate(self, gain_code, baseline_code, temp, vdd, with_pulse):
        self.count += 1
        name = f"reading{self.count:02d}"
        failures = []
        settings = dict(
            name=name, header=self.header, netlist=self.netlist, root=ROOT, temp=temp,
            vsup=vdd, vstart=vdd, gain_code=gain_code, baseline_code=baseline_code,
            low=1.5 - STEP_VOLTS if with_pulse else 1.5,
            step="2n" if with_pulse else "10n", stop="11u" if with_pulse else "2u")
        step_mid = STEP_MID
        for attempt, start in enumerate(self._starts(gain_code, baseline_code, temp, vdd)):
            label = name if attempt == 0 else f"{name}_retry{attempt}"
            seeds = f".include {ROOT}/benches/seeds.sp\n"
            try:
                if start == "power-up":
                    step_mid = POWER_UP_STEP + (STEP_MID - STEP_START)
                    stop = POWER_UP_STEP + (9e-6 if with_pulse else 1e-6)
                    deck = POWER_UP.format(power_up_stop=f"{stop:.6e}", **{**settings, "vstart": 0})
                elif start == "step":
                    seeds += f".include {self._step(label, gain_code, baseline_code, temp, vdd)}\n"
                    deck = DECK.format(seed=seeds, **settings)
                else:
                    deck = DECK.format(seed=seeds, **settings)
                run(deck, self.folder, label)
                break
            except SimulationError as error:
                failures.append(str(error))
        else:
            raise SimulationError("; ".join(failures))
        wave = measure.read_table(self.folder / f"{name}_tran.dat",
                                  ["time", "v(out)", "i(vtest)", "v(therm)", "v(vdd)"])
        simulated_temp = 27.0 + (float(wave["v(therm)"][-1]) - 1.0) / 0.01
        simulated_vdd = float(wave["v(vdd)"][-1])
        if abs(simulated_temp - temp) > CONDITION_TOLERANCE or abs(simulated_vdd - vdd) > CONDITION_TOLERANCE:
            raise SimulationError(
                f"{name}: simulated {simulated_temp:.2f} C and {simulated_vdd:.3f} V, "
                f"meant {temp} C and {vdd} V")
        time, out = wave["time"], wave["v(out)"]
        if step_mid == STEP_MID:
            base = measure.baseline(time, out, step_mid - 1e-6, step_mid - 5e-9)
            rest = float(out[0])
        else:
            base = measure.baseline(time, out, step_mid - 0.2e-3, step_mid - 5e-9)
            rest = measure.value_at(time, out, step_mid - 1e-3)
        if abs(base - rest) > 1e-3:
            raise SimulationError(f"{name}: output not at rest before the test step")
        self.last = dict(codes=(gain_code, baseline_code), conditions=(temp, vdd),
                         nodeset=self._nodeset(name))
        result = {"baseline": base, "temp": simulated_temp, "vdd": simulated_vdd, "time": time, "out": out}
        if with_pulse:
            _, peak_value = measure.peak(time, out, step_mid, step_mid + 4e-6)
            window = (time >= step_mid - 20e-9) & (time <= step_mid + 1e-6)
            charge = abs(float(np.trapezoid(wave["i(vtest)"][window], time[window])))
            result.update(peak=peak_value, end=float(out[-1]), charge=charge)
        return result

    def _nodeset(self, name):
        """The node voltages at the end of a run, as .nodeset cards in a file."""
        try:
            lines = (self.folder / f"{name}_nodes.txt").read_text().splitlines()
        except OSError as error:
            raise SimulationError(f"{name}: no node voltages: {error}") from error
        cards = [".nodeset " + line[len(".ic "):] for line in lines if line.startswith(".ic ")]
        if not cards:
            raise SimulationError(f"{name}: no node voltages were written")
        path = self.folder / f"{name}_nodeset.sp"
        path.write_text("\n".join(cards) + "\n")
        return path

    def _starts(self, gain_code, baseline_code, temp, vdd):
        """Ways to start a reading, in turn: from the last reading, from the fixed seeds, from power-up."""
        starts = ["seeds", "power-up"]
        if self.last and self.last["conditions"] == (temp, vdd):
            starts.insert(0, "step")
        return starts

    def _step(self, name, gain_code, baseline_code, temp, vdd):
        """Carry the last operating point over to new codes; returns the nodeset file."""
        if self.last["codes"] == (gain_code, baseline_code):
            return self.last["nodeset"]
        step_name = f"{name}_step"
        run(STEP.format(name=step_name, header=self.header, netlist=self.netlist, root=ROOT,
                        temp=temp, vsup=vdd, vstart=vdd, gain_code=gain_code, baseline_code=baseline_code,
                        seed=self.last["nodeset"],
                        holds=hold_sources(self.last["codes"], (gain_code, baseline_code), vdd)),
            self.folder, step_name)
        return self._nodeset(step_name)

    def reading(self, gain_code, baseline_code, temp=TRIM_TEMP, vdd=TRIM_VDD):
        shot = self.simulate(gain_code, baseline_code, temp, vdd, with_pulse=True)
        return trim.Reading(
            baseline_mv=shot["baseline"] * 1e3, peak_mv=shot["peak"] * 1e3,
            end_mv=shot["end"] * 1e3, charge_fc=TEST_CAPACITANCE * STEP_VOLTS * 1e15), shot

    def pulse_reading(self, gain_code, baseline_code):
        return self.reading(gain_code, baseline_code)[0]

    def baseline_reading(self, gain_code, baseline_code):
        return self.simulate(gain_code, baseline_code, TRIM_TEMP, TRIM_VDD, with_pulse=False)["baseline"] * 1e3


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

        result = trim.trim(channel.pulse_reading, channel.baseline_reading)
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
    print(f"readings = {channel.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
