#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py: area of the column, the bit cell and the macro
# ----------------------------------------------------------------------------
# The column's area is signoff's figure from a run of signoff/finro_column.toml. Blocks not
# drawn count their transistor area: gate plus source and drain diffusion (w l + ad + as),
# with no spacing or wiring, so their share is a lower bound.
import json
import re
import sys
from pathlib import Path

COLUMNS = 16
BITS = 256
CELL_ROWS = 16


def subcircuits(path):
    """{name: [(kind, words)]} of a SPICE file; kind is 'mos' or 'inst'."""
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = [w for w in words if "=" in w]
            model = [w for w in words if "=" not in w][-1]
            current.append(("mos" if model.startswith("sky130_fd_pr__") else "inst", model, params))
    return found


def transistor_area(circuits, name):
    """Sum of w l + ad + as over every device of a subcircuit, in um2."""
    total = 0.0
    for kind, model, params in circuits[name]:
        if kind == "inst":
            if model not in circuits:
                raise SystemExit(f"area.py: {name} instantiates {model}, which no file given defines")
            total += transistor_area(circuits, model)
            continue
        value = dict(p.split("=", 1) for p in params)
        try:
            total += float(value["w"]) * float(value["l"]) + float(value["ad"]) + float(value["as"])
        except KeyError as missing:
            raise SystemExit(f"area.py: a device of {name} has no {missing}") from None
    return total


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
    if len(argv) != 4:
        print("usage: area.py COLUMN_REPORT_JSON LOGIC_STAT COLUMN_GDS", file=sys.stderr)
        return 2
    figures = json.loads(Path(argv[1]).read_text())["figures"]
    if "finro_column.area_um2" not in figures:
        raise SystemExit(f"area.py: {argv[1]} has no finro_column.area_um2")
    column = figures["finro_column.area_um2"]
    across, along = cell_pitch(argv[3])
    cell = across * along
    circuits = {}
    for path in ("cells/finro_dec.sp", "cells/finro_wdrv.sp"):
        circuits |= subcircuits(path)
    decoders = 2 * transistor_area(circuits, "finro_dec")
    drivers = COLUMNS * transistor_area(circuits, "finro_wdrv")
    logic = logic_area(argv[2])
    macro = COLUMNS * column + decoders + drivers + logic
    rows = [
        ("bit cell", cell, f"drawn pitch, {across:.2f} x {along:.3f} um"),
        ("read column", column, "drawn, signoff's finro_column.area_um2"),
        ("16 columns", COLUMNS * column, "drawn columns side by side"),
        ("two row decoders", decoders, "transistor area, lower bound"),
        ("16 write drivers", drivers, "transistor area, lower bound"),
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
