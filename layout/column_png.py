#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column_png.py: picture of the drawn column with its pitches
# ----------------------------------------------------------------------------
"""Renders a drawn column: python3 layout/column_png.py IN.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import finro_column  # noqa: E402
from block_png import open_view, ruler  # noqa: E402

WIDTH, HEIGHT = 560, 1500
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)]


def render(gds, png):
    view = open_view(gds, SHOWN)

    # pitch across and along, on the lowest pair of cells
    across, along = finro_column.Across(), finro_column.Along()
    pair = 2 * along.height
    ruler(view, 0, -1.3, across.width, -1.3, f"pitch across {across.width:.2f} um", lay.Annotation.AlignCenter)
    ruler(view, -0.4, 0, -0.4, along.height, f"cell {along.height:.2f} um", lay.Annotation.AlignRight)
    ruler(view, across.width + 0.4, 0, across.width + 0.4, pair, f"pair {pair:.2f} um", lay.Annotation.AlignLeft)

    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    view.zoom_box(db.DBox(box.left - 3.0, box.bottom - 2.0, box.right + 3.6, box.top + 0.5))
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: column_png.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
