"""Generates doc/core_layout.png from build/layout/core.gds (run `make layout` first)."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / "core.gds"))
view.load_layer_props(str(LAYERS))
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "core_layout.png"), 1000, 760)
