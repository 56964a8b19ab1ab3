# Picture of the drawn divider cells in the kit's layer colours (run with $PYTHON_EXE, which has klayout)

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("div_cml", "cml_bias")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Titles go on a layer that the kit does not use, drawn as polygons so they scale with the cells
TITLE_LAYER = (1000, 0)
TITLE_COLOUR = 0x202020

WIDTH_PX = 1200
LEAST_HEIGHT_PX = 300
MOST_HEIGHT_PX = 1200


class PlotError(RuntimeError):
    pass


def read_cell(folder, name):
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise PlotError(f"{path} must hold one top cell named {name}, not {[cell.name for cell in tops]}")
    if tops[0].bbox().empty():
        raise PlotError(f"{path} is empty")
    return layout, tops[0]


def placements(sizes, gap):
    """Lower-left corners of the slots side by side or stacked, whichever is closer to square."""
    across, down = [], []
    x, y = 0.0, 0.0
    for width, height in sizes:
        across.append((x, 0.0))
        y -= height
        down.append((0.0, y))
        x += width + gap
        y -= gap
    across_box = (x - gap, max(height for _, height in sizes))
    down_box = (max(width for width, _ in sizes), -y - gap)
    if max(across_box) / min(across_box) <= max(down_box) / min(down_box):
        return across
    return down


def combine(cells):
    """One layout with every cell placed and titled with its name and size."""
    if len({source_layout.dbu for source_layout, _ in cells}) != 1:
        raise PlotError("the GDS files differ in database unit")
    layout = db.Layout()
    layout.dbu = cells[0][0].dbu
    top = layout.create_cell("divider_layout")
    title_layer = layout.layer(*TITLE_LAYER)

    boxes = [source.bbox().to_dtype(source_layout.dbu) for source_layout, source in cells]
    title_height = 0.05 * max(max(box.width(), box.height()) for box in boxes)
    title_space = 1.6 * title_height

    # Each slot holds a cell with its title above, as wide as the wider of the two
    generator = db.TextGenerator.default_generator()
    titles = []
    for (_, source), box in zip(cells, boxes):
        text = f"{source.name}  {box.width():.1f} x {box.height():.1f} um"
        titles.append(generator.text(text, layout.dbu, title_height))
    slots = [(max(box.width(), title.bbox().width() * layout.dbu), box.height() + title_space)
             for box, title in zip(boxes, titles)]
    corners = placements(slots, gap=2 * title_height)

    for (_, source), box, title, (x, y) in zip(cells, boxes, titles, corners):
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, y - box.bottom))))

        shift = db.DVector(x, y + box.height() + title_space - title_height) - title.bbox().p1.to_dtype(layout.dbu)
        top.shapes(title_layer).insert(title.moved(shift.to_itype(layout.dbu)))
    return layout, top


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit or not (Path(kit) / LAYER_PROPERTIES).is_file():
        raise PlotError(f"no layer properties at $PDK_ROOT/{LAYER_PROPERTIES}")
    return Path(kit) / LAYER_PROPERTIES


def open_view(layout, top, properties):
    """A white view of TOP in the kit's layer colours, with its layout index."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    return view, index


def save_image(view, top, png, width, margin, heights=None):
    """PNG of the whole of TOP, the margin a fraction of its longer side and the height clamped to HEIGHTS if given."""
    view.max_hier()
    box = top.dbbox()
    space = margin * max(box.width(), box.height())
    box = box.enlarged(space, space)
    height = round(width * box.height() / box.width())
    if heights is not None:
        height = min(max(height, heights[0]), heights[1])
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    if not png.is_file():
        raise PlotError(f"{png} was not written")


def draw(layout, top, properties, png):
    view, index = open_view(layout, top, properties)

    title = lay.LayerPropertiesNode()
    title.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{index + 1}"
    title.fill_color = TITLE_COLOUR
    title.frame_color = TITLE_COLOUR
    title.dither_pattern = 0
    view.insert_layer(view.end_layers(), title)
    save_image(view, top, png, WIDTH_PX, 0.03, (LEAST_HEIGHT_PX, MOST_HEIGHT_PX))


def mark_generated(png, note):
    """Add a tEXt comment chunk right after the PNG header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise PlotError(f"{png} is not a PNG")
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"tEXt" + b"Comment\x00" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    png.write_bytes(data[:header_end] + chunk + data[header_end:])


def main(arguments):
    parser = argparse.ArgumentParser(prog="layout/plot.py")
    parser.add_argument("gds_folder", type=Path)
    parser.add_argument("png", type=Path)
    options = parser.parse_args(arguments)

    try:
        properties = layer_properties()
        cells = [read_cell(options.gds_folder, name) for name in CELLS]
        layout, top = combine(cells)
        draw(layout, top, properties, options.png)
        mark_generated(options.png, f"Generated by layout/plot.py from {' and '.join(f'{name}.gds' for name in CELLS)}")
    except (PlotError, RuntimeError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.png} ({options.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
