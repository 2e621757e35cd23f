# ==============================================================================================
# ilfd-layout.py                                Picture of the drawn ILFD from its GDS
# ==============================================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer, name, colour, dither pattern (KLayout's numbering), drawn bottom first
SHOWN = [
    ((64, 20), "nwell", 0x8c8c8c, 9),
    ((65, 20), "diff", 0x2ca02c, 5),
    ((65, 44), "tap", 0x98df8a, 5),
    ((66, 20), "poly", 0xd62728, 0),
    ((66, 13), "resistor body", 0x7f1010, 0),
    ((67, 20), "li", 0x9467bd, 7),
    ((68, 20), "met1", 0x1f77b4, 8),
    ((69, 20), "met2", 0xff7f0e, 11),
    ((70, 20), "met3", 0x17becf, 12),
    ((89, 44), "capm", 0xbcbd22, 3),
    ((71, 20), "met4", 0xe377c2, 13),
]
WIDTH = 800

if len(sys.argv) != 3:
    sys.exit("usage: ilfd-layout.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1], sys.argv[2]

layout = db.Layout()
layout.read(source)
tops = [cell for cell in layout.top_cells() if cell.name == "ilfd"]
if not tops or tops[0].bbox().empty():
    sys.exit(f"ilfd-layout.py: {source} has no drawn cell ilfd")
present = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
missing = [name for number, name, _, _ in SHOWN if number not in present]
if missing:
    sys.exit(f"ilfd-layout.py: {source} lacks layers {', '.join(missing)}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), name, colour, dither in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
box = tops[0].dbbox()
margin = 0.03 * box.width()
box = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(picture, WIDTH, height, 0, 0, 0, box, False)
print(f"ilfd-layout.py: wrote {picture}, {WIDTH} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
