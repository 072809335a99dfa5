import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["pair", "cap_bank", "tail_dac"]
GAP_UM = 20.0
WIDTH, HEIGHT = 1400, 700
# Fill patterns make a large PNG and hide the layers below, so each layer is drawn as an outline.
# Implants, contacts and markers are left out.
SHOWN = {
    (64, 20): "#a0a0a0",  # nwell
    (65, 20): "#20a020",  # diff
    (66, 20): "#d02020",  # poly
    (67, 20): "#a040c0",  # li
    (68, 20): "#2060ff",  # met1
    (69, 20): "#e040e0",  # met2
    (70, 20): "#00b0b0",  # met3
    (89, 44): "#ff8000",  # capm
    (71, 20): "#806000",  # met4
    (72, 20): "#000000",  # met5
    (255, 0): "#000000",  # block names
}


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png"
    found = [(name, ROOT / "build" / "layout" / f"{name}.gds") for name in BLOCKS]
    found = [(name, path) for name, path in found if path.exists()]
    if not found:
        sys.exit("no layout in build/layout: run make layout first")

    # BLOCKS SIDE BY SIDE
    core = db.Layout()
    top = core.create_cell("core")
    names = top.shapes(core.layer(255, 0))
    x = 0.0
    for name, path in found:
        block = db.Layout()
        block.read(str(path))
        cell = core.create_cell(name)
        cell.copy_tree(block.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        names.insert(db.DText(name, db.DTrans(x + box.width() / 2, box.height() + 4.0)))
        x += box.width() + GAP_UM
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um")

    # PICTURE
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    index = view.show_layout(core, False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.frame_color = int(colour[1:], 16)
        properties.fill_color = int(colour[1:], 16)
        properties.dither_pattern = 1
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(db.DVector(5.0, 10.0)))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, HEIGHT)
    print(f"wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}, {os.path.getsize(output) // 1024} kB")


if __name__ == "__main__":
    main()
