#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_loads.py: routed and estimated wire loads for the benches
# ----------------------------------------------------------------------------
"""Writes benches/loads/macro.sp, ctrl.sp, model_logic.sp and dec_en.sp (generated,
committed): rerun `make loads` after the flow, the logic's netlist, the macro or those
decks change.

The macro and build/finro_ctrl.sp are the reference netlists of the drawn macro and hold
no ideal element, so every wire load sits in the decks. Capacitors reach nets inside an
instance by their flattened names (xm.xctrl.lg_n), which ngspice resolves in the scope
where the capacitor stands.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEF = ROOT / "build/flow/results/sky130hd/finro_ctrl/base/6_final.spef"
CTRL = ROOT / "build/finro_ctrl.sp"
MACRO = ROOT / "macro/finro_macro.sp"
MACRO_INSTANCE = "xm"            # every whole-macro deck names the macro Xm
PIN_WIRE_FF = 5.0                # each macro pin's wire to its block
SUPPLIES = {"vdd", "vss", "0"}

# Per-um capacitance of a minimum-width wire over the layer below it: area * width plus
# two fringes (aF/um2, aF/um), from the kit's Magic extraction rules, sky130A.tech,
# section extract, nominal values (metal1->locali, metal2->metal1, metal3->metal1,
# metal3->metal2). Minimum widths from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef).
KIT_CAP = {
    ("met1", "li"):   (114.20, 59.50),
    ("met2", "met1"): (133.86, 67.05),
    ("met3", "met1"): (34.54, 54.81),
    ("met3", "met2"): (86.19, 69.85),
}
MIN_WIDTH = {"met1": 0.14, "met2": 0.14, "met3": 0.30}

# Floorplan of the macro (um): the drawn column's own heights, from its GDS labels
COLUMNS = 16
COLUMN_HEIGHT = 30.87            # along the column, sense end on top
SO_DEPTH = 1.32                  # SO's met1 below the column's top edge
PRE_B_DEPTH = 1.40               # PRE_B's met2 line below the top edge
LV_DEPTH = 0.55                  # LV's met2 line below the top edge
LOGIC_HEIGHT = 36.0              # the logic at 30% utilization (60.7 um square) over the 102.4 um array
WDRV_INPUT = 4.85                # the drawn write driver's height: D at its far edge
PREDECODE_RUN = 10.0             # an address or enable line into a decoder's top: its first gates

# Nets between blocks that the drawn column does not carry: the logic's port (bus bits
# as {b}), metal, layer below, length and route. Each length starts at the logic's edge
# above the array, where the logic's own routing (SPEF) ends.
WIRES = [
    ("SO{b}", "met1", "li", SO_DEPTH + 1.0,
     "column b's sense output up into the logic strip"),
    ("WD_Q{b}", "met3", "met1", COLUMN_HEIGHT + WDRV_INPUT,
     "down over column b's WBLB track to its write driver's far edge"),
    ("WEN", "met2", "met1", PREDECODE_RUN,
     "into the write decoder's enable driver at its top"),
    ("REN", "met2", "met1", PREDECODE_RUN,
     "into the read decoder's enable driver at its top"),
    ("WA_L{a}", "met2", "met1", PREDECODE_RUN,
     "into the write decoder's predecode at its top"),
    ("RA_L{a}", "met2", "met1", PREDECODE_RUN,
     "into the read decoder's predecode at its top"),
    ("PRE_B", "met1", "li", PRE_B_DEPTH,
     "trunk from the logic down to the columns' PRE_B line"),
]
# LV has no port on the logic: the macro pin on the top edge, through the strip
PIN_ROUTES = [
    ("LV", "met3", "met2", LOGIC_HEIGHT + LV_DEPTH,
     "macro pin on the top edge through the logic strip to the columns' LV line"),
]

DECKS = {"ctrl": ROOT / "benches/ctrl.sp", "model_logic": ROOT / "benches/model_logic.sp"}
# Bench dec_en's two copies of the logic's enable path, in its instance Xr: each enable
# and its copy's clock root. Nets one level down only: signoff rewrites deeper names to a
# flat extraction's.
DEC_EN = {"WEN": "wclk_r", "REN": "rclk_r"}
DEC_EN_RANGE = "xr"
OUT = ROOT / "benches/loads"


class LoadError(Exception):
    pass


def per_um_ff(metal, below):
    """fF/um of a minimum-width wire of metal over below."""
    if (metal, below) not in KIT_CAP:
        raise LoadError(f"no kit capacitance for {metal} over {below}")
    area, fringe = KIT_CAP[(metal, below)]
    return (MIN_WIDTH[metal] * area + 2 * fringe) / 1000


def spice_name(name):
    """The logic's net name as scripts/ctrl_spice.py writes it: a[3] -> a3."""
    name = name.replace("\\", "")
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if match:
        name = match[1] + match[2]
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not re.match(r"[A-Za-z_]", name):
        name = "n" + name
    return name


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_spef(text):
    """Each net's total capacitance (fF), by its SPICE name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    scale = {"PF": 1e3, "FF": 1.0, "NF": 1e6}
    if not unit or unit[2].upper() not in scale:
        raise LoadError("SPEF has no *C_UNIT in PF, FF or NF")
    factor = float(unit[1]) * scale[unit[2].upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*D_NET")[0], re.M))
    totals = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        key, value = match[1], match[2]
        raw = names.get(key[1:]) if key.startswith("*") else key
        if raw is None:
            raise LoadError(f"SPEF net {key} is not in the name map")
        try:
            total = float(value) * factor
        except ValueError:
            raise LoadError(f"SPEF net {raw}: total {value!r} is not a number") from None
        if not total >= 0:
            raise LoadError(f"SPEF net {raw}: total {value} is negative or not a number")
        net = spice_name(raw)
        if net.lower() in {n.lower() for n in totals}:
            raise LoadError(f"SPEF net {raw} appears twice")
        totals[net] = total
    ends = len(re.findall(r"^\*END\s*$", text, re.M))
    if text.count("*D_NET") != len(totals) or ends != len(totals) or not totals:
        raise LoadError(f"SPEF: {text.count('*D_NET')} *D_NET lines, {ends} *END lines, {len(totals)} nets read")
    return totals


def logical_lines(text):
    """SPICE lines with + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckt(text, name):
    """Ports and inner nets of one subcircuit."""
    ports, inner, inside = None, set(), False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "Xx":
            inner.update(words[1:-1])
    if ports is None:
        raise LoadError(f"no subcircuit {name}")
    known = {p.lower() for p in ports} | SUPPLIES
    return ports, {n for n in inner if n.lower() not in known}


def find_instance(text, cell):
    """Name and nets of the one instance of cell in a deck or netlist."""
    found = [line.split() for line in logical_lines(text)
             if line[0] in "Xx" and line.split()[-1].lower() == cell.lower()]
    if len(found) != 1:
        raise LoadError(f"{len(found)} instances of {cell}, not one")
    return found[0][0].lower(), found[0][1:-1]


def check_spef(spef, ports, inner):
    """Every SPEF net is a net of the logic's netlist, and every signal net has one."""
    nets = {n.lower() for n in list(ports) + list(inner)} - SUPPLIES
    have = {n.lower() for n in spef}
    if have - nets:
        raise LoadError(f"SPEF nets not in the logic's netlist: {', '.join(sorted(have - nets))}")
    if nets - have:
        raise LoadError(f"nets of the logic without SPEF: {', '.join(sorted(nets - have))}")


def estimates(ports):
    """Wire estimates on the logic's ports, a group a table row: [(comment, {port: fF})]."""
    by_name = {p.lower(): p for p in ports}
    groups = []
    for pattern, metal, below, length, route in WIRES:
        bits = range(COLUMNS) if "{b}" in pattern else range(4) if "{a}" in pattern else [None]
        per_um = per_um_ff(metal, below)
        loads = {}
        for bit in bits:
            port = pattern.format(b=bit, a=bit)
            if port.lower() not in by_name:
                raise LoadError(f"wire estimate on {port}, which is no port of the logic")
            loads[by_name[port.lower()]] = per_um * length
        name = pattern.replace("{b}", "[b]").replace("{a}", "[a]")
        groups.append((f"{name}: {length:.2f} um of {metal} over {below} at {per_um:.4f} fF/um, {route}", loads))
    return groups


# ----------------------------------------------------------------------------
# Load files
# ----------------------------------------------------------------------------

def header(name, what, summary):
    rule = "* " + "-" * 76
    return [rule, f"* {name}: {what}", rule,
            "* Generated by scripts/bench_loads.py (make loads) from the flow's SPEF",
            "* (6_final.spef), build/finro_ctrl.sp and its floorplan table; do not edit.",
            summary]


def capacitor(name, node, ground, ff):
    return f"C{name} {node} {ground} {ff:.4f}f"


def ctrl_loads(spef, ports, inner, prefix, nets, title):
    """Load lines for a deck holding the logic as instance prefix, its ports on nets.
    Ports that share a net in the deck put all their wires on it."""
    if len(nets) != len(ports):
        raise LoadError(f"the logic's instance has {len(nets)} nets, its netlist {len(ports)} ports")
    spef_by = {n.lower(): c for n, c in spef.items()}
    net_of = {p: n for p, n in zip(ports, nets) if p.lower() not in SUPPLIES}
    grounded = [p for p, n in net_of.items() if n.lower() in SUPPLIES]
    body = ["", "* routed wiring on the logic's ports (SPEF totals)"]
    total_spef = total_wire = 0.0
    for port, net in net_of.items():
        if port not in grounded:
            total_spef += spef_by[port.lower()]
            body.append(capacitor(f"s_{port}", net, "0", spef_by[port.lower()]))
    body += ["", "* routed wiring inside the logic (SPEF totals)"]
    for net in sorted(inner, key=str.lower):
        total_spef += spef_by[net.lower()]
        body.append(capacitor(f"s_{net}", f"{prefix}.{net}", "0", spef_by[net.lower()]))
    body += ["", "* wires between blocks (estimates)"]
    for comment, loads in estimates(ports):
        body.append("* " + comment)
        for port, c in loads.items():
            if port not in grounded:
                total_wire += c
                body.append(capacitor(f"w_{port}", net_of[port], "0", c))
    summary = (f"* Included just after the logic's instance {prefix}, in its scope. SPEF {total_spef:.1f} fF,"
               f" estimates {total_wire:.1f} fF;\n* ports on ground, left out: {' '.join(grounded) or 'none'}.")
    lines = header(title, "the logic's routed wiring and its outputs' wires", summary)
    return "\n".join(lines + body) + "\n", total_spef, total_wire


def macro_loads(spef, ports, inner, macro_text):
    """Load lines for the whole-macro decks: a subcircuit on the macro's pins holds the
    pin wires and the logic's routing on them; the rest reaches the macro's inner nets
    by flattened name."""
    macro_ports, _ = read_subckt(macro_text, "finro_macro")
    instance, nets = find_instance(macro_text, "finro_ctrl")
    if len(nets) != len(ports):
        raise LoadError(f"the macro's logic has {len(nets)} nets, its netlist {len(ports)} ports")
    spef_by = {n.lower(): c for n, c in spef.items()}
    pin_name = {p.lower(): p for p in macro_ports if p.lower() not in SUPPLIES}
    net_of = {p: n for p, n in zip(ports, nets) if p.lower() not in SUPPLIES}
    totals = {"pins": 0.0, "spef": 0.0, "wires": 0.0}

    pins = [".subckt finro_macro_wires " + " ".join(macro_ports)]
    for pin in pin_name.values():
        totals["pins"] += PIN_WIRE_FF
        pins.append(capacitor(f"p_{pin}", pin, "VSS", PIN_WIRE_FF))
    pins.append("* routed wiring of the logic on the pins (SPEF totals)")
    for port, net in net_of.items():
        if net.lower() in pin_name:
            totals["spef"] += spef_by[port.lower()]
            pins.append(capacitor(f"s_{port}", pin_name[net.lower()], "VSS", spef_by[port.lower()]))
    for pin, metal, below, length, route in PIN_ROUTES:
        if pin.lower() not in pin_name:
            raise LoadError(f"wire estimate on {pin}, which is no macro pin")
        per_um = per_um_ff(metal, below)
        totals["wires"] += per_um * length
        pins.append(f"* {pin}: {length:.2f} um of {metal} over {below} at {per_um:.4f} fF/um, {route}")
        pins.append(capacitor(f"w_{pin}", pin_name[pin.lower()], "VSS", per_um * length))
    pins.append(".ends finro_macro_wires")

    body = ["", "* routed wiring of the logic (SPEF totals): its ports inside the macro"]
    for port, net in net_of.items():
        if net.lower() not in pin_name:
            totals["spef"] += spef_by[port.lower()]
            body.append(capacitor(f"s_{port}", f"{MACRO_INSTANCE}.{net}", "0", spef_by[port.lower()]))
    body += ["", "* routed wiring inside the logic (SPEF totals)"]
    for net in sorted(inner, key=str.lower):
        totals["spef"] += spef_by[net.lower()]
        body.append(capacitor(f"s_{instance}_{net}", f"{MACRO_INSTANCE}.{instance}.{net}", "0",
                              spef_by[net.lower()]))
    body += ["", "* wires between blocks (estimates)"]
    for comment, loads in estimates(ports):
        body.append("* " + comment)
        for port, c in loads.items():
            if net_of[port].lower() in pin_name:
                raise LoadError(f"estimate on {port}, a macro pin")
            totals["wires"] += c
            body.append(capacitor(f"w_{port}", f"{MACRO_INSTANCE}.{net_of[port]}", "0", c))

    summary = (f"* Pin wires {PIN_WIRE_FF:g} fF each. The decks instantiate finro_macro_wires on the macro's\n"
               f"* own pins; the rest reaches the nets of instance {MACRO_INSTANCE.capitalize()} by name."
               f" SPEF {totals['spef']:.1f} fF,\n* estimates {totals['wires']:.1f} fF, "
               f"pin wires {totals['pins']:.1f} fF.")
    lines = header("macro.sp", "wire loads of the whole macro", summary)
    return "\n".join(lines + [""] + pins + body) + "\n", totals


def dec_en_loads(spef, ports):
    """Load lines for bench dec_en: on each copy of the logic's enable path, its clock
    root's and its enable's routed wiring, and the enable's wire to the decoder."""
    spef_by = {n.lower(): c for n, c in spef.items()}
    wires = {port.lower(): (comment, c) for comment, loads in estimates(ports) for port, c in loads.items()}
    if "clk_r" not in spef_by:
        raise LoadError("no SPEF net clk_r, the logic's clock root")
    body, total = [], 0.0
    for enable, root in DEC_EN.items():
        if enable.lower() not in spef_by or enable.lower() not in wires:
            raise LoadError(f"no SPEF net or wire estimate for {enable}")
        comment, wire = wires[enable.lower()]
        node = f"{DEC_EN_RANGE}.{enable.lower()}"
        body += ["", f"* {enable}'s copy of the enable path, its clock root on {root}",
                 capacitor(f"s_{root}", f"{DEC_EN_RANGE}.{root}", "0", spef_by["clk_r"]),
                 capacitor(f"s_{enable}", node, "0", spef_by[enable.lower()]),
                 "* " + comment,
                 capacitor(f"w_{enable}", node, "0", wire)]
        total += spef_by["clk_r"] + spef_by[enable.lower()] + wire
    summary = (f"* Included after bench dec_en's instance {DEC_EN_RANGE.capitalize()}, in its scope;"
               f" {total:.1f} fF in all.")
    lines = header("dec_en.sp", "wire loads of bench dec_en's enable paths", summary)
    return "\n".join(lines + body) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the benches' wire-load files")
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--ctrl", type=Path, default=CTRL)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        spef = read_spef(args.spef.read_text())
        ports, inner = read_subckt(args.ctrl.read_text(), "finro_ctrl")
        check_spef(spef, ports, inner)
        args.out.mkdir(parents=True, exist_ok=True)
        text, totals = macro_loads(spef, ports, inner, MACRO.read_text())
        (args.out / "macro.sp").write_text(text)
        print(f"bench_loads.py: macro.sp: SPEF {totals['spef']:.1f} fF on {len(spef)} nets, "
              f"estimates {totals['wires']:.1f} fF, pin wires {totals['pins']:.1f} fF")
        for name, deck in DECKS.items():
            instance, nets = find_instance(deck.read_text(), "finro_ctrl")
            text, on_spef, on_wires = ctrl_loads(spef, ports, inner, instance, nets, f"{name}.sp")
            (args.out / f"{name}.sp").write_text(text)
            print(f"bench_loads.py: {name}.sp: SPEF {on_spef:.1f} fF, estimates {on_wires:.1f} fF")
        text, total = dec_en_loads(spef, ports)
        (args.out / "dec_en.sp").write_text(text)
        print(f"bench_loads.py: dec_en.sp: {total:.1f} fF")
    except (LoadError, OSError) as error:
        sys.exit(f"bench_loads.py: error: {error}")


if __name__ == "__main__":
    main()
