"""plot.py             renders the routed logic to a PNG

    $PYTHON_EXE flow/plot.py build/flow/results/sky130hd/hayline_logic/base/6_final.gds \\
        doc/plots/logic_layout.png --label "commit abc1234"

Uses KLayout's Python module with the flow's layer properties for sky130hd. The picture is generated
from the GDS that the OpenROAD flow writes (make flow) and carries a caption that says so; the PNG is
committed, the GDS is not.
"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def caption_text(gds, label):
    words = f"hayline_logic routed on sky130hd: generated from {os.path.basename(gds)} by flow/plot.py"
    return f"{words}, {label}" if label else words


def render(gds, png, label="", width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "sky130hd.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    # Routing and the lanes' outlines only: the cells' own layers, filled, would hide the wiring
    # at a whole die's scale
    shown_layers = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown_layers
        view.set_layer_properties(layer, props)
        layer.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox()

    # The caption is a ruler with no ticks or arrows, drawn as its label above the layout
    margin = box.height() * 0.08
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.top + margin * 0.15)
    ruler.p2 = db.DPoint(box.right, box.top + margin * 0.15)
    ruler.fmt = caption_text(gds, label)
    ruler.style = lay.Annotation.StyleLine
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.main_position = lay.Annotation.PositionCenter
    ruler.main_yalign = lay.Annotation.AlignBottom
    ruler.main_xalign = lay.Annotation.AlignCenter
    view.insert_annotation(ruler)

    shown = db.DBox(box.left, box.bottom, box.right, box.top + margin).enlarged(box.width() * 0.01, box.height() * 0.01)
    height = int(width * shown.height() / shown.width())
    view.zoom_box(shown)
    view.save_image(png, width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="render the routed logic's GDS to a PNG with a caption")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--label", default="", help="run and commit to name in the caption")
    args = parser.parse_args()
    render(args.gds, args.png, args.label)
    print(f"plot: {args.png} (generated from {args.gds} by flow/plot.py)")
