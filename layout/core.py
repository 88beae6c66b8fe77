import math
import sys

from draw import (PITCH, ROOT, Drawing, Wiring, active_width, area, db, finger_width, link, microns, mim,
                  mim_pieces, plate, rails, read_netlist, row, row_top, tracks)

# PREAMP
# Every parasitic on vbp turns supply ripple into load current. The xcf plates and the one wire
# from them to xrf, xpna and xp1 therefore run on TopMetal1 between vdd walls, over a vdd floor
# on Metal5, and vbp has no channel track.
TM1 = 1.64  # TopMetal1 width and space


def vdd_shield(drawing, cell, walls, floor):
    """TopMetal1 walls over a Metal5 floor that reaches a vdd bottom plate, each wall tied to the floor.

    The floor takes in every wall, so each wall's TopVia1 lands wholly on Metal5.
    """
    walls = walls.merged()
    cell.shapes(drawing.layers["TopMetal1"]).insert(walls)
    cell.shapes(drawing.layers["Metal5"]).insert((floor + walls).merged())
    for piece in walls.sized(-630).each():  # TopVia1 enclosure and half the via
        corner = next(piece.each_point_hull()).to_dtype(0.001)
        drawing.square(cell, "TopVia1", corner.x, corner.y, 0.42)


def draw_load_gate(drawing, cell, plates, x, drops):
    """xcf top plates and the vbp shaft at x, landing at drops of (y, metal).

    Returns the vdd walls and floor that enclose them, and the centres of the two shaft walls.
    """
    hull = plates[0] + plates[-1]
    top = max(y for y, _ in drops) + 0.85
    ring_in, ring_out = hull.enlarged(TM1, TM1), hull.enlarged(2 * TM1, 2 * TM1)
    shaft_in = db.DBox(x - 0.85 - TM1, hull.top, x + 0.85 + TM1, top + TM1)
    shaft_out = db.DBox(x - 0.85 - 2 * TM1, hull.top, x + 0.85 + 2 * TM1, top + 2 * TM1)
    walls = (area(ring_out) + area(shaft_out)).merged() - area(ring_in) - area(shaft_in)
    floor = area(ring_out) + area(shaft_out)
    for y, _ in drops:
        floor -= area(db.DBox(x - 1.1, y - 1.1, x + 1.1, y + 1.1))

    # plates bridged across their gap, shaft up from the plates
    for left, right in zip(plates, plates[1:]):
        drawing.rect(cell, "TopMetal1", left.right - 0.5, left.bottom + 0.7, right.left + 0.5, left.top - 0.7)
    drawing.rect(cell, "TopMetal1", x - 0.85, hull.top - 1.0, x + 0.85, top)
    for y, metal in drops:
        drawing.square(cell, "TopVia1", x, y, 0.42)
        drawing.square(cell, "Metal5", x, y, 1.0)
        drawing.via(cell, x, y, "Metal5", metal)
    return walls, floor, (x - 0.85 - 1.5 * TM1, x + 0.85 + 1.5 * TM1)


def draw_preamp(drawing, circuits):
    devices = circuits["preamp"]["devices"]
    cell = drawing.layout.create_cell("preamp")
    wiring = Wiring(drawing, cell)
    load_row = [("xp1a", 3.0), ("xp1b", 2.5), ("xp2", 3.5), ("xpf", 3.5)]
    bias_p_row = [("xp3", 3.0), ("xp0", 2.5), ("xpa", 2.5), ("xpb", 2.5), ("xpc", 2.5), ("xpr", 3.5),
                  ("xrf", 2.0), ("xpna", 3.5)]  # xrf drain and xpna gate meet under the vbp shaft
    bias_n_row = [("xn0", 4.0), ("xnb", 2.5), ("xnd", 2.5), ("xnr", 2.5)]
    input_row = [("xn1", 0.0), ("xn2", 2.5), ("xna", 2.5)]
    sides = {name: mim_pieces(devices[name]) for name in ("xcf", "xcbpc", "xcc", "xcbl", "xcg")}

    # heights from the vdd rail up
    caps_y = 4.0
    stack_y = caps_y + sides["xcbl"][0] + 2.5
    bias_n_y = max(caps_y + sides["xcf"][0], stack_y + sides["xcg"][0]) + 3.6
    channel_c = ["vss", "gr", "vbn", "vcg", "ib", "vbpc", "vdd", "vbl"]
    channel_c_y = bias_n_y + row_top(devices, bias_n_row) + 1.5
    bias_p_y = channel_c_y + len(channel_c) * PITCH + 1.0 + row_top(devices, bias_p_row)
    channel_2 = ["out1", "pc", "vdd"]
    channel_2_y = bias_p_y + 3.92
    load_y = channel_2_y + len(channel_2) * PITCH + 3.92
    channel_1 = ["vss", "vbpc", None, "x", "vcg", "nc"]  # the empty slot keeps the outline
    channel_1_y = load_y + row_top(devices, load_row) + 1.0
    input_y = channel_1_y + len(channel_1) * PITCH + 3.33
    vss_y = input_y + row_top(devices, input_row) + 1.5
    height = vss_y + 2.0
    ch_c, ch_2, ch_1 = tracks(channel_c, channel_c_y), tracks(channel_2, channel_2_y), tracks(channel_1, channel_1_y)

    # caps, the xcf pieces bridged across a narrow gap, then room for a vdd wall before xcbpc
    pieces, x = [], 3.0
    for name in ("xcf", "xcbpc", "xcc"):
        side, count = sides[name]
        if name == "xcbpc":
            x = plate(drawing, pieces[-1][1]).right + 3 * TM1 - plate(drawing, db.DBox(0, 0, side, side)).left
        for _ in range(count):
            pieces.append((name, mim(drawing, cell, side, side, x, caps_y)))
            x += side + (0.7 if name == "xcf" else 2.5)
    pieces.append(("xcbl", mim(drawing, cell, sides["xcbl"][0], sides["xcbl"][0], x, caps_y)))
    pieces.append(("xcg", mim(drawing, cell, sides["xcg"][0], sides["xcg"][0], x, stack_y)))
    caps_end = x + max(sides["xcbl"][0], sides["xcg"][0])

    # devices
    load, load_end = row(drawing, cell, devices, load_row, 0.0, load_y, screened=("xp1a", "xp1b"))
    bias_p, bias_p_end = row(drawing, cell, devices, bias_p_row, 0.0, bias_p_y, flip=True)
    bias_n, bias_n_end = row(drawing, cell, devices, bias_n_row, 0.0, bias_n_y)
    width = math.ceil(max(caps_end, load_end, bias_p_end, bias_n_end) + 6.0)
    inputs, _ = row(drawing, cell, devices, input_row, width / 2 - active_width(devices["xn1"]) / 2, input_y)
    drawing.rect(cell, "ThickGateOx", 1.5, bias_n_y - 3.0, width - 1.5, vss_y - 0.5)

    # device wiring
    pins = rails(drawing, cell, width, {"vdd": (0.0, 2.0), "vss": (vss_y, height)})
    link(wiring, load, [ch_2, ch_1])
    link(wiring, bias_p, [ch_2, ch_c])
    link(wiring, bias_n, [ch_c])
    link(wiring, inputs, [ch_1], rails={"vss": vss_y + 1.0})
    wiring.stub("vss", inputs["xn2"]["b"], ch_1["vss"], 1.2)

    # cap plates, top plate (first net) on TopMetal1 and bottom plate on Metal5
    landings = {"xcf": (), "xcbpc": (ch_c, ch_1), "xcc": (ch_1,), "xcg": (ch_c, ch_1), "xcbl": ()}
    for name, box in pieces:
        top, bottom = devices[name]["nets"]
        if landings[name]:
            wiring.tab(top, "TopMetal1", box.center().x, box.top - 1.0, box.top,
                       [(channel[top], "Metal4") for channel in landings[name]])
        if bottom == "vdd":
            wiring.tab("vdd", "Metal5", box.center().x, 1.0, box.bottom, [(1.0, "Metal2")])
        else:
            wiring.tab("vss", "Metal5", box.left + 0.5, box.top, ch_c["vss"], [(ch_c["vss"], "Metal4")])

    # xcg sits on xcbl, so the xcbl top plate leaves sideways
    box = pieces[-2][1]
    side_x = box.right + 2.7
    wiring.add("vbl", "TopMetal1", box.right - 1.0, box.center().y - 0.85, side_x + 0.85, box.center().y + 0.85)
    wiring.tab("vbl", "TopMetal1", side_x, box.center().y - 0.85, box.center().y, [(ch_c["vbl"], "Metal4")])

    # load gate: xp1 gate bars joined, the shaft landing on them and on the xpna gate bar
    bars = [load[name]["g"][1] for name in ("xp1a", "xp1b")]
    _, xpna_gate, shaft_x = bias_p["xpna"]["g"]
    xrf_drain = bias_p["xrf"]["d"][1]
    drawing.rect(cell, "Metal1", bars[0].right - 0.2, bars[0].bottom, bars[1].left + 0.2, bars[0].top)
    low = xpna_gate.center().y
    plates = [plate(drawing, box) for name, box in pieces if name == "xcf"]
    walls, floor, shaft_walls = draw_load_gate(drawing, cell, plates, shaft_x,
                                               [(low, "Metal1"), (bars[0].center().y, "Metal1")])
    drawing.rect(cell, "Metal2", shaft_x - 0.2, low - 0.2, shaft_x + 0.2, xrf_drain.center().y + 0.2)
    drawing.rect(cell, "Metal2", xrf_drain.left, xrf_drain.bottom, shaft_x + 0.2, xrf_drain.top)

    # xcbpc walled below and above from the xcf ring on, open for its tab
    mim_box = pieces[len(plates)][1]
    bpc, start = plate(drawing, mim_box), plates[-1].right + 2 * TM1
    end, tab = bpc.right + 1.0, mim_box.center().x
    walls += area(db.DBox(start - TM1, bpc.bottom - 2 * TM1, end, bpc.bottom - TM1))
    walls += area(db.DBox(start, bpc.top + TM1, end, bpc.top + 2 * TM1)) - area(
        db.DBox(tab - 0.85 - TM1, bpc.top, tab + 0.85 + TM1, bpc.top + 2 * TM1))
    floor += area(db.DBox(start, bpc.bottom - 2 * TM1, end, mim_box.bottom))
    floor += area(db.DBox(start, mim_box.top, end, bpc.top + 2 * TM1))
    floor += area(db.DBox(start, bpc.bottom - 2 * TM1, mim_box.left - 0.6, bpc.top + 2 * TM1))
    vdd_shield(drawing, cell, walls, floor)

    # vdd line over the xp1 gate bars, tied to the floor under a shaft wall
    guard_y = bars[0].top + 0.5
    drawing.rect(cell, "Metal1", bars[0].left - 0.5, guard_y - 0.2, bars[1].right + 0.5, guard_y + 0.2)
    drawing.via(cell, shaft_walls[0], guard_y, "Metal1", "Metal5")

    # The extraction sends the fringe of a gate bar that ends near a well edge to the substrate,
    # so the vdd wells under the vbp bars run well past them.
    wells = [load[name]["well"] for name in ("xp1a", "xp1b")]
    drawing.rect(cell, "NWell", wells[0].left - 1.4, wells[0].bottom - 2.9, wells[1].right, bars[0].top + 4.5)
    well = bias_p["xpna"]["well"]
    drawing.rect(cell, "NWell", well.left - 0.3, xpna_gate.bottom - 2.0, well.right, well.top)

    # vss spine left, vdd spine right, the vdd track in channel C a guard between vbpc and vbl
    wiring.spine("vss", 1.0, vss_y + 1.0, ch_c["vss"], ch_1["vss"])
    wiring.reach("vdd", ch_c["vdd"], 2.0)
    wiring.spine("vdd", width - 1.0, 1.0, ch_c["vdd"], ch_2["vdd"])

    # pins
    gate_bar = inputs["xn1"]["g"][1]
    x, y = gate_bar.center().x, gate_bar.center().y
    drawing.via(cell, x, y, "Metal1", "Metal3")
    wiring.add("in", "Metal3", x - 0.2, y - 0.2, x + 0.2, height)
    pins["in"] = ("Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    x = width - 3.0
    wiring.drop("out1", x, ch_2["out1"])
    wiring.add("out1", "Metal3", x - 0.2, ch_2["out1"] - 0.2, x + 0.2, height)
    pins["out1"] = ("Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    pins["ib"] = wiring.edge_pin("ib", ch_c["ib"])
    wiring.finish()
    return cell, pins


# STAGE 2
def draw_stage2(drawing, circuits):
    devices = circuits["stage2"]["devices"]
    cell = drawing.layout.create_cell("stage2")
    wiring = Wiring(drawing, cell)
    # The input pair goes in ABBA order into one n-well on tail at the end of the row, 6 um from the
    # vdd wells, so that no vdd wire runs under its gate wiring.
    p_row = [("xq3", 3.0), ("xq0", 2.5), ("xq4", 2.5), ("xq1", 2.5),
             ("xq2a0", 6.0), ("xq2b0", 2.0), ("xq2b1", 2.0), ("xq2a1", 2.0)]
    n_row = [("xn7", 7.0), ("xn3a", 2.5), ("xn3b", 2.5), ("xn4", 2.5), ("xn6", 2.5), ("xn5", 2.5)]

    # heights from the vdd rail up
    channel_2 = ["zc", "out2", "vss"]
    channel_2_y = 2.5
    n_y = channel_2_y + len(channel_2) * PITCH + 3.33
    channel_1 = ["in2", "z", "y1", "da", "vbn", "vref2", "tail", "ib", "vdd"]
    channel_1_y = n_y + row_top(devices, n_row) + 1.0
    p_y = channel_1_y + len(channel_1) * PITCH + 3.92
    vss_y = p_y + row_top(devices, p_row) + 1.5
    height = vss_y + 2.0
    ch_1, ch_2 = tracks(channel_1, channel_1_y), tracks(channel_2, channel_2_y)

    # devices
    p_placed, p_right = row(drawing, cell, devices, p_row, 0.0, p_y)
    n_placed, n_right = row(drawing, cell, devices, n_row, 0.0, n_y)
    rows_right = max(p_right, n_right)
    drawing.rect(cell, "ThickGateOx", 1.5, n_y - 3.0, rows_right + 1.0, vss_y - 0.5)
    pair = [p_placed[name]["extent"] for name in ("xq2a0", "xq2a1")]
    drawing.rect(cell, "NWell", pair[0].left, p_y - 2.92, pair[1].right, p_y + finger_width(devices["xq2a"]) + 0.62)

    # zero resistor upright, then Cc
    resistor = devices["xrz"]["params"]
    resistor_x, resistor_y = rows_right + 3.5, ch_2["vss"] + 1.5
    rppd = drawing.pcell("rppd", w=resistor["w"], l=resistor["l"], b=resistor["b"])
    drawing.place(cell, rppd, resistor_x, resistor_y)
    ends = {net: ("Metal1", db.DBox(resistor_x + 0.02, y - 0.15, resistor_x + 0.98, y + 0.15), resistor_x + 0.5)
            for net, y in (("zc", resistor_y - 0.28), ("z", resistor_y + microns(resistor["l"]) + 0.28))}
    side = mim_pieces(devices["xcc"])[0]
    cap = mim(drawing, cell, side, side, resistor_x + 4.0, ch_2["vss"] + 2.0)
    width = math.ceil(cap.right + 3.0)

    # wiring
    pins = rails(drawing, cell, width, {"vdd": (0.0, 2.0), "vss": (vss_y, height)})
    link(wiring, p_placed, [ch_1])
    link(wiring, n_placed, [ch_2, ch_1], rails={"vdd": 1.0})
    wiring.stub("vss", n_placed["xn5"]["b"], ch_2["vss"], 1.6)
    wiring.stub("z", ends["z"], ch_1["z"])
    wiring.stub("zc", ends["zc"], ch_2["zc"])
    wiring.tab("zc", "TopMetal1", cap.center().x, cap.bottom, cap.bottom + 1.0, [(ch_2["zc"], "Metal4")])
    drawing.via(cell, cap.left - 0.3, ch_1["y1"], "Metal4", "Metal5")
    wiring.reach("y1", ch_1["y1"], cap.left - 0.3)

    # vdd spine left, vss spine beside the rows
    wiring.spine("vdd", 1.0, 1.0, ch_1["vdd"])
    wiring.spine("vss", rows_right + 1.5, vss_y + 1.0, ch_2["vss"])

    # pins
    _, gate_bar, x = p_placed["xq2a0"]["g"]
    wiring.add("in2", "Metal3", x - 0.2, gate_bar.center().y, x + 0.2, height)
    pins["in2"] = ("Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
    x = n_placed["xn6"]["d"][2]
    wiring.add("out2", "Metal3", x - 0.2, 0.0, x + 0.2, ch_2["out2"] + 0.2)
    pins["out2"] = ("Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 1.0))
    for net in ("vref2", "ib"):
        pins[net] = wiring.edge_pin(net, ch_1[net])
    wiring.finish()
    return cell, pins


# RESET UNITS
# A unit stands on its cap with its series devices upright above it. The chain starts and ends
# at the foot of the devices, so both ends reach the cap across the short zone between them.
GAP = 1.0  # between actives, and from the tie strip
TIE = 0.5  # tie strip width
STUB = 2.5  # own wire below the cap


def chain(circuit):
    """Series devices of a reset unit from its top port to its bottom port, and its cap."""
    devices = circuit["devices"].values()
    cap = next(device for device in devices if device["model"] == "cap_cmim")
    rest = [device for device in devices if device["model"] != "cap_cmim"]
    order, node = [], circuit["ports"][0]
    while rest:
        device = next(one for one in rest if node in (one["nets"][0], one["nets"][2]))
        rest.remove(device)
        order.append(device)
        node = device["nets"][2] if node == device["nets"][0] else device["nets"][0]
    if node != circuit["ports"][1] or len(order) % 2:
        raise ValueError("a reset unit must be an even series chain from top to bottom")
    return order, cap


def unit_heights(circuits, subckts):
    """Cap room and gate bus offset shared by every unit of a row."""
    chains = [chain(circuits[subckt]) for subckt in subckts]
    return (max(microns(cap["params"]["l"]) for _, cap in chains),
            min((microns(order[0]["params"]["l"]) + 0.68) / 2 for order, _ in chains))


def draw_reset_unit(drawing, circuits, subckt, heights, stub, dummy=False):
    """One reset unit and its places; stub is the metal of its own wire below the cap."""
    name = subckt + ("_dummy" if dummy else "_unit")
    if name in drawing.cells:
        return drawing.cells[name]
    cap_room, gate_offset = heights
    order, cap = chain(circuits[subckt])
    pmos = order[0]["model"].endswith("pmos")
    width, length = microns(order[0]["params"]["w"]), microns(order[0]["params"]["l"])
    cap_w, cap_l = microns(cap["params"]["w"]), microns(cap["params"]["l"])
    cell = drawing.layout.create_cell(name)

    # floor plan
    tie_x = 1.0
    active_x = [tie_x + TIE + GAP + index * (width + GAP) for index in range(len(order))]
    right = active_x[-1] + width
    span = math.ceil(max(right + 1.0, cap_w + 2.4) * 10) / 10
    cap_x = round((span - cap_w) / 2, 3)
    plate_top = cap_l + 1.2
    pad_y = cap_room + 3.0
    foot = cap_room + 4.5
    device = drawing.pcell("pmosHV" if pmos else "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng="1")
    head = foot + drawing.active(device).width()
    gate_y = foot + gate_offset
    mim(drawing, cell, cap_w, cap_l, cap_x, 0.6)

    # devices, linked at head and foot in turn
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
    if not dummy:
        drawing.square(cell, "Via1", contact_x, gate_y, 0.19)
    drawing.rect(cell, "Metal2", 0, gate_y - 0.25, span, gate_y + 0.25)

    # implants and wells span the unit, so that units abut into one row
    drawing.rect(cell, "ThickGateOx", 0, foot - 1.0, span, head + 1.0)
    if pmos:
        drawing.rect(cell, "NWell", 0, foot - 1.0, span, head + 1.0)
        drawing.rect(cell, "pSD", active_x[0] - 0.4, foot - 0.3, right + 0.4, head + 0.3)
    else:
        drawing.rect(cell, "pSD", tie_x - 0.1, foot - 0.1, tie_x + TIE + 0.1, head + 0.1)

    # tie strip, the n-well on top for PMOS and the substrate on vss for NMOS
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

    # top plate up to a pad, then down to the first device
    top_x = active_x[0] + width / 2
    drawing.rect(cell, "TopMetal1", top_x - 0.82, cap_l, top_x + 0.82, pad_y)
    drawing.via_stack(cell, top_x, pad_y, "Metal1", "TopMetal1")
    drawing.rect(cell, "Metal1", top_x - 0.35, pad_y - 0.31, top_x + 0.35, foot + 0.27)

    # bottom plate tab, up to the last device
    bottom_x = active_x[-1] + width / 2
    drawing.rect(cell, "Metal5", bottom_x - 0.5, plate_top - 0.5, bottom_x + 0.5, plate_top + 1.0)
    drawing.via_stack(cell, bottom_x, plate_top + 0.6, "Metal1", "Metal5")
    drawing.rect(cell, "Metal1", bottom_x - 0.35, plate_top + 0.29, bottom_x + 0.35, foot + 0.27)

    # own wire below the cap
    if stub == "Metal5":
        drawing.rect(cell, "Metal5", span / 2 - 0.5, -STUB, span / 2 + 0.5, 0.1)
    else:
        drawing.rect(cell, "TopMetal1", span / 2 - 0.82, -STUB, span / 2 + 0.82, 2.0)

    # A dummy has every terminal and both plates tied together, so that LVS drops it.
    if dummy:
        for x1, x2 in zip(active_x, active_x[1:]):
            drawing.rect(cell, "Metal1", x1 + width + 0.25, foot + 0.03, x2 - 0.25, head - 0.03)
        drawing.rect(cell, "Metal1", active_x[0], foot + 0.03, right, foot + 0.27)
        drawing.rect(cell, "Metal1", active_x[0], head - 0.27, right, head - 0.03)

    places = {
        "span": span,
        "top": ("TopMetal1", db.DBox(top_x - 0.82, pad_y - 0.82, top_x + 0.82, pad_y + 0.82)),
        "bottom": ("Metal5", db.DBox(cap_x - 0.6, 0, cap_x + cap_w + 0.6, plate_top)),
        "gate": ("Metal2", db.DBox(0, gate_y - 0.25, span, gate_y + 0.25)),
    }
    if not pmos:
        places["vss"] = ("Metal1", db.DBox(0, head + 0.5, span, head + 1.5))
    drawing.cells[name] = (cell, places)
    return cell, places


def draw_unit_alone(drawing, circuits, subckt):
    unit, places = draw_reset_unit(drawing, circuits, subckt, unit_heights(circuits, [subckt]), "Metal5")
    cell = drawing.layout.create_cell(subckt + "_alone")
    drawing.place(cell, unit, 0, 0)
    return cell, {port: places[port] for port in ("top", "bottom", "gate", "vss") if port in places}


# RESET ROWS
def draw_reset_row(drawing, circuits, feedback, prefix):
    """Feedback unit amid its replica units, with a dummy unit at each end."""
    devices = circuits["core"]["devices"]
    replicas = sorted((name for name in devices if name.startswith(prefix)), key=lambda name: int(name[len(prefix):]))
    members = [feedback, *replicas]
    heights = unit_heights(circuits, [devices[member]["model"] for member in members])
    common_top = len({devices[member]["nets"][0] for member in members}) == 1
    stub = "Metal5" if common_top else "TopMetal1"
    half = len(replicas) // 2
    cell = drawing.layout.create_cell(f"{devices[feedback]['model']}_row")
    units, x = [], 0.0
    for member in [None, *replicas[:half], feedback, *replicas[half:], None]:
        subckt = devices[member or feedback]["model"]
        unit, places = draw_reset_unit(drawing, circuits, subckt, heights, stub, dummy=member is None)
        drawing.place(cell, unit, x, 0)
        units.append({"member": member, "x": x, "span": places["span"], "plate_top": places["bottom"][1].top})
        x += places["span"]
    real = [unit for unit in units if unit["member"]]
    plate_top = min(unit["plate_top"] for unit in units)

    # The shared net is bussed across the row, the PMOS dummies on it and the NMOS dummies on vss.
    if common_top:
        for unit in units[1:]:
            drawing.rect(cell, "Metal5", unit["x"] - 0.2, 0.3, unit["x"] + 0.2, plate_top - 0.4)  # vss between caps
            drawing.via_stack(cell, unit["x"], 0.5, "Metal4", "Metal5")
        pad = places["top"][1]
        bus = ("TopMetal1", db.DBox(0, pad.bottom, x, pad.top))
    else:
        bus = ("Metal5", db.DBox(real[0]["x"], plate_top - 1.5, real[-1]["x"] + real[-1]["span"], plate_top))
    drawing.box(cell, *bus)

    gate, vss = places["gate"][1], places.get("vss")
    return cell, {
        "width": x, "units": units, "shared": bus, "common_top": common_top, "stub": stub,
        "gate": db.DBox(0, gate.bottom, x, gate.top), "vss": vss and db.DBox(0, vss[1].bottom, x, vss[1].top),
        "real_end": real[-1]["x"] + real[-1]["span"],
    }


# CHANNEL UNDER THE ROWS
# Track A holds one Metal3 segment under every unit on the net of its stub, so that every cap sees
# the same wiring below it. The replica segments abut into the in2 and sum1 buses, which pass under
# their feedback unit on a lower metal. Track B holds the vss rail under the PMOS row and in2 under
# the NMOS row. IN goes on down from its stub to Ct and the preamp.
TRACK_A = -2.0
TRACK_B = -5.0
ROW_GAP = 6.0


def draw_track(drawing, cell, places, origin, feedback, link, shield=None):
    """Track A under one row; returns the end of its replica bus."""
    units = places["units"]
    spans = [(origin + unit["x"] + 0.3, origin + unit["x"] + unit["span"] - 0.3) for unit in units]
    for unit, (left, right) in zip(units, spans):
        if unit["member"] or not places["common_top"]:
            drawing.via_stack(cell, origin + unit["x"] + unit["span"] / 2, TRACK_A, "Metal3", places["stub"])
            drawing.rect(cell, "Metal3", left, TRACK_A - 0.5, right, TRACK_A + 0.5)
    members = [unit["member"] for unit in units]
    for index in range(len(units) - 1):
        if all(members[index:index + 2]) and feedback not in members[index:index + 2]:
            drawing.rect(cell, "Metal3", spans[index][1] - 0.1, TRACK_A - 0.5, spans[index + 1][0] + 0.1, TRACK_A + 0.5)

    # link under the feedback unit
    at = members.index(feedback)
    start, stop = spans[at - 1][1] - 1.0, spans[at + 1][0] + 1.0
    drawing.via_stack(cell, start, TRACK_A, link, "Metal3")
    drawing.via_stack(cell, stop, TRACK_A, link, "Metal3")
    drawing.rect(cell, link, start - 0.35, TRACK_A - 0.3, stop + 0.35, TRACK_A + 0.3)
    if shield:
        drawing.rect(cell, shield, start + 0.6, TRACK_A - 0.5, stop - 0.6, TRACK_B - 0.35)
        drawing.via_stack(cell, start + 1.5, TRACK_B, shield, "Metal4")
    return spans[-2][1]


def draw_rows(drawing, circuits, name):
    """Both reset rows, their channel and Ct; returns the cell, its ports and the places the core wires to."""
    cell = drawing.layout.create_cell(name)
    prow, p = draw_reset_row(drawing, circuits, "xfb1", "xrp")
    nrow, n = draw_reset_row(drawing, circuits, "xfb2", "xrn")
    nx = p["width"] + ROW_GAP
    right = nx + n["width"]
    drawing.place(cell, prow, 0, 0)
    drawing.place(cell, nrow, nx, 0)
    pstubs = [(unit["member"], unit["x"] + unit["span"] / 2) for unit in p["units"]]
    nstubs = [(unit["member"], nx + unit["x"] + unit["span"] / 2) for unit in n["units"]]
    feed, back, ndummy = dict(pstubs)["xfb1"], dict(nstubs)["xfb2"], nstubs[0][1]
    jog = p["width"] + ROW_GAP / 2

    # track A
    in2_end = draw_track(drawing, cell, p, 0, "xfb1", "Metal1", shield="Metal2")
    sum1_end = draw_track(drawing, cell, n, nx, "xfb2", "Metal2")
    drawing.via_stack(cell, in2_end - 1.0, TRACK_A, "Metal2", "Metal3")
    drawing.via_stack(cell, jog, TRACK_A, "Metal2", "Metal3")
    drawing.rect(cell, "Metal2", in2_end - 1.35, TRACK_A - 0.3, jog + 0.35, TRACK_A + 0.3)
    drawing.rect(cell, "Metal3", jog - 0.5, TRACK_B - 0.5, jog + 0.5, TRACK_A + 0.5)

    # vss roof over track A, open at the stubs, and vss rail on track B
    holes = sorted([x for member, x in pstubs if member] + [x for _, x in nstubs[1:]])
    drawing.rect(cell, "Metal4", 0, -1.4, right, 1.0)
    for left, stop in zip([0, *[x + 0.6 for x in holes]], [*[x - 0.6 for x in holes], right]):
        drawing.rect(cell, "Metal4", left, TRACK_A - 0.8, stop, -1.4)
    drawing.rect(cell, "Metal4", 0, TRACK_B - 0.5, ndummy + 1.0, TRACK_B + 0.5)
    drawing.rect(cell, "Metal4", jog - 2.5, TRACK_B + 0.5, jog - 1.5, -0.5)
    drawing.rect(cell, "Metal5", nx, -1.35, right, -0.65)
    for unit in n["units"]:
        drawing.via_stack(cell, nx + unit["x"] + 0.6, -1.0, "Metal4", "Metal5")

    # left NMOS dummy down to the rail
    drawing.rect(cell, "TopMetal1", ndummy - 0.82, TRACK_B - 0.82, ndummy + 0.82, -STUB + 0.1)
    drawing.via_stack(cell, ndummy, TRACK_B, "Metal4", "TopMetal1")

    # IN on down past the rail
    drawing.rect(cell, "Metal5", feed - 0.5, TRACK_B - 1.5, feed + 0.5, -STUB + 0.1)

    # in2 on track B to the M2 feedback stub
    drawing.rect(cell, "TopMetal1", back - 0.82, TRACK_B - 0.82, back + 0.82, -STUB + 0.1)
    drawing.via_stack(cell, back, TRACK_B, "Metal3", "TopMetal1")
    drawing.rect(cell, "Metal3", jog - 0.5, TRACK_B - 0.5, back + 0.5, TRACK_B + 0.5)

    # Ct on the IN stub, test led out to the left
    ct = circuits["core"]["devices"]["xct"]["params"]
    ct_w, ct_l = microns(ct["w"]), microns(ct["l"])
    ct_x, ct_y = feed - 0.5 - ct_w - 0.6, TRACK_B - 1.5 - ct_l - 0.6
    mim(drawing, cell, ct_w, ct_l, ct_x, ct_y)
    drawing.rect(cell, "Metal5", feed - 0.5, ct_y - 0.6, feed + 0.5, TRACK_B - 1.0)
    middle = round((ct_y + ct_l / 2) / 0.005) * 0.005  # the lead's edges on the 5 nm grid
    drawing.rect(cell, "TopMetal1", -4.0, middle - 0.82, ct_x + 1.0, middle + 0.82)

    to_n = db.DVector(nx, 0)
    out2 = n["shared"][1].moved(to_n)
    ports = {
        "in": ("Metal5", db.DBox(feed - 0.5, ct_y - 0.6, feed + 0.5, ct_y + 0.4)),
        "in2": ("Metal3", db.DBox(jog - 0.5, TRACK_B - 0.5, jog + 0.5, TRACK_A + 0.5)),
        "out1": p["shared"],
        "out2": ("Metal5", out2),
        "sum1": ("Metal3", db.DBox(sum1_end - 1.0, TRACK_A - 0.5, sum1_end, TRACK_A + 0.5)),
        "vg1": ("Metal2", p["gate"]),
        "vg2": ("Metal2", n["gate"].moved(to_n)),
        "vss": ("Metal1", n["vss"].moved(to_n)),
        "test": ("TopMetal1", db.DBox(-4.0, middle - 0.82, -2.36, middle + 0.82)),
    }
    places = {
        "width": right, "in2_end": back - 0.5, "out1_dummy": pstubs[-1][1], "n_feedback": nx + n["units"][3]["x"],
        "out2_entry": db.DBox(nx + n["real_end"] - 2.0, out2.bottom - 3.0, right, out2.bottom - 2.0),
    }
    return cell, ports, places


# CORE
# The preamp sits under the PMOS row with its in pin under the M1 stub, and stage 2 under the NMOS
# row, both top edges on one line below the channel.
AMPS_TOP = -14.5
TRACK_C = -8.5
AMP_GAP = 6.0


def draw_core(drawing, circuits):
    cell = drawing.layout.create_cell("core")
    preamp, preamp_pins = draw_preamp(drawing, circuits)
    stage2, stage2_pins = draw_stage2(drawing, circuits)
    rows, row_pins, places = draw_rows(drawing, circuits, "reset_rows")

    # placement
    preamp_box, stage2_box = preamp.dbbox(), stage2.dbbox()
    preamp_at = db.DVector(0, AMPS_TOP - preamp_box.height())
    stage2_at = db.DVector(preamp_box.width() + AMP_GAP, AMPS_TOP - stage2_box.height())
    rows_at = db.DVector(preamp_pins["in"][1].center().x - row_pins["in"][1].center().x, 0)
    for child, at in ((preamp, preamp_at), (stage2, stage2_at), (rows, rows_at)):
        drawing.place(cell, child, at.x, at.y)
    pin = {net: box.moved(preamp_at) for net, (_, box) in preamp_pins.items()}
    spin = {net: box.moved(stage2_at) for net, (_, box) in stage2_pins.items()}
    row = {net: (layer, box.moved(rows_at)) for net, (layer, box) in row_pins.items()}
    labels = {net: row[net] for net in ("in", "in2", "out1", "out2", "sum1", "vg1", "vg2", "test")}
    labels.update(vss=("Metal2", pin["vss"]), vdd=("Metal2", pin["vdd"]), ib1=("Metal4", pin["ib"]))

    # IN down to the preamp
    x = pin["in"].center().x
    drawing.rect(cell, "Metal5", x - 0.5, AMPS_TOP + 0.2, x + 0.5, row["in"][1].top)
    drawing.via_stack(cell, x, AMPS_TOP + 0.6, "Metal3", "Metal5")
    drawing.rect(cell, "Metal3", x - 0.35, pin["in"].bottom, x + 0.35, AMPS_TOP + 0.9)

    # OUT1 on track C into the right PMOS dummy, over a vss plate
    up = rows_at.x + places["out1_dummy"]
    x = pin["out1"].center().x
    drawing.rect(cell, "Metal3", x - 0.2, pin["out1"].bottom, x + 0.2, TRACK_C)
    drawing.via_stack(cell, x, TRACK_C, "Metal3", "TopMetal1")
    drawing.rect(cell, "TopMetal1", up - 0.82, TRACK_C - 0.82, x + 0.82, TRACK_C + 0.82)
    drawing.rect(cell, "TopMetal1", up - 0.82, TRACK_C - 0.82, up + 0.82, 3.0)
    drawing.rect(cell, "Metal4", up - 1.0, TRACK_B + 0.8, x - 1.0, TRACK_C - 1.2)

    # in2 along track B to stage 2
    x = spin["in2"].center().x
    drawing.rect(cell, "Metal3", rows_at.x + places["in2_end"], TRACK_B - 0.5, x + 0.2, TRACK_B + 0.5)
    drawing.rect(cell, "Metal3", x - 0.2, spin["in2"].bottom, x + 0.2, TRACK_B)

    # OUT2 round the right of stage 2, under the right NMOS dummy into the last unit
    x = spin["out2"].center().x
    side = rows_at.x + places["width"] + 2.0
    low = spin["out2"].bottom - 1.5
    band = places["out2_entry"].moved(rows_at)
    drawing.rect(cell, "Metal3", x - 0.2, low - 0.35, x + 0.2, spin["out2"].top)
    drawing.rect(cell, "Metal3", x - 0.2, low - 0.35, side + 0.35, low + 0.35)
    drawing.via_stack(cell, side, low, "Metal3", "Metal4")
    drawing.rect(cell, "Metal4", side - 0.35, low, side + 0.35, band.top)
    drawing.rect(cell, "Metal4", band.left, band.bottom, side + 0.35, band.top)
    drawing.via_stack(cell, band.left + 0.35, band.center().y, "Metal4", "Metal5")

    # vss rails up to the channel roof
    for rail, x in ((pin["vss"], rows_at.x + 3.0), (spin["vss"], rows_at.x + places["n_feedback"])):
        drawing.rect(cell, "Metal2", x - 0.35, rail.bottom, x + 0.35, AMPS_TOP + 1.0)
        drawing.via_stack(cell, x, AMPS_TOP + 0.6, "Metal2", "Metal4")
        drawing.rect(cell, "Metal4", x - 0.35, AMPS_TOP + 0.3, x + 0.35, TRACK_A)

    # vdd from stage 2 down the gap to the preamp rail
    low, high = pin["vdd"], spin["vdd"]
    x = preamp_box.width() + 2.0
    drawing.rect(cell, "Metal2", preamp_box.width() - 1.0, low.bottom, x + 1.0, low.top)
    drawing.rect(cell, "Metal2", x - 1.0, low.bottom, x + 1.0, high.top)
    drawing.rect(cell, "Metal2", x - 1.0, high.bottom, high.left + 1.0, high.top)

    # stage 2 side pins down the gap to the bottom edge
    for x, net, port in ((preamp_box.width() + 5.0, "vref2", "vref2"), (preamp_box.width() + 4.0, "ib", "ib2")):
        box = spin[net]
        drawing.rect(cell, "Metal4", x - 0.2, box.bottom, box.right, box.top)
        drawing.rect(cell, "Metal4", x - 0.2, preamp_at.y, x + 0.2, box.top)
        labels[port] = ("Metal4", db.DBox(x - 0.2, preamp_at.y, x + 0.2, preamp_at.y + 1.0))
    return cell, labels


def main():
    drawing = Drawing()
    circuits = read_netlist(ROOT / "cells" / "core.sp")
    name = sys.argv[1] if len(sys.argv) > 1 else "core"
    if name in ("reset_p", "reset_n"):
        top, ports = draw_unit_alone(drawing, circuits, name)
    elif name == "rows":
        top, ports, _ = draw_rows(drawing, circuits, "rows")
    elif name == "preamp":
        top, ports = draw_preamp(drawing, circuits)
    elif name == "stage2":
        top, ports = draw_stage2(drawing, circuits)
    else:
        top, ports = draw_core(drawing, circuits)
    drawing.write(top, ports)


if __name__ == "__main__":
    main()
