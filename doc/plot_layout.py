# ---------------------------------------------------------------------------
# plot_layout.py    picture of the drawn converter core
# ---------------------------------------------------------------------------
"""Render build/layout/sar_core.gds to doc/sar_core_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
GDS    = ROOT / "build" / "layout" / "sar_core.gds"
PNG    = ROOT / "doc" / "sar_core_layout.png"
WIDTH  = 900   # pixels
HEIGHT = 640

# Drawn layers shown, as GDS layer and datatype
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # local interconnect
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (71, 20),   # metal4
    (89, 44),   # MIM capacitor
}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech"
    view.load_layer_props(str(kit / "sky130A.lyp"))
    view.max_hier()

    # drawn layers only, no markers or implants
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
