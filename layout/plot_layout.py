import argparse
import math

import klayout.db as db
import klayout.lay as lay

# LAYERS
# name, GDS layer, fill colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ("NWell", (31, 0), 0x9ad3bc, 1),
    ("Activ", (1, 0), 0x00b050, 5),
    ("GatPoly", (5, 0), 0xd02020, 5),
    ("rhigh", (128, 0), 0xff8c00, 0),
    ("Metal1", (8, 0), 0x2060ff, 9),
    ("Metal2", (10, 0), 0x8a8a9a, 9),
    ("Metal3", (30, 0), 0xc000c0, 13),
    ("Metal4", (50, 0), 0x40b0b0, 13),
    ("Metal5", (67, 0), 0xb8a000, 14),
    ("MIM", (36, 0), 0x602000, 1),
]
ANNOTATION = (1000, 0)
TICK_UM = 50.0


def flat_copy(path):
    source = db.Layout()
    source.read(path)
    top = source.top_cell()
    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(top.name)
    for name, (layer, datatype), colour, dither in LAYERS:
        index = source.find_layer(layer, datatype)
        target = layout.layer(layer, datatype)
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index)).merged()
            cell.shapes(target).insert(region)
    if cell.is_empty():
        raise SystemExit(f"plot_layout: none of the plotted layers in {path}")
    return layout, cell, top.dbbox()


def label(text, x, y, halign, valign):
    shape = db.DText(text, db.DTrans(x, y))
    shape.halign = getattr(db.HAlign, "HAlign" + halign.capitalize())
    shape.valign = getattr(db.VAlign, "VAlign" + valign.capitalize())
    return shape


def annotate(layout, cell, bbox, title):
    """Legend to the right of the cell, axes in um, and the title above."""
    text_layer = layout.layer(*ANNOTATION)
    shapes = cell.shapes(text_layer)
    unit = 0.01 * max(bbox.width(), bbox.height())

    x = bbox.right + 5 * unit
    y = bbox.top - 4 * unit
    for name, (layer, datatype), colour, dither in LAYERS:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x, y, x + 4 * unit, y + 3 * unit))
        shapes.insert(label(name, x + 6 * unit, y + 1.5 * unit, "left", "center"))
        y -= 5 * unit

    axis_y = bbox.bottom - 3 * unit
    axis_x = bbox.left - 3 * unit
    shapes.insert(db.DBox(bbox.left, axis_y - 0.15 * unit, bbox.right, axis_y + 0.15 * unit))
    shapes.insert(db.DBox(axis_x - 0.15 * unit, bbox.bottom, axis_x + 0.15 * unit, bbox.top))
    for k in range(math.ceil(bbox.left / TICK_UM), math.floor(bbox.right / TICK_UM) + 1):
        tx = k * TICK_UM
        shapes.insert(db.DBox(tx - 0.15 * unit, axis_y - 1.2 * unit, tx + 0.15 * unit, axis_y))
        if k % 2 == 0:
            shapes.insert(label(f"{tx:g}", tx, axis_y - 2.5 * unit, "center", "top"))
    for k in range(math.ceil(bbox.bottom / TICK_UM), math.floor(bbox.top / TICK_UM) + 1):
        ty = k * TICK_UM
        shapes.insert(db.DBox(axis_x - 1.2 * unit, ty - 0.15 * unit, axis_x, ty + 0.15 * unit))
        if k % 2 == 0:
            shapes.insert(label(f"{ty:g}", axis_x - 2 * unit, ty, "right", "center"))
    shapes.insert(label("um", bbox.right + 3 * unit, axis_y, "left", "center"))
    shapes.insert(label(title, bbox.left, bbox.top + 3 * unit, "left", "bottom"))

    return db.DBox(bbox.left - 11 * unit, axis_y - 7 * unit, x + 22 * unit, bbox.top + 7 * unit)


def render(layout, window, path, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for name, (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{ANNOTATION[0]}/{ANNOTATION[1]}@{index + 1}"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    node.width = 0  # no origin dot on the texts
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    height = round(width * window.height() / window.width())
    view.save_image_with_options(path, width, height, 0, 0, 0, window, False)


def main():
    parser = argparse.ArgumentParser(description="Render a drawn cell's main layers to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()
    layout, cell, bbox = flat_copy(args.gds)
    window = annotate(layout, cell, bbox, f"{cell.name}: {args.gds}, make layout_plot")
    name = cell.name
    render(layout, window, args.png, args.width)
    print(f"plot_layout: {name} {bbox.width():.1f} x {bbox.height():.1f} um in {args.png}")


if __name__ == "__main__":
    main()
