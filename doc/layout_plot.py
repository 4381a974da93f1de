# ======================================================================
# layout_plot.py: generates doc/algmix_core_layout.png from the core GDS
# ======================================================================
# Run by `make layout-plot` (not by CI), after `make layout`. It draws
# build/layout/algmix_core.gds with the kit's KLayout layer colours,
# hierarchy expanded, and writes a small PNG for the datasheet.

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/algmix_core.gds"
PNG = "doc/algmix_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 1200, 720  # pixels; the core is about 118 x 70 um

# what the picture shows: wells and implants off, wiring on
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
         (71, 20), (89, 44), (95, 20), (66, 13)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout_plot: {GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    for ref in view.each_layer():
        props = ref.source_layer, ref.source_datatype
        ref.visible = props in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"layout_plot: wrote {PNG}, {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
