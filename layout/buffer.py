import math

from draw import (PITCH, ROOT, Drawing, Wiring, db, link, microns, mim, plate, rails, read_netlist,
                  row, row_top, tracks)


def buffer_devices(circuits):
    """The amplifier's devices on the nets of the buffer cell, its inverting input joined to out."""
    amplifier = next(device for device in circuits["buffer"]["devices"].values() if device["model"] == "buffer_amp")
    nets = dict(zip(circuits["buffer_amp"]["ports"], amplifier["nets"]))
    devices = {}
    for name, device in circuits["buffer_amp"]["devices"].items():
        devices[name] = {**device, "nets": [nets.get(net, net) for net in device["nets"]]}
    return devices


# BUFFER
# The NMOS row stands on the vss rail and the PMOS row hangs from the vdd rail, one channel
# between them. The pair goes in ABBA order into one n-well on tail, 6 um from the vdd wells,
# and the mirror in ABBA order too. Rz and Cc sit under and over xm7, where the only tracks are out and ib.
WELL_GAP = 6.0


def draw_buffer(drawing, circuits):
    devices = buffer_devices(circuits)
    cell = drawing.layout.create_cell("buffer")
    wiring = Wiring(drawing, cell)
    n_row = [("xm3a", 3.0), ("xm4a", 2.0), ("xm4b", 2.0), ("xm3b", 2.0), ("xm6", 2.5)]
    p_row = [("xmb", 3.0), ("xmt", 2.5), ("xm1a", WELL_GAP), ("xm2a", 2.0), ("xm2b", 2.0), ("xm1b", 2.0),
             ("xm7", WELL_GAP)]
    resistor = devices["xrz"]["params"]
    resistor_l = microns(resistor["l"])

    # heights from the vss rail up
    n_y = 5.3
    channel = ["out", "d1", "d2", "tail", "ib", "inp"]
    channel_y = n_y + row_top(devices, n_row) + 1.0
    resistor_y = 3.5
    p_gates = max(channel_y + len(channel) * PITCH + 1.0, resistor_y + resistor_l + 3.5)
    p_y = p_gates + row_top(devices, p_row)
    vdd_y = p_y + 3.4
    height = vdd_y + 2.0
    ch = tracks(channel, channel_y)

    # devices
    n_placed, n_right = row(drawing, cell, devices, n_row, 0.0, n_y)
    p_placed, p_right = row(drawing, cell, devices, p_row, 0.0, p_y, flip=True)
    drawing.rect(cell, "ThickGateOx", 1.5, n_y - 3.0, n_right + 1.0, n_y + row_top(devices, n_row) + 0.5)
    drawing.rect(cell, "ThickGateOx", 1.5, p_gates - 0.5, p_right + 1.0, p_y + 3.0)
    pair = [p_placed[name]["well"] for name in ("xm1a", "xm1b")]
    drawing.rect(cell, "NWell", pair[0].left, pair[0].bottom, pair[1].right, pair[0].top)

    # Rz upright under the left end of xm7, where no stub of the PMOS row comes down, its top end on zc
    resistor_x = max(n_right + 3.5, p_placed["xm7"]["extent"].left + 2.0)
    rppd = drawing.pcell("rppd", w=resistor["w"], l=resistor["l"], b=resistor["b"])
    drawing.place(cell, rppd, resistor_x, resistor_y)
    low, high = [box.moved(db.DVector(resistor_x, resistor_y)) for box in drawing.boxes(rppd, "Metal1")]
    end_x = low.center().x

    # Cc over xm7, its bottom plate on out, its top plate on zc
    cc = devices["xcc"]
    if cc["nets"][1] != "out":
        raise ValueError("the layout puts the bottom plate of xcc on out")
    cap_w, cap_l = microns(cc["params"]["w"]), microns(cc["params"]["l"])
    cap_x = resistor_x + 6.0
    cap = mim(drawing, cell, cap_w, cap_l, cap_x, resistor_y)
    width = math.ceil(max(p_right, cap.right) + 3.0)

    # wiring
    pins = rails(drawing, cell, width, {"vss": (0.0, 2.0), "vdd": (vdd_y, height)})
    link(wiring, n_placed, [ch], rails={"vss": 1.0})
    link(wiring, p_placed, [ch], rails={"vdd": vdd_y + 1.0})
    wiring.stub("d2", ("Metal1", low, end_x), ch["d2"])
    top_plate = plate(drawing, cap)
    zc_y = high.center().y
    wiring.tab("zc", "TopMetal1", end_x, zc_y - 0.85, zc_y + 0.85, [(zc_y, "Metal1")])
    wiring.add("zc", "TopMetal1", end_x, zc_y - 0.85, top_plate.left + 1.0, zc_y + 0.85)
    drawing.via(cell, cap.left + 1.0, ch["out"], "Metal4", "Metal5")
    wiring.reach("out", ch["out"], cap.left + 1.0)

    # pins: inp and ib on the west edge, out on the east edge
    pins["inp"] = wiring.edge_pin("inp", ch["inp"])
    pins["ib"] = wiring.edge_pin("ib", ch["ib"])
    wiring.reach("out", ch["out"], width - 0.2)
    pins["out"] = ("Metal4", db.DBox(width - 0.4, ch["out"] - 0.2, width, ch["out"] + 0.2))
    wiring.finish()
    return cell, pins


def main():
    drawing = Drawing()
    top, ports = draw_buffer(drawing, read_netlist(ROOT / "cells" / "buffer.sp"))
    drawing.write(top, ports)


if __name__ == "__main__":
    main()
