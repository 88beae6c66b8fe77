import math

from draw import (PITCH, RES_PITCH, ROOT, Drawing, Wiring, db, draw_resistor, draw_string, link, microns, mim,
                  mim_pieces, place_string, plate, rails, read_netlist, row, row_top, track_set)

MARGIN = 30.0  # west band of risers under a vss plate
WELL_GAP = 6.0  # between n-wells on different nets
SEGMENT = 110.0  # longest rppd segment beside the integrator cap
ROOF = (10.0, 15.0)  # TopMetal2 strap width and pitch; the 5 um between straps is the space beside a wide line (TM2.bR)


def ordered(below, shared, above):
    """Channel tracks bottom up, so that no stub from one row crosses a stub from the other."""
    return list(below) + list(shared) + list(above)


# SERVO
# South to north: the OTA loads facing each other on the vss rails, the amplifier loads with the
# reference copies, the sinks, then the boost devices and the series strings hanging from the
# middle channel. The PMOS rows follow on two vdd rails, the OTA and amplifier pairs hanging from
# the north rail. The resistor arrays and the integrator cap close the block to the north. The
# vss caps sit over the sinks and the strings, and nets that pass from one channel to another
# rise on Metal3 in the west band under a vss plate.
def draw_servo(drawing, circuits):
    devices = circuits["servo"]["devices"]
    cell = drawing.layout.create_cell("servo")
    wiring = Wiring(drawing, cell)

    # ROWS
    # The OTA loads cross over the two rows, and the amplifier loads and the reference copies run
    # in ABCDE EDCBA order, so both groups share one centroid, xma in the middle to keep A short.
    n1_row = [("xlaa", 3.0), ("xlba", 2.0)]
    n2_row = [("xlbb", 3.0), ("xlab", 2.0)]
    loads = ["xna", "xnb", "xnr", "xmr", "xma"]
    n3_row = [(name + "a", 3.0 if index == 0 else 2.0) for index, name in enumerate(loads)]
    n3_row += [(name + "b", 2.0) for name in reversed(loads)]
    n4_row = [("xip", 3.0), ("xipr", 2.0), ("xid", 2.5), ("xit", 2.5), ("xiq", 2.5), ("xcl", 2.5), ("xcm", 2.5),
              ("xnp", 2.5)]
    n5_row = [("xfp", 3.0), ("xfr", 2.0), ("xfd", 2.5), ("xft", 2.5), ("xta", 2.5), ("xtb", 2.5), ("xrmu", 2.5),
              ("xrmv", 2.5), ("xttail", 2.5), ("xrtail", 2.5), ("xnt", 2.5)]
    p1_row = [("xfpd", 3.0), ("xfrd", 2.0), ("xpq", 2.5), ("xiu", 2.5), ("xrd", 2.5), ("xrm", 2.5), ("xsrct", 2.5)]
    p2_row = [("xref", 3.0), ("xtail", 2.5), ("xsrcr", 2.5), ("xsrcp", 2.5)]
    p3_row = [("xvi", 3.0), ("xiaa", WELL_GAP), ("xiba", WELL_GAP), ("xibb", 2.0), ("xiab", WELL_GAP),
              ("xsrca", WELL_GAP), ("xsrcb", 2.5), ("xctail", 2.5), ("xcmd", WELL_GAP), ("xcmt", 2.0),
              ("xpaa", WELL_GAP), ("xpba", 2.0), ("xpbb", 2.0), ("xpab", 2.0)]
    strings = {
        "xoa": draw_string(drawing, devices, [f"xoa{index}" for index in range(20)]),
        "xob": draw_string(drawing, devices, [f"xob{index}" for index in range(20)]),
        "xpm": draw_string(drawing, devices, [f"xpm{index}" for index in (3, 2, 1, 0)], well="vdd"),
        "xpo": draw_string(drawing, devices, [f"xpo{index}" for index in (3, 2, 1, 0)], well="vdd"),
    }

    # CHANNELS AND RAILS, SOUTH UP
    # Empty slots, (), keep the nearest track of A, F and FR a pitch further away.
    c1_nets = ["da", "db"]
    c2_nets = ordered(["na", "nb", (), "a", (), "nr", "tgate"], [], ["vint", "cl", "t", "d", "fr", (), "f", (), "pq", "np"])
    c3_nets = ordered(["vss", "tm", "rt", "pm", "da", "db", (), "a", (), "tup", "tgate", "aref", "d", "t", "f", (), "fr",
                       (), "vdd"], ["vint", "rl", "u", "fd", "frd", "nt"], ["pq", "ib"])
    c4_nets = ordered(["nr", "np"], ["ib", "ta"],
                      ["sum1", "vint", "sa", "sb", "ct", "cl", "d", "vss", "t", "da", "fr", "db", "f", "na", "out",
                       "nb", "vbl"])
    n1_y = 5.3
    c1 = track_set(c1_nets, n1_y + row_top(devices, n1_row) + 1.0)
    n2_y = max(c1.values()) + 1.5 + row_top(devices, n2_row)
    r1 = n2_y + 3.4
    n3_y = r1 + 2.0 + 3.3
    c2 = track_set(c2_nets, n3_y + row_top(devices, n3_row) + 1.0)
    n4_y = max(c2.values()) + 1.5 + row_top(devices, n4_row)
    r2 = n4_y + 3.4
    n5_y = r2 + 2.0 + 3.3
    string_height = max(places["height"] for _, places in strings.values())
    c3_y = max(n5_y + row_top(devices, n5_row) + 1.0, r2 + 2.0 + 1.5 + string_height + 1.0)
    c3 = track_set(c3_nets, c3_y)
    p1_y = max(c3.values()) + 1.5 + row_top(devices, p1_row)
    r3 = p1_y + 3.4
    p2_y = r3 + 2.0 + 3.3
    c4 = track_set(c4_nets, p2_y + row_top(devices, p2_row) + 1.0)
    p3_y = max(c4.values()) + 1.5 + row_top(devices, p3_row)
    r4 = p3_y + 3.4

    # DEVICES
    n1, n1_end = row(drawing, cell, devices, n1_row, MARGIN, n1_y)
    n2, n2_end = row(drawing, cell, devices, n2_row, MARGIN + 1.2, n2_y, flip=True)  # stubs clear of the row below
    n3, n3_end = row(drawing, cell, devices, n3_row, MARGIN, n3_y)
    n4, n4_end = row(drawing, cell, devices, n4_row, MARGIN, n4_y, flip=True)
    n5, n5_end = row(drawing, cell, devices, n5_row, MARGIN + 1.2, n5_y)  # rail stubs clear of the row below
    p1, p1_end = row(drawing, cell, devices, p1_row, MARGIN, p1_y, flip=True)
    p2, p2_end = row(drawing, cell, devices, p2_row, MARGIN, p2_y)
    p3, p3_end = row(drawing, cell, devices, p3_row, MARGIN, p3_y, flip=True)
    for group, well_net in ((("xcmd", "xcmt"), "ct"), (("xiba", "xibb"), "sb"), (("xpaa", "xpab"), "ta")):
        wells = [p3[name]["well"] for name in group]
        drawing.rect(cell, "NWell", wells[0].left, wells[0].bottom, wells[1].right, wells[0].top)
    string_x, string_terminals = n5_end + 4.0, []
    for name in ("xpm", "xpo", "xoa", "xob"):
        string_terminals += place_string(drawing, cell, strings[name], string_x, c3_y - 1.0)
        span = strings[name][1]["span"]
        if name in ("xoa", "xob"):  # substrate ties in the vss rail, within 20 um of every unit
            drawing.place(cell, drawing.pcell("ptap1", w=f"{span:g}u", l="1u"), string_x, r2 + 0.5)
        string_x += span + 3.0
    rows_end = max(n1_end, n2_end, n3_end, n4_end, string_x, p1_end, p2_end, p3_end)
    drawing.rect(cell, "ThickGateOx", MARGIN, n1_y - 3.0, max(n1_end, n2_end) + 1.0, n2_y + 3.0)
    drawing.rect(cell, "ThickGateOx", MARGIN, n3_y - 3.0, max(n3_end, n4_end) + 1.0, n4_y + 3.0)
    drawing.rect(cell, "ThickGateOx", MARGIN, n5_y - 3.0, n5_end + 1.0, n5_y + row_top(devices, n5_row) + 0.5)
    drawing.rect(cell, "ThickGateOx", MARGIN, p1_y - row_top(devices, p1_row) - 0.5, p1_end + 1.0, p1_y + 3.0)
    drawing.rect(cell, "ThickGateOx", MARGIN, p2_y - 3.0, max(p2_end, p3_end) + 1.0, p3_y + 3.0)

    # RESISTOR ARRAYS
    # The seven degeneration units run on at the array's pitch between dummy pairs, then the load
    # and the reference string beside it, so that xrl and xrrc with xrra share their surroundings.
    c5_nets = ["vss", "vdd", ("rd0", "rd1", "rd2", "rd3", "rd4", "rd5"), "sa", "sb", "a", "tup", "aref", "tgate",
               "vint"]
    resistor_top = r4 + 2.0 + 1.5 + 0.61
    dummy = {"nets": ["vss", "vss"], "params": {"w": devices["xrd0"]["params"]["w"], "l": f"{2 * SEGMENT:g}u"}}
    array = ["dummy", "xrl", "xrrc", "xrra", "xrrb", "dummy", None, "dummy"] + [f"xrd{index}" for index in range(7)]
    array += ["dummy"]
    heights = [draw_length(devices.get(name, dummy)) for name in array if name]
    c5_y = resistor_top + max(heights) + 0.43 + 0.8 + 1.0
    c5 = track_set(c5_nets, c5_y)
    height = max(c5.values()) + 2.0
    x, band = MARGIN + 1.0, []
    for name in array:
        if name is None:
            x += 3.0
            continue
        terminals, end, _ = draw_resistor(drawing, cell, devices.get(name, dummy), x, c5_y - 1.0 - 0.8, SEGMENT)
        if name == "dummy":
            y = terminals[0][1][1].center().y
            drawing.rect(cell, "Metal1", x + 0.02, y - 0.15, x + RES_PITCH + 0.48, y + 0.15)
        band += terminals
        x = end - 0.7 + RES_PITCH
    resistor_end = x

    # INTEGRATOR CAP
    # The one cap with its bottom plate on vdd; its three pieces are bridged on TopMetal1 and its
    # plates face only the vdd straps above.
    side, count = mim_pieces(devices["xcint"])
    if devices["xcint"]["nets"][1] != "vdd":
        raise ValueError("the layout puts the bottom plate of xcint on vdd")
    cint_x = resistor_end + 4.0
    cint_y = r4 + 2.0 + 2.0
    cint = [mim(drawing, cell, side, side, cint_x + index * (side + 0.7), cint_y) for index in range(count)]
    cint_plates = [plate(drawing, box) for box in cint]
    for left, right_plate in zip(cint_plates, cint_plates[1:]):
        drawing.rect(cell, "TopMetal1", left.right - 0.5, left.bottom, right_plate.left + 0.5, left.top)
    cint_end = cint[-1].right
    column_x = cint_end + 0.6 + 3.0  # vdd column of the straps over xcint
    width = math.ceil(max(rows_end, column_x + 2.5) + 1.0)
    if cint[0].top + 0.6 > c5_y - 1.5:
        raise ValueError("the integrator cap reaches the north channel")

    # WIRING
    pins = rails(drawing, cell, width, {"vss": (0.0, 2.0)})
    rails(drawing, cell, width, {"vss": (r1, r1 + 2.0)})
    rails(drawing, cell, width, {"vss": (r2, r2 + 2.0)})
    pins.update(rails(drawing, cell, width, {"vdd": (r3, r3 + 2.0)}))
    rails(drawing, cell, width, {"vdd": (r4, r4 + 2.0)})
    link(wiring, n1, [c1], rails={"vss": 1.0})
    link(wiring, n2, [c1], rails={"vss": r1 + 1.0})
    link(wiring, n3, [c2], rails={"vss": r1 + 1.0})
    link(wiring, n4, [c2], rails={"vss": r2 + 1.0})
    link(wiring, n5, [c3], rails={"vss": r2 + 1.0})
    link(wiring, p1, [c3], rails={"vdd": r3 + 1.0})
    link(wiring, p2, [c4], rails={"vdd": r3 + 1.0})
    link(wiring, p3, [c4], rails={"vdd": r4 + 1.0})
    for net, terminal in string_terminals:
        if net in c3:
            wiring.stub(net, terminal, c3[net])
    for net, terminal in band:
        wiring.stub(net, terminal, c5[net])

    # risers in the west band, an empty column either side of A, F and FR
    risers = [("ib", (c3, c4)), ("da", (c1, c3, c4)), ("db", (c1, c3, c4)), ("na", (c2, c4)), ("nb", (c2, c4)),
              None, ("a", (c2, c3, c5)), None, ("nr", (c2, c4)), ("tgate", (c2, c3, c5)), ("np", (c2, c4)),
              ("pq", (c2, c3)), None, ("f", (c2, c3, c4)), None, ("fr", (c2, c3, c4)), None, ("d", (c2, c3, c4)),
              ("t", (c2, c3, c4)), ("cl", (c2, c4)), ("vint", (c2, c3, c4, c5)), ("aref", (c3, c5)),
              ("tup", (c3, c5)), ("sa", (c4, c5)), ("sb", (c4, c5))]
    for index, riser in enumerate(risers):
        if riser is None:
            continue
        net, channels = riser
        x = 3.5 + index * PITCH
        levels = [channel[net] for channel in channels]
        for y in levels:
            wiring.drop(net, x, y)
        bottom = 0.0 if net == "ib" else min(levels) - 0.2
        wiring.add(net, "Metal3", x - 0.2, bottom, x + 0.2, max(levels) + 0.2)
        if net == "ib":
            pins["ib"] = ("Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 1.0))
    if 3.5 + len(risers) * PITCH > MARGIN - 1.0:
        raise ValueError("the west band is too narrow for its risers")

    # vdd rails and tracks joined in the west band
    for y in (r3 + 1.0, r4 + 1.0):
        drawing.via(cell, 2.5, y, "Metal2", "Metal3")
    for y in (c3["vdd"], c5["vdd"]):
        wiring.drop("vdd", 2.5, y)
    wiring.add("vdd", "Metal3", 2.3, c3["vdd"] - 0.2, 2.7, c5["vdd"] + 0.2)

    # pins: sum1 on the west edge, out and vbl on the east edge
    pins["sum1"] = wiring.edge_pin("sum1", c4["sum1"])
    for net in ("out", "vbl"):
        wiring.reach(net, c4[net], width - 0.2)
        pins[net] = ("Metal4", db.DBox(width - 0.4, c4[net] - 0.2, width, c4[net] + 0.2))

    # CAPS OVER THE MIDDLE BAND
    # The follower drain caps sit over their followers, their bottom plates on the followers'
    # sources, and the vss caps east of them over the sinks and the boost devices, the follower
    # caps side by side. Every top plate rises to the middle channel, and each vss bottom plate
    # drops to the vss rail under it.
    cap_top = c3_y - 1.5
    for name, follower in (("xcfd", "xfp"), ("xcfrd", "xfr")):
        device = devices[name]
        size = microns(device["params"]["w"])
        box = mim(drawing, cell, size, size, n5[follower]["extent"].center().x - size / 2, cap_top - size)
        top_net, bottom_net = device["nets"]
        top_plate = plate(drawing, box)
        wiring.tab(top_net, "TopMetal1", box.right - 1.0, top_plate.top - 1.5, c3[top_net],
                   [(c3[top_net], "Metal4")])
        wiring.tab(bottom_net, "Metal5", box.left + 0.4, box.top, c3[bottom_net], [(c3[bottom_net], "Metal4")])
        x = box.right + 0.6 + 1.5 + 0.6
    for name in ("xcp", "xcpr", "xcd", "xcu"):
        device = devices[name]
        if device["nets"][1] != "vss":
            raise ValueError(f"the layout puts the bottom plate of {name} on vss")
        size = microns(device["params"]["w"])
        box = mim(drawing, cell, size, microns(device["params"]["l"]), x, cap_top - size)
        x += size + 0.6 + 1.5 + 0.6
        net = device["nets"][0]
        top_plate = plate(drawing, box)
        wiring.tab(net, "TopMetal1", top_plate.center().x, top_plate.top - 1.5, c3[net], [(c3[net], "Metal4")])
        via_x = free_x(wiring, r2 + 1.0, box.left + 2.0, box.right - 2.0)
        drawing.via(cell, via_x, r2 + 1.0, "Metal2", "Metal5")
        wiring.add("vss", "Metal3", via_x - 0.2, r2 + 0.8, via_x + 0.2, r2 + 1.2)

    # integrator plates up to the north channel
    wiring.tab("vint", "TopMetal1", cint_plates[0].left + 3.0, cint_plates[0].top - 1.5, c5["vint"],
               [(c5["vint"], "Metal4")])
    wiring.tab("vdd", "Metal5", cint[-1].right - 3.0, cint[-1].top, c5["vdd"], [(c5["vdd"], "Metal4")])

    # VSS PLATE AND ROOF
    # The west band's Metal5 plate joins the vss rails and tracks; the TopMetal2 roof over the rows
    # and the resistors lands on it. The straps over xcint are vdd and land on its bottom plate.
    drawing.rect(cell, "Metal5", 0.0, 0.0, MARGIN - 1.0, height)
    for y in (1.0, r1 + 1.0, r2 + 1.0):
        drawing.via_stack(cell, 1.5, y, "Metal2", "Metal5")
    for channel in (c3, c4, c5):
        wiring.reach("vss", channel["vss"], 1.5)
        drawing.via_stack(cell, 1.5, channel["vss"], "Metal4", "Metal5")
    strap, pitch = ROOF
    # Every strap keeps to the one pitch, above the rows too, so no two run closer than the wide-line space.
    rows = strap_levels(0.5, r4 + 2.0, strap, pitch)
    above = strap_levels(rows[-1] + pitch, height, strap, pitch)
    for y in rows:
        roof_strap(drawing, cell, 0.0, width, y, strap)
    for y in above:
        roof_strap(drawing, cell, 0.0, cint_x - 3.0, y, strap)
    column_top = cint[0].top + 0.6
    drawing.rect(cell, "Metal5", cint_end + 0.6, cint_y - 0.6, column_x + 2.0, column_top)
    for y in (y for y in above if y + 6.5 <= column_top):  # each strap's TopMetal1 landing on the column
        drawing.box(cell, "TopMetal2", db.DBox(cint_x - 0.6, y, column_x + 2.0, y + strap))
        drawing.rect(cell, "TopMetal1", column_x - 1.3, y + 3.5, column_x + 1.3, y + 6.5)
        for via_y in (y + 4.2, y + 5.8):
            drawing.square(cell, "TopVia1", column_x, via_y, 0.42)
        drawing.square(cell, "TopVia2", column_x, y + 5.0, 0.9)

    wiring.finish()
    return cell, pins


def draw_length(device):
    """Drawn height of a resistor's segments, as draw_resistor splits it."""
    total = microns(device["params"]["l"])
    return total / (2 * math.ceil(total / (2 * SEGMENT)))


def free_x(wiring, y, low, high):
    """An x between low and high at height y with no Metal3 or Metal4 wire within a micron."""
    taken = [box for _, layer, box in wiring.shapes
             if layer in ("Metal3", "Metal4") and box.bottom - 1.0 < y < box.top + 1.0]
    x = low
    while x <= high:
        if all(x < box.left - 1.0 or x > box.right + 1.0 for box in taken):
            return x
        x += 0.1
    raise ValueError(f"no free place at y = {y:g} between {low:g} and {high:g}")


def strap_levels(bottom, top, strap, pitch):
    return [bottom + index * pitch for index in range(int((top - bottom - strap) // pitch) + 1)]


def roof_strap(drawing, cell, left, right, y, strap):
    """A vss strap on TopMetal2, landing on the west band's plate."""
    drawing.box(cell, "TopMetal2", db.DBox(left, y, right, y + strap))
    drawing.rect(cell, "TopMetal1", 0.2, y + 3.5, 2.8, y + 6.5)
    for via_y in (y + 4.2, y + 5.8):
        drawing.square(cell, "TopVia1", 1.5, via_y, 0.42)
    drawing.square(cell, "TopVia2", 1.5, y + 5.0, 0.9)


def main():
    drawing = Drawing()
    top, ports = draw_servo(drawing, read_netlist(ROOT / "cells" / "servo.sp"))
    drawing.write(top, ports)
    box = top.dbbox()
    print(f"servo: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
