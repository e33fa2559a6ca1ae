"""plot.py             renders the drawn decoder to a PNG

    $PYTHON_EXE layout/plot.py build/layout/decoder.gds doc/plots/decoder_layout.png

Uses KLayout's Python module with the kit's layer properties, so the colours are the kit's. The
picture is generated from the GDS that layout/decoder.py writes; it is committed, the GDS is not.
"""

import os
import sys

import klayout.lay as lay


def render(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                       "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py DECODER.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
    print(f"plot: {sys.argv[2]} (generated from {sys.argv[1]} by layout/plot.py)")
