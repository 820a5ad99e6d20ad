# ----------------------------------------------------------------------
# plot_layout.py    writes a PNG picture of a GDS layout
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
WIDTH_PIXELS = 1000
MARGIN       = 0.04
LAYER_PROPS  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Cut layers and texts are left out, because at the scale of a whole
# cell their arrays only hide the metal below.
CUTS = {6, 19, 29, 49, 66, 125, 129, 133}
TEXT_DATATYPE = 25


def plot(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds_path, True)
    if os.path.exists(LAYER_PROPS):
        view.load_layer_props(LAYER_PROPS)
    view.max_hier()

    # hide empty, cut and text layers
    layout = view.cellview(index).layout()
    used = {(layout.get_info(k).layer, layout.get_info(k).datatype) for k in layout.layer_indexes()}
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        key = (node.source_layer, node.source_datatype)
        if key not in used or key[0] in CUTS or key[1] == TEXT_DATATYPE:
            node.visible = False
        props.next()

    # size the picture to the cell
    top = view.cellview(index).cell
    box = top.dbbox()
    grow = MARGIN * max(box.width(), box.height())
    view.zoom_box(box.enlarged(grow, grow))
    height = int(WIDTH_PIXELS * (box.height() + 2 * grow) / (box.width() + 2 * grow))
    view.save_image(png_path, WIDTH_PIXELS, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    plot(sys.argv[1], sys.argv[2])
