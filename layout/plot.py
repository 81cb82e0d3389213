"""Render build/layout/vco_core.gds to a PNG for the documentation, with the kit's layer colours.

Run with the Python that carries the klayout module:
    $PYTHON_EXE layout/plot.py build/layout/vco_core.gds doc/vco_core_layout.png
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

# GDS layers of the implants and marker shapes, which hide the devices at this size
HIDDEN = {78, 81, 86, 93, 94, 95, 125}


def render(gds, png, size=900):
    if not Path(gds).is_file():
        raise SystemExit(f"{gds}: no layout; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in HIDDEN:
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(png), size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
