"""Small PNG of a drawn GDS, in the kit's KLayout colours, for the documents.

    $PYTHON_EXE tools/layout_png.py build/layout/ut_integrator.gds doc/ut_integrator_layout.png
    $PYTHON_EXE tools/layout_png.py build/layout/ut_frontend.gds doc/ut_frontend_layout.png --rotate

Needs the klayout Python module (the image's $PYTHON_EXE has it). Only the layers that tell the
floorplan are shown: wells, diffusion, poly, metal 1 to 4 and the MIM capacitor.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    parser.add_argument("--rotate", action="store_true", help="turn a tall block a quarter turn to lie flat")
    parser.add_argument("--lyp", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if args.rotate:
        turned = layout.create_cell(top.name + "_turned")
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
        top = turned
    view.show_layout(layout, True)
    view.cellview(0).cell = top
    if os.path.exists(args.lyp):
        view.load_layer_props(args.lyp)
    view.max_hier()
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
        props.next()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)


if __name__ == "__main__":
    main()
