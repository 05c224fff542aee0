import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype, colour, stipple (0 solid, 1 hollow); wells, diffusion and poly let the metals show through
LAYERS = [
    ((64, 20), 0xf2e6c9, 0),
    ((65, 20), 0xb8d8b0, 0),
    ((66, 20), 0xe8b0b0, 0),
    ((68, 20), 0x6f8fdf, 0),
    ((69, 20), 0xd070d0, 0),
    ((70, 20), 0x20b0b0, 0),
    ((71, 20), 0xa07020, 0),
    ((89, 44), 0x606060, 1),
]
OUTLINE = (1000, 0)
# a stroke font, which scales with the drawing
FONT = 2


def draw(gds, png, width=1300, height=1000):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # block outlines and names
    outline = layout.layer(*OUTLINE)
    size = int(4 / layout.dbu)
    for instance in top.each_inst():
        box = instance.bbox()
        top.shapes(outline).insert(box)
        name = instance.cell.name.removeprefix("macslew_")
        text = db.Text(name, db.Trans(box.center().x, box.top - size), size, FONT)
        text.halign, text.valign = db.Text.HAlignCenter, db.Text.VAlignTop
        top.shapes(outline).insert(text)

    # port names outside the edge they sit on, neighbours within a few um written as one
    edge = top.bbox()
    ports = []
    for number in range(68, 72):
        index = layout.find_layer(number, 5)
        if index is not None:
            ports += [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    groups = []
    for port in sorted(ports, key=lambda port: (port.x, port.y)):
        near = [group for group in groups if abs(group[0].x - port.x) + abs(group[0].y - port.y) < 6 * size // 4]
        if near:
            near[0].append(port)
        else:
            groups.append([port])
    small, gap = size * 3 // 4, size // 4
    for group in groups:
        x, y = group[0].x, group[0].y
        name = " ".join(port.string for port in group)
        sides = {"left": x - edge.left, "right": edge.right - x, "bottom": y - edge.bottom, "top": edge.top - y}
        side = min(sides, key=sides.get)
        if side == "left":
            text = db.Text(name, db.Trans(edge.left - gap, y), small, FONT)
            text.halign, text.valign = db.Text.HAlignRight, db.Text.VAlignCenter
        elif side == "right":
            text = db.Text(name, db.Trans(edge.right + gap, y), small, FONT)
            text.halign, text.valign = db.Text.HAlignLeft, db.Text.VAlignCenter
        elif side == "bottom":
            text = db.Text(name, db.Trans(x, edge.bottom - gap), small, FONT)
            text.halign, text.valign = db.Text.HAlignCenter, db.Text.VAlignTop
        else:
            text = db.Text(name, db.Trans(x, edge.top + gap), small, FONT)
            text.halign, text.valign = db.Text.HAlignCenter, db.Text.VAlignBottom
        top.shapes(outline).insert(text)

    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = number < 68
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.dither_pattern = 1
    props.width = 2
    view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", str(FONT))
    view.set_config("grid-visible", "false")
    view.max_hier_levels = 20
    view.zoom_box(top.dbbox().enlarged(26, 8))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "macslew.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "layout.png"
    draw(gds, png)
    print(f"wrote {png}: {png.stat().st_size // 1024} kB")
