"""Capacitance figures of the extracted core, read from the netlist that signoff simulates.

Run as `python3 -m readout.extracted [NETLIST]`; NETLIST defaults to $SIGNOFF_NETLIST.
"""

import os
import sys

from readout.measure import MeasurementError, spice_value

CELL = "core"
MIM_AREA = 1.5e-3           # F/m2, cap_carea of the kit's cmim_core at its typical corner
# The kit's cap_cmim hands l and w to cmim_core in um, so its CJSW of 40e-18 is per um of
# perimeter (0.9 fF on a 50 fF cap), not per metre.
MIM_PERIMETER = 40e-12      # F/m
FEEDBACK_PAIRS = {
    # name: (feedback nets, replica nets, replica units)
    "pmos": (("out1", "in"), ("out1", "in2"), 10),
    "nmos": (("in2", "out2"), ("out2", "sum1"), 5),
}
SUPPLY_SIDE = ("vdd",)
TEST_PLATES = ("test", "in")
TEST_NOMINAL = 50e-15       # F, Ct_nom



def capacitors(text, cell=CELL):
    """Every capacitance between two nets of `cell`: extracted C elements and cap_cmim devices.

    A cmim counts at its drawn area and perimeter, since the kit's model adds nothing else.
    Returns a list of (net, net, farads, is_device).
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, inside, seen_cell = [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
            seen_cell = seen_cell or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MeasurementError(f"capacitor line too short: {line!r}")
            found.append((words[1].lower(), words[2].lower(), spice_value(words[3], strict=False), False))
        elif inside and keyword.startswith("x") and "cap_cmim" in [word.lower() for word in words]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width, length = spice_value(params["w"], strict=False), spice_value(params["l"], strict=False)
            except KeyError as error:
                raise MeasurementError(f"cmim without {error}: {line!r}") from error
            farads = MIM_AREA * width * length + 2 * MIM_PERIMETER * (width + length)
            found.append((words[1].lower(), words[2].lower(), farads, True))
    if not seen_cell:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return found


def between(found, first, second, wiring_only=False):
    """Total capacitance between two nets, and the number of cmim devices among it."""
    pair = {first, second}
    total = sum(farads for a, b, farads, device in found if {a, b} == pair and not (wiring_only and device))
    devices = sum(1 for a, b, _, device in found if device and {a, b} == pair)
    return total, devices


def balance_percent(found, feedback, replica, units, wiring_only=False):
    """Capacitance across the feedback unit against the mean across one replica unit, in percent."""
    feedback_total, feedback_devices = between(found, *feedback, wiring_only=wiring_only)
    replica_total, replica_devices = between(found, *replica, wiring_only=wiring_only)
    if feedback_devices != 1 or replica_devices != units:
        raise MeasurementError(
            f"expected 1 and {units} cmim units, found {feedback_devices} across {feedback} "
            f"and {replica_devices} across {replica}")
    return 100.0 * (feedback_total / (replica_total / units) - 1.0)


def test_capacitance(found):
    """Ct with its wiring from test to in, and its error from Ct_nom in percent."""
    total, devices = between(found, *TEST_PLATES)
    if devices != 1:
        raise MeasurementError(f"expected one cmim from test to in, found {devices}")
    return total, 100.0 * (total / TEST_NOMINAL - 1.0)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("extracted: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            found = capacitors(handle.read())
        if not any(not device for *_, device in found):
            raise MeasurementError("no wiring capacitance: not an extracted netlist")
        coupling = sum(between(found, "in", net)[0] for net in SUPPLY_SIDE)
        print(f"in_vdd_ff = {coupling * 1e15:.4f}")
        test_total, test_error = test_capacitance(found)
        print(f"test_in_ff = {test_total * 1e15:.4f}")
        print(f"test_in_wiring_ff = {between(found, *TEST_PLATES, wiring_only=True)[0] * 1e15:.4f}")
        print(f"test_cap_offset_pct = {test_error:.4f}")
        print(f"test_cap_error_pct = {abs(test_error):.4f}")
        for name, (feedback, replica, units) in FEEDBACK_PAIRS.items():
            balance = balance_percent(found, feedback, replica, units)
            print(f"{name}_balance_pct = {balance:.4f}")
            print(f"{name}_imbalance_pct = {abs(balance):.4f}")
            wiring = balance_percent(found, feedback, replica, units, wiring_only=True)
            print(f"{name}_wiring_balance_pct = {wiring:.3f}")
        wiring = sum(farads for *_, farads, device in found if not device)
        print(f"wiring_ff = {wiring * 1e15:.2f}")
    except (OSError, MeasurementError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
