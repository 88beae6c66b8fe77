"""Generates doc/CELL_layout.png from build/layout/CELL.gds (run `make layout` first); CELL is core by default."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIZES = {"core": (1000, 760), "buffer": (1000, 300), "bias": (1000, 380), "shaper": (1000, 260),
         "baseline_dac": (1000, 320), "servo": (1000, 560)}

cell = sys.argv[1] if len(sys.argv) > 1 else "core"
width, height = SIZES.get(cell, (1000, 760))
view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"))
view.load_layer_props(str(LAYERS))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / f"{cell}_layout.png"), width, height)
