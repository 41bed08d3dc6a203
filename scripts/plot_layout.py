"""Render the dac_array GDS beside its group map into doc/dac_array_layout.png (generated, do not edit the PNG)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

UNIT_WIDTH = 8.58
UNIT_HEIGHT = 2.08
MAP_LAYER = 1000

# one colour per group, then reference and dummy
COLOURS = {
    "0": 0xE41A1C, "1": 0xFF7F00, "2": 0xFFD92F, "3": 0x4DAF4A, "4": 0x17BECF,
    "5": 0x377EB8, "6": 0x984EA3, "7": 0xF781BF, "ref": 0x000000, "dummy": 0xBBBBBB,
}
NAMES = {"ref": "reference", "dummy": "dummy"}


def read_table(path):
    entries = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            row, column, kind, x, y = line.split()
            entries.append((kind, float(x), float(y)))
    return entries


def main(gds, table, png):
    layout = db.Layout()
    layout.read(gds)
    array = layout.cell("dac_array")
    box = array.dbbox()

    top = layout.create_cell("plot")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))
    layers = {kind: layout.layer(MAP_LAYER, index) for index, kind in enumerate(COLOURS)}

    # group map at the units' own positions, right of the layout
    shift = box.width() + 10.0
    for kind, x, y in read_table(table):
        cell_box = db.DBox(x - UNIT_WIDTH / 2, y - UNIT_HEIGHT / 2, x + UNIT_WIDTH / 2, y + UNIT_HEIGHT / 2)
        top.shapes(layers[kind]).insert(cell_box.moved(shift, 0))

    # legend under the map
    text = db.TextGenerator.default_generator()
    legend_x = shift + box.left
    legend_y = box.bottom - 8.0
    for index, kind in enumerate(COLOURS):
        x = legend_x + (index % 4) * 27.0
        y = legend_y - (index // 4) * 6.0
        top.shapes(layers[kind]).insert(db.DBox(x, y, x + 3.0, y + 3.0))
        label = NAMES.get(kind, f"group {kind}")
        polygons = text.text(label, layout.dbu, 2.5 / text.dheight())
        top.shapes(layers[kind]).insert(polygons.moved(db.Vector(round((x + 4.5) / layout.dbu), round((y + 0.25) / layout.dbu))))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for kind, colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{MAP_LAYER}/{list(COLOURS).index(kind)}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 1400, 760, 0, 1, 0.0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:4])
