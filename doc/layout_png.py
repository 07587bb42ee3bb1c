"""Renders the drawn sense slice to doc/sense_slice.png."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers only, so the picture shows devices, wells and wiring rather than markers.
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (75, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sense_slice.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/sense_slice.png"
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 540)


if __name__ == "__main__":
    main()
