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
def draw_preamp(drawing, circuits):
    raise NotImplementedError


def draw_stage2(drawing, circuits):
    raise NotImplementedError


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
        "stub_layer": units[0]["stub"][0], "dummies_shared": common_top,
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
        "shield": ("Metal4", db.DBox(0, TRACK_B - 0.5, 2.0, TRACK_B + 0.5)),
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
def draw_core(drawing, circuits):
    raise NotImplementedError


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
