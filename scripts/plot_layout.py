import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELL = "core"
SCALE_UM = 20.0
WIDTH = 900
# Fill patterns make a large PNG and hide the layers below, so each layer is drawn as an outline.
# Implants, contacts and markers are left out, and only the top cell's pin names are written.
SHOWN = {
    (64, 20): "#a0a0a0",  # nwell
    (65, 20): "#20a020",  # diff
    (66, 20): "#d02020",  # poly
    (68, 20): "#2060ff",  # met1
    (69, 20): "#e040e0",  # met2
    (70, 20): "#00b0b0",  # met3
    (89, 44): "#ff8000",  # capm
    (71, 20): "#806000",  # met4
    (72, 20): "#404040",  # met5
    (255, 0): "#000000",  # pin names and scale bar
}
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]


def main():
    source = ROOT / "build" / "layout" / f"{CELL}.gds"
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png"
    if not source.exists():
        sys.exit(f"no {source.relative_to(ROOT)}: run make layout first")
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(CELL)
    if top is None:
        sys.exit(f"{source.relative_to(ROOT)} holds no cell {CELL}")
    box = top.dbbox()

    # PIN NAMES AND SCALE BAR
    marks = top.shapes(layout.layer(255, 0))
    names = set()
    for layer, datatype in LABEL_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string not in names:
                names.add(shape.text_string)
                marks.insert(db.DText(shape.text_string, db.DTrans(shape.text_dpos)))
    if not names:
        sys.exit(f"{CELL} has no pin label")
    left, bottom = box.left, box.bottom - 8.0
    marks.insert(db.DBox(left, bottom, left + SCALE_UM, bottom + 1.0))
    marks.insert(db.DText(f"{SCALE_UM:g} um", db.DTrans(left + SCALE_UM + 3.0, bottom)))

    # PICTURE
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.frame_color = int(colour[1:], 16)
        properties.fill_color = int(colour[1:], 16)
        properties.dither_pattern = 1
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    frame = box.enlarged(db.DVector(20.0, 14.0))
    view.zoom_box(frame)
    height = int(WIDTH * frame.height() / frame.width())
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), WIDTH, height)
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um")
    print(f"wrote {output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}, {os.path.getsize(output) // 1024} kB")


if __name__ == "__main__":
    main()
