"""Render the routed phase sequencer GDS into doc/sequencer_layout.png (generated, do not edit the PNG)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 700

# diffusion, poly and the routing layers, all drawn with the kit's own colours
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, SIZE, SIZE, 0, 1, 0.0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
