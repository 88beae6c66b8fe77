import math

from draw import (PITCH, ROOT, Drawing, Wiring, active_width, db, draw_resistor, draw_string, link, mim,
                  mim_pieces, place_string, plate, rails, read_netlist, row, row_top, track_set)

MARGIN = 15.0  # west band of risers under a vss plate
SEGMENT = 62.5  # longest rppd segment under the north cap row


# BIAS
# South to north: the reference mirror and sinks on the vss rail, the cascodes hanging from the
# next vss rail, four PMOS rows on three vdd rails, then the strings and resistors hanging from the
# north channel. The two cap rows sit over all of it with their bottom plates on vss. Nets that pass
# from one channel to another rise on Metal3 in the west band, under a vss plate.
def draw_bias(drawing, circuits):
    devices = circuits["bias"]["devices"]
    cell = drawing.layout.create_cell("bias")
    wiring = Wiring(drawing, cell)
    sinks = ["a1", "a2", "s1", "s2", "s3", "buf", "servo", "dac"]
    n1_row = [("xnp", 3.0)] + [(f"xsink_{name}", 2.5) for name in sinks[:4]] + [("xn0", 2.5)]
    n1_row += [(f"xsink_{name}", 2.5) for name in sinks[4:]] + [("xncasb", 2.5)]
    p_rows = [
        [("xpsrcra", 3.0), ("xp0a", 2.5), ("xpsrcqa", 2.5)],
        [("xpsrcrb", 3.0), ("xp0b", 2.5), ("xpsrcqb", 2.5)],
        [("xpt1a", 3.0), ("xpcas", 2.5), ("xpm", 2.5), ("xpt2a", 2.5)],
        [("xpt1b", 3.0), ("xpq", 2.5), ("xpu2", 2.5), ("xpt2b", 2.5)],
    ]

    # CHANNELS AND RAILS, SOUTH UP
    # Nets reached only from the row below take the low tracks and nets reached only from the
    # row above the high ones, so that no stub from one row crosses a stub from the other.
    n1_y = 5.3
    c1 = track_set(["iref", "np", "ncasm", tuple(f"sink_{name}" for name in sinks), "ncas", "nm", "nq"]
                   + [f"ib_{name}" for name in sinks], n1_y + row_top(devices, n1_row) + 1.0)
    n2_y = max(c1.values()) + 1.5 + 2.72
    r1 = n2_y + 3.4
    r2 = r1 + 3.0
    p1_y = r2 + 2.0 + 3.3
    c2 = track_set(["np", "rawr", "rawq"], p1_y + 1.72 + 1.0)
    p2_y = max(c2.values()) + 1.5 + 1.72
    r3 = p2_y + 3.4
    p3_y = r3 + 2.0 + 3.3
    c3 = track_set(["ncas", "nm", "np", "t1", "t2", "vg2", (), "nq"], p3_y + 1.72 + 1.0)
    p4_y = max(c3.values()) + 1.5 + 1.72
    r4 = p4_y + 3.4
    band_bottom = r4 + 2.0 + 1.5

    # ROWS
    n1, n1_end = row(drawing, cell, devices, n1_row, MARGIN, n1_y)
    n2 = {}
    for name in sinks:
        sink = n1[f"xsink_{name}"]["extent"]
        cascode = devices[f"xcasc_{name}"]
        x = sink.center().x - active_width(cascode) / 2
        placed, _ = row(drawing, cell, devices, [(f"xcasc_{name}", 0.0)], x, n2_y, flip=True)
        n2.update(placed)
    placed, n2_end = row(drawing, cell, devices, [("xncast", 4.0), ("xnq", 2.5), ("xnm", 2.5)],
                         n1["xncasb"]["extent"].right, n2_y, flip=True)
    n2.update(placed)
    rows_p = []
    for items, y, flip in zip(p_rows, (p1_y, p2_y, p3_y, p4_y), (False, True, False, True)):
        rows_p.append(row(drawing, cell, devices, items, MARGIN, y, flip=flip))
    right = max(n1_end, n2_end, *(end for _, end in rows_p))
    drawing.rect(cell, "ThickGateOx", MARGIN, n1_y - 3.0, n2_end + 1.0, n2_y + 3.0)
    drawing.rect(cell, "ThickGateOx", MARGIN, p1_y - 3.0, right + 1.0, p4_y + 3.0)

    # caps over everything, each 40 pF in five pieces bridged on TopMetal1
    sides = {name: mim_pieces(devices[name]) for name in ("xcr", "xcq", "xcg1", "xcg2")}
    side, count = sides["xcq"]
    cap_y = 0.6
    long_end = MARGIN + count * side + (count - 1) * 0.7
    small = sides["xcg2"][0]
    inset = plate(drawing, db.DBox(0, 0, small, small)).left  # the kit's plate margin differs with size
    rises = {"vref2": long_end + 2.0}
    column_x = rises["vref2"] + 0.85 + 1.7 - inset
    rises["vg2"] = column_x + small - inset + 1.7 + 0.85
    pieces = {"xcq": [], "xcr": []}
    for name, y in (("xcq", cap_y), ("xcr", cap_y + side + 0.7)):
        for index in range(count):
            pieces[name].append(mim(drawing, cell, side, side, MARGIN + index * (side + 0.7), y))
    pieces["xcg2"] = [mim(drawing, cell, small, small, column_x, cap_y + side - small)]
    pieces["xcg1"] = [mim(drawing, cell, small, small, column_x, cap_y + 2 * side + 0.7 - small)]
    for name in ("xcq", "xcr"):
        plates = [plate(drawing, box) for box in pieces[name]]
        for left, right_plate in zip(plates, plates[1:]):
            drawing.rect(cell, "TopMetal1", left.right - 0.5, left.bottom + 0.7, right_plate.left + 0.5, left.top - 0.7)
    for y in (cap_y + side / 2, cap_y + 1.5 * side + 0.7):
        drawing.rect(cell, "Metal5", long_end, y - 1.0, column_x, y + 1.0)
    cap_top = pieces["xcr"][0].top + 0.6
    width = math.ceil(rises["vg2"] + 1.5)

    # strings and resistors hanging from the north channel
    c4_y = max(cap_top + 1.5, band_bottom + SEGMENT + 4.0)
    c4 = track_set(["vref", "vref2", "vg1", "vg2", "vss", "rawr", "rawq", "gr", "gq", "t1", "t2", "nm", "nq"], c4_y)
    height = max(c4.values()) + 2.0
    hang = c4_y - 1.0
    strings = {
        "mr": draw_string(drawing, devices, ["xmrrep", "xmrres"]),
        "gr": draw_string(drawing, devices, ["xgra", "xgrb", "xgrc", "xgrd"], well="vdd"),
        "gq": draw_string(drawing, devices, ["xgqa", "xgqb", "xgqc", "xgqd"], well="vdd"),
        "mq": draw_string(drawing, devices, ["xmqrep", "xmqres"]),
        "k1": draw_string(drawing, devices, [f"xk1_{index}" for index in range(10)]),
        "u1": draw_string(drawing, devices, ["xu1a", "xu1b", "xu1c", "xu1d"], well="t1"),
        "u2": draw_string(drawing, devices, ["xu2a", "xu2b"]),
    }
    band = []  # (net, terminal) pairs that stub up to the north channel
    x = MARGIN + 2.0
    for item in ("mr", "gr", "xrr", "xrq", "gq", "mq", "xrt1", "k1", "u1", "u2", "xrt2"):
        if item in strings:
            terminals = place_string(drawing, cell, strings[item], x, hang)
            if strings[item][1]["height"] > hang - band_bottom:
                raise ValueError(f"string {item} reaches the vdd rail")
            x += strings[item][1]["span"] + 3.0
        else:
            terminals, end, bottom = draw_resistor(drawing, cell, devices[item], x, hang - 0.8, SEGMENT)
            if bottom < band_bottom:
                raise ValueError(f"resistor {item} reaches the vdd rail")
            x = end + 3.0
        band += terminals
    if x > width:
        raise ValueError("the north band is wider than the cap rows")

    # WIRING
    pins = rails(drawing, cell, width, {"vss": (0.0, 2.0)})
    rails(drawing, cell, width, {"vss": (r1, r1 + 2.0)})
    pins.update(rails(drawing, cell, width, {"vdd": (r2, r2 + 2.0)}))
    for rail in (r3, r4):
        rails(drawing, cell, width, {"vdd": (rail, rail + 2.0)})
    link(wiring, n1, [c1], rails={"vss": 1.0})
    link(wiring, n2, [c1], rails={"vss": r1 + 1.0})
    for (placed, _), rail, channel in zip(rows_p, (r2, r3, r3, r4), (c2, c2, c3, c3)):
        link(wiring, placed, [channel], rails={"vdd": rail + 1.0})

    # The gr and gq strings start on vdd at their foot, which a Metal3 drop joins to the rail below.
    for net, terminal in band:
        if net == "vdd":
            wiring.stub("vdd", terminal, r4 + 1.0, layer="Metal2")
        elif net in c4:
            wiring.stub(net, terminal, c4[net])

    # risers in the west band; iref shares the column of ib_a1, below and above channel 1
    risers = [("ib_a1", (c1,)), ("ib_a2", (c1,)), ("np", (c1, c2, c3)), ("ncas", (c1, c3)), ("nm", (c1, c3, c4)),
              ("nq", (c1, c3, c4)), ("rawr", (c2, c4)), ("rawq", (c2, c4)), ("t1", (c3, c4)), ("t2", (c3, c4)),
              ("vg2", (c3, c4))]
    column = {}
    for index, (net, channels) in enumerate(risers):
        x = 3.5 + index * PITCH
        column[net] = x
        heights = [channel[net] for channel in channels]
        for y in heights:
            wiring.drop(net, x, y)
        if net.startswith("ib_"):
            wiring.add(net, "Metal3", x - 0.2, min(heights) - 0.2, x + 0.2, height)
            pins[net] = ("Metal3", db.DBox(x - 0.2, height - 1.0, x + 0.2, height))
        else:
            wiring.add(net, "Metal3", x - 0.2, min(heights) - 0.2, x + 0.2, max(heights) + 0.2)
    x = column["ib_a1"]
    wiring.drop("iref", x, c1["iref"])
    wiring.add("iref", "Metal3", x - 0.2, 0.0, x + 0.2, c1["iref"] + 0.2)
    pins["iref"] = ("Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 1.0))

    # sinks to the east edge
    for name in sinks[2:]:
        net = f"ib_{name}"
        wiring.reach(net, c1[net], width - 0.2)
        pins[net] = ("Metal4", db.DBox(width - 0.4, c1[net] - 0.2, width, c1[net] + 0.2))

    # vdd rails joined in the west band
    for rail in (r2, r3, r4):
        drawing.via(cell, 2.5, rail + 1.0, "Metal2", "Metal3")
    wiring.add("vdd", "Metal3", 2.3, r2 + 0.8, 2.7, r4 + 1.2)

    # CAP PLATES
    # vref and vg1 leave their plates north across the channel, vref2 and vg2 rise in the gaps east
    # of the north row's plates.
    for name, net, tab_x in (("xcr", "vref", MARGIN + 8.0), ("xcg1", "vg1", column_x + small / 2)):
        box = pieces[name][0]
        wiring.tab(net, "TopMetal1", tab_x, box.top - 1.5, height, [(c4[net], "Metal4")])
        pins[net] = ("TopMetal1", db.DBox(tab_x - 0.85, height - 1.7, tab_x + 0.85, height))
    for name, net in (("xcq", "vref2"), ("xcg2", "vg2")):
        rise_x = rises[net]
        box = plate(drawing, pieces[name][-1])
        wiring.add(net, "TopMetal1", box.right - 2.0, box.top - 4.0, rise_x + 0.85, box.top - 2.3)
        wiring.tab(net, "TopMetal1", rise_x, box.top - 4.0, height, [(c4[net], "Metal4")])
        pins[net] = ("TopMetal1", db.DBox(rise_x - 0.85, height - 1.7, rise_x + 0.85, height))

    # vss plate over the west band, joined to the bottom plates and to the vss rails and track
    drawing.rect(cell, "Metal5", 0.0, 0.0, MARGIN, cap_top)
    for y in (1.0, r1 + 1.0):
        drawing.via_stack(cell, 1.5, y, "Metal2", "Metal5")
    wiring.reach("vss", c4["vss"], 1.5)
    drawing.rect(cell, "Metal5", 0.0, cap_top - 1.0, 2.5, c4["vss"] + 0.6)
    drawing.via_stack(cell, 1.5, c4["vss"], "Metal4", "Metal5")

    # vss roof on TopMetal2 over both cap rows and the north channel
    roof = [cap_y + 1.0 + index * 15.0 for index in range(int((height - cap_y - 11.0) // 15.0) + 1)]
    for y in roof:
        drawing.box(cell, "TopMetal2", db.DBox(0.0, y, width, y + 10.0))
    drawing.box(cell, "TopMetal2", db.DBox(0.0, roof[0], 4.0, roof[-1] + 10.0))
    for y in roof:
        if y + 5.0 < cap_top - 2.0:
            drawing.rect(cell, "TopMetal1", 0.2, y + 3.5, 2.8, y + 6.5)
            for via_y in (y + 4.2, y + 5.8):
                drawing.square(cell, "TopVia1", 1.5, via_y, 0.42)
            drawing.square(cell, "TopVia2", 1.5, y + 5.0, 0.9)

    wiring.finish()
    return cell, pins


def main():
    drawing = Drawing()
    top, ports = draw_bias(drawing, read_netlist(ROOT / "cells" / "bias.sp"))
    drawing.write(top, ports)
    box = top.dbbox()
    print(f"bias: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
