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

    def pcell(self, name, **params):
        """One variant of a kit PCell (parameters as strings, such as '2u')."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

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


def draw_core(drawing, circuits):
    raise NotImplementedError


def main():
    drawing = Drawing()
    circuits = read_netlist()
    name = sys.argv[1] if len(sys.argv) > 1 else "core"
    {"core": draw_core, "preamp": draw_preamp, "stage2": draw_stage2}[name](drawing, circuits)
    out = ROOT / "build" / "layout" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))


if __name__ == "__main__":
    main()
