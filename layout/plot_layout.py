#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   PNG of a drawn block from its GDS
# ---------------------------------------------------------------------------
# Run with KLayout's Python: klayout -zz -r layout/plot_layout.py
# -rd gds=build/gds/quacol_core.gds -rd png=doc/quacol_core_layout.png

import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


main(gds, png)  # noqa: F821 (set by klayout -rd)
