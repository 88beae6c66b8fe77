import math

from draw import (PITCH, ROOT, Drawing, Wiring, active_width, db, finger_width, link, microns, mim, plate, rails, read_netlist,
                  row, row_top, tracks)

# CURRENT CELL ARRAY
# Every column is one series string of 1u/8u fingers in one active, turned upright with vdd at
# the top and its output at the foot. A group's columns share each inner node through one Metal4
# track under that node's row of contacts. The reference is drawn as the same columns with its
# contacts taken alternately to vdd and ib. Columns go in mirror order about the single LSB
# column, with two dummies on vdd at each end.
COLUMN_PITCH = 3.0
DUMMIES = 2
ARRAY_X = 6.0
ORDER = ["base", "bit4", "bit3", "bit2", "bit1", "ref"]
TIE_SPACING = 10  # columns between n-well ties, for the 20 um latch-up reach


def groups(devices):
    """Units of each current cell and its strip nets from vdd to its output."""
    found = {}
    for name in sorted(devices):
        if name.startswith("xbase_") or name.startswith("xbit"):
            group, stage = name[1:].split("_")
            found.setdefault(group, {})[int(stage)] = devices[name]
    cells = {}
    for group, stages in found.items():
        string = [stages[index] for index in range(len(stages))]
        nets = [string[0]["nets"][2]] + [device["nets"][0] for device in string]
        cells[group] = {"units": int(string[0]["params"].get("ng", "1")), "nets": nets, "device": string[0]}
    return cells


def column_order(cells, ref_columns):
    """Groups of the columns from west to east, symmetric about the middle column."""
    counts = {group: cells[group]["units"] for group in cells}
    counts["ref"] = ref_columns
    middle = [group for group, count in counts.items() if count % 2]
    if len(middle) != 1:
        raise ValueError(f"one group must have an odd number of columns, not {middle}")
    half = []
    for group in ORDER + sorted(set(counts) - set(ORDER)):
        if group in counts and group not in middle:
            share = counts[group] // 2
            half += [((index + 0.5) / share, ORDER.index(group) if group in ORDER else 99, group)
                     for index in range(share)]
    west = [group for _, _, group in sorted(half)]
    columns = ["dummy"] * DUMMIES + west + middle + west[::-1] + ["dummy"] * DUMMIES

    # well ties between columns, mirrored about the middle
    centre = len(columns) // 2
    ties = {centre - TIE_SPACING // 2 - TIE_SPACING * step for step in range(len(columns))}
    ties = {index for index in ties if index > 0} | {0}
    ties |= {len(columns) - index for index in ties}
    return [kind for index, column in enumerate(columns + [None])
            for kind in (["tie", column] if index in ties else [column]) if kind]


def draw_column(drawing, kind, device, length):
    """One string column, drawn lying down; returns the cell, the strip centres and the gate bar's ends."""
    name = f"column_{kind}"
    if name in drawing.cells:
        return drawing.cells[name]
    params = device["params"]
    width = finger_width(device)
    kit_cell = drawing.pcell("pmosHV", w=f"{width * length:g}u", l=params["l"], ng=str(length))
    cell = drawing.layout.create_cell(name)
    drawing.place(cell, kit_cell, 0, 0)
    top = drawing.active(kit_cell).top
    gates = drawing.boxes(kit_cell, "GatPoly")
    strips = [box.center().x for box in drawing.boxes(kit_cell, "Metal1")]

    # gate bar
    drawing.rect(cell, "GatPoly", gates[0].left, top + 0.18, gates[-1].right, top + 0.72)
    for gate in gates:
        drawing.square(cell, "Cont", gate.center().x, top + 0.45, 0.16)
    start = -0.6 if kind == "dummy" else gates[0].left
    end = strips[-1] + 0.08 if kind == "ref" else gates[-1].right
    drawing.rect(cell, "Metal1", start, top + 0.25, end, top + 0.65)

    # reference: contacts alternately to the vdd line below and to the gate bar
    if kind == "ref":
        drawing.rect(cell, "Metal1", strips[0] - 0.08, -0.6, strips[-2] + 0.08, -0.2)
        for index, x in enumerate(strips):
            if index % 2:
                drawing.rect(cell, "Metal1", x - 0.08, top, x + 0.08, top + 0.45)
            else:
                drawing.rect(cell, "Metal1", x - 0.08, -0.6, x + 0.08, 0.0)

    # dummy: every contact and the gate bar on the vdd line
    if kind == "dummy":
        drawing.rect(cell, "Metal1", -0.6, -0.6, strips[-1] + 0.08, -0.2)
        drawing.rect(cell, "Metal1", -0.6, -0.6, -0.2, top + 0.65)
        for x in strips:
            drawing.rect(cell, "Metal1", x - 0.08, -0.6, x + 0.08, 0.0)

    drawing.cells[name] = (cell, strips, (start, end), top)
    return drawing.cells[name]


def draw_array(drawing, cell, wiring, devices, top_y):
    """Columns hanging from top_y; returns the foot's height, the array's extent and the output tracks."""
    cells = groups(devices)
    reference = devices["xref"]
    unit = cells["bit0"]["device"]
    length = len(cells["bit0"]["nets"]) - 1
    ref_columns = int(reference["params"].get("ng", "1")) // length
    order = column_order(cells, ref_columns)
    column_length = length * (microns(unit["params"]["l"]) + 0.38)

    # inner node tracks, one row of tracks under each row of inner contacts
    shared = [group for group in cells if cells[group]["units"] > 1]
    placed = []
    for index, kind in enumerate(order):
        x = ARRAY_X + index * COLUMN_PITCH
        if kind == "tie":
            tap = drawing.pcell("ntap1", w="1u", l=f"{math.ceil(column_length) + 1}u")
            drawing.place(cell, tap, x, top_y + 0.3 - math.ceil(column_length) - 1)
            drawing.rect(cell, "Metal1", x + 0.16, top_y, x + 0.84, top_y + 1.5)
            continue
        column, strips, (start, end), top = draw_column(drawing, kind if kind in ("ref", "dummy") else "unit",
                                                        unit, length)
        drawing.place(cell, column, x, top_y, rotation=270)
        placed.append((kind, x, [top_y - strip for strip in strips], (top_y - end, top_y - start), top))
    foot = placed[0][2][-1]
    right = ARRAY_X + len(order) * COLUMN_PITCH - 0.5
    inner = {}
    for node in range(1, length):
        y = placed[0][2][node] - 1.0 - (len(shared) - 0.5) * PITCH
        inner[node] = tracks([cells[group]["nets"][node] for group in shared], y)
    outputs = ["ib"] + [cells[group]["nets"][-1] for group in sorted(cells)]
    foot_tracks = tracks(outputs, foot - 1.5 - len(outputs) * PITCH)

    # stubs and lines to the top rail
    rail = top_y + 1.0
    for kind, x, strips, (low, high), top in placed:
        drawing.rect(cell, "Metal1", x + 0.1, strips[0] - 0.08, x + top - 0.1, rail + 0.5)
        if kind in ("ref", "dummy"):
            drawing.rect(cell, "Metal1", x - 0.6, strips[-2 if kind == "ref" else -1] - 0.08, x - 0.2, rail + 0.5)
        if kind == "dummy":
            continue
        gate = ("Metal1", db.DBox(x + top + 0.25, low, x + top + 0.65, low + 0.4), x + top + 0.45)
        wiring.stub("ib", gate, foot_tracks["ib"])
        if kind == "ref":
            continue
        nets = cells[kind]["nets"]
        for node, y in enumerate(strips[1:], 1):
            contact = ("Metal1", db.DBox(x + 0.3, y - 0.08, x + top - 0.3, y + 0.08), x + top / 2)
            if node == length:
                wiring.stub(nets[node], contact, foot_tracks[nets[node]])
            elif kind in shared:
                wiring.stub(nets[node], contact, inner[node][nets[node]])

    # well, thick oxide and the tie under the top rail
    left = ARRAY_X - 1.5
    drawing.rect(cell, "NWell", left, foot - 1.6, right, rail + 1.7)
    drawing.rect(cell, "ThickGateOx", left + 0.3, foot - 1.2, right - 0.3, top_y + 0.65)
    tap = drawing.pcell("ntap1", w=f"{right - left - 1.0:g}u", l="1u")
    drawing.place(cell, tap, left + 0.5, rail)
    return {"foot": foot, "left": left, "right": right, "rail": rail, "tracks": foot_tracks,
            "bottom": foot_tracks["ib"] - 1.0, "order": order, "length": column_length}


# The switches' outputs rise past the foot of the array to its tracks, so each one keeps to the
# free lane between two columns' stubs, one switch every second column.
def lane(x):
    """The first free lane east of x."""
    offset = ARRAY_X + COLUMN_PITCH - 0.5
    return offset + math.ceil((x - offset) / COLUMN_PITCH) * COLUMN_PITCH


def lanes(devices, names, start):
    items, x = [], 0.0
    for name in names:
        right = active_width(devices[name])
        at = lane(start + right + 0.6) - right - 0.6
        items.append((name, at - x))
        x, start = at + right, at + 2 * COLUMN_PITCH - right - 0.6
    return items


# RESISTORS
# Each rppd is a chain of equal straight PCell segments, joined end to end on Metal1, so that no
# bend needs a length of its own. The segment length stays on the 5 nm grid.
def segments(length, room):
    count = math.ceil(length / room)
    while round(length / count * 200, 6) != round(length / count * 200):
        count += 1
    return count, round(length / count, 3)


def draw_resistor(drawing, cell, name, device, x, y, room, pitch, lying=False):
    """A segment chain with its lower left corner at (x, y), upright or lying with its segments stacked.

    Returns its two ends as terminals, the lower one first, and its extent.
    """
    params = device["params"]
    count, length = segments(microns(params["l"]), room)
    segment = drawing.pcell("rppd", w=params["w"], l=f"{length:g}u", b=params["b"])
    low, high = drawing.boxes(segment, "Metal1")
    chain = drawing.layout.create_cell(name)
    for index in range(count):
        drawing.place(chain, segment, index * pitch, 0)
    for index in range(count - 1):
        end = low if index % 2 else high
        drawing.rect(chain, "Metal1", index * pitch + end.left, end.bottom, (index + 1) * pitch + end.right, end.top)
    box = chain.dbbox()
    transform = db.DCplxTrans(1.0, 90, False, x + box.top, y - box.left) if lying else \
        db.DCplxTrans(1.0, 0, False, x - box.left, y - box.bottom)
    cell.insert(db.DCellInstArray(chain.cell_index(), transform))
    ends = [low.transformed(transform), (high if count % 2 else low).moved(
        db.DVector((count - 1) * pitch, 0)).transformed(transform)]
    ends.sort(key=lambda end: end.center().y)
    return [("Metal1", end, end.center().x) for end in ends], box.transformed(transform)


# BASELINE DAC
# South to north: the vss rail, the code inverters and steering switches with the loads east of
# them, the logic's vdd rail, the output tracks, the current cell array under its own vdd rail.
# The filter cap lies over the array, its bottom plate on vss, with vbl reaching the north edge on
# TopMetal1 and the lead from xrfil running over a Metal5 vss strap.
CODE_X = 1.0
ROUT_SEGMENT = 100.0


def draw_baseline_dac(drawing, circuits):
    devices = circuits["baseline_dac"]["devices"]
    cell = drawing.layout.create_cell("baseline_dac")
    wiring = Wiring(drawing, cell)
    bits = sorted(name[4:] for name in devices if name.startswith("xson"))
    n_row, p_row = [], []
    for index, bit in enumerate(bits):
        for stage in ("inv", "buf"):
            gap = 2.0 if n_row else 3.0
            n_row.append((f"x{stage}n{bit}", gap))
            p_row.append((f"x{stage}p{bit}", gap))
    switches = ["xs_base"] + [f"x{side}{bit}" for bit in bits for side in ("son", "soff")]

    # heights from the vss rail up
    n_y = 5.3
    channel = ["vblraw"] + [f"{kind}{bit}" for kind in ("b", "bn", "bb") for bit in bits]
    channel_y = n_y + row_top(devices, n_row + [(name, 0.0) for name in switches]) + 1.0
    p_y = channel_y + len(channel) * PITCH + 1.0 + row_top(devices, p_row)
    vdd_y = p_y + 3.4
    ch = tracks(channel, channel_y)

    # logic rows, the switches east of the PMOS row
    x0 = CODE_X + len(bits) * PITCH + 2.0
    p_placed, p_right = row(drawing, cell, devices, p_row, x0, p_y, flip=True)
    n_placed, n_right = row(drawing, cell, devices, n_row, x0, n_y)
    s_placed, s_right = row(drawing, cell, devices, lanes(devices, switches, max(n_right, p_right) + 3.0), 0.0, n_y)
    drawing.rect(cell, "ThickGateOx", x0 + 1.5, n_y - 3.0, s_right + 1.0, n_y + row_top(devices, n_row) + 0.5)
    drawing.rect(cell, "ThickGateOx", x0 + 1.5, p_y - row_top(devices, p_row) - 0.5, p_right + 1.0, p_y + 3.0)

    # array over the output tracks
    string = [name for name in devices if name.startswith("xbit0_")]
    column_length = len(string) * (microns(devices[string[0]]["params"]["l"]) + 0.38)
    top_y = vdd_y + 2.0 + 1.5 + (len(bits) + 2) * PITCH + 1.5 + column_length + 0.5
    array = draw_array(drawing, cell, wiring, devices, top_y)
    width = math.ceil(array["right"] + 2.0)

    # loads east of the switches, xrout lying under xrfil, few segments for few contact heads
    ib_x = lane(s_right + 1.0)
    rout_ends, rout_box = draw_resistor(drawing, cell, "xrout_chain", devices["xrout"], ib_x + 3.0, 3.0,
                                        ROUT_SEGMENT, 1.9, lying=True)
    rfil_y = rout_box.top + 1.5
    rfil_ends, rfil_box = draw_resistor(drawing, cell, "xrfil_chain", devices["xrfil"], ib_x + 3.0, rfil_y,
                                        vdd_y - 1.5 - rfil_y - 1.3, 1.4)
    rfil_end = rfil_box.right
    for net, end in zip(sorted(devices["xrout"]["nets"][:2], key=lambda net: net != "vss"), rout_ends):
        if net == "vss":
            wiring.stub("vss", end, 1.0, layer="Metal2")
        else:
            wiring.stub(net, end, ch[net])
    vblraw, vbl = devices["xrfil"]["nets"][:2]
    wiring.stub(vblraw, rfil_ends[0], ch[vblraw])
    rfil_last = rfil_ends[1]

    # rails, the two vdd rails joined at the west edge
    pins = rails(drawing, cell, width, {"vss": (0.0, 2.0), "vdd": (vdd_y, vdd_y + 2.0)})
    rails(drawing, cell, width, {"vdd": (array["rail"] - 0.5, array["rail"] + 1.5)})
    drawing.rect(cell, "Metal2", 0.0, vdd_y, 2.0, array["rail"] + 1.5)

    # device wiring
    link(wiring, n_placed, [ch], rails={"vss": 1.0})
    link(wiring, s_placed, [ch, array["tracks"]], rails={"vss": 1.0, "vdd": vdd_y + 1.0})
    link(wiring, p_placed, [ch], rails={"vdd": vdd_y + 1.0})
    for terminals in s_placed.values():
        wiring.stub("vss", terminals["b"], 1.0, dx=-0.4, layer="Metal2")

    # filter cap over the array, in equal squares
    cap = devices["xcfil"]
    top_net, bottom_net = cap["nets"]
    area = microns(cap["params"]["w"]) * microns(cap["params"]["l"])
    count = math.ceil(area / ((array["rail"] + 1.5 - array["bottom"]) ** 2))
    side = round(math.sqrt(area / count), 2)
    north = array["rail"] + 3.5
    cap_y = north - 1.0 - side
    pieces = [mim(drawing, cell, side, side, width - 3.0 - (index + 1) * side - index * 3.0, cap_y)
              for index in range(count)][::-1]
    plates = [plate(drawing, box) for box in pieces]
    for left, right in zip(plates, plates[1:]):
        drawing.rect(cell, "TopMetal1", left.right - 0.5, left.bottom + 0.7, right.left + 0.5, left.top - 0.7)
    for left, right in zip(pieces, pieces[1:]):
        drawing.rect(cell, "Metal5", left.right - 0.5, left.bottom + 2.0, right.left + 0.5, left.top - 2.0)

    # vss strap from the vss rail up to the bottom plates, under the vbl lead
    strap_x = rfil_end + 3.0
    landing = next((index for index, box in enumerate(pieces) if box.left + 2.0 < strap_x < box.right - 2.0), None)
    if landing is None:
        raise ValueError("the vss strap under the vbl lead misses the filter cap")
    drawing.rect(cell, "Metal5", strap_x - 1.25, 0.2, strap_x + 1.25, cap_y + 2.0)
    for y in (0.5, 1.5):
        for dx in (-0.7, 0.0, 0.7):
            drawing.via(cell, strap_x + dx, y, "Metal2", "Metal5")
    if bottom_net != "vss":
        raise ValueError("the layout puts the bottom plate of xcfil on vss")

    # vbl lead from the end of xrfil over the strap into the top plate, and up to the north edge
    _, end_box, end_x = rfil_last
    end_y = end_box.center().y
    drawing.via(cell, end_x, end_y, "Metal1", "Metal5")
    drawing.square(cell, "Metal5", end_x, end_y, 1.0)  # TopVia1 landing: the via lies wholly inside Metal5
    drawing.square(cell, "TopVia1", end_x, end_y, 0.42)
    wiring.add(top_net, "TopMetal1", end_x - 0.85, end_y - 0.85, strap_x + 0.85, end_y + 0.85)
    wiring.add(top_net, "TopMetal1", strap_x - 0.85, end_y - 0.85, strap_x + 0.85, plates[landing].bottom + 1.0)
    out_x = plates[-1].center().x
    wiring.add(top_net, "TopMetal1", out_x - 0.85, plates[-1].top - 1.0, out_x + 0.85, north)
    pins[top_net] = ("TopMetal1", db.DBox(out_x - 0.85, north - 1.0, out_x + 0.85, north))

    # code and bias pins on the south edge
    for index, bit in enumerate(bits):
        x = CODE_X + index * PITCH
        wiring.add(f"b{bit}", "Metal3", x - 0.2, 0.0, x + 0.2, ch[f"b{bit}"] + 0.2)
        wiring.drop(f"b{bit}", x, ch[f"b{bit}"])
        pins[f"b{bit}"] = ("Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 1.0))
    wiring.add("ib", "Metal3", ib_x - 0.2, 0.0, ib_x + 0.2, array["tracks"]["ib"] + 0.2)
    wiring.drop("ib", ib_x, array["tracks"]["ib"])
    pins["ib"] = ("Metal3", db.DBox(ib_x - 0.2, 0.0, ib_x + 0.2, 1.0))
    wiring.finish()
    return cell, pins, db.DBox(0, 0, width, north)


def main():
    drawing = Drawing()
    top, ports, outline = draw_baseline_dac(drawing, read_netlist(ROOT / "cells" / "baseline_dac.sp"))
    drawing.write(top, ports)
    print(f"baseline_dac: {outline.width():.1f} x {outline.height():.1f} um, {outline.area():.0f} um2")


if __name__ == "__main__":
    main()
