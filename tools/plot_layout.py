"""Draw a GDS as a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(189, 4), (63, 0), (99, 31), (111, 0)}  # boundary, text and marker layers


def plot(source, target, width=1200):
    if not os.path.isfile(source):
        raise FileNotFoundError(f"no layout at {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise ValueError(f"{source} holds no drawn shape")
    box = top.bbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(source, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.to_dtype(layout.dbu).enlarged(box.width() * layout.dbu * 0.01, box.height() * layout.dbu * 0.01))
    view.save_image(target, width, height)
    return width, height


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    plot(sys.argv[1], sys.argv[2])
