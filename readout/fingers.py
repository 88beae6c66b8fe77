"""Parallel MOS fingers of an extracted netlist joined into the schematic's devices.

Run as `python3 -m readout.fingers join EXTRACTED JOINED` to write the joined netlist,
or as `python3 -m readout.fingers count [NETLIST]` (a command bench) to print how many
MOS the simulated netlist holds against the schematic, whose files are each given with
--schematic.
"""

import argparse
import os
import sys

import numpy

from readout.measure import MeasurementError, spice_value

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KIT_DEVICES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "npn13g2", "npn13g2l", "npn13g2v"}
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


# FLOATING NETS
# Magic gives each rppd body a net of its own, tied to ground by 1e15 ohm and joined to
# its neighbours by capacitors alone. A chain of such nets made the shaper's transient
# fifteen times slower with the same timepoints, so each is folded into the capacitors
# between the nets it couples: the capacitance matrix's Schur complement, exact for a
# node that only capacitors reach.

def fold_floating(lines):
    """Lines with every capacitor-only net that carries an Rfloat folded away; returns (lines, count)."""
    floating = set()
    devices = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith("rfloat"):
            floating.add(words[1])
        elif words[0].lower() == ".subckt":
            devices.update(words[2:])
        elif not words[0].lower().startswith("c"):
            devices.update(word for word in words[1:] if "=" not in word)
    floating -= devices
    if not floating:
        return lines, 0
    caps, kept = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("rfloat") and words[1] in floating:
            continue
        if words and words[0].lower().startswith("c") and (words[1] in floating or words[2] in floating):
            caps.append((words[1], words[2], spice_value(words[3])))
            continue
        kept.append(line)
    inner = sorted(floating)
    outer = sorted({net for a, b, _ in caps for net in (a, b)} - floating)
    index = {net: position for position, net in enumerate(inner + outer)}
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, value in caps:
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    count = len(inner)
    inner_block = matrix[:count, :count]
    if numpy.linalg.matrix_rank(inner_block) < count:
        raise MeasurementError("a group of floating nets couples to no other net")
    reduced = matrix[count:, count:] - matrix[count:, :count] @ numpy.linalg.solve(inner_block, matrix[:count, count:])
    existing = {}
    for position, line in enumerate(kept):
        words = line.split()
        if words and words[0].lower().startswith("c") and not words[0].startswith("*"):
            existing[frozenset(words[1:3])] = position
    added = []
    for i, a in enumerate(outer):
        for j in range(i + 1, len(outer)):
            value = -reduced[i, j]
            if value <= 1e-21:
                continue
            pair = frozenset((a, outer[j]))
            if pair in existing:
                words = kept[existing[pair]].split()
                words[3] = number(spice_value(words[3]) + value)
                kept[existing[pair]] = " ".join(words)
            else:
                added.append(f"Cf{len(added)} {a} {outer[j]} {number(value)}")
    ends = next(position for position in range(len(kept) - 1, -1, -1) if kept[position].lower().startswith(".ends"))
    return kept[:ends] + added + kept[ends:], count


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
    """MOS devices inside `cell`, its subcircuit instances expanded.

    An instance of a subcircuit that none of the files holds fails, rather than
    counting as no MOS, so a level above its leaves needs every file of the levels below.
    """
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
        if not positional or positional[-1] in KIT_DEVICES:
            continue
        if positional[-1] not in cells:
            raise MeasurementError(f"{words[0]} in {cell} is an instance of {positional[-1]}, which no file holds")
        total += mos_count(cells, positional[-1], (*stack, cell))
    return total


def read_subcircuits(paths):
    text = ""
    for path in paths:
        with open(path) as handle:
            text += handle.read() + "\n"
    return subcircuits(text)


# COMMANDS

def join_file(source, target):
    with open(source) as handle:
        text, fingers, devices = join_text(handle.read())
    if devices == 0:
        raise MeasurementError(f"no MOS in {source}")
    lines, folded = fold_floating(text.splitlines())
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return fingers, devices, folded


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.fingers")
    commands = parser.add_subparsers(dest="command", required=True)
    join = commands.add_parser("join")
    join.add_argument("extracted")
    join.add_argument("joined")
    count = commands.add_parser("count")
    count.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    count.add_argument("--schematic", action="append",
                       help="a file of the schematic, given once for each file of a hierarchy (default cells/core.sp)")
    count.add_argument("--cell", default="core")
    options = parser.parse_args(sys.argv[1:] if arguments is None else arguments)
    try:
        if options.command == "join":
            fingers, devices, folded = join_file(options.extracted, options.joined)
            print(f"fingers: {fingers} MOS fingers joined into {devices} devices in {options.joined}, "
                  f"{folded} floating nets folded")
            return 0
        if not options.netlist:
            raise MeasurementError("no netlist given and SIGNOFF_NETLIST is not set")
        simulated = mos_count(read_subcircuits([options.netlist]), options.cell)
        schematic = options.schematic or ["cells/core.sp"]
        drawn = mos_count(read_subcircuits(schematic), options.cell)
        if drawn == 0:
            raise MeasurementError(f"no MOS in {options.cell} of {', '.join(schematic)}")
        print(f"mos_simulated = {simulated}")
        print(f"mos_schematic = {drawn}")
        print(f"mos_difference = {simulated - drawn}")
    except (OSError, MeasurementError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
