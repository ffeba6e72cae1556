#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# block_png.py: picture of a drawn block with its outline
# ----------------------------------------------------------------------------
"""Renders a drawn block: python3 layout/block_png.py IN.gds OUT.png [WIDTH HEIGHT]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)]


def ruler(view, x1, y1, x2, y2, text, align):
    mark = lay.Annotation()
    mark.p1, mark.p2 = db.DPoint(x1, y1), db.DPoint(x2, y2)
    mark.style = lay.Annotation.StyleArrowBoth
    mark.outline = lay.Annotation.OutlineDiag
    mark.fmt = text
    mark.main_xalign = align
    view.insert_annotation(mark)


def open_view(gds, shown=SHOWN):
    """A white view of a GDS with only the given drawing layers visible."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(layer, props)
        layer.next()
    return view


def render(gds, png, width, height):
    view = open_view(gds)

    # outline across and along
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    margin = 0.08 * max(box.width(), box.height())
    ruler(view, box.left, box.bottom - margin / 2, box.right, box.bottom - margin / 2,
          f"{box.width():.2f} um", lay.Annotation.AlignCenter)
    ruler(view, box.left - margin / 2, box.bottom, box.left - margin / 2, box.top,
          f"{box.height():.2f} um", lay.Annotation.AlignRight)
    view.zoom_box(db.DBox(box.left - 3 * margin, box.bottom - 1.5 * margin, box.right + margin, box.top + 0.5 * margin))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit("usage: block_png.py IN.gds OUT.png [WIDTH HEIGHT]")
    size = [int(n) for n in sys.argv[3:]] or [600, 600]
    render(sys.argv[1], sys.argv[2], *size)
