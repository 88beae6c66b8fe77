import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
WIRE = 0.4  # stubs, tracks and via pads
PITCH = 1.0  # channel tracks
MIM_AREA = 5600.0  # the kit allows 5625 um2 per MIM
GAP = 1.0  # between the upright actives of a string, as in the reset units
TIE = 0.5
RES_PITCH = 2.0
RSH = 260.0  # rppd ohm per square
RZ = 35.0  # rppd end resistance, ohm um


# NETLIST
def read_netlist(path):
    """Subcircuits of a SPICE file: ports, and each instance's nets, model and sizes."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "devices": {}}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["devices"][words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return circuits


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.cells = {}  # kit PCell variants and reset units

    def pcell(self, name, **params):
        key = (name, *sorted(params.items()))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, rotation, mirror, x, y)))

    def box(self, cell, layer, box):
        cell.shapes(self.layers[layer]).insert(box)

    def rect(self, cell, layer, x1, y1, x2, y2):
        self.box(cell, layer, db.DBox(x1, y1, x2, y2))

    def square(self, cell, layer, x, y, size):
        self.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cell, x, y, bottom, top):
        """Single cuts on WIRE pads, for the amplifiers' channels."""
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        for level in range(low, high + 1):
            self.square(cell, METALS[level], x, y, WIRE)
        for level in range(low, high):
            self.square(cell, VIAS[level], x, y, 0.19)

    def via_stack(self, cell, x, y, bottom, top):
        self.place(cell, self.pcell("via_stack", b_layer=bottom, t_layer=top), x, y)

    def label(self, cell, pins):
        for net, (layer, box) in pins.items():
            cell.shapes(self.layout.layer(LAYER[layer][0], 25)).insert(db.DText(net, box.center().x, box.center().y))

    def boxes(self, cell, layer):
        found = [shape.dbbox() for shape in cell.each_shape(self.layers[layer])]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def active(self, cell):
        return max(self.boxes(cell, "Activ"), key=lambda box: box.area())

    def strap(self, cell, layer, start, end, width):
        """A straight wire of width from point start to point end, its ends squared off at half width."""
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise ValueError(f"strap on {layer} from {start} to {end} is not straight")
        half = width / 2
        self.rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def write(self, top, ports):
        """Port labels in the top cell, then build/layout/TOP.gds."""
        self.label(top, ports)
        out = ROOT / "build" / "layout" / f"{top.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        return out


def area(box):
    return db.Region(box.to_itype(0.001))


def mim(drawing, cell, width, length, x, y):
    drawing.place(cell, drawing.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u"), x, y)
    return db.DBox(x, y, x + width, y + length)


def plate(drawing, box):
    """The TopMetal1 top plate that the cmim PCell draws on a MIM box."""
    cell = drawing.pcell("cmim", w=f"{box.width():g}u", l=f"{box.height():g}u")
    return drawing.boxes(cell, "TopMetal1")[0].moved(db.DVector(box.left, box.bottom))


def mim_pieces(device):
    """Side and count of the equal squares that a large cap is split into."""
    area = microns(device["params"]["w"]) * microns(device["params"]["l"])
    count = math.ceil(area / MIM_AREA)
    return round(math.sqrt(area / count), 2), count


# AMPLIFIER WIRING
class Wiring:
    """Metal3 stubs from terminals to Metal4 tracks, kept per net to catch two nets that touch."""

    def __init__(self, drawing, cell):
        self.drawing, self.cell = drawing, cell
        self.tracks, self.shapes = {}, []

    def add(self, net, layer, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2)
        self.drawing.box(self.cell, layer, box)
        self.shapes.append((net, layer, box))

    def reach(self, net, y, x):
        low, high = self.tracks.get((net, y), (x, x))
        self.tracks[(net, y)] = (min(low, x), max(high, x))

    def drop(self, net, x, y):
        self.drawing.via(self.cell, x, y, "Metal3", "Metal4")
        self.reach(net, y, x)

    def stub(self, net, terminal, track, dx=0.0, layer="Metal4"):
        metal, box, x = terminal
        x += dx
        y = box.center().y
        self.drawing.via(self.cell, x, y, metal, "Metal3")
        self.add(net, "Metal3", x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
        self.drawing.via(self.cell, x, track, "Metal3", layer)
        if layer == "Metal4":
            self.reach(net, track, x)

    def spine(self, net, x, rail, *tracks):
        """Metal3 from the Metal2 rail at height rail to tracks of net."""
        for y in tracks:
            self.drop(net, x, y)
        self.drawing.via(self.cell, x, rail, "Metal3", "Metal2")
        self.add(net, "Metal3", x - 0.2, min(rail, *tracks) - 0.2, x + 0.2, max(rail, *tracks) + 0.2)

    def tab(self, net, layer, x, y1, y2, landings):
        """Cap plate tab on TopMetal1 or Metal5, landing on tracks or rails at (y, metal)."""
        width = 1.7 if layer == "TopMetal1" else 1.0
        low, high = min(y1, y2, *(y - 0.7 for y, _ in landings)), max(y1, y2, *(y + 0.7 for y, _ in landings))
        self.add(net, layer, x - width / 2, low, x + width / 2, high)
        for y, metal in landings:
            if layer == "TopMetal1":
                self.drawing.square(self.cell, "Metal5", x, y, 1.0)
                self.drawing.square(self.cell, "TopVia1", x, y, 0.42)
            self.drawing.via(self.cell, x, y, "Metal5", metal)
            if metal == "Metal4":
                self.reach(net, y, x)

    def edge_pin(self, net, y):
        self.reach(net, y, 0.2)
        return "Metal4", db.DBox(0.0, y - 0.2, 0.4, y + 0.2)

    def finish(self):
        for (net, y), (low, high) in self.tracks.items():
            self.add(net, "Metal4", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
        clashes = [f"{net} and {other} on {layer} at {box.center()}"
                   for index, (net, layer, box) in enumerate(self.shapes)
                   for other, other_layer, other_box in self.shapes[index + 1:]
                   if net != other and layer == other_layer and box.enlarged(0.3, 0.3).overlaps(other_box)]
        if clashes:
            raise RuntimeError("wires touch: " + "; ".join(clashes))


def tracks(names, bottom):
    return {net: bottom + (index + 0.5) * PITCH for index, net in enumerate(names) if net}


def rails(drawing, cell, width, spans):
    pins = {}
    for net, (bottom, top) in spans.items():
        drawing.rect(cell, "Metal1", 0, bottom, width, top)
        drawing.rect(cell, "Metal2", 0, bottom, width, top)
        x = 0.5
        while x + 0.5 < width:
            for y in (bottom + 0.5, top - 0.5):
                drawing.square(cell, "Via1", x, y, 0.19)
            x += 1.0
        pins[net] = ("Metal2", db.DBox(0, bottom, width, top))
    return pins


# AMPLIFIER DEVICES
def part(devices, name):
    """A netlist MOS, or one of two halves of it under a suffixed name (xp1a, xq2b0)."""
    return (devices[name], 1) if name in devices else (devices[name[:-1]], 2)


def fingers(device, share=1):
    return int(device["params"].get("ng", "1")) // share


def active_width(device, share=1):
    return fingers(device, share) * (microns(device["params"]["l"]) + 0.38) + 0.3


def finger_width(device):
    return microns(device["params"]["w"]) / fingers(device)


def row_top(devices, items):
    return max(finger_width(part(devices, name)[0]) for name, _ in items) + 0.72


def mos(drawing, parent, name, device, share, x, y, flip=False, screen=False):
    """One part of a MOS with its active's lower left corner at (x, y), flip turning it upside down.

    screen puts the drain bus on Metal3 over a Metal2 screen on the source, so that the gates see
    the source rather than the drain bus. Returns the terminals as (metal, box, stub x) and the
    extent, in the parent's coordinates.
    """
    nmos = device["model"].endswith("nmos")
    params = device["params"]
    kit_cell = drawing.pcell("nmosHV" if nmos else "pmosHV", w=f"{microns(params['w']) / share:g}u",
                             l=params["l"], ng=str(fingers(device, share)))
    cell = drawing.layout.create_cell(f"{parent.name}_{name}")
    drawing.place(cell, kit_cell, 0, 0)
    active = drawing.active(kit_cell)
    top, right = active.top, active.right
    gates = drawing.boxes(kit_cell, "GatPoly")
    strips = drawing.boxes(kit_cell, "Metal1")

    # gate bar (the PCell leaves every gate uncontacted)
    drawing.rect(cell, "GatPoly", gates[0].left, top + 0.18, gates[-1].right, top + 0.72)
    for gate in gates:
        drawing.square(cell, "Cont", gate.center().x, top + 0.45, 0.16)
    gate_bar = db.DBox(-0.8, top + 0.25, gates[-1].right, top + 0.65)

    # drain bus
    drains = strips[1::2]
    for strip in drains:
        drawing.rect(cell, "Metal1", strip.center().x - 0.105, top / 2 - 0.2, strip.center().x + 0.105, top / 2 + 0.2)
        drawing.square(cell, "Via1", strip.center().x, top / 2, 0.19)
    drain_bus = db.DBox(drains[0].center().x - 0.2, top / 2 - 0.2, drains[-1].center().x + 0.2, top / 2 + 0.2)
    bus_metal = "Metal2"
    if screen:
        bus_metal = "Metal3"
        band = area(db.DBox(strips[0].left - 0.3, 0.2, strips[-1].right, top - 0.2))
        for strip in drains:
            drawing.square(cell, "Metal2", strip.center().x, top / 2, 0.4)
            drawing.square(cell, "Via2", strip.center().x, top / 2, 0.19)
            band -= area(db.DBox(strip.center().x - 0.45, top / 2 - 0.45, strip.center().x + 0.45, top / 2 + 0.45))
        cell.shapes(drawing.layers["Metal2"]).insert(band)
        for strip in strips[0::2]:
            drawing.rect(cell, "Metal1", strip.center().x - 0.105, top / 2 - 0.2, strip.center().x + 0.105, top / 2 + 0.2)
            drawing.square(cell, "Via1", strip.center().x, top / 2, 0.19)

    # source bus and body tie
    for strip in strips[0::2]:
        drawing.rect(cell, "Metal1", strip.left, -0.6, strip.right, strip.bottom)
    source_bus = db.DBox(strips[0].left, -1.0, right + 0.8, -0.6)
    tap = drawing.pcell("ptap1" if nmos else "ntap1", w=f"{right:g}u", l="1u")  # ntap1 1 um wide for NBL.a
    drawing.place(cell, tap, 0, -2.3)
    tied = device["nets"][3] == device["nets"][2]
    if tied:
        drawing.rect(cell, "Metal1", 0.08, -1.6, right - 0.08, -0.6)
    well = db.DBox(-0.62, -2.92, right + 0.62, top + 0.62)
    if not nmos:
        drawing.box(cell, "NWell", well)

    for layer, box in (("Metal1", gate_bar), (bus_metal, drain_bus), ("Metal1", source_bus)):
        drawing.box(cell, layer, box)
    transform = db.DCplxTrans(1.0, 0, flip, x, y)
    drawing.place(parent, cell, x, y, mirror=flip)
    terminals = {
        "nets": device["nets"], "extent": cell.dbbox().transformed(transform),
        "g": ("Metal1", gate_bar.transformed(transform), x - 0.6),
        "d": (bus_metal, drain_bus.transformed(transform), x + drain_bus.center().x),
        "s": ("Metal1", source_bus.transformed(transform), x + right + 0.6),
    }
    if not tied:
        terminals["b"] = ("Metal1", db.DBox(0.08, -2.12, right - 0.08, -1.48).transformed(transform), x + right / 2)
    if not nmos:
        terminals["well"] = well.transformed(transform)
    return terminals


def row(drawing, cell, devices, items, x, y, flip=False, screened=()):
    """MOS parts left to right, items of (name, gap before); returns them and the row's end."""
    placed = {}
    for name, gap in items:
        device, share = part(devices, name)
        x += gap
        placed[name] = mos(drawing, cell, name, device, share, x, y, flip, screen=name in screened)
        x += active_width(device, share)
    return placed, x


def link(wiring, placed, channels, rails=None):
    """Stubs from drains, gates and sources to a Metal2 rail, or else to the first channel with the net.

    A net in no channel (the input gate) is left to the caller.
    """
    for terminals in placed.values():
        for terminal, net in zip("dgs", terminals["nets"]):
            if rails and net in rails:
                wiring.stub(net, terminals[terminal], rails[net], layer="Metal2")
                continue
            for channel in channels:
                if net in channel:
                    wiring.stub(net, terminals[terminal], channel[net])
                    break


# SERIES STRINGS
# Each string is drawn like the core's reset units: upright devices in one row, linked at head and
# foot in turn, the gates joined in poly and brought to a Metal2 bus, and a tie strip at the left
# that carries the well of a PMOS string to its start. Both ends of an even string sit at the foot,
# which faces the channel above once the string is mirrored into place.
def draw_string(drawing, devices, names, well=None):
    order = [devices[name] for name in names]
    pmos = order[0]["model"].endswith("pmos")
    width, length = microns(order[0]["params"]["w"]), microns(order[0]["params"]["l"])
    if len(order) % 2:
        raise ValueError(f"string {names[0]} must have an even number of devices")
    start = next(net for net in (order[0]["nets"][0], order[0]["nets"][2])
                 if net not in (order[1]["nets"][0], order[1]["nets"][2]))
    nodes, node = [], start
    for device in order:
        node = device["nets"][2] if node == device["nets"][0] else device["nets"][0]
        nodes.append(node)
    if pmos and well != start:
        raise ValueError(f"string {names[0]} ties its well to its start, {start}, not {well}")
    cell = drawing.layout.create_cell(f"string_{names[0]}")

    # floor plan
    tie_x, foot = 1.0, 1.0
    active_x = [tie_x + TIE + GAP + index * (width + GAP) for index in range(len(order))]
    right = active_x[-1] + width
    span = math.ceil((right + 1.0) * 10) / 10
    device = drawing.pcell("pmosHV" if pmos else "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng="1")
    head = foot + drawing.active(device).width()
    gate_y = foot + round((length + 0.68) / 2 / 0.005) * 0.005

    # devices, gates joined in poly
    for x in active_x:
        drawing.place(cell, device, x + width, foot, rotation=90)
    for index, (x1, x2) in enumerate(zip(active_x, active_x[1:])):
        y = head - 0.27 if index % 2 == 0 else foot + 0.03
        drawing.rect(cell, "Metal1", x1, y, x2 + width, y + 0.24)
        drawing.rect(cell, "GatPoly", x1 + width + 0.1, gate_y - 0.25, x2 - 0.1, gate_y + 0.25)
    middle = (len(order) - 2) // 2
    contact_x = (active_x[middle] + width + active_x[middle + 1]) / 2
    drawing.square(cell, "Cont", contact_x, gate_y, 0.16)
    drawing.square(cell, "Metal1", contact_x, gate_y, 0.42)
    drawing.square(cell, "Via1", contact_x, gate_y, 0.19)
    drawing.rect(cell, "Metal2", 0, gate_y - 0.25, span, gate_y + 0.25)

    # implants, well and tie strip
    drawing.rect(cell, "ThickGateOx", 0, foot - 1.0, span, head + 1.0)
    if pmos:
        drawing.rect(cell, "NWell", 0, foot - 1.0, span, head + 1.0)
        drawing.rect(cell, "pSD", active_x[0] - 0.4, foot - 0.3, right + 0.4, head + 0.3)
    else:
        drawing.rect(cell, "pSD", tie_x - 0.1, foot - 0.1, tie_x + TIE + 0.1, head + 0.1)
    drawing.rect(cell, "Activ", tie_x, foot, tie_x + TIE, head)
    drawing.rect(cell, "Metal1", tie_x, foot, tie_x + TIE, head)
    y = foot + 0.2
    while y + 0.2 < head:
        drawing.square(cell, "Cont", tie_x + TIE / 2, y, 0.16)
        y += 1.0
    if pmos:
        drawing.rect(cell, "Metal1", tie_x, foot + 0.03, active_x[0] + width, foot + 0.27)

    ends = {start: (active_x[0] + width / 2, foot + 0.15), nodes[-1]: (active_x[-1] + width / 2, foot + 0.15)}
    inner = {net: (active_x[index] + width + GAP / 2, head - 0.15 if index % 2 == 0 else foot + 0.15)
             for index, net in enumerate(nodes[:-1])}
    return cell, {"span": span, "height": head + 1.0, "ends": ends, "inner": inner,
                  "gate": (order[0]["nets"][1], gate_y), "start": start, "end": nodes[-1]}


def place_string(drawing, cell, string, x, top):
    """A string mirrored so that its foot faces up, its top edge at top; returns its terminals."""
    child, places = string
    drawing.place(cell, child, x, top, mirror=True)
    terminals = []
    for net, (lx, ly) in {**places["ends"], **places["inner"]}.items():
        box = db.DBox(x + lx - 0.2, top - ly - 0.2, x + lx + 0.2, top - ly + 0.2)
        terminals.append((net, ("Metal1", box, x + lx)))
    net, gate_y = places["gate"]
    terminals.append((net, ("Metal2", db.DBox(x, top - gate_y - 0.25, x + places["span"], top - gate_y + 0.25), x + 0.4)))
    return terminals


# RESISTORS
# A long rppd is drawn as an even number of equal upright segments joined by Metal1 at their
# heads, both ends at the top. Every joint adds two end resistances, which the segments give
# back in length so that the string keeps the schematic's value.
def draw_resistor(drawing, cell, device, x, top, segment):
    width, total = microns(device["params"]["w"]), microns(device["params"]["l"])
    count = 2 * math.ceil(total / (2 * segment))
    joint = 2 * RZ / width * (width + 0.006) / RSH
    length = round((total - joint * (count - 1)) / count / 0.005) * 0.005
    segment = drawing.pcell("rppd", w=device["params"]["w"], l=f"{length:g}u", b="0")
    bottom = top - length - 0.43
    for index in range(count):
        drawing.place(cell, segment, x + index * RES_PITCH, bottom)
    for index in range(count - 1):
        left = x + index * RES_PITCH
        y = bottom - 0.43 if index % 2 == 0 else bottom + length + 0.13
        drawing.rect(cell, "Metal1", left + 0.02, y, left + RES_PITCH + 0.48, y + 0.3)
    first, last = device["nets"][:2]
    heads = {first: x + 0.25, last: x + (count - 1) * RES_PITCH + 0.25}
    y = bottom + length + 0.28
    terminals = [(net, ("Metal1", db.DBox(hx - 0.2, y - 0.15, hx + 0.2, y + 0.15), hx)) for net, hx in heads.items()]
    return terminals, x + (count - 1) * RES_PITCH + 0.7, bottom - 0.61


def track_set(nets, bottom):
    """Channel tracks bottom up; a tuple shares one height between nets whose spans never meet."""
    found = {}
    for index, group in enumerate(nets):
        for net in group if isinstance(group, tuple) else (group,):
            found[net] = bottom + (index + 0.5) * PITCH
    return found
