#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py: area of the column, the bit cell and the macro
# ----------------------------------------------------------------------------
# The drawn blocks' areas are signoff's figures from runs of their own configurations
# (finro_column, finro_dec, finro_wdrv); the logic counts its synthesised cell area.
import json
import re
import sys
from pathlib import Path

COLUMNS = 16
BITS = 256
CELL_ROWS = 16


def drawn_area(report, cell):
    """signoff's CELL.area_um2 from a configuration's report.json."""
    figures = json.loads(Path(report).read_text())["figures"]
    key = f"{cell}.area_um2"
    if key not in figures:
        raise SystemExit(f"area.py: {report} has no {key}")
    return figures[key]


def cell_pitch(gds):
    """(across, along) pitch of the drawn bit cell: the column's width, and half the
    commonest distance between the origins of every other cell (neighbours are mirrored,
    and the tap row between cells 7 and 8 widens one gap)."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top, cell = layout.cell("finro_column"), layout.cell("finro_cell")
    if top is None or cell is None:
        raise SystemExit(f"area.py: {gds} has no finro_column with finro_cell instances")
    ys = sorted(inst.dcplx_trans.disp.y for inst in top.each_inst() if inst.cell_index == cell.cell_index())
    if len(ys) != CELL_ROWS:
        raise SystemExit(f"area.py: {len(ys)} bit cells in {gds}, not {CELL_ROWS}")
    pairs = [round(b - a, 4) for a, b in zip(ys[:-2:2], ys[2::2])]
    pair = max(set(pairs), key=pairs.count)
    if pairs.count(pair) < len(pairs) - 1:
        raise SystemExit(f"area.py: the cells of {gds} lie on no single pitch ({sorted(pairs)})")
    return top.dbbox().width(), pair / 2


def logic_area(stat):
    match = re.search(r"Chip area for module '\\?finro_ctrl': ([\d.]+)", Path(stat).read_text())
    if not match:
        raise SystemExit(f"area.py: no chip area in {stat}")
    return float(match[1])


def main(argv):
    if len(argv) != 6:
        print("usage: area.py COLUMN_REPORT DEC_REPORT WDRV_REPORT LOGIC_STAT COLUMN_GDS", file=sys.stderr)
        return 2
    column = drawn_area(argv[1], "finro_column")
    decoders = drawn_area(argv[2], "finro_decw") + drawn_area(argv[2], "finro_decr")
    drivers = COLUMNS * drawn_area(argv[3], "finro_wdrv")
    across, along = cell_pitch(argv[5])
    cell = across * along
    logic = logic_area(argv[4])
    macro = COLUMNS * column + decoders + drivers + logic
    rows = [
        ("bit cell", cell, f"drawn pitch, {across:.2f} x {along:.3f} um"),
        ("read column", column, "drawn, signoff's finro_column.area_um2"),
        ("16 columns", COLUMNS * column, "drawn columns side by side"),
        ("two row decoders", decoders, "drawn, signoff's finro_decw and finro_decr area_um2"),
        ("16 write drivers", drivers, "drawn, 16 x signoff's finro_wdrv.area_um2"),
        ("logic", logic, "synthesised cell area (Yosys, sky130_fd_sc_hd)"),
        ("macro estimate", macro, "sum of the rows above"),
    ]
    print(f"| Part | Area (um2) | From |\n|---|---|---|")
    for part, area, origin in rows:
        print(f"| {part} | {area:,.1f} | {origin} |")
    print(f"\nbits per mm2 = {BITS / (macro * 1e-6):,.0f} (macro estimate), "
          f"{BITS / (COLUMNS * column * 1e-6):,.0f} (16 drawn columns)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
