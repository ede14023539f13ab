"""PNG of the routed slice_logic from the flow's GDS, drawn by KLayout.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE flow/plot.py build/flow/results/asap7/slice_logic/base/6_final.gds doc/logic_routed.png
"""

import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 480
# routing layers of the ASAP7 GDS (layer, datatype) with their colours
LAYERS = {"M2": (20, 0, 0x3070ff), "M3": (30, 0, 0x30c030),
          "M4": (40, 0, 0xff4040), "M5": (50, 0, 0xe0a000), "M6": (60, 0, 0xc040ff),
          "M7": (70, 0, 0x00c0c0)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        raise SystemExit(f"no GDS {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, (layer, datatype, colour) in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {WIDTH} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
