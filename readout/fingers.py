"""Parallel MOS fingers of an extracted netlist joined into the schematic's devices.

Run as `python3 -m readout.fingers join EXTRACTED JOINED` to write the joined netlist,
or as `python3 -m readout.fingers count [NETLIST]` (a command bench) to print how many
MOS the simulated netlist holds against the schematic.
"""

import argparse
import os
import sys

from readout.measure import MeasurementError, spice_value

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("ad", "as", "pd", "ps")



def number(farads_or_metres):
    return format(farads_or_metres, ".10g")


def logical_lines(text):
    """Lines with their '+' continuations joined and ';' comments cut."""
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";", 1)[0].rstrip()
        if raw.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS instance line, or None for others."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise MeasurementError(f"MOS line without four terminals: {line!r}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            if not text:
                raise MeasurementError(f"empty parameter {key} in {line!r}")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MeasurementError(f"MOS line without {key}: {line!r}")
    return words[0], [net.lower() for net in positional[:4]], positional[4].lower(), params


# JOINING

def join_text(text):
    """The netlist with the fingers of each device joined; returns (text, fingers, devices).

    Fingers join when model, gate, bulk, l, the pair of source and drain nets and every
    other parameter agree. The joined device takes the first finger's name and
    orientation, the summed w and finger count, and each terminal's summed junction
    area and perimeter. Dummies with all four terminals on one net carry no current and
    no charge, and are left out, as LVS leaves them out.
    """
    lines = logical_lines(text)
    groups, order, output = {}, [], []
    fingers = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            groups.clear()
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if params.get("m", "1") not in ("1", "1.0"):
            raise MeasurementError(f"finger with m={params['m']} cannot be joined: {line!r}")
        fingers += 1
        if drain == gate == source == bulk:
            continue
        fixed = tuple(sorted((key, text.lower()) for key, text in params.items()
                             if key not in ("w", "ng", "m", *JUNCTIONS) and key != "l"))
        key = (model, gate, bulk, frozenset((drain, source)), spice_value(params["l"]), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                           "params": params, "w": 0.0, "ng": 0,
                           "junction": {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}}
            order.append(groups[key])
            output.append(groups[key])
        joined = groups[key]
        joined["w"] += spice_value(params["w"])
        joined["ng"] += int(round(spice_value(params.get("ng", "1"))))
        same = drain == joined["nets"][0]
        for side, other in (("d", "s"), ("s", "d")):
            target = side if same else other
            joined["junction"]["a" + target] += spice_value(params.get("a" + side, "0"))
            joined["junction"]["p" + target] += spice_value(params.get("p" + side, "0"))
    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        params = dict(item["params"])
        params["w"] = number(item["w"])
        params["ng"] = str(item["ng"])
        for key in JUNCTIONS:
            params[key] = number(item["junction"][key])
        params.pop("m", None)
        words = [item["name"], *item["nets"], item["model"]]
        words += [f"{key}={text}" for key, text in params.items()]
        written.append(" ".join(words))
    return "\n".join(written) + "\n", fingers, len(order)


# COUNTING

def subcircuits(text):
    """{name: [(instance words)]} of every .subckt in a netlist, and its top-level lines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"unnamed subcircuit: {line!r}")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def mos_count(cells, cell, stack=()):
    """MOS devices inside `cell`, its subcircuit instances expanded."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    if cell in stack:
        raise MeasurementError(f"subcircuit {cell} instantiates itself")
    total = 0
    for line in cells[cell]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        if parse_mos(line) is not None:
            total += 1
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if positional and positional[-1] in cells:
            total += mos_count(cells, positional[-1], (*stack, cell))
    return total


# COMMANDS

def join_file(source, target):
    with open(source) as handle:
        text, fingers, devices = join_text(handle.read())
    if devices == 0:
        raise MeasurementError(f"no MOS in {source}")
    with open(target, "w") as handle:
        handle.write(text)
    return fingers, devices


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.fingers")
    commands = parser.add_subparsers(dest="command", required=True)
    join = commands.add_parser("join")
    join.add_argument("extracted")
    join.add_argument("joined")
    count = commands.add_parser("count")
    count.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    count.add_argument("--schematic", default="cells/core.sp")
    count.add_argument("--cell", default="core")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        if options.command == "join":
            fingers, devices = join_file(options.extracted, options.joined)
            print(f"fingers: {fingers} MOS fingers joined into {devices} devices in {options.joined}")
            return 0
        if not options.netlist:
            raise MeasurementError("no netlist given and SIGNOFF_NETLIST is not set")
        with open(options.netlist) as handle:
            simulated = mos_count(subcircuits(handle.read()), options.cell)
        with open(options.schematic) as handle:
            drawn = mos_count(subcircuits(handle.read()), options.cell)
        if drawn == 0:
            raise MeasurementError(f"no MOS in {options.cell} of {options.schematic}")
        print(f"mos_simulated = {simulated}")
        print(f"mos_schematic = {drawn}")
        print(f"mos_difference = {simulated - drawn}")
    except (OSError, MeasurementError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
