#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# split_supply.py: the macro netlist with one supply a block
# ----------------------------------------------------------------------------
"""Writes a copy of macro/finro_macro.sp in which each block takes VDD through its own
0 V source, so that a bench reads each block's current (i(v.xm.vlogic) and so on).
The copy keeps the macro's name and pins; the product keeps its one VDD pin."""

import argparse
import os
import re
import sys
from pathlib import Path

# instance name -> block; every instance of the macro must fall in one
BLOCKS = [
    ("array", re.compile(r"xcol\d+$", re.I)),
    ("wdrv", re.compile(r"xwd\d+$", re.I)),
    ("wdec", re.compile(r"xwdec$", re.I)),
    ("rdec", re.compile(r"xrdec$", re.I)),
    ("logic", re.compile(r"xctrl$", re.I)),
]
SUPPLY = "VDD"


class SplitError(Exception):
    pass


def block_of(instance):
    for name, pattern in BLOCKS:
        if pattern.match(instance):
            return name
    raise SplitError(f"instance {instance} belongs to no block")


def split(text, source_dir, out_dir):
    """The split netlist's text and the instance count of each block."""
    lines, counts, inside = [], {name: 0 for name, _ in BLOCKS}, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = os.path.relpath((source_dir / words[1].strip("'\"")).resolve(), out_dir.resolve())
            lines.append(f".include {target}")
            continue
        if words and words[0].lower() == ".subckt" and words[1].lower() == "finro_macro":
            if SUPPLY not in words[2:]:
                raise SplitError(f"the macro has no pin {SUPPLY}")
            inside = True
            lines.append(line)
            lines += [f"V{name} {SUPPLY} vdd_{name} 0" for name, _ in BLOCKS]
            continue
        if words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0][0] in "Xx":
            block = block_of(words[0])
            nets = words[1:-1]
            if nets.count(SUPPLY) != 1:
                raise SplitError(f"{words[0]} has {nets.count(SUPPLY)} {SUPPLY} nets, not one")
            counts[block] += 1
            nets[nets.index(SUPPLY)] = f"vdd_{block}"
            line = " ".join([words[0], *nets, words[-1]])
        elif inside and words and words[0].startswith("+"):
            raise SplitError("continuation lines in the macro are not split")
        lines.append(line)
    if inside or not any(counts.values()):
        raise SplitError("no complete subcircuit finro_macro")
    empty = [name for name, count in counts.items() if not count]
    if empty:
        raise SplitError(f"blocks without an instance: {', '.join(empty)}")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="the macro netlist with one supply a block")
    parser.add_argument("macro", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, counts = split(args.macro.read_text(), args.macro.parent, args.out.parent)
    except (SplitError, OSError) as error:
        sys.exit(f"split_supply.py: error: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Written by scripts/split_supply.py from {args.macro}: one supply a block\n" + text)
    print("split_supply.py: " + ", ".join(f"{name} {count}" for name, count in counts.items()))


if __name__ == "__main__":
    main()
