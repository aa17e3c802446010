"""Draw a GDS as a small PNG with the kit's layer colours."""

import argparse
import math
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(189, 4), (63, 0), (99, 31), (111, 0)}  # boundary, text and marker layers


def _note(view, text, x, y, x2=None):
    note = lay.Annotation()
    note.p1 = db.DPoint(x, y)
    note.p2 = db.DPoint(x if x2 is None else x2, y)
    note.style = lay.Annotation.StyleLine if x2 is None else lay.Annotation.StyleRuler
    note.fmt = text
    view.insert_annotation(note)


def scale_length(span):
    """The largest 1, 2 or 5 times a power of ten that is at most a fifth of the span."""
    if span <= 0:
        raise ValueError("a layout of no width has no scale")
    power = 10 ** math.floor(math.log10(span / 5))
    return max(step * power for step in (1, 2, 5) if step * power <= span / 5)


def plot(source, target, width=1200, blocks=()):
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
    # pin names, block names and a scale bar in the lower left corner
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in HIDDEN:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                _note(view, shape.text_string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    for name, x, y in blocks:
        _note(view, name, x, y)
    area = box.to_dtype(layout.dbu)
    length = scale_length(area.width())
    _note(view, f"{length:g} um", area.left, area.bottom, area.left + length)

    view.zoom_box(box.to_dtype(layout.dbu).enlarged(box.width() * layout.dbu * 0.01, box.height() * layout.dbu * 0.01))
    view.save_image(target, width, height)
    return width, height


def block(text):
    """NAME@X,Y in um"""
    name, _, place = text.rpartition("@")
    x, y = (float(value) for value in place.split(","))
    if not name:
        raise ValueError(f"no block name in {text}")
    return name, x, y


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("layout")
    parser.add_argument("image")
    parser.add_argument("--block", type=block, action="append", default=[], help="NAME@X,Y in um")
    arguments = parser.parse_args()
    plot(arguments.layout, arguments.image, blocks=arguments.block)
