import json

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota", "cmfb", "chopper_ota", "chopper_in"]
SHOWN = {
    (1, 0): "#00c000", (5, 0): "#d00000", (31, 0): "#e8e0a0", (8, 0): "#2040ff",
    (10, 0): "#a0a0a0", (30, 0): "#ff8000", (67, 0): "#8040c0", (126, 0): "#40a0a0",
}

# the OTA's input pair over the drawing, xinp (A) and xinn (B)
PAIR = {"inp": ((1000, 0), "#e000e0"), "inn": ((1001, 0), "#00c0e0")}

layout = db.Layout()
core = layout.create_cell("core")
x = 0.0
for name in CELLS:
    layout.read(f"build/gds/{name}.gds")
    cell = layout.cell(name)
    box = cell.dbbox()
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    if name == "ota":
        with open("build/gds/placement.json") as file:
            devices = json.load(file)["ota"]
        for device in devices:
            if device["gate"] in PAIR:
                layer = layout.layer(*PAIR[device["gate"]][0])
                left, bottom, right, top = device["box"]
                core.shapes(layer).insert(db.DBox(left, bottom, right, top).moved(db.DVector(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = core
for (number, datatype), colour in [*PAIR.values(), *SHOWN.items()]:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0 if (number, datatype) in dict(PAIR.values()) else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/core.png", 1600, 600, 0, 0, 0, db.DBox(), False)
