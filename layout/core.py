"""Draws the preamp and reset core of cells/core.sp into build/layout/core.gds."""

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
def draw_preamp(drawing, circuits):
    raise NotImplementedError


def draw_stage2(drawing, circuits):
    raise NotImplementedError


def draw_core(drawing, circuits):
    raise NotImplementedError


def main():
    drawing = Drawing()
    circuits = read_netlist()
    draw_core(drawing, circuits)
    out = ROOT / "build" / "layout" / "core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))


if __name__ == "__main__":
    main()
