#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_layout.py   Picture of the drawn charge amplifier core
# ------------------------------------------------------------------
"""Writes doc/plots/chargeamp_layout.png from the core's GDS.

Usage: $PYTHON_EXE plot_layout.py GDS OUTPUT_PNG
"""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, by GDS layer and datatype
SHOWN = {
    (64, 18): "#d0d0ff",  # deep n-well
    (64, 20): "#fff2b0",  # n-well
    (65, 20): "#2e9b3f",  # diffusion and taps
    (66, 20): "#c0302b",  # poly
    (67, 20): "#9c6fd6",  # local interconnect
    (68, 20): "#3f6fd0",  # metal1
    (69, 20): "#d07f2e",  # metal2
    (70, 20): "#2ea6a6",  # metal3
    (71, 20): "#8a5a2b",  # metal4
    (89, 44): "#e0409a",  # MIM capacitor
}


def main(gds, output):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in SHOWN.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if layer in (64, 71) else 0
        props.transparent = layer in (64, 71)
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 600
    view.save_image(output, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
