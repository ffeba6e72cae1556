#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_figures.py: read-bitline coupling and the logic's die
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


class LayoutError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fap]?)", text.lower())
    if not match:
        raise LayoutError(f"not a capacitance: {text}")
    return float(match[1]) * SCALE[match[2]]


def coupling(netlist, net, others):
    """Capacitance in fF from net to each of others, summed over the extraction's capacitors."""
    found = {other: 0.0 for other in others}
    seen = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise LayoutError(f"unparsed capacitor: {line}")
        seen += 1
        ends = {words[1], words[2]}
        for other in others:
            if ends == {net, other}:
                found[other] += farads(words[3]) * 1e15
    if not seen:
        raise LayoutError(f"{netlist}: no capacitor")
    return found


def die(def_file):
    """Die width and height in um from a DEF's DIEAREA."""
    text = Path(def_file).read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    area = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if not units or not area:
        raise LayoutError(f"{def_file}: no UNITS or DIEAREA")
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    scale = int(units[1])
    return (x1 - x0) / scale, (y1 - y0) / scale


def main(argv):
    if len(argv) != 3:
        print("usage: layout_figures.py COLUMN_EXTRACTION LOGIC_DEF", file=sys.stderr)
        return 2
    try:
        found = coupling(argv[1], "RBL", ("WBL", "WBLB"))
        width, height = die(argv[2])
    except (LayoutError, OSError) as error:
        print(f"layout_figures.py: {error}", file=sys.stderr)
        return 1
    print(f"rbl_to_wbl_ff = {found['WBL']:.4f}")
    print(f"rbl_to_wblb_ff = {found['WBLB']:.4f}")
    print(f"logic_die_width_um = {width:.2f}")
    print(f"logic_die_height_um = {height:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
