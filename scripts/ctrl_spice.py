#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_spice.py: SPICE netlist of the logic, kit port order
# ----------------------------------------------------------------------------
import re
import sys

TOP = "finro_ctrl"
# pin order of the subcircuit, buses LSB first
PINS = ([("CLK", 0), ("RST_N", 0), ("WE", 0), ("WA", 4), ("WD", 16), ("RE", 0), ("RA", 4),
         ("SO", 16), ("WA_L", 4), ("WE_L", 0), ("RA_L", 4), ("RE_L", 0), ("WD_Q", 16),
         ("WEN", 0), ("REN", 0), ("PRE_B", 0), ("RD", 16)])
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def die(msg):
    raise NetlistError(msg)


def kit_ports(path):
    """Port lists of every kit subcircuit, from its .subckt lines (with + continuations),
    and the number of device lines in each.

    Yosys' write_spice uses Liberty's pin order and no supplies, so the cells are
    written in this order (inputs, VGND VNB VPB VPWR, outputs) instead."""
    ports = {}
    devices = {}
    cur = None
    header = False
    with open(path) as f:
        for line in f:
            s = line.strip()
            if s.lower().startswith(".subckt"):
                w = s.split()
                cur = w[1]
                ports[cur] = [x for x in w[2:] if "=" not in x]
                devices[cur] = 0
                header = True
            elif cur is None:
                continue
            elif s.startswith("+"):
                if header:
                    ports[cur] += [x for x in s[1:].split() if "=" not in x]
            elif s.lower().startswith(".ends"):
                cur = None
            else:
                header = False
                if s[:1].isalpha():
                    devices[cur] += 1
    return ports, devices


def safe(name):
    """SPICE-safe net name: bus bit a[3] -> a3, escaped names stripped, others to '_'."""
    name = name.strip().lstrip("\\").strip()
    m = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if m:
        name = m.group(1) + m.group(2)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not re.match(r"[A-Za-z_]", name):
        name = "n" + name
    return name


def parse(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+%s\s*\((.*?)\);(.*?)\bendmodule" % TOP, text, re.S)
    if not m:
        die("module %s not found in %s" % (TOP, path))
    body = m.group(2)
    widths = {}
    insts = []
    alias = {}
    # Statements end at ';'. Instances: TYPE NAME ( .PIN(NET), ... );
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s:
            continue
        d = re.fullmatch(r"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)", s)
        if d:
            if d.group(2):
                widths[d.group(4)] = (int(d.group(2)), int(d.group(3)))
            continue
        a = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", s)
        if a:
            if re.match(r"\d+'", a.group(2)):
                die("constant assignment, no tie cell: " + s)
            alias[a.group(1)] = a.group(2)
            continue
        i = re.fullmatch(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)", s)
        if i:
            pins = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", i.group(3))
            for p, n in pins:
                if not n:
                    die("unconnected pin %s on %s" % (p, i.group(2)))
                if re.match(r"\d+'", n):
                    die("constant on pin %s of %s: %s" % (p, i.group(2), n))
                if n.startswith("{"):
                    die("concatenation on pin %s of %s" % (p, i.group(2)))
            insts.append((i.group(1), i.group(2).strip(), pins))
            continue
        die("unparsed statement in the netlist: " + s[:80])
    return insts, alias, widths


def convert(mapped, kit, out):
    """Writes the SPICE netlist; returns the cells written, those left out and the kit
    cell types."""
    kports, kdevices = kit_ports(kit)
    insts, alias, widths = parse(mapped)

    pins = []
    for name, w in PINS:
        if w:
            if widths.get(name) != (w - 1, 0):
                die("port %s is not [%d:0] in the netlist" % (name, w - 1))
            pins += ["%s[%d]" % (name, b) for b in range(w)]
        else:
            pins.append(name)
    # assign a = b joins two nets into one; the pin's name wins. Two pins joined would need
    # a buffer between them: refuse.
    rename = {}

    def root(n):
        while n in rename:
            n = rename[n]
        return n

    for lhs, rhs in alias.items():
        a, b = root(lhs), root(rhs)
        if a == b:
            continue
        if a in pins and b in pins:
            die("assign joins two pins (%s = %s): a buffer is needed" % (lhs, rhs))
        if b in pins:
            a, b = b, a
        rename[b] = a

    def net(n):
        return safe(root(n))

    pins = [safe(p) for p in pins]

    lines = []
    names = {}
    physical = 0
    for cell, inst, conn in insts:
        if cell not in kports:
            die("unknown cell %s (instance %s): not in the kit's SPICE" % (cell, inst))
        if not cell.startswith("sky130_fd_sc_hd__") or "lpflow" in cell:
            die("cell %s is outside the allowed kit cells" % cell)
        # Fill and tap cells hold no device and are left out; decap and diode cells stay.
        if kdevices[cell] == 0:
            physical += 1
            continue
        cmap = dict(conn)
        for p in cmap:
            if p not in kports[cell] or p in SUPPLY:
                die("cell %s has no signal port %s (instance %s)" % (cell, p, inst))
        iname = "X" + safe(inst)
        if iname.lower() in names:
            die("instance names collide: %s and %s" % (inst, names[iname.lower()]))
        names[iname.lower()] = inst
        nodes = []
        for p in kports[cell]:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in cmap:
                nodes.append(net(cmap[p]))
            else:
                die("pin %s of %s (%s) is not connected" % (p, inst, cell))
        lines.append("%s %s %s" % (iname, " ".join(nodes), cell))

    # Net names must not collide once SPICE folds case.
    allnets = {}
    for ln in lines:
        for n in ln.split()[1:-1]:
            prev = allnets.setdefault(n.lower(), n)
            if prev != n:
                die("nets %s and %s collide in SPICE" % (prev, n))

    types = sorted({ln.split()[-1] for ln in lines})
    with open(out, "w") as f:
        f.write("* finro_ctrl: the Finro logic on sky130_fd_sc_hd.\n")
        f.write("* Generated by scripts/ctrl_spice.py from %s; do not edit.\n" % mapped)
        f.write("* Kit cell port order from the kit's SPICE library.\n")
        f.write("* %d cells; %d physical-only cells without devices (fill, tap) left out.\n"
                % (len(lines), physical))
        f.write("* Kit cell types:\n")
        for k in range(0, len(types), 3):
            f.write("*   " + " ".join(types[k:k + 3]) + "\n")
        f.write(".subckt %s\n" % TOP)
        for k in range(0, len(pins), 12):
            f.write("+ " + " ".join(pins[k:k + 12]) + "\n")
        f.write("+ VDD VSS\n")
        for ln in sorted(lines, key=lambda x: x.split()[-1] + x.split()[0]):
            f.write(ln + "\n")
        f.write(".ends %s\n" % TOP)
    return len(lines), physical, types


def main():
    if len(sys.argv) != 4:
        die("usage: ctrl_spice.py NETLIST_V KIT_SPICE OUT_SP")
    cells, physical, types = convert(*sys.argv[1:])
    print("ctrl_spice.py: %d cells, %d physical-only left out, kit cell types: %s"
          % (cells, physical, " ".join(types)))


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit("ctrl_spice.py: error: %s" % error)
