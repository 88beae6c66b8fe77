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


# SERIES RESISTOR SEGMENTS
# A long rppd is drawn as straight segments joined end to end on Metal1, and Magic writes
# each segment as its own rppd, 558 in the drawn blocks against 34 in the schematics. Each
# is a model with a thermal node, and they doubled the time of every channel run. Along a
# chain of segments whose joints reach nothing but capacitors and the two neighbouring
# segments, all of one width, body and parameter set, each run of SECTION segments becomes
# one rppd, with the node between two runs kept, as LVS merges the whole chain in series.
# The layout gives each joint's two end resistances back in length (layout/draw.py,
# RESISTORS), so a joined length takes them back, at the kit's typical sheet resistance;
# the kit's end resistance keeps its value over the corners while the sheet resistance moves
# by 10 %, so a joined run is off by at most 0.1 % at slow_cold and fast_hot.
# A joint's voltage is taken as its share f of the way along its run, (1 - f) of one end
# and f of the other, and each capacitor C on it is projected on that: C (v_p - v_q)^2
# gives the couplings between the nets its two sides reach, of which the positive ones
# are kept. A capacitor between two joints of one run gives C (f_q - f_p)^2 across it. The
# negative couplings left out, C f (1 - f) across a run for each capacitor to another net,
# are the delay of the run's distributed charge; over five sections in series they come to
# a twenty-fifth of a single device's, and the shaper alone then peaks as with every segment
# (940 ns and 101.6 mV/fC at tt, shaper configuration's peaking bench), where one device a
# chain read 956 ns and 98.9 mV/fC.

SHEET_TYPICAL = 260.0      # ohm per square, rppd, the kit's typical corner
END_RESISTANCE = 35e-6     # ohm m, rppd end resistance per unit width (rzspec)
WIDTH_GROWTH = 0.006e-6    # m, rppd drawn width to effective width
HEAD_LENGTH = 0.86e-6      # m, rppd lhead, added to the body length for its capacitance
AREA_CAP = 90e-6           # F/m2, rppd cax, to the body terminal
PERIMETER_CAP = 25e-12     # F/m, rppd cpx, to the body terminal

# The kit's model puts each segment's own capacitance to its body terminal at its two ends,
# half at each: C_end = cax (l + lhead) w / 2 + cpx (l + lhead + w). The segments' ends at the
# joints are projected like any capacitor, and the joined device's own ends are taken off
# again, so that each run keeps the charge of its segments.


def model_end_capacitance(length, width):
    return AREA_CAP * (length + HEAD_LENGTH) * width / 2 + PERIMETER_CAP * (length + HEAD_LENGTH + width)


def parse_rppd(line):
    """(name, [a, b, body], {parameter: text}) of an rppd instance line, or None for others."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() != "rppd":
        return None
    if len(positional) != 4:
        raise MeasurementError(f"rppd line without three terminals: {line!r}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MeasurementError(f"rppd line without {key}: {line!r}")
    if spice_value(params.get("b", "0")) != 0:
        raise MeasurementError(f"rppd with bends cannot be joined: {line!r}")
    return words[0], [net.lower() for net in positional[:3]], params


SECTION = 5               # segments joined into one device; a node is kept between sections


def join_series(lines):
    """Lines with each chain of rppd segments joined into one; returns (lines, segments, resistors)."""
    output, block = [], []
    segments = resistors = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if block:
                raise MeasurementError("subcircuit inside a subcircuit")
            block = [line]
        elif block:
            block.append(line)
            if words and words[0].lower() == ".ends":
                joined, found, made = _join_block(block)
                output += joined
                segments += found
                resistors += made
                block = []
        else:
            output.append(line)
    if block:
        raise MeasurementError("subcircuit without .ends")
    return output, segments, resistors


def _join_block(block):
    ports = {word.lower() for word in block[0].split()[2:] if "=" not in word}
    resistors, uses = {}, {}
    for position, line in enumerate(block[1:-1], 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        device = parse_rppd(line)
        if device is not None:
            name, nets, params = device
            resistors[position] = device
            for end in nets[:2]:
                uses.setdefault(end, []).append(position)
            uses.setdefault(nets[2], []).append(-1)
        elif not words[0].lower().startswith("c"):
            for word in words[1:]:
                if "=" not in word:
                    uses.setdefault(word.lower(), []).append(-1)

    def kind(device):
        _, nets, params = device
        return nets[2], tuple(sorted((key, text.lower()) for key, text in params.items() if key != "l"))

    joints = {net for net, places in uses.items()
              if net not in ports and len(places) == 2 and -1 not in places and places[0] != places[1]
              and kind(resistors[places[0]]) == kind(resistors[places[1]])}
    if not joints:
        return block, 0, 0

    # chains from an end that is no joint, segment by segment
    seen, chains = set(), []
    for start in sorted(resistors):
        if start in seen:
            continue
        nets = resistors[start][1]
        if nets[0] in joints and nets[1] in joints:
            continue
        chain, net = [], nets[1] if nets[0] not in joints else nets[0]
        position, first_end = start, nets[0] if nets[0] not in joints else nets[1]
        places = []
        while True:
            chain.append(position)
            seen.add(position)
            if net not in joints:
                break
            places.append(net)
            position = next(place for place in uses[net] if place != position)
            ends = resistors[position][1][:2]
            net = ends[1] if ends[0] == net else ends[0]
        if len(chain) > 1:
            chains.append((chain, first_end, net, places))
    if any(resistors[place][1][0] in joints and resistors[place][1][1] in joints and place not in seen
           for place in resistors):
        raise MeasurementError("a loop of rppd segments has no end")

    # sections of SECTION segments, each joined into one device, with a kept node between
    share, replaced, added, own = {}, {}, [], {}
    count = 0
    for chain, first_end, last_end, places in chains:
        nodes = [first_end] + places + [last_end]
        for start in range(0, len(chain), SECTION):
            section = chain[start:start + SECTION]
            inner = places[start:start + len(section) - 1]
            low, high = nodes[start], nodes[start + len(section)]
            count += 1
            _join_section(resistors, section, inner, low, high, share, own, replaced)

    caps, kept = dict(own), []
    for position, line in enumerate(block[1:-1], 1):
        words = line.split()
        if position in replaced:
            if replaced[position] is not None:
                kept.append(replaced[position])
            continue
        if words and words[0].lower().startswith("c") and any(word.lower() in share for word in words[1:3]):
            if len(words) < 4:
                raise MeasurementError(f"capacitor without a value: {line!r}")
            value = spice_value(words[3])
            difference = {}
            for word, sign in ((words[1], 1.0), (words[2], -1.0)):
                for net, weight in share.get(word.lower(), ((word.lower(), 1.0),)):
                    difference[net] = difference.get(net, 0.0) + sign * weight
            nets = sorted(difference)
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    coupling = -value * difference[a] * difference[b]
                    if coupling > 0:
                        caps[(a, b)] = caps.get((a, b), 0.0) + coupling
            continue
        kept.append(line)
    existing = {}
    for position, line in enumerate(kept):
        words = line.split()
        if words and words[0].lower().startswith("c"):
            existing.setdefault(tuple(sorted((words[1].lower(), words[2].lower()))), position)
    for pair, value in caps.items():
        if pair in existing:
            words = kept[existing[pair]].split()
            words[3] = number(spice_value(words[3]) + value)
            kept[existing[pair]] = " ".join(words)
        else:
            added.append(f"Cs{len(added)} {pair[0]} {pair[1]} {number(value)}")
    segments = sum(len(chain) for chain, *_ in chains)
    return [block[0], *kept, *added, block[-1]], segments, count


def _join_section(resistors, section, places, first_end, last_end, share, own, replaced):
    """One device for a run of segments; each joint's share of the two ends and the model's own caps."""
    lengths = [spice_value(resistors[place][2]["l"]) for place in section]
    width = spice_value(resistors[section[0]][2]["w"])
    joint_length = 2 * END_RESISTANCE / width * (width + WIDTH_GROWTH) / SHEET_TYPICAL
    total = sum(lengths) + joint_length * (len(section) - 1)
    # each segment's two end resistances count as one joint length
    along, whole = 0.0, sum(lengths) + joint_length * len(section)
    body = resistors[section[0]][1][2]
    ends = [model_end_capacitance(length, width) for length in lengths]
    first_share = ends[0] - model_end_capacitance(total, width)
    last_share = ends[-1] - model_end_capacitance(total, width)
    for index, net in enumerate(places):
        along += lengths[index] + joint_length
        fraction = along / whole
        share[net] = ((first_end, 1 - fraction), (last_end, fraction))
        inner = ends[index] + ends[index + 1]
        first_share += inner * (1 - fraction)
        last_share += inner * fraction
    for end, value in ((first_end, first_share), (last_end, last_share)):
        if end != body and value > 0:
            pair = tuple(sorted((end, body)))
            own[pair] = own.get(pair, 0.0) + value
    name, nets, params = resistors[section[0]]
    words = [name, first_end, last_end, nets[2], "rppd"]
    words += [f"{key}={number(total) if key == 'l' else text}" for key, text in params.items()]
    replaced[section[0]] = " ".join(words)
    for place in section[1:]:
        replaced[place] = None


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
    lines, segments, resistors = join_series(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return fingers, devices, folded, segments, resistors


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
            fingers, devices, folded, segments, resistors = join_file(options.extracted, options.joined)
            print(f"fingers: {fingers} MOS fingers joined into {devices} devices in {options.joined}, "
                  f"{folded} floating nets folded, {segments} rppd segments joined into {resistors}")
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
