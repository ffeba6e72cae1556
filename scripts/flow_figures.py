#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py: slack, DRC and antenna figures of the flow's layout
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ctrl_spice  # noqa: E402

DESIGN = "sky130hd/finro_ctrl/base"

# Liberty corner, range of the SDC
CORNERS = [
    ("ss_100C_1v60", "full"),
    ("ss_n40C_1v60", "full"),
    ("ss_n40C_1v28", "lv"),
    ("ff_n40C_1v95", "full"),
    ("ff_n40C_1v56", "lv"),
]
PERIODS = {"full": 10.0, "lv": 25.0}

# WEN, REN and PRE_B are the clock through kit gates and carry no output delay: their
# edges are timed on transistors (bench ctrl) and in the whole macro.
UNTIMED_OUTPUTS = {"WEN", "REN", "PRE_B"}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def path_slacks(text):
    """Slack of each path in an OpenSTA report_checks report, as {endpoint: ns}.

    A latch that borrows shows a slack of zero at its D pin; its margin is the time it
    could still borrow (max time borrow less actual time borrow), which is what counts."""
    if "No paths found" in text:
        raise FlowError("report has no paths")
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise FlowError("report has no paths")
    slacks = {}
    for block in blocks:
        end = re.search(r"^Endpoint: (.+)$", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not end or not slack:
            raise FlowError("unparsed path: " + block.strip().splitlines()[0][:60])
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError("slack sign and verdict disagree at " + end.group(1))
        borrow_max = re.search(r"^max time borrow\s+(-?\d+\.\d+)", block, re.M)
        borrow = re.search(r"^actual time borrow\s+(-?\d+\.\d+)", block, re.M)
        if bool(borrow_max) != bool(borrow):
            raise FlowError("half a time-borrowing section at " + end.group(1))
        if borrow and float(borrow.group(1)) > 0:
            value = float(borrow_max.group(1)) - float(borrow.group(1))
        name = end.group(1)
        slacks[name] = min(value, slacks.get(name, value))
    return slacks


def route_drc(report_text, log_text):
    """Violations left by detailed routing: the report's entries, checked against the
    router's last count in its log."""
    entries = len(re.findall(r"^violation type:", report_text, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("no violation count in the routing log")
    if int(counts[-1]) != entries:
        raise FlowError("routing log counts %s violations, its report %d" % (counts[-1], entries))
    if entries == 0 and report_text.strip():
        raise FlowError("unparsed route DRC report")
    return entries


def antennas(log_text):
    """Net and pin violations from check_antennas' log lines."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log_text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log_text)
    returned = re.findall(r"^antenna_nets = (\d+)$", log_text, re.M)
    if not nets or not pins or not returned:
        raise FlowError("no antenna check in the log")
    if int(nets[-1]) != int(returned[-1]):
        raise FlowError("antenna counts disagree")
    return int(nets[-1]), int(pins[-1])


def electrical(log_text, report_text):
    """Max slew, capacitance and fanout violations counted by OpenSTA, checked against
    the violators in its report."""
    counts = {}
    for kind in ("slew", "capacitance", "fanout"):
        found = re.findall(r"^max_%s_violations = (\d+)$" % kind, log_text, re.M)
        if len(found) != 1:
            raise FlowError("no max %s violation count in the log" % kind)
        counts[kind] = int(found[0])
    listed = len(re.findall(r"\(VIOLATED\)", report_text))
    if listed != sum(counts.values()):
        raise FlowError("electrical report lists %d violators, the counts add up to %d" % (listed, sum(counts.values())))
    return counts


def constraints(log_text, range_name):
    """The clock and the endpoint count that one corner's session read; a lost or wrong
    clock fails."""
    clocks = re.findall(r"^clocks = (\d+)$", log_text, re.M)
    periods = re.findall(r"^clock_period (\S+) = (\S+)$", log_text, re.M)
    endpoints = re.findall(r"^endpoints = (\d+)$", log_text, re.M)
    if len(clocks) != 1 or len(endpoints) != 1:
        raise FlowError("no clock or endpoint count in the log")
    if int(clocks[0]) != 1 or len(periods) != 1 or periods[0][0] != "clk":
        raise FlowError("%s clocks where the SDC creates clk alone" % clocks[0])
    if abs(float(periods[0][1]) - PERIODS[range_name]) > 1e-6:
        raise FlowError("clk period %s ns in the %s range, not %g ns" % (periods[0][1], range_name, PERIODS[range_name]))
    return int(endpoints[0])


def unconstrained(text):
    """Endpoints that check_setup finds unconstrained, less the clock outputs named in
    UNTIMED_OUTPUTS, which must be among them."""
    counts = re.findall(r"There (?:is|are) (\d+) unconstrained endpoints?\.", text)
    names = [line.strip() for line in text.splitlines()
             if line.startswith("  ") and line.strip() and " " not in line.strip()]
    if len(counts) > 1 or (not counts and text.strip()):
        raise FlowError("unparsed unconstrained-endpoint report")
    if int(counts[0] if counts else 0) != len(names):
        raise FlowError("unconstrained-endpoint report counts %s, lists %d" % (counts[0], len(names)))
    missing = UNTIMED_OUTPUTS - set(names)
    if missing:
        raise FlowError("the untimed clock outputs %s are not among the unconstrained endpoints"
                        % " ".join(sorted(missing)))
    return sorted(set(names) - UNTIMED_OUTPUTS)


def timing(corner, range_name, log_text, reports):
    """Figures of one corner's session from its log and its setup, hold, electrical and
    unconstrained-endpoint reports; and the endpoints it left unconstrained."""
    endpoints = constraints(log_text, range_name)
    untimed = unconstrained(reports["unconstrained"])
    setup_slacks = path_slacks(reports["setup"])
    hold_slacks = path_slacks(reports["hold"])
    counts = electrical(log_text, reports["electrical"])
    tag = corner.lower()
    figures = {"setup_slack_%s_ns" % tag: min(setup_slacks.values()),
               "hold_slack_%s_ns" % tag: min(hold_slacks.values()),
               "endpoints_%s" % tag: endpoints,
               "setup_endpoints_%s" % tag: len(setup_slacks),
               "hold_endpoints_%s" % tag: len(hold_slacks),
               "unconstrained_endpoints_%s" % tag: len(untimed)}
    for kind, count in counts.items():
        figures["max_%s_violations_%s" % (kind, tag)] = count
    return figures, untimed


def require_constrained(loose):
    """A lost clock, port delay or check fails the bench rather than shrinking it."""
    if loose:
        raise FlowError("unconstrained endpoints: " + ", ".join(loose))


# ----------------------------------------------------------------------------
# Kept kit cells
# ----------------------------------------------------------------------------

NAMED = re.compile(r"^(u_\w+|g_\w+\[\d+\]\.u_\w+)$")


def net_loads(insts, alias):
    """{net: sorted (instance, pin)} of a parsed netlist, through its assigns."""
    loads = {}
    for cell, inst, pins in insts:
        for pin, net in pins:
            net = net.lstrip("\\").strip()
            while net in alias:
                net = alias[net].lstrip("\\").strip()
            loads.setdefault(net, []).append((inst.lstrip("\\").strip(), pin))
    return {net: sorted(pins) for net, pins in loads.items()}


def kept_changes(synth_v, final_v, kept_nets):
    """Named kit cells whose type changed or that are gone, and kept nets whose pins
    changed, between the flow's synthesis and its final netlist."""
    synth, synth_alias, _ = ctrl_spice.parse(synth_v)
    final, final_alias, _ = ctrl_spice.parse(final_v)
    named = {inst.lstrip("\\").strip(): cell for cell, inst, _ in synth
             if NAMED.match(inst.lstrip("\\").strip())}
    if not named:
        raise FlowError("no named kit cells in " + synth_v)
    final_cells = {inst.lstrip("\\").strip(): cell for cell, inst, _ in final}
    changed = [name for name, cell in named.items() if final_cells.get(name) != cell]
    before = net_loads(synth, synth_alias)
    after = net_loads(final, final_alias)
    for net in kept_nets:
        if net not in before:
            raise FlowError("kept net %s not in %s" % (net, synth_v))
        if before[net] != after.get(net):
            changed.append(net)
    return len(named), changed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_sta(corner, range_name, results, out, antenna):
    env = dict(os.environ, FINRO_CORNER=corner, FINRO_RANGE=range_name,
               FINRO_RESULTS=results, FINRO_OUT=out, FINRO_ANTENNA="1" if antenna else "0")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "flow/sta.tcl"],
                         env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(out, corner + ".log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or "sta done: %s %s" % (corner, range_name) not in log:
        raise FlowError("openroad failed at %s, see %s/%s.log" % (corner, out, corner))
    return log


def read(path):
    if not os.path.isfile(path):
        raise FlowError("missing " + path)
    with open(path) as f:
        return f.read()


def main():
    if len(sys.argv) > 2:
        raise FlowError("usage: flow_figures.py [BUILD_FLOW]")
    work = sys.argv[1] if len(sys.argv) == 2 else "build/flow"
    results = os.path.join(work, "results", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(work, "sta")
    for name in ("6_final.odb", "6_final.spef", "6_final.v", "1_2_yosys.v"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError("missing " + os.path.join(results, name))
    os.makedirs(out, exist_ok=True)

    figures = {}
    loose, violations = [], 0
    antenna_log = ""
    for k, (corner, range_name) in enumerate(CORNERS):
        log = run_sta(corner, range_name, results, out, antenna=(k == 0))
        if k == 0:
            antenna_log = log
        texts = {kind: read(os.path.join(out, "%s_%s.rpt" % (corner, kind)))
                 for kind in ("setup", "hold", "electrical", "unconstrained")}
        corner_figures, untimed = timing(corner, range_name, log, texts)
        figures.update(corner_figures)
        loose += ["%s at %s" % (name, corner) for name in untimed]
        violations += sum(value for name, value in corner_figures.items() if name.startswith("max_"))
    setup = [figures["setup_slack_%s_ns" % corner.lower()] for corner, _ in CORNERS]
    hold = [figures["hold_slack_%s_ns" % corner.lower()] for corner, _ in CORNERS]
    setup_ends = [figures["setup_endpoints_%s" % corner.lower()] for corner, _ in CORNERS]
    hold_ends = [figures["hold_endpoints_%s" % corner.lower()] for corner, _ in CORNERS]

    drc = route_drc(read(os.path.join(reports, "5_route_drc.rpt")),
                    read(os.path.join(logs, "5_2_route.log")))
    antenna_nets, antenna_pins = antennas(antenna_log)
    kept_nets = re.search(r"^set kept_nets \{([^}]*)\}", read("flow/keep.tcl"), re.M)
    if not kept_nets:
        raise FlowError("no kept_nets in flow/keep.tcl")
    named, changed = kept_changes(os.path.join(results, "1_2_yosys.v"),
                                  os.path.join(results, "6_final.v"), kept_nets.group(1).split())

    print("setup_slack_ns = %.4f" % min(setup))
    print("hold_slack_ns = %.4f" % min(hold))
    print("corners_timed = %d" % len(CORNERS))
    print("setup_endpoints = %d" % min(setup_ends))
    print("hold_endpoints = %d" % min(hold_ends))
    print("unconstrained_endpoints = %d" % len(loose))
    print("electrical_violations = %d" % violations)
    print("drc_violations = %d" % drc)
    print("antenna_violations = %d" % antenna_nets)
    print("antenna_pin_violations = %d" % antenna_pins)
    print("kept_cells = %d" % named)
    print("kept_changed = %d" % len(changed))
    for name, value in figures.items():
        print("%s = %s" % (name, "%.4f" % value if isinstance(value, float) else value))
    if changed:
        raise FlowError("the flow changed kept cells or nets: " + " ".join(changed))
    require_constrained(loose)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ctrl_spice.NetlistError) as error:
        sys.exit("flow_figures.py: error: %s" % error)
