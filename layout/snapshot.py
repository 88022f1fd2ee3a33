# PNG of drawn cells: klayout -zz -r layout/snapshot.py -rd gds=FIRST.gds,SECOND.gds,... -rd png=OUT.png
# The first cell is drawn across the top, the others side by side below it.
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

STYLE = {
    (31, 0): ("NWell", 0x999999, 1), (14, 0): ("pSD", 0xccaa00, 1), (1, 0): ("Activ", 0x00aa55, 5),
    (128, 0): ("PolyRes", 0xff66cc, 5), (5, 0): ("GatPoly", 0xcc0000, 5), (6, 0): ("Cont", 0x000000, 0),
    (8, 0): ("Metal1", 0x3366ff, 5), (19, 0): ("Via1", 0x000066, 0), (10, 0): ("Metal2", 0xcc6600, 5),
    (29, 0): ("Via2", 0x663300, 0), (30, 0): ("Metal3", 0x9933cc, 5),
    (67, 0): ("Metal5", 0x33aacc, 1), (36, 0): ("MIM", 0x666666, 5), (126, 0): ("TopMetal1", 0xcc3333, 1),
    (8, 25): ("Metal1 text", 0x000000, 1), (10, 25): ("Metal2 text", 0x000000, 1),
}

GAP = 5.0

core = db.Layout()
names = []
for path in gds.split(","):
    core.read(path)
    names.append(os.path.splitext(os.path.basename(path))[0])
top = core.create_cell("core")
x = 0.0
for index, name in enumerate(names):
    box = core.cell(name).dbbox()
    if index == 0:
        place = (-box.left, -box.bottom)
    else:
        place = (x - box.left, -GAP - box.top)
        x += box.width() + GAP
    top.insert(db.DCellInstArray(core.cell(name).cell_index(), db.DTrans(*place)))
combined = os.path.join(tempfile.mkdtemp(), "core.gds")
core.write(combined)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(combined, False)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, datatype), (name, color, pattern) in STYLE.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = color
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = layout.cell("core").dbbox()
view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 20)
