"""Draws the preamp and reset core of cells/core.sp into build/layout/core.gds."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25), "TopMetal1": (126, 25)}


# NETLIST
def read_netlist(path=ROOT / "cells" / "core.sp"):
    """Subcircuits of a SPICE file: ports, and each instance's nets, model and sizes.

    The layout takes every device size from here, so a change to cells/core.sp
    reaches the GDS at the next `make layout`.
    """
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
    """'8.11u' or '800u' to a number of microns."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise ValueError(f"unreadable size {value!r}")
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


# DRAWING HELPERS
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.labels = {name: self.layout.layer(*spec) for name, spec in LABEL.items()}
        self.variants = {}
        self.units = {}

    def pcell(self, name, **params):
        """One variant of a kit PCell (parameters as strings, such as '2u')."""
        key = (name, *sorted(params.items()))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def extent(self, cell, layer):
        """Bounding box of one layer of a cell, in microns."""
        return db.Region(cell.begin_shapes_rec(self.layers[layer])).bbox().to_dtype(self.layout.dbu)

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size):
        self.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, x, y, text):
        cell.shapes(self.labels[layer]).insert(db.DText(text, x, y))


# BLOCKS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
WIRE = 0.4  # stubs, tracks and via pads
PITCH = 1.0  # track pitch in a channel
MIM_AREA = 5600.0  # largest MIM per device, under the kit's limit of 5625 um2


def boxes(drawing, cell, layer):
    """Boxes of one layer of a kit cell, left to right."""
    found = [shape.dbbox() for shape in cell.each_shape(drawing.layout.layer(*LAYER[layer]))]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def vias(drawing, cell, x, y, bottom, top):
    """A via on every level from one metal to another, centred on (x, y)."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    for level in range(low, high + 1):
        drawing.rect(cell, METALS[level], x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    for level in range(low, high):
        drawing.rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Wiring:
    """Vertical Metal3 stubs from device terminals to horizontal Metal4 tracks.

    Every stub and track is kept per net, and `finish` draws the tracks and
    refuses two nets whose shapes touch on the same metal.
    """

    def __init__(self, drawing, cell):
        self.drawing, self.cell = drawing, cell
        self.tracks = {}
        self.shapes = []

    def add(self, net, layer, x1, y1, x2, y2):
        self.drawing.rect(self.cell, layer, x1, y1, x2, y2)
        self.shapes.append((net, layer, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def reach(self, net, y, x):
        """Marks a point that the Metal4 track of net at height y must cover."""
        low, high = self.tracks.get((net, y), (x, x))
        self.tracks[(net, y)] = (min(low, x), max(high, x))

    def stub(self, net, terminal, track, dx=0.0, layer="Metal4"):
        """Terminal up or down to a track of net (or to a Metal2 rail at track)."""
        metal, box, x = terminal
        x += dx
        y = box.center().y
        vias(self.drawing, self.cell, x, y, metal, "Metal3")
        self.add(net, "Metal3", x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
        vias(self.drawing, self.cell, x, track, "Metal3", layer)
        if layer == "Metal4":
            self.reach(net, track, x)

    def tab(self, net, layer, x, y1, y2, landings):
        """A cap plate tab (TopMetal1 or Metal5) with landings on lower tracks or rails."""
        width = 1.7 if layer == "TopMetal1" else 1.0
        low, high = min(y1, y2, *(y - 0.7 for y, _ in landings)), max(y1, y2, *(y + 0.7 for y, _ in landings))
        self.add(net, layer, x - width / 2, low, x + width / 2, high)
        for y, metal in landings:
            if layer == "TopMetal1":
                self.drawing.rect(self.cell, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                self.drawing.rect(self.cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            vias(self.drawing, self.cell, x, y, "Metal5", metal)
            if metal == "Metal4":
                self.reach(net, y, x)

    def finish(self):
        for (net, y), (low, high) in self.tracks.items():
            self.add(net, "Metal4", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
        clashes = [f"{net} and {other} on {layer} at {box.center()}"
                   for index, (net, layer, box) in enumerate(self.shapes)
                   for other, other_layer, other_box in self.shapes[index + 1:]
                   if net != other and layer == other_layer and box.enlarged(0.3, 0.3).overlaps(other_box)]
        if clashes:
            raise RuntimeError("wires touch: " + "; ".join(clashes))


def mos(drawing, parent, name, device, x, y, share=1, flip=False, tied=True):
    """One of `share` equal parts of a netlist MOS, as a cell placed at (x, y).

    The active's lower left corner lands on (x, y); flip turns the cell upside
    down. Gates are joined by a contacted poly bar above the active, drains by a
    Metal2 bus across its middle and sources by a Metal1 bus below it, with the
    body tie strip under that. A tied body shares the source bus. Returns the
    terminals g, d, s (and b when not tied) as (metal, box, stub x) in the
    parent's coordinates, and the cell's extent.
    """
    nmos = device["model"].endswith("nmos")
    params = device["params"]
    width = microns(params["w"]) / share
    fingers = int(params.get("ng", "1")) // share
    cell = drawing.layout.create_cell(f"{parent.name}_{name}")
    kit_cell = drawing.pcell("nmosHV" if nmos else "pmosHV", w=f"{width:g}u", l=params["l"], ng=str(fingers))
    drawing.place(cell, kit_cell, 0, 0)
    active = max(boxes(drawing, kit_cell, "Activ"), key=lambda box: box.area())
    gates = boxes(drawing, kit_cell, "GatPoly")
    strips = boxes(drawing, kit_cell, "Metal1")
    top, right = active.top, active.right

    # gate bar
    drawing.rect(cell, "GatPoly", gates[0].left, top + 0.18, gates[-1].right, top + 0.72)
    for gate in gates:
        drawing.rect(cell, "Cont", gate.center().x - 0.08, top + 0.37, gate.center().x + 0.08, top + 0.53)
    gate_bar = db.DBox(-0.8, top + 0.25, gates[-1].right, top + 0.65)

    # drain bus
    drains = strips[1::2]
    for strip in drains:
        middle = strip.center().x
        drawing.rect(cell, "Metal1", middle - 0.105, top / 2 - 0.2, middle + 0.105, top / 2 + 0.2)
        drawing.rect(cell, "Via1", middle - 0.095, top / 2 - 0.095, middle + 0.095, top / 2 + 0.095)
    drain_bus = db.DBox(drains[0].center().x - 0.2, top / 2 - 0.2, drains[-1].center().x + 0.2, top / 2 + 0.2)

    # source bus and body tie
    for strip in strips[0::2]:
        drawing.rect(cell, "Metal1", strip.left, -0.6, strip.right, strip.bottom)
    source_bus = db.DBox(strips[0].left, -1.0, right + 0.8, -0.6)
    tap = drawing.pcell("ptap1" if nmos else "ntap1", w=f"{right:g}u", l="1u")
    drawing.place(cell, tap, 0, -2.3)
    tap_metal = db.DBox(0.08, -2.12, right - 0.08, -1.48)
    if tied:
        drawing.rect(cell, "Metal1", 0.08, -1.6, right - 0.08, -0.6)
    if not nmos:
        drawing.rect(cell, "NWell", -0.62, -2.92, right + 0.62, top + 0.62)

    for box, layer in ((gate_bar, "Metal1"), (drain_bus, "Metal2"), (source_bus, "Metal1")):
        drawing.rect(cell, layer, box.left, box.bottom, box.right, box.top)
    transform = db.DCplxTrans(1.0, 0, flip, x, y)
    drawing.place(parent, cell, x, y, mirror=flip)
    terminals = {
        "g": ("Metal1", gate_bar.transformed(transform), x - 0.6),
        "d": ("Metal2", drain_bus.transformed(transform), x + drain_bus.center().x),
        "s": ("Metal1", source_bus.transformed(transform), x + right + 0.6),
        "extent": cell.dbbox().transformed(transform),
    }
    if not tied:
        terminals["b"] = ("Metal1", tap_metal.transformed(transform), x + right / 2)
    return terminals


def mim_pieces(device):
    """Side of the square pieces that a netlist cap_cmim is drawn as, and their count.

    The kit allows 5625 um2 per MIM device, so a larger cap is split into equal
    squares in parallel. LVS adds their areas.
    """
    area = microns(device["params"]["w"]) * microns(device["params"]["l"])
    count = math.ceil(area / MIM_AREA)
    return round(math.sqrt(area / count), 2), count


def mim(drawing, cell, device, x, y, side=None):
    """One square piece of a netlist cap with its MIM's lower left corner at (x, y)."""
    side = side or mim_pieces(device)[0]
    drawing.place(cell, drawing.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    return db.DBox(x, y, x + side, y + side)


def rails(drawing, cell, width, spans):
    """Horizontal Metal1 and Metal2 rails over the cell's width, joined by Via1."""
    pins = {}
    for net, (bottom, top) in spans.items():
        drawing.rect(cell, "Metal1", 0, bottom, width, top)
        drawing.rect(cell, "Metal2", 0, bottom, width, top)
        x = 0.5
        while x + 0.5 < width:
            for y in (bottom + 0.5, top - 0.5):
                drawing.rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            x += 1.0
        drawing.label(cell, "Metal2", width / 2, (bottom + top) / 2, net)
        pins[net] = ("Metal2", db.DBox(0, bottom, width, top))
    return pins


def pin(drawing, cell, pins, net, layer, box):
    drawing.label(cell, layer, box.center().x, box.center().y, net)
    pins[net] = (layer, box)


def active_width(device, share=1):
    """Active width of a part of a netlist MOS, as the kit's PCell draws it."""
    fingers = int(device["params"].get("ng", "1")) // share
    return fingers * (microns(device["params"]["l"]) + 0.38) + 0.3


def finger_width(device):
    return microns(device["params"]["w"]) / int(device["params"].get("ng", "1"))


def row(drawing, cell, items, x, y, flip=False):
    """MOS parts left to right: items of (name, device, share, gap before, tied)."""
    placed = {}
    for name, device, share, gap, tied in items:
        x += gap
        placed[name] = mos(drawing, cell, name, device, x, y, share, flip, tied)
        x += active_width(device, share)
    return placed, x


def link(wiring, placed, links):
    """Stubs from each device terminal to its net in a channel, {net: y} or {net: (y, rail metal)}."""
    for name, terminals in links.items():
        for terminal, (net, channel, *dx) in terminals.items():
            y, layer = channel[net] if isinstance(channel[net], tuple) else (channel[net], "Metal4")
            wiring.stub(net, placed[name][terminal], y, *dx, layer=layer)


def draw_preamp(drawing, circuits):
    """Rows from the top: vss rail, input row, channel 1, load row, channel 2,
    bias PMOS row (upside down), channel C, bias NMOS row, caps, vdd rail.

    Pins: in and out1 on Metal3 at the top edge (in over the middle of xn1),
    ib on Metal4 at the left edge, vss and vdd on the top and bottom rails.
    """
    devices = circuits["preamp"]["devices"]
    cell = drawing.layout.create_cell("preamp")
    wiring = Wiring(drawing, cell)
    top_of = lambda items: max(finger_width(device) for _, device, *_ in items) + 0.72

    # widths
    load_row = [("xp1a", devices["xp1"], 2, 3.0, True), ("xp1b", devices["xp1"], 2, 2.5, True),
                ("xp2", devices["xp2"], 1, 3.5, True), ("xpf", devices["xpf"], 1, 3.5, True)]
    bias_p_row = [("xp3", devices["xp3"], 1, 3.0, True), ("xpna", devices["xpna"], 1, 2.5, True),
                  ("xp0", devices["xp0"], 1, 2.5, True), ("xpa", devices["xpa"], 1, 2.5, True),
                  ("xpb", devices["xpb"], 1, 2.5, True), ("xpc", devices["xpc"], 1, 2.5, True),
                  ("xpr", devices["xpr"], 1, 3.5, True), ("xrf", devices["xrf"], 1, 2.0, True)]
    bias_n_row = [("xn0", devices["xn0"], 1, 4.0, True), ("xnb", devices["xnb"], 1, 2.5, True),
                  ("xnd", devices["xnd"], 1, 2.5, True), ("xnr", devices["xnr"], 1, 2.5, True)]
    input_row = [("xn1", devices["xn1"], 1, 0.0, True), ("xn2", devices["xn2"], 1, 2.5, False),
                 ("xna", devices["xna"], 1, 2.5, True)]
    sides = {name: mim_pieces(devices[name]) for name in ("xcf", "xcbpc", "xcc", "xcbl", "xcg")}
    caps_width = 3.0 + sides["xcf"][0] * sides["xcf"][1] + sides["xcbpc"][0] + sides["xcc"][0] \
        + max(sides["xcbl"][0], sides["xcg"][0]) + 2.5 * (sides["xcf"][1] + 2) + 6.0
    width = max(caps_width, *(sum(active_width(device, share) + gap for _, device, share, gap, _ in items) + 6.0
                              for items in (load_row, bias_p_row, bias_n_row)))
    width = math.ceil(width)

    # heights
    caps_y = 4.0
    stack_y = caps_y + sides["xcbl"][0] + 2.5
    caps_top = max(caps_y + sides["xcf"][0], stack_y + sides["xcg"][0])
    bias_n_y = caps_top + 3.6
    channel_c = ["vss", "vbn", "gr", "vbl", "vbp", "vbpc", "vcg", "ib"]
    channel_c_y = bias_n_y + top_of(bias_n_row) + 1.5
    bias_p_y = channel_c_y + len(channel_c) * PITCH + 1.0 + top_of(bias_p_row)
    channel_2 = ["vdd", "pc", "out1"]
    channel_2_y = bias_p_y + 3.92
    load_y = channel_2_y + len(channel_2) * PITCH + 3.92
    channel_1 = ["vss", "vbpc", "vbp", "x", "vcg", "nc"]
    channel_1_y = load_y + top_of(load_row) + 1.0
    input_y = channel_1_y + len(channel_1) * PITCH + 3.33
    vss_y = input_y + top_of(input_row) + 1.5
    height = vss_y + 2.0
    tracks = lambda names, bottom: {net: bottom + (index + 0.5) * PITCH for index, net in enumerate(names)}
    ch_c, ch_2, ch_1 = tracks(channel_c, channel_c_y), tracks(channel_2, channel_2_y), tracks(channel_1, channel_1_y)

    # devices
    placed, _ = row(drawing, cell, load_row, 0.0, load_y)
    placed.update(row(drawing, cell, bias_p_row, 0.0, bias_p_y, flip=True)[0])
    placed.update(row(drawing, cell, bias_n_row, 0.0, bias_n_y)[0])
    input_x = width / 2 - active_width(devices["xn1"]) / 2
    placed.update(row(drawing, cell, input_row, input_x, input_y)[0])
    drawing.rect(cell, "ThickGateOx", 1.5, bias_n_y - 3.0, width - 1.5, vss_y - 0.5)

    # caps
    pieces = {}
    x = 3.0
    for name in ("xcf", "xcbpc", "xcc"):
        side, count = sides[name]
        for index in range(count):
            pieces[f"{name}{index}"] = mim(drawing, cell, devices[name], x, caps_y, side)
            x += side + 2.5
    pieces["xcbl"] = mim(drawing, cell, devices["xcbl"], x, caps_y)
    pieces["xcg"] = mim(drawing, cell, devices["xcg"], x, stack_y)

    # wiring
    rail_pins = rails(drawing, cell, width, {"vdd": (0.0, 2.0), "vss": (vss_y, height)})
    rail = {"vdd": (1.0, "Metal2"), "vss": (vss_y + 1.0, "Metal2")}
    links = {
        "xn1": {"d": ("nc", ch_1), "s": ("vss", rail)},
        "xn2": {"g": ("vcg", ch_1), "d": ("x", ch_1), "s": ("nc", ch_1), "b": ("vss", ch_1, 1.2)},
        "xna": {"g": ("nc", ch_1), "d": ("vcg", ch_1), "s": ("vss", rail)},
        "xp1a": {"g": ("vbp", ch_1), "d": ("pc", ch_2), "s": ("vdd", ch_2)},
        "xp1b": {"g": ("vbp", ch_1), "d": ("pc", ch_2), "s": ("vdd", ch_2)},
        "xp2": {"g": ("vbpc", ch_1), "d": ("x", ch_1), "s": ("pc", ch_2)},
        "xpf": {"g": ("x", ch_1), "d": ("vss", ch_1), "s": ("out1", ch_2)},
        "xp3": {"g": ("vbl", ch_c), "d": ("out1", ch_2), "s": ("vdd", ch_2)},
        "xpna": {"g": ("vbp", ch_c), "d": ("vcg", ch_c), "s": ("vdd", ch_2)},
        "xp0": {"g": ("ib", ch_c), "d": ("ib", ch_c), "s": ("vdd", ch_2)},
        "xpa": {"g": ("ib", ch_c), "d": ("vbn", ch_c), "s": ("vdd", ch_2)},
        "xpb": {"g": ("vbl", ch_c), "d": ("vbl", ch_c), "s": ("vdd", ch_2)},
        "xpc": {"g": ("vbpc", ch_c), "d": ("vbpc", ch_c), "s": ("vdd", ch_2)},
        "xpr": {"g": ("gr", ch_c), "d": ("gr", ch_c), "s": ("ib", ch_c)},
        "xrf": {"g": ("gr", ch_c), "d": ("vbp", ch_c), "s": ("ib", ch_c)},
        "xn0": {"g": ("vbn", ch_c), "d": ("vbn", ch_c), "s": ("vss", ch_c)},
        "xnb": {"g": ("vbn", ch_c), "d": ("vbl", ch_c), "s": ("vss", ch_c)},
        "xnd": {"g": ("vbn", ch_c), "d": ("vbpc", ch_c), "s": ("vss", ch_c)},
        "xnr": {"g": ("vbn", ch_c), "d": ("gr", ch_c), "s": ("vss", ch_c)},
    }
    link(wiring, placed, links)

    # cap plates: top plates up on TopMetal1 to their tracks, bottom plates on Metal5
    plates = {"xcf": ("vbp", "vdd", (ch_c, ch_1)), "xcbpc": ("vbpc", "vdd", (ch_c, ch_1)),
              "xcc": ("x", "vss", (ch_1,)), "xcg": ("vcg", "vss", (ch_c, ch_1)), "xcbl": ("vbl", "vdd", ())}
    for name, box in pieces.items():
        top, bottom, channels = plates[name.rstrip("0123456789")]
        if channels:
            landings = [(channel[top], "Metal4") for channel in channels]
            wiring.tab(top, "TopMetal1", box.center().x, box.top - 1.0, box.top, landings)
        if bottom == "vdd":
            wiring.tab("vdd", "Metal5", box.center().x, 1.0, box.bottom, [(1.0, "Metal2")])
        else:
            wiring.tab("vss", "Metal5", box.left + 0.5, box.top, ch_c["vss"], [(ch_c["vss"], "Metal4")])

    # xcbl sits under xcg, so its top plate leaves sideways
    box = pieces["xcbl"]
    side_x = box.right + 2.7
    wiring.add("vbl", "TopMetal1", box.right - 1.0, box.center().y - 0.85, side_x + 0.85, box.center().y + 0.85)
    wiring.tab("vbl", "TopMetal1", side_x, box.center().y - 0.85, box.center().y, [(ch_c["vbl"], "Metal4")])

    # vss spine on the left, vdd spine on the right
    for y in (ch_c["vss"], ch_1["vss"]):
        vias(drawing, cell, 1.0, y, "Metal3", "Metal4")
        wiring.reach("vss", y, 1.0)
    vias(drawing, cell, 1.0, vss_y + 1.0, "Metal3", "Metal2")
    wiring.add("vss", "Metal3", 0.8, ch_c["vss"] - 0.2, 1.2, vss_y + 1.2)
    vias(drawing, cell, width - 1.0, ch_2["vdd"], "Metal3", "Metal4")
    wiring.reach("vdd", ch_2["vdd"], width - 1.0)
    vias(drawing, cell, width - 1.0, 1.0, "Metal3", "Metal2")
    wiring.add("vdd", "Metal3", width - 1.2, 0.8, width - 0.8, ch_2["vdd"] + 0.2)

    # pins
    pins = dict(rail_pins)
    metal, gate_bar, _ = placed["xn1"]["g"]
    x = gate_bar.center().x
    vias(drawing, cell, x, gate_bar.center().y, "Metal1", "Metal3")
    wiring.add("in", "Metal3", x - 0.2, gate_bar.center().y - 0.2, x + 0.2, height)
    pin(drawing, cell, pins, "in", "Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    x = width - 3.0
    vias(drawing, cell, x, ch_2["out1"], "Metal3", "Metal4")
    wiring.reach("out1", ch_2["out1"], x)
    wiring.add("out1", "Metal3", x - 0.2, ch_2["out1"] - 0.2, x + 0.2, height)
    pin(drawing, cell, pins, "out1", "Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    wiring.reach("ib", ch_c["ib"], 0.2)
    pin(drawing, cell, pins, "ib", "Metal4", db.DBox(0.0, ch_c["ib"] - 0.2, 0.4, ch_c["ib"] + 0.2))
    wiring.finish()
    return cell, pins


def draw_stage2(drawing, circuits):
    """Rows from the top: vss rail, PMOS row, channel 1, NMOS row, channel 2,
    vdd rail, with the zero resistor and the compensation cap at the right.

    Pins: in2 on Metal3 at the top edge over the left A part of the input pair,
    out2 on Metal3 at the bottom edge, vref2 and ib on Metal4 at the left edge,
    vss and vdd on the top and bottom rails.
    """
    devices = circuits["stage2"]["devices"]
    cell = drawing.layout.create_cell("stage2")
    wiring = Wiring(drawing, cell)
    top_of = lambda items: max(finger_width(device) for _, device, *_ in items) + 0.72

    # input pair in ABBA order in one n-well on tail, 6 um from the vdd wells and
    # at the end of the row, so that no vdd wire runs under its gate wiring
    p_row = [("xq3", devices["xq3"], 1, 3.0, True), ("xq0", devices["xq0"], 1, 2.5, True),
             ("xq4", devices["xq4"], 1, 2.5, True), ("xq1", devices["xq1"], 1, 2.5, True),
             ("xq2a0", devices["xq2a"], 2, 6.0, True), ("xq2b0", devices["xq2b"], 2, 2.0, True),
             ("xq2b1", devices["xq2b"], 2, 2.0, True), ("xq2a1", devices["xq2a"], 2, 2.0, True)]
    n_row = [("xn7", devices["xn7"], 1, 7.0, True), ("xn3a", devices["xn3a"], 1, 2.5, True),
             ("xn3b", devices["xn3b"], 1, 2.5, True), ("xn4", devices["xn4"], 1, 2.5, True),
             ("xn6", devices["xn6"], 1, 2.5, True), ("xn5", devices["xn5"], 1, 2.5, False)]

    # heights
    channel_2 = ["zc", "out2", "vss"]
    channel_2_y = 2.5
    n_y = channel_2_y + len(channel_2) * PITCH + 3.33
    channel_1 = ["in2", "z", "y1", "da", "vbn", "vref2", "tail", "ib", "vdd"]
    channel_1_y = n_y + top_of(n_row) + 1.0
    p_y = channel_1_y + len(channel_1) * PITCH + 3.92
    vss_y = p_y + top_of(p_row) + 1.5
    height = vss_y + 2.0
    tracks = lambda names, bottom: {net: bottom + (index + 0.5) * PITCH for index, net in enumerate(names)}
    ch_1, ch_2 = tracks(channel_1, channel_1_y), tracks(channel_2, channel_2_y)

    # devices
    placed, p_right = row(drawing, cell, p_row, 0.0, p_y)
    n_placed, n_right = row(drawing, cell, n_row, 0.0, n_y)
    placed.update(n_placed)
    rows_right = max(p_right, n_right)
    drawing.rect(cell, "ThickGateOx", 1.5, n_y - 3.0, rows_right + 1.0, vss_y - 0.5)
    pair = [placed[name]["extent"] for name in ("xq2a0", "xq2a1")]
    drawing.rect(cell, "NWell", pair[0].left, p_y - 2.92, pair[1].right, p_y + finger_width(devices["xq2a"]) + 0.62)

    # zero resistor, upright, and the compensation cap
    resistor = devices["xrz"]["params"]
    resistor_x, resistor_y = rows_right + 3.5, ch_2["vss"] + 1.5
    drawing.place(cell, drawing.pcell("rppd", w=resistor["w"], l=resistor["l"], b=resistor["b"]), resistor_x, resistor_y)
    length = microns(resistor["l"])
    resistor_ends = {end: ("Metal1", db.DBox(resistor_x + 0.02, y - 0.15, resistor_x + 0.98, y + 0.15), resistor_x + 0.5)
                     for end, y in (("zc", resistor_y - 0.28), ("z", resistor_y + length + 0.28))}
    cap = mim(drawing, cell, devices["xcc"], resistor_x + 4.0, ch_2["vss"] + 2.0)
    width = math.ceil(cap.right + 3.0)

    # wiring
    pins = rails(drawing, cell, width, {"vdd": (0.0, 2.0), "vss": (vss_y, height)})
    rail = {"vdd": (1.0, "Metal2")}
    links = {
        "xq0": {"g": ("ib", ch_1), "d": ("ib", ch_1), "s": ("vdd", ch_1)},
        "xq4": {"g": ("ib", ch_1), "d": ("vbn", ch_1), "s": ("vdd", ch_1)},
        "xq1": {"g": ("ib", ch_1), "d": ("tail", ch_1), "s": ("vdd", ch_1)},
        "xq2a0": {"g": ("in2", ch_1), "d": ("da", ch_1), "s": ("tail", ch_1)},
        "xq2b0": {"g": ("vref2", ch_1), "d": ("y1", ch_1), "s": ("tail", ch_1)},
        "xq2b1": {"g": ("vref2", ch_1), "d": ("y1", ch_1), "s": ("tail", ch_1)},
        "xq2a1": {"g": ("in2", ch_1), "d": ("da", ch_1), "s": ("tail", ch_1)},
        "xq3": {"g": ("ib", ch_1), "d": ("z", ch_1), "s": ("vdd", ch_1)},
        "xn7": {"g": ("vbn", ch_1), "d": ("vbn", ch_1), "s": ("vss", ch_2)},
        "xn3a": {"g": ("da", ch_1), "d": ("da", ch_1), "s": ("vss", ch_2)},
        "xn3b": {"g": ("da", ch_1), "d": ("y1", ch_1), "s": ("vss", ch_2)},
        "xn4": {"g": ("y1", ch_1), "d": ("z", ch_1), "s": ("vss", ch_2)},
        "xn6": {"g": ("vbn", ch_1), "d": ("out2", ch_2), "s": ("vss", ch_2)},
        "xn5": {"g": ("z", ch_1), "d": ("vdd", rail), "s": ("out2", ch_2), "b": ("vss", ch_2, 1.6)},
    }
    link(wiring, placed, links)
    wiring.stub("z", resistor_ends["z"], ch_1["z"])
    wiring.stub("zc", resistor_ends["zc"], ch_2["zc"])
    wiring.tab("zc", "TopMetal1", cap.center().x, cap.bottom, cap.bottom + 1.0, [(ch_2["zc"], "Metal4")])
    vias(drawing, cell, cap.left - 0.3, ch_1["y1"], "Metal4", "Metal5")
    wiring.reach("y1", ch_1["y1"], cap.left - 0.3)

    # vdd spine on the left, vss spine beside the rows
    vias(drawing, cell, 1.0, ch_1["vdd"], "Metal3", "Metal4")
    wiring.reach("vdd", ch_1["vdd"], 1.0)
    vias(drawing, cell, 1.0, 1.0, "Metal3", "Metal2")
    wiring.add("vdd", "Metal3", 0.8, 0.8, 1.2, ch_1["vdd"] + 0.2)
    x = rows_right + 1.5
    vias(drawing, cell, x, ch_2["vss"], "Metal3", "Metal4")
    wiring.reach("vss", ch_2["vss"], x)
    vias(drawing, cell, x, vss_y + 1.0, "Metal3", "Metal2")
    wiring.add("vss", "Metal3", x - 0.2, ch_2["vss"] - 0.2, x + 0.2, vss_y + 1.2)

    # pins
    metal, gate_bar, x = placed["xq2a0"]["g"]
    wiring.add("in2", "Metal3", x - 0.2, gate_bar.center().y, x + 0.2, height)
    pin(drawing, cell, pins, "in2", "Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    x = placed["xn6"]["d"][2]
    wiring.add("out2", "Metal3", x - 0.2, 0.0, x + 0.2, ch_2["out2"] + 0.2)
    pin(drawing, cell, pins, "out2", "Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 1.0))
    for net in ("vref2", "ib"):
        wiring.reach(net, ch_1[net], 0.2)
        pin(drawing, cell, pins, net, "Metal4", db.DBox(0.0, ch_1[net] - 0.2, 0.4, ch_1[net] + 0.2))
    wiring.finish()
    return cell, pins


# RESET UNITS
# A unit stands with its cap at the bottom and its series devices above it, each
# device turned upright. The chain starts and ends at the foot of the devices, so
# both terminals reach the cap across a short zone between cap and devices.
GAP = 1.0  # between device actives, and from the tie strip to the first device
TIE = 0.5  # width of the tie strip beside the first device


def chain(circuit):
    """The series devices of a reset unit, from port top to port bottom, and its cap."""
    devices = circuit["devices"]
    cap = next(device for device in devices.values() if device["model"] == "cap_cmim")
    top, bottom = circuit["ports"][:2]
    mos = [device for device in devices.values() if device["model"] != "cap_cmim"]
    order, node = [], top
    while mos:
        device = next(one for one in mos if node in (one["nets"][0], one["nets"][2]))
        mos.remove(device)
        order.append(device)
        drain, _, source, _ = device["nets"]
        node = source if node == drain else drain
    if node != bottom or len(order) % 2:
        raise ValueError("a reset unit must be an even series chain from top to bottom")
    return order, cap


STUB = 2.5  # the unit's own wire below its cap, on the plate that differs along the row


def frame(circuits, subckts):
    """Heights shared by every unit of a row: cap room and gate bus height."""
    rooms, offsets = [], []
    for subckt in subckts:
        order, cap = chain(circuits[subckt])
        rooms.append(microns(cap["params"]["l"]))
        offsets.append((microns(order[0]["params"]["l"]) + 0.68) / 2)
    return {"cap_room": max(rooms), "gate": min(offsets)}


def draw_reset_unit(drawing, circuits, subckt, dummy=False, shared=None, stub="bottom"):
    """One reset unit as a cell, and the places the row wires to.

    A dummy unit is drawn alike, with every device terminal and both cap plates
    tied together, so that LVS drops it. The row ties that net to its shared net or to vss. The plate
    named by stub gets a short wire below the cap, the same in every unit.
    """
    name = subckt + ("_dummy" if dummy else "_unit")
    if name in drawing.units:
        return drawing.units[name]
    shared = shared or frame(circuits, [subckt])
    order, cap = chain(circuits[subckt])
    pmos = order[0]["model"].endswith("pmos")
    width = microns(order[0]["params"]["w"])
    length = microns(order[0]["params"]["l"])
    cap_w, cap_l = microns(cap["params"]["w"]), microns(cap["params"]["l"])
    cell = drawing.layout.create_cell(name)

    # floor plan of the unit
    tie_x = 1.0
    first_x = tie_x + TIE + GAP
    pitch = width + GAP
    active_x = [first_x + index * pitch for index in range(len(order))]
    right = active_x[-1] + width
    span = max(right + 1.0, cap_w + 2.4)
    span = math.ceil(span * 10) / 10
    cap_x = round((span - cap_w) / 2, 3)
    plate_top = cap_l + 1.2
    pad_y = shared["cap_room"] + 3.0
    foot = shared["cap_room"] + 4.5
    device = drawing.pcell("pmosHV" if pmos else "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng="1")
    extent = drawing.extent(device, "Activ").width()  # along the channel once upright
    head = foot + extent
    gate_y = foot + shared["gate"]

    # cap, bottom plate on Metal5 from 0 to plate_top
    drawing.place(cell, drawing.pcell("cmim", w=f"{cap_w:g}u", l=f"{cap_l:g}u"), cap_x, 0.6)

    # devices
    for x in active_x:
        drawing.place(cell, device, x + width, foot, rotation=90)
    for index in range(len(order) - 1):
        at_head = index % 2 == 0
        y = head - 0.27 if at_head else foot + 0.03
        drawing.rect(cell, "Metal1", active_x[index], y, active_x[index + 1] + width, y + 0.24)
        drawing.rect(cell, "GatPoly", active_x[index] + width + 0.1, gate_y - 0.25, active_x[index + 1] - 0.1, gate_y + 0.25)
    middle = (len(order) - 2) // 2
    contact_x = (active_x[middle] + width + active_x[middle + 1]) / 2
    drawing.square(cell, "Cont", contact_x, gate_y, 0.16)
    drawing.square(cell, "Metal1", contact_x, gate_y, 0.42)
    if not dummy:
        drawing.square(cell, "Via1", contact_x, gate_y, 0.19)
    drawing.rect(cell, "Metal2", 0, gate_y - 0.25, span, gate_y + 0.25)

    # implants and wells over the whole unit, so that units abut into one row
    drawing.rect(cell, "ThickGateOx", 0, foot - 1.0, span, head + 1.0)
    if pmos:
        drawing.rect(cell, "NWell", 0, foot - 1.0, span, head + 1.0)
        drawing.rect(cell, "pSD", active_x[0] - 0.4, foot - 0.3, right + 0.4, head + 0.3)
    else:
        drawing.rect(cell, "pSD", tie_x - 0.1, foot - 0.1, tie_x + TIE + 0.1, head + 0.1)

    # tie strip: the n-well on top for PMOS, the substrate on vss for NMOS
    drawing.rect(cell, "Activ", tie_x, foot, tie_x + TIE, head)
    drawing.rect(cell, "Metal1", tie_x, foot, tie_x + TIE, head)
    y = foot + 0.2
    while y + 0.2 < head:
        drawing.square(cell, "Cont", tie_x + TIE / 2, y, 0.16)
        y += 1.0
    if pmos != dummy:
        drawing.rect(cell, "Metal1", tie_x, foot + 0.03, active_x[0] + width, foot + 0.27)
    if not pmos:
        drawing.rect(cell, "Metal1", 0, head + 0.5, span, head + 1.5)
        drawing.rect(cell, "Metal1", tie_x, head - 0.5, tie_x + TIE, head + 0.5)

    # top net: cap top plate up to a pad, then down to the first device
    top_x = active_x[0] + width / 2
    drawing.rect(cell, "TopMetal1", top_x - 0.82, cap_l, top_x + 0.82, pad_y)
    drawing.place(cell, drawing.pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1"), top_x, pad_y)
    drawing.rect(cell, "Metal1", top_x - 0.35, pad_y - 0.31, top_x + 0.35, foot + 0.27)

    # bottom net: a tab on the bottom plate, then up to the last device
    bottom_x = active_x[-1] + width / 2
    drawing.rect(cell, "Metal5", bottom_x - 0.5, plate_top - 0.5, bottom_x + 0.5, plate_top + 1.0)
    drawing.place(cell, drawing.pcell("via_stack", b_layer="Metal1", t_layer="Metal5"), bottom_x, plate_top + 0.6)
    drawing.rect(cell, "Metal1", bottom_x - 0.35, plate_top + 0.29, bottom_x + 0.35, foot + 0.27)

    # own wire below the cap
    middle_x = span / 2
    if stub == "bottom":
        drawing.rect(cell, "Metal5", middle_x - 0.5, -STUB, middle_x + 0.5, 0.1)
    else:
        drawing.rect(cell, "TopMetal1", middle_x - 0.82, -STUB, middle_x + 0.82, 2.0)

    if dummy:
        for index in range(len(order) - 1):
            drawing.rect(cell, "Metal1", active_x[index] + width + 0.25, foot + 0.03, active_x[index + 1] - 0.25, head - 0.03)
        drawing.rect(cell, "Metal1", active_x[0], foot + 0.03, right, foot + 0.27)
        drawing.rect(cell, "Metal1", active_x[0], head - 0.27, right, head - 0.03)

    places = {
        "span": span, "height": head + (1.5 if not pmos else 1.0), "pmos": pmos, "stub": stub,
        "stub_end": ("Metal5" if stub == "bottom" else "TopMetal1",
                     db.DBox(middle_x - (0.5 if stub == "bottom" else 0.82), -STUB,
                             middle_x + (0.5 if stub == "bottom" else 0.82), -STUB + 1.0)),
        "top": ("TopMetal1", db.DBox(top_x - 0.82, pad_y - 0.82, top_x + 0.82, pad_y + 0.82)),
        "bottom": ("Metal5", db.DBox(cap_x - 0.6, 0, cap_x + cap_w + 0.6, plate_top)),
        "top_plate": ("TopMetal1", db.DBox(cap_x + 0.275, 0.875, cap_x + cap_w - 0.275, cap_l + 0.325)),
        "gate": ("Metal2", db.DBox(0, gate_y - 0.25, span, gate_y + 0.25)),
        "vss": None if pmos else ("Metal1", db.DBox(0, head + 0.5, span, head + 1.5)),
    }
    drawing.units[name] = (cell, places)
    return cell, places


def draw_unit_alone(drawing, circuits, subckt):
    """A reset unit with its ports labelled, for checking it on its own."""
    unit, places = draw_reset_unit(drawing, circuits, subckt)
    cell = drawing.layout.create_cell(subckt + "_alone")
    drawing.place(cell, unit, 0, 0)
    for port in ("top", "bottom", "gate", "vss"):
        if places.get(port):
            layer, box = places[port]
            drawing.label(cell, layer, box.center().x, box.center().y, port)
    return cell


# RESET ROWS
def draw_reset_row(drawing, circuits, feedback, replicas, name):
    """Feedback unit in the middle of its replica units, a dummy unit at each end.

    The net that every unit of the row shares is bussed across the row; the
    other plate leaves each unit through the same stub below its cap.
    """
    devices = circuits["core"]["devices"]
    members = [feedback, *replicas]
    subckts = [devices[member]["model"] for member in members]
    shared = frame(circuits, subckts)
    common_top = len({devices[member]["nets"][0] for member in members}) == 1
    stub = "bottom" if common_top else "top"
    half = len(replicas) // 2
    sequence = [None, *replicas[:half], feedback, *replicas[half:], None]

    cell = drawing.layout.create_cell(name)
    x, units, plate_tops, real = 0.0, [], [], []
    for member in sequence:
        subckt = devices[member]["model"] if member else devices[feedback]["model"]
        unit, places = draw_reset_unit(drawing, circuits, subckt, dummy=member is None, shared=shared, stub=stub)
        drawing.place(cell, unit, x, 0)
        end_layer, end = places["stub_end"]
        units.append({"member": member, "x": x, "stub": (end_layer, end.moved(db.DVector(x, 0)))})
        plate_tops.append(places["bottom"][1].top)
        if member:
            real += [x, x + places["span"]]
        x += places["span"]
    width = x

    # vss strips between neighbouring caps, down to the channel roof
    for unit in units[1:] if common_top else []:
        drawing.rect(cell, "Metal5", unit["x"] - 0.2, 0.3, unit["x"] + 0.2, min(plate_tops) - (0.4 if common_top else 2.1))
        via(drawing, cell, "Metal4", "Metal5", unit["x"], 0.5)

    # shared net; the PMOS dummies sit on it, the NMOS dummies on vss
    if common_top:
        pad = places["top"][1]
        bus = ("TopMetal1", db.DBox(0, pad.bottom, width, pad.top))
    else:
        bus = ("Metal5", db.DBox(min(real), min(plate_tops) - 1.5, max(real), min(plate_tops)))
    drawing.rect(cell, bus[0], bus[1].left, bus[1].bottom, bus[1].right, bus[1].top)

    gate = places["gate"][1]
    rail = places["vss"]
    return cell, {
        "width": width, "height": max(places["height"], 0), "units": units, "shared": bus,
        "gate": ("Metal2", db.DBox(0, gate.bottom, width, gate.top)),
        "vss": rail and ("Metal1", db.DBox(0, rail[1].bottom, width, rail[1].top)),
        "stub_layer": units[0]["stub"][0], "dummies_shared": common_top, "real": (min(real), max(real)),
    }


# ROWS AND CHANNEL
# Both rows stand on y = 0 with their caps down. Below them runs a channel.
# Track A holds one Metal3 segment under every unit, on the net of that unit's
# stub, so that each cap sees the same wiring below it. The replica segments
# abut into the in2 and sum1 buses, which pass under their feedback unit on a
# lower metal. Track B holds the vss rail under the PMOS row and in2 under the
# NMOS row. IN goes on down from its stub to Ct and the preamp.
TRACK_A = -2.0
TRACK_B = -5.0
ROW_GAP = 6.0


def replicas_of(circuits, pmos):
    prefix = "xrp" if pmos else "xrn"
    names = [name for name in circuits["core"]["devices"] if name.startswith(prefix)]
    return sorted(names, key=lambda name: int(name[len(prefix):]))


def via(drawing, cell, bottom, top, x, y):
    drawing.place(cell, drawing.pcell("via_stack", b_layer=bottom, t_layer=top), x, y)


def draw_track(drawing, cell, places, origin, feedback, link, shield=None):
    """Track A under one row; returns the x span of the replica bus on each side of the feedback unit."""
    stub_layer = places["stub_layer"]
    units = places["units"]
    for unit in units:
        if unit["member"] is None and places["dummies_shared"]:
            continue
        box = unit["stub"][1]
        x = origin + box.center().x
        via(drawing, cell, "Metal3", stub_layer, x, TRACK_A)
        left, right = origin + unit["x"] + 0.3, origin + unit["x"] + (box.center().x - unit["x"]) * 2 - 0.3
        drawing.rect(cell, "Metal3", left, TRACK_A - 0.5, right, TRACK_A + 0.5)
    # abut the replica segments
    spans = [(origin + unit["x"] + 0.3, origin + unit["x"] + (unit["stub"][1].center().x - unit["x"]) * 2 - 0.3)
             for unit in units]
    members = [unit["member"] for unit in units]
    for index in range(len(units) - 1):
        if members[index] and members[index + 1] and feedback not in members[index:index + 2]:
            drawing.rect(cell, "Metal3", spans[index][1] - 0.1, TRACK_A - 0.5, spans[index + 1][0] + 0.1, TRACK_A + 0.5)
    # link under the feedback unit
    at = members.index(feedback)
    start, stop = spans[at - 1][1] - 1.0, spans[at + 1][0] + 1.0
    via(drawing, cell, link, "Metal3", start, TRACK_A)
    via(drawing, cell, link, "Metal3", stop, TRACK_A)
    drawing.rect(cell, link, start - 0.35, TRACK_A - 0.3, stop + 0.35, TRACK_A + 0.3)
    if shield:
        drawing.rect(cell, shield, start + 0.6, TRACK_A - 0.5, stop - 0.6, TRACK_B - 0.35)
        via(drawing, cell, shield, "Metal4", start + 1.5, TRACK_B)
    return spans[1][0], spans[-2][1]


def draw_reset_rows(drawing, circuits, cell):
    """Both reset rows and their channel in cell, with the places the core wires to."""
    prow, pplaces = draw_reset_row(drawing, circuits, "xfb1", replicas_of(circuits, True), "reset_p_row")
    nrow, nplaces = draw_reset_row(drawing, circuits, "xfb2", replicas_of(circuits, False), "reset_n_row")
    nx = pplaces["width"] + ROW_GAP
    right = nx + nplaces["width"]
    drawing.place(cell, prow, 0, 0)
    drawing.place(cell, nrow, nx, 0)
    pstubs = {unit["member"]: unit["stub"][1].center().x for unit in pplaces["units"]}
    nstubs = {unit["member"]: unit["stub"][1].center().x + nx for unit in nplaces["units"]}
    pdummies = [unit["stub"][1].center().x for unit in pplaces["units"] if unit["member"] is None]
    ndummies = [unit["stub"][1].center().x + nx for unit in nplaces["units"] if unit["member"] is None]
    jog = pplaces["width"] + ROW_GAP / 2

    # track A
    _, in2_end = draw_track(drawing, cell, pplaces, 0, "xfb1", "Metal1", shield="Metal2")
    sum1_start, sum1_end = draw_track(drawing, cell, nplaces, nx, "xfb2", "Metal2")
    via(drawing, cell, "Metal2", "Metal3", in2_end - 1.0, TRACK_A)
    via(drawing, cell, "Metal2", "Metal3", jog, TRACK_A)
    drawing.rect(cell, "Metal2", in2_end - 1.35, TRACK_A - 0.3, jog + 0.35, TRACK_A + 0.3)
    drawing.rect(cell, "Metal3", jog - 0.5, TRACK_B - 0.5, jog + 0.5, TRACK_A + 0.5)

    # vss shield: a roof over track A, open at every stub, and a rail on track B
    holes = sorted([*[x for member, x in pstubs.items() if member], *nstubs.values()])
    drawing.rect(cell, "Metal4", 0, -1.4, right, 1.0)
    for left, stop in zip([0, *[x + 0.6 for x in holes]], [*[x - 0.6 for x in holes], right]):
        drawing.rect(cell, "Metal4", left, TRACK_A - 0.8, stop, -1.4)
    drawing.rect(cell, "Metal4", 0, TRACK_B - 0.5, ndummies[0] + 1.0, TRACK_B + 0.5)
    drawing.rect(cell, "Metal4", jog - 2.5, TRACK_B + 0.5, jog - 1.5, -0.5)
    drawing.rect(cell, "Metal5", nx, -1.35, right, -0.65)
    for unit in nplaces["units"]:
        via(drawing, cell, "Metal4", "Metal5", nx + unit["x"] + 0.6, -1.0)

    # NMOS dummies down to the rail
    drawing.rect(cell, "TopMetal1", ndummies[0] - 0.82, TRACK_B - 0.82, ndummies[0] + 0.82, -STUB + 0.1)
    via(drawing, cell, "Metal4", "TopMetal1", ndummies[0], TRACK_B)

    # IN on down past the rail
    feed = pstubs["xfb1"]
    in_bottom = TRACK_B - 1.5
    drawing.rect(cell, "Metal5", feed - 0.5, in_bottom, feed + 0.5, -STUB + 0.1)

    # in2 on track B to the M2 feedback stub
    back = nstubs["xfb2"]
    drawing.rect(cell, "TopMetal1", back - 0.82, TRACK_B - 0.82, back + 0.82, -STUB + 0.1)
    via(drawing, cell, "Metal3", "TopMetal1", back, TRACK_B)
    drawing.rect(cell, "Metal3", jog - 0.5, TRACK_B - 0.5, back + 0.5, TRACK_B + 0.5)

    pgate, ngate = pplaces["gate"][1], nplaces["gate"][1].moved(db.DVector(nx, 0))
    nshared = nplaces["shared"][1].moved(db.DVector(nx, 0))
    return {
        "in": ("Metal5", db.DBox(feed - 0.5, in_bottom, feed + 0.5, in_bottom + 1.0)),
        "in2": ("Metal3", db.DBox(jog - 0.5, TRACK_B - 0.5, jog + 0.5, TRACK_A + 0.5)),
        "out1": pplaces["shared"],
        "out2": ("Metal5", nshared),
        "sum1": ("Metal3", db.DBox(sum1_end - 1.0, TRACK_A - 0.5, sum1_end, TRACK_A + 0.5)),
        "vg1": ("Metal2", pgate),
        "vg2": ("Metal2", ngate),
        "vss": ("Metal1", nplaces["vss"][1].moved(db.DVector(nx, 0))),
        "in2_end": ("Metal3", db.DBox(back - 0.5, TRACK_B - 0.5, back + 0.5, TRACK_B + 0.5)),
        "out2_entry": ("Metal4", db.DBox(nx + nplaces["real"][1] - 2.0, nshared.bottom - 3.0, right, nshared.bottom - 2.0)),
        "between": nx + nplaces["units"][3]["x"], "out1_dummy": pdummies[-1],
        "width": right, "height": max(pplaces["height"], nplaces["height"]),
    }


def draw_ct(drawing, circuits, cell, places):
    """Ct hangs on the IN stub, its top plate led out to the left on TopMetal1."""
    ct = circuits["core"]["devices"]["xct"]
    width, length = microns(ct["params"]["w"]), microns(ct["params"]["l"])
    feed = places["in"][1].center().x
    x = feed - 0.5 - width - 0.6
    y = TRACK_B - 1.5 - length - 0.6
    drawing.place(cell, drawing.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u"), x, y)
    drawing.rect(cell, "Metal5", feed - 0.5, y - 0.6, feed + 0.5, TRACK_B - 1.0)
    middle = y + length / 2
    drawing.rect(cell, "TopMetal1", -4.0, middle - 0.82, x + 1.0, middle + 0.82)
    places["in"] = ("Metal5", db.DBox(feed - 0.5, y - 0.6, feed + 0.5, y + 0.4))
    places["test"] = ("TopMetal1", db.DBox(-4.0, middle - 0.82, -2.36, middle + 0.82))


def draw_rows_alone(drawing, circuits):
    """Rows, channel and Ct with their nets labelled, for checking without the amplifiers."""
    cell = drawing.layout.create_cell("rows")
    places = draw_reset_rows(drawing, circuits, cell)
    draw_ct(drawing, circuits, cell, places)
    for port in ("in", "in2", "out1", "out2", "sum1", "vg1", "vg2", "vss", "test"):
        layer, box = places[port]
        drawing.label(cell, layer, box.center().x, box.center().y, port)
    return cell


# CORE
# The preamp sits under the PMOS row with its in pin under the M1 stub, stage 2
# to its right under the NMOS row, both top edges on one line below the
# channel. OUT1 comes up on TopMetal1 through track C into the right PMOS
# dummy, OUT2 round the right of stage 2 into the last NMOS unit.
AMPS_TOP = -14.5
TRACK_C = -8.5
AMP_GAP = 6.0


def clear_labels(drawing, cell):
    for layer in drawing.labels.values():
        cell.shapes(layer).clear()


def draw_core(drawing, circuits):
    cell = drawing.layout.create_cell("core")
    preamp, ppins = draw_preamp(drawing, circuits)
    stage2, spins = draw_stage2(drawing, circuits)
    clear_labels(drawing, preamp)
    clear_labels(drawing, stage2)
    rows = drawing.layout.create_cell("reset_rows")
    places = draw_reset_rows(drawing, circuits, rows)
    draw_ct(drawing, circuits, rows, places)

    # placement
    pbox, sbox = preamp.dbbox(), stage2.dbbox()
    preamp_at = db.DVector(0, AMPS_TOP - pbox.height())
    stage2_at = db.DVector(pbox.width() + AMP_GAP, AMPS_TOP - sbox.height())
    rows_at = db.DVector(ppins["in"][1].center().x - places["in"][1].center().x, 0)
    drawing.place(cell, preamp, preamp_at.x, preamp_at.y)
    drawing.place(cell, stage2, stage2_at.x, stage2_at.y)
    drawing.place(cell, rows, rows_at.x, rows_at.y)
    pin = {net: (layer, box.moved(preamp_at)) for net, (layer, box) in ppins.items()}
    spin = {net: (layer, box.moved(stage2_at)) for net, (layer, box) in spins.items()}
    row = {net: (value[0], value[1].moved(rows_at)) for net, value in places.items() if isinstance(value, tuple)}
    labels = {}

    # IN down to the preamp
    box = row["in"][1]
    x = pin["in"][1].center().x
    drawing.rect(cell, "Metal5", x - 0.5, AMPS_TOP + 0.2, x + 0.5, box.top)
    via(drawing, cell, "Metal3", "Metal5", x, AMPS_TOP + 0.6)
    drawing.rect(cell, "Metal3", x - 0.35, pin["in"][1].bottom, x + 0.35, AMPS_TOP + 0.9)
    labels["in"] = row["in"]

    # OUT1 on track C into the right PMOS dummy
    up = rows_at.x + places["out1_dummy"]
    x = pin["out1"][1].center().x
    drawing.rect(cell, "Metal3", x - 0.2, pin["out1"][1].bottom, x + 0.2, TRACK_C)
    via(drawing, cell, "Metal3", "TopMetal1", x, TRACK_C)
    drawing.rect(cell, "TopMetal1", up - 0.82, TRACK_C - 0.82, x + 0.82, TRACK_C + 0.82)
    drawing.rect(cell, "TopMetal1", up - 0.82, TRACK_C - 0.82, up + 0.82, 3.0)
    drawing.rect(cell, "Metal4", up - 1.0, TRACK_B + 0.8, x - 1.0, TRACK_C - 1.2)
    labels["out1"] = row["out1"]

    # in2 along track B to the stage 2 pin
    box = row["in2_end"][1]
    x = spin["in2"][1].center().x
    drawing.rect(cell, "Metal3", box.left, TRACK_B - 0.5, x + 0.2, TRACK_B + 0.5)
    drawing.rect(cell, "Metal3", x - 0.2, spin["in2"][1].bottom, x + 0.2, TRACK_B)
    labels["in2"] = row["in2"]

    # OUT2 round the right of stage 2, under the right NMOS dummy into the last unit
    x = spin["out2"][1].center().x
    side = rows_at.x + places["width"] + 2.0
    low = spin["out2"][1].bottom - 1.5
    band = row["out2_entry"][1]
    drawing.rect(cell, "Metal3", x - 0.2, low - 0.35, x + 0.2, spin["out2"][1].top)
    drawing.rect(cell, "Metal3", x - 0.2, low - 0.35, side + 0.35, low + 0.35)
    via(drawing, cell, "Metal3", "Metal4", side, low)
    drawing.rect(cell, "Metal4", side - 0.35, low, side + 0.35, band.top)
    drawing.rect(cell, "Metal4", band.left, band.bottom, side + 0.35, band.top)
    via(drawing, cell, "Metal4", "Metal5", band.left + 0.35, band.center().y)
    labels["out2"] = row["out2"]

    # vss: the amplifier top rails up to the channel rail and roof
    for rail, x in ((pin["vss"][1], rows_at.x + 3.0), (spin["vss"][1], rows_at.x + places["between"])):
        drawing.rect(cell, "Metal2", x - 0.35, rail.bottom, x + 0.35, AMPS_TOP + 1.0)
        via(drawing, cell, "Metal2", "Metal4", x, AMPS_TOP + 0.6)
        drawing.rect(cell, "Metal4", x - 0.35, AMPS_TOP + 0.3, x + 0.35, TRACK_A)
    labels["vss"] = pin["vss"]

    # vdd: stage 2 rail down the gap to the preamp rail
    low, high = pin["vdd"][1], spin["vdd"][1]
    x = pbox.width() + 2.0
    drawing.rect(cell, "Metal2", pbox.width() - 1.0, low.bottom, x + 1.0, low.top)
    drawing.rect(cell, "Metal2", x - 1.0, low.bottom, x + 1.0, high.top)
    drawing.rect(cell, "Metal2", x - 1.0, high.bottom, high.left + 1.0, high.top)
    labels["vdd"] = pin["vdd"]

    # stage 2 side pins down the gap to the bottom edge
    for index, (net, port) in enumerate((("vref2", "vref2"), ("ib", "ib2"))):
        box = spin[net][1]
        x = pbox.width() + 5.0 - index * 1.0
        drawing.rect(cell, "Metal4", x - 0.2, box.bottom, box.right, box.top)
        drawing.rect(cell, "Metal4", x - 0.2, preamp_at.y, x + 0.2, box.top)
        labels[port] = ("Metal4", db.DBox(x - 0.2, preamp_at.y, x + 0.2, preamp_at.y + 1.0))
    labels["ib1"] = pin["ib"]

    for net in ("sum1", "vg1", "vg2", "test"):
        labels[net] = row[net]
    for net, (layer, box) in labels.items():
        drawing.label(cell, layer, box.center().x, box.center().y, net)
    return cell


def main():
    drawing = Drawing()
    circuits = read_netlist()
    name = sys.argv[1] if len(sys.argv) > 1 else "core"
    if name == "rows":
        top = draw_rows_alone(drawing, circuits)
    elif name in ("reset_p", "reset_n"):
        top = draw_unit_alone(drawing, circuits, name)
    elif name == "preamp":
        top = draw_preamp(drawing, circuits)[0]
    elif name == "stage2":
        top = draw_stage2(drawing, circuits)[0]
    else:
        top = draw_core(drawing, circuits)
    out = ROOT / "build" / "layout" / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))


if __name__ == "__main__":
    main()
