# MAHLO core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("mahlo_ea", "mahlo_bias")
GAP_UM = 10.0
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    # Place the drawn blocks side by side
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mahlo_core")
    x = 0.0
    for name in BLOCKS:
        path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing; run make layout first")
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"picture: {path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"picture: {name} is {box.width():.1f} x {box.height():.1f} um", flush=True)
        x += box.width() + GAP_UM

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    output = os.path.join(ROOT, "doc", "core.png")
    view.save_image(output, 900, 600)
    print(f"picture: wrote {output}", flush=True)


if __name__ == "__main__":
    main()
