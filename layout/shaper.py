import math

from draw import (PITCH, ROOT, Drawing, Wiring, db, link, microns, mim, plate, rails, read_netlist,
                  row, row_top, tracks)

TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
WELL_GAP = 6.0
STRIPE_PITCH = 0.8  # rppd units of 0.5 um
STRIPES = 25  # a 430 kOhm unit as 25 stripes of 33.86 um
LADDER_PITCH = 2.6  # ladder stripe, its return line, a space


# OPAMP
# Drawn as the buffer, with the NMOS row on the vss rail, the PMOS row from the vdd rail and
# one channel between. The pair and the mirror go in ABBA order, and Rz and Cc sit right of
# the NMOS row under xm7. inn takes the channel's top track, the farthest from out.
def draw_opamp(drawing, devices):
    cell = drawing.layout.create_cell("shaper_opamp")
    wiring = Wiring(drawing, cell)
    n_row = [("xm3a", 3.0), ("xm4a", 2.0), ("xm4b", 2.0), ("xm3b", 2.0), ("xm6", 2.5)]
    p_row = [("xmb", 3.0), ("xm5", 2.5), ("xm1a", WELL_GAP), ("xm2a", 2.0), ("xm2b", 2.0), ("xm1b", 2.0),
             ("xm7", WELL_GAP)]
    resistor = devices["xrz"]["params"]
    resistor_l = microns(resistor["l"])

    n_y = 5.3
    channel = ["out", "x1", "x2", "tail", "ib", "inp", "inn"]
    resistor_y = 3.5
    channel_y = max(n_y + row_top(devices, n_row) + 1.0, resistor_y + resistor_l + 1.5)
    p_gates = max(channel_y + len(channel) * PITCH + 1.0, resistor_y + resistor_l + 3.5)
    p_y = p_gates + row_top(devices, p_row)
    vdd_y = p_y + 3.4
    height = vdd_y + 2.0
    ch = tracks(channel, channel_y)

    n_placed, n_right = row(drawing, cell, devices, n_row, 0.0, n_y)
    p_placed, p_right = row(drawing, cell, devices, p_row, 0.0, p_y, flip=True)
    drawing.rect(cell, "ThickGateOx", 1.5, n_y - 3.0, n_right + 1.0, n_y + row_top(devices, n_row) + 0.5)
    drawing.rect(cell, "ThickGateOx", 1.5, p_gates - 0.5, p_right + 1.0, p_y + 3.0)
    pair = [p_placed[name]["well"] for name in ("xm1a", "xm1b")]
    drawing.rect(cell, "NWell", pair[0].left, pair[0].bottom, pair[1].right, pair[0].top)

    # Rz upright under the left end of xm7, its top end on nz
    resistor_x = max(n_right + 3.5, p_placed["xm7"]["extent"].left + 2.0)
    rppd = drawing.pcell("rppd", w=resistor["w"], l=resistor["l"], b=resistor["b"])
    drawing.place(cell, rppd, resistor_x, resistor_y)
    low, high = [box.moved(db.DVector(resistor_x, resistor_y)) for box in drawing.boxes(rppd, "Metal1")]

    # Cc beside Rz, bottom plate on out, top plate on nz
    cc = devices["xcc"]
    if cc["nets"][1] != "out":
        raise ValueError("the layout puts the bottom plate of xcc on out")
    cap_w, cap_l = microns(cc["params"]["w"]), microns(cc["params"]["l"])
    cap = mim(drawing, cell, cap_w, cap_l, resistor_x + 6.0, resistor_y)
    width = math.ceil(max(p_right, cap.right) + 3.0)

    pins = rails(drawing, cell, width, {"vss": (0.0, 2.0), "vdd": (vdd_y, height)})
    link(wiring, n_placed, [ch], rails={"vss": 1.0})
    link(wiring, p_placed, [ch], rails={"vdd": vdd_y + 1.0})
    # Rz is short, so x2 drops beside it, clear of the via down to its nz end
    drawing.rect(cell, "Metal1", low.left - 1.2, low.bottom, low.right, low.top)
    wiring.stub("x2", ("Metal1", low, low.left - 0.9), ch["x2"])
    top_plate = plate(drawing, cap)
    nz_y = high.center().y
    wiring.tab("nz", "TopMetal1", low.center().x, nz_y - 0.85, nz_y + 0.85, [(nz_y, "Metal1")])
    wiring.add("nz", "TopMetal1", low.center().x, nz_y - 0.85, top_plate.left + 1.0, nz_y + 0.85)
    drawing.via(cell, cap.left + 1.0, ch["out"], "Metal4", "Metal5")
    wiring.reach("out", ch["out"], cap.left + 1.0)

    for net in ("inp", "inn", "ib"):
        pins[net] = wiring.edge_pin(net, ch[net])
    wiring.reach("out", ch["out"], width - 0.2)
    pins["out"] = ("Metal4", db.DBox(width - 0.4, ch["out"] - 0.2, width, ch["out"] + 0.2))
    wiring.finish()
    return cell, {net: box.center().y for net, (_, box) in pins.items()}, width, vdd_y


# CODE BUFFERS
# Five gain_trim_bit cells: the NMOS on the vss rail, the PMOS from the filtered high rail.
# Each NMOS stands under its PMOS, so their gate and drain stubs share one line.
def code_devices(circuits):
    bit = circuits["gain_trim_bit"]["devices"]
    devices = {}
    for index in range(5):
        nets = {"code": f"g{index}", "gate": f"s{index}", "high": "high", "vss": "vss", "coden": f"c{index}"}
        for name, device in bit.items():
            devices[f"{name}_{index}"] = {**device, "nets": [nets[net] for net in device["nets"]]}
    return devices


def draw_codes(drawing, circuits):
    devices = code_devices(circuits)
    cell = drawing.layout.create_cell("shaper_codes")
    wiring = Wiring(drawing, cell)
    n_row = [(f"{name}_{index}", 3.0 if index == 0 and name == "xn1" else 2.5)
             for index in range(5) for name in ("xn1", "xn2")]
    p_row = [(f"{name}_{index}", 3.0 if index == 0 and name == "xp1" else 2.5)
             for index in range(5) for name in ("xp1", "xp2")]
    n_y = 5.3
    channel = [f"{kind}{index}" for kind in "gcs" for index in range(5)]
    channel_y = n_y + row_top(devices, n_row) + 1.0
    p_y = channel_y + len(channel) * PITCH + 1.0 + row_top(devices, p_row)
    high_y = p_y + 3.4
    height = high_y + 2.0
    ch = tracks(channel, channel_y)
    n_placed, n_right = row(drawing, cell, devices, n_row, 0.0, n_y)
    p_placed, p_right = row(drawing, cell, devices, p_row, 0.0, p_y, flip=True)
    drawing.rect(cell, "ThickGateOx", 1.5, n_y - 3.0, n_right + 1.0, n_y + row_top(devices, n_row) + 0.5)
    drawing.rect(cell, "ThickGateOx", 1.5, p_y - row_top(devices, p_row) - 0.5, p_right + 1.0, p_y + 3.0)
    width = math.ceil(max(n_right, p_right) + 3.0)
    rails(drawing, cell, width, {"vss": (0.0, 2.0), "high": (high_y, height)})
    link(wiring, n_placed, [ch], rails={"vss": 1.0})
    link(wiring, p_placed, [ch], rails={"high": high_y + 1.0})
    pins = {}
    for index in range(5):
        for net in (f"g{index}", f"s{index}"):
            pins[net] = wiring.edge_pin(net, ch[net])[1].center().y
    wiring.finish()
    return cell, pins, width, high_y


# RESISTOR STRIPES
def head_boxes(drawing, rppd):
    low, high = sorted(drawing.boxes(rppd, "Metal1"), key=lambda box: box.bottom)
    return low, high


def stripe_unit(drawing, cell, x, y, width, length, count, pitch):
    """count straight rppd stripes in series, linked head to head; returns the end heads and the next x."""
    rppd = drawing.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
    low, high = head_boxes(drawing, rppd)
    for index in range(count):
        drawing.place(cell, rppd, x + index * pitch, y)
        if index + 1 < count:
            head = high if index % 2 == 0 else low
            drawing.rect(cell, "Metal1", x + index * pitch + head.left, y + head.bottom,
                         x + (index + 1) * pitch + head.right, y + head.top)
    first = low.moved(db.DVector(x, y))
    last_head = low if count % 2 == 0 else high
    last = last_head.moved(db.DVector(x + (count - 1) * pitch, y))
    return first, last, x + count * pitch


def dummy(drawing, cell, x, y, length):
    rppd = drawing.pcell("rppd", w="0.5u", l=f"{length:g}u", b="0")
    drawing.place(cell, rppd, x, y)
    low, high = head_boxes(drawing, rppd)
    drawing.rect(cell, "Metal1", x + low.left, y + low.bottom, x + high.right, y + high.top)
    return low.moved(db.DVector(x, y))


# SHAPER
def draw_shaper(drawing, circuits):
    top = drawing.layout.create_cell("shaper")
    wiring = Wiring(drawing, top)
    tm2 = drawing.layout.layer(*TOP_METAL2)
    tv2 = drawing.layout.layer(*TOP_VIA2)
    opamp, opamp_pins, opamp_width, vdd_y = draw_opamp(drawing, circuits["opamp"]["devices"])
    codes, code_pins, codes_width, high_y = draw_codes(drawing, circuits)
    trim = circuits["gain_trim"]["devices"]

    def riser(net, x, y1, y2):
        wiring.add(net, "Metal3", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)

    def bar(net, y, x1, x2):
        wiring.add(net, "Metal4", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)
        drawing.via(top, x1, y, "Metal3", "Metal4")

    def vss_strap(x1, y1, x2, y2):
        top.shapes(tm2).insert(db.DBox(x1, y1, x2, y2))

    def vss_stack(x, y, bottom):
        """vss from bottom metal to TopMetal2 at one point."""
        drawing.via(top, x, y, bottom, "Metal5")
        drawing.square(top, "Metal5", x, y, 1.0)
        drawing.square(top, "TopVia1", x, y, 0.42)
        drawing.square(top, "TopMetal1", x, y, 2.0)
        top.shapes(tv2).insert(db.DBox(x - 0.45, y - 0.45, x + 0.45, y + 0.45))
        vss_strap(x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    # OPAMP ROW
    # S1, S2, S3 and the codes west to east on one vss rail, with gaps for the risers
    base_y = 4.0  # vref bus under the vss rail
    vref_y = 1.6
    gaps = [8.0, 8.5, 8.5, 16.0]
    x = gaps[0]
    s_x = []
    for index in range(3):
        s_x.append(x)
        drawing.place(top, opamp, x, base_y)
        x += opamp_width + gaps[index + 1]
    codes_x = x
    drawing.place(top, codes, codes_x, base_y)
    row_right = codes_x + codes_width
    row_top_y = base_y + max(vdd_y, high_y) + 2.0

    def pin_y(net):
        return base_y + opamp_pins[net]

    # rails through the gaps (vdd stops short of the codes' high rail)
    drawing.rect(top, "Metal1", 0, base_y, row_right, base_y + 2.0)
    drawing.rect(top, "Metal2", 0, base_y, row_right, base_y + 2.0)
    pins = {"vss": ("Metal2", db.DBox(0, base_y, 2.0, base_y + 2.0))}
    vdd_bottom = base_y + vdd_y
    drawing.rect(top, "Metal1", 0, vdd_bottom, s_x[2] + opamp_width, vdd_bottom + 2.0)
    drawing.rect(top, "Metal2", 0, vdd_bottom, s_x[2] + opamp_width, vdd_bottom + 2.0)
    pins["vdd"] = ("Metal2", db.DBox(0, vdd_bottom, 2.0, vdd_bottom + 2.0))

    # GLOBAL CHANNEL
    # n2 and sum1 sit low and v3 at the top, with a vss track between the channel and the
    # vdd rail and vss shields either side of v1. The ladder's taps share the tracks of the
    # nets that end west of the ladder.
    channel = [("vss",), ("n2", "t0"), ("sum1", "t1"), ("shield1", "t2"), ("v1", "t3"), ("shield2", "t4"),
               ("n3",), ("v2",), ("s0",), ("s1",), ("s2",), ("s3",), ("s4",), ("vdd",), ("high",), ("v3",)]
    channel_y = row_top_y + 1.0
    gc = {net: channel_y + (index + 0.5) * PITCH for index, names in enumerate(channel) for net in names}
    band_y = channel_y + len(channel) * PITCH + 2.0

    # left edges of the gaps
    gap1 = s_x[0] - gaps[0]
    gap2 = s_x[0] + opamp_width
    gap3 = s_x[1] + opamp_width
    gap4 = s_x[2] + opamp_width

    def south_pin(net, x):
        pins[net] = ("Metal3", db.DBox(x - 0.2, 0.0, x + 0.2, 0.4))

    # S1 inputs: sum1 from the west edge, ib1 and vref from the south
    bar("sum1", pin_y("inn"), gap1 + 2.0, s_x[0] + 0.2)
    wiring.add("sum1", "Metal4", 0.0, pin_y("inn") - 0.2, gap1 + 2.0, pin_y("inn") + 0.2)
    pins["sum1"] = ("Metal4", db.DBox(0.0, pin_y("inn") - 0.2, 0.4, pin_y("inn") + 0.2))
    riser("sum1", gap1 + 2.0, pin_y("inn"), gc["sum1"])
    wiring.drop("sum1", gap1 + 2.0, gc["sum1"])
    vref_risers = []
    for index, (left, inn, out) in enumerate(((gap1, "sum1", None), (gap2, "n2", "v1"), (gap3, "n3", "v2"))):
        s_left = s_x[index]
        ib = f"ib{index + 1}"
        if out:
            # the previous opamp's out rises first, then this opamp's inn
            bar(out, pin_y("out"), left + 1.0, left - 0.2)
            riser(out, left + 1.0, pin_y("out"), gc[out])
            wiring.drop(out, left + 1.0, gc[out])
            bar(inn, pin_y("inn"), left + 2.5, s_left + 0.2)
            riser(inn, left + 2.5, pin_y("inn"), gc[inn])
            wiring.drop(inn, left + 2.5, gc[inn])
        ib_x = s_left - 4.5
        vref_x = s_left - 1.5
        bar(ib, pin_y("ib"), ib_x, s_left + 0.2)
        riser(ib, ib_x, 0.0, pin_y("ib"))
        south_pin(ib, ib_x)
        bar("vref", pin_y("inp"), vref_x, s_left + 0.2)
        riser("vref", vref_x, vref_y, pin_y("inp"))
        drawing.via(top, vref_x, vref_y, "Metal3", "Metal4")
        vref_risers.append(vref_x)
    wiring.add("vref", "Metal4", vref_risers[0] - 0.2, vref_y - 0.2, vref_risers[-1] + 0.2, vref_y + 0.2)
    riser("vref", vref_risers[0], 0.0, vref_y)
    south_pin("vref", vref_risers[0])

    # S3 out: v3 up to the channel and east to the edge; then the codes' risers
    bar("v3", pin_y("out"), gap4 + 1.0, gap4 - 0.2)
    riser("v3", gap4 + 1.0, pin_y("out"), gc["v3"])
    wiring.drop("v3", gap4 + 1.0, gc["v3"])
    for index in range(5):
        g_x = gap4 + 3.0 + index * 1.0
        s_riser = gap4 + 9.0 + index * 1.0
        g_net, s_net = f"g{index}", f"s{index}"
        bar(g_net, base_y + code_pins[g_net], g_x, codes_x + 0.2)
        riser(g_net, g_x, 0.0, base_y + code_pins[g_net])
        south_pin(g_net, g_x)
        bar(s_net, base_y + code_pins[s_net], s_riser, codes_x + 0.2)
        riser(s_net, s_riser, base_y + code_pins[s_net], gc[s_net])
        wiring.drop(s_net, s_riser, gc[s_net])

    # vss up to the shield track beside S2 and beside the codes
    for x_vss in (s_x[1] - 3.0, gap4 + 14.5):
        drawing.via(top, x_vss, base_y + 1.0, "Metal2", "Metal3")
        riser("vss", x_vss, base_y + 1.0, gc["vss"])
        wiring.drop("vss", x_vss, gc["vss"])
    shield_x = s_x[1] - 3.0
    riser("vss", shield_x, gc["vss"], gc["shield2"])
    for shield in ("shield1", "shield2"):
        wiring.drop("vss", shield_x, gc[shield])

    # high from the codes' rail up to its track
    high_x = codes_x + codes_width - 1.0
    drawing.via(top, high_x, base_y + high_y + 1.0, "Metal2", "Metal3")
    riser("high", high_x, base_y + high_y + 1.0, gc["high"])
    wiring.drop("high", high_x, gc["high"])

    # PASSIVE BAND
    # C1, C2 and C3 side by side, then the array of 430 kOhm units with two dummies at each
    # end, the ladder beside it, its switches, and the quiet supply's filter.
    net1 = circuits["shaper_net1"]["devices"]
    net2 = circuits["shaper_net2"]["devices"]
    net3 = circuits["shaper_net3"]["devices"]
    part_y = band_y + 1.0
    x = 6.0
    caps = []
    for device, top_net, bottom_net in ((net1["xc1"], "sum1", "v1"), (net2["xc2"], "n2", "v2"),
                                        (net3["xc3"], "n3", "v3")):
        side = microns(device["params"]["w"])
        cap = mim(drawing, top, side, microns(device["params"]["l"]), x, part_y)
        top_plate = plate(drawing, cap)
        wiring.tab(bottom_net, "Metal5", cap.left + 0.8, cap.bottom, gc[bottom_net], [(gc[bottom_net], "Metal4")])
        wiring.tab(top_net, "TopMetal1", cap.left + 4.0, top_plate.bottom + 1.0, gc[top_net],
                   [(gc[top_net], "Metal4")])
        caps.append(cap)
        x = cap.right + 3.0
    c1_box = caps[0]

    # array, every unit drawn alike
    unit = microns(net1["xr1"]["params"]["l"])
    stripe_l = round(unit / STRIPES, 4)
    x += 2.0  # keeps the array's end stubs 1 um from the risers of gap two on the same tracks
    dummies = []
    for _ in range(2):
        dummies.append(dummy(drawing, top, x, part_y, stripe_l))
        x += STRIPE_PITCH
    units = [("sum1", "v1", STRIPES, stripe_l), ("v1", "n2", STRIPES, stripe_l), ("v1", "n2", STRIPES, stripe_l),
             ("n2", "v2", STRIPES, stripe_l), ("v3", "n3", 2 * STRIPES, stripe_l)]
    sum1_right = 0.0
    for start, end, count, length in units:
        first, last, x = stripe_unit(drawing, top, x, part_y, 0.5, length, count, STRIPE_PITCH)
        for net, head in ((start, first), (end, last)):
            wiring.stub(net, ("Metal1", head, head.center().x), gc[net])
            if net == "sum1":
                sum1_right = max(sum1_right, head.center().x)
    for _ in range(2):
        dummies.append(dummy(drawing, top, x, part_y, stripe_l))
        x += STRIPE_PITCH
    for head in dummies:
        wiring.stub("vss", ("Metal1", head, head.center().x), gc["vss"])

    # ladder beside the array
    # xrf takes twenty stripes, and xr3 and xr4 fold to the array's height. xr0 to xr2 stand
    # alone, each with its top end brought down beside its stripe. Lengths go on the kit's
    # 5 nm grid, so xr0 is drawn 5.085 um long for 5.083.
    x += 1.5
    trim_l = microns(trim["xrf"]["params"]["l"])
    first, last, x = stripe_unit(drawing, top, x, part_y, 0.5, round(trim_l / 20, 4), 20, STRIPE_PITCH)
    wiring.stub("n3", ("Metal1", first, first.center().x), gc["n3"])
    wiring.stub("t4", ("Metal1", last, last.center().x), gc["t4"])
    x += 1.5
    for name, bottom_net, top_net in (("xr0", "v2", "t0"), ("xr1", "t0", "t1"), ("xr2", "t1", "t2")):
        params = trim[name]["params"]
        rppd = drawing.pcell("rppd", w=params["w"], l=f"{round(microns(params['l']) / 0.005) * 0.005:.3f}u", b="0")
        drawing.place(top, rppd, x, part_y)
        low, high = [box.moved(db.DVector(x, part_y)) for box in head_boxes(drawing, rppd)]
        back = x + 1.55
        drawing.rect(top, "Metal1", high.left, high.bottom, back + 0.15, high.top)
        drawing.rect(top, "Metal1", back - 0.15, part_y - 1.1, back + 0.15, high.top)
        wiring.stub(bottom_net, ("Metal1", low, low.center().x), gc[bottom_net])
        wiring.stub(top_net, ("Metal1", db.DBox(back - 0.15, part_y - 1.1, back + 0.15, part_y - 0.7), back),
                    gc[top_net])
        x += LADDER_PITCH
    for name, start, end, count in (("xr3", "t2", "t3", 2), ("xr4", "t3", "t4", 4)):
        params = trim[name]["params"]
        first, last, x = stripe_unit(drawing, top, x, part_y, microns(params["w"]),
                                     round(microns(params["l"]) / count, 4), count, 1.36)
        wiring.stub(start, ("Metal1", first, first.center().x), gc[start])
        wiring.stub(end, ("Metal1", last, last.center().x), gc[end])
        x += 1.5

    # switches hanging from their own vss rail
    names = {"a": "v2", "b": "n3"}
    switches = {name: {**trim[name], "nets": [names.get(net, net) for net in trim[name]["nets"]]}
                for name in ("xm0", "xm1", "xm2", "xm3", "xm4")}
    items = [("xm0", 3.0), ("xm1", 2.5), ("xm2", 2.5), ("xm3", 2.5), ("xm4", 2.5)]
    gates_y = part_y - 0.5
    switch_y = gates_y + row_top(switches, items)
    placed, switch_right = row(drawing, top, switches, items, x, switch_y, flip=True)
    drawing.rect(top, "ThickGateOx", x + 1.5, gates_y - 0.5, switch_right + 1.0, switch_y + 3.0)
    rail_y = switch_y + 3.4
    drawing.rect(top, "Metal1", x, rail_y, switch_right + 3.0, rail_y + 2.0)
    drawing.rect(top, "Metal2", x, rail_y, switch_right + 3.0, rail_y + 2.0)
    for terminals in placed.values():
        tie = terminals["b"][1]
        drawing.rect(top, "Metal1", tie.left, tie.bottom, tie.right, rail_y + 0.5)
    link(wiring, placed, [gc])
    spine_x = switch_right + 2.0
    drawing.via(top, spine_x, rail_y + 1.0, "Metal2", "Metal3")
    riser("vss", spine_x, rail_y + 1.0, gc["vss"])
    wiring.drop("vss", spine_x, gc["vss"])
    x = switch_right + 5.0

    # quiet supply from vdd through two units to high, and its 2 pF
    first, last, x = stripe_unit(drawing, top, x, part_y, 0.5, stripe_l, 2 * STRIPES, STRIPE_PITCH)
    wiring.stub("vdd", ("Metal1", first, first.center().x), gc["vdd"])
    if not s_x[2] < first.center().x < gap4:
        raise ValueError("the quiet supply's vdd end must sit over S3's vdd rail")
    drawing.via(top, first.center().x, vdd_bottom + 1.0, "Metal2", "Metal3")
    riser("vdd", first.center().x, vdd_bottom + 1.0, gc["vdd"])
    wiring.stub("high", ("Metal1", last, last.center().x), gc["high"])

    # Cq in two equal squares, no taller than the array
    device = trim["xcq"]
    side = round(math.sqrt(microns(device["params"]["w"]) * microns(device["params"]["l"]) / 2), 2)
    x += 3.0
    pieces = []
    for _ in range(2):
        piece = mim(drawing, top, side, side, x, part_y)
        wiring.tab("vss", "Metal5", piece.left + 0.8, piece.bottom, gc["vss"], [(gc["vss"], "Metal4")])
        wiring.tab("high", "TopMetal1", piece.left + 4.0, plate(drawing, piece).bottom + 1.0, gc["high"],
                   [(gc["high"], "Metal4")])
        pieces.append(piece)
        x = piece.right + 3.0
    cq = pieces[0] + pieces[1]
    width = math.ceil(max(row_right, cq.right + 2.0))
    height = math.ceil(max(cq.top, part_y + stripe_l, rail_y + 2.0) + 2.0)

    # v3 out at the east edge, the shield track across the whole width
    wiring.reach("v3", gc["v3"], width - 0.2)
    pins["v3"] = ("Metal4", db.DBox(width - 0.4, gc["v3"] - 0.2, width, gc["v3"] + 0.2))
    wiring.reach("vss", gc["vss"], 0.5)
    wiring.reach("vss", gc["vss"], width - 0.5)
    shield_right = max(wiring.tracks[(net, gc[net])][1] for net in ("sum1", "v1")) + 1.0
    for shield in ("shield1", "shield2"):
        wiring.reach("vss", gc[shield], 0.5)
        wiring.reach("vss", gc[shield], max(shield_right, shield_x))

    # VSS STRAPS ON TOPMETAL2
    # over sum1 (pin, riser, track and C1) and over vref (bus and risers), and over Cq,
    # whose bottom plate is on vss
    sum1_x = gap1 + 2.0
    vss_stack(sum1_x, gc["vss"], "Metal4")
    vss_strap(sum1_x - 1.0, pin_y("inn") - 1.0, sum1_x + 1.0, gc["sum1"] + 1.0)
    vss_strap(0.0, pin_y("inn") - 1.0, s_x[0] + 0.5, pin_y("inn") + 1.0)
    vss_strap(sum1_x - 1.0, gc["sum1"] - 1.0, sum1_right + 1.0, gc["sum1"] + 1.0)
    vss_strap(sum1_x - 1.0, gc["vss"] - 1.0, sum1_x + 1.0, gc["sum1"])
    vss_strap(c1_box.left - 1.0, gc["sum1"], c1_box.right + 1.0, c1_box.top + 1.0)
    vss_stack(gap1 + 5.0, base_y + 1.0, "Metal2")
    vss_strap(vref_risers[0] - 1.0, vref_y - 1.0, vref_risers[-1] + 1.0, vref_y + 1.0)
    for vref_x in vref_risers:
        vss_strap(vref_x - 1.0, vref_y, vref_x + 1.0, pin_y("inp") + 1.0)
    vss_strap(gap1 + 4.0, vref_y, gap1 + 6.0, base_y + 2.0)
    cq_stack = cq.left - 3.0
    vss_stack(cq_stack, gc["vss"], "Metal4")
    # a comb, since TopMetal2 wider than 30 um needs slits
    vss_strap(cq_stack - 1.0, gc["vss"] - 1.0, cq_stack + 1.0, cq.top + 1.0)
    vss_strap(cq_stack - 1.0, cq.top - 3.0, cq.right + 1.0, cq.top + 1.0)
    fingers = math.ceil((cq.right + 1.0 - cq_stack) / 24.0)
    finger = (cq.right + 1.0 - cq_stack) / fingers
    for index in range(fingers):
        left = cq_stack + index * finger
        vss_strap(left, cq.bottom - 1.0, left + finger - 2.5, cq.top)
    return top, pins, wiring, (width, height)


def main():
    circuits = {}
    for name in ("shaper", "opamp", "gain_trim"):
        circuits.update(read_netlist(ROOT / "cells" / f"{name}.sp"))
    drawing = Drawing()
    top, ports, wiring, (width, height) = draw_shaper(drawing, circuits)
    wiring.finish()
    drawing.write(top, ports)
    print(f"shaper: {width:g} x {height:g} um, {width * height:,.0f} um2")


if __name__ == "__main__":
    main()
