#!/usr/bin/env python3
# ==============================================================================
# flow.py   Logic through the kit's OpenROAD flow
# ==============================================================================
"""Runs the stock ORFS flow on the sequencer and encoder, times the routed block
at the slow and fast corners, reports its power at the typical corner with a
gate-level workload, and prints setup_slack_ns, hold_slack_ns,
route_violations and power_typ_mw. 'build' only brings build/flow up to date."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PLATFORM = "ihp-sg13g2"
DESIGN = "bedsa_logic"
THREADS = 2
WORK = ROOT / "build" / "flow" / "orfs"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
REPORTS = ROOT / "build" / "flow" / "reports"
CORNERS = ("slow", "fast")
BRIDGE_CORNERS = ("slow", "fast", "typ")
OUTPUTS = 31
CONTROLS = 23
GROUPS = {"controls": range(CONTROLS), "strobe": (CONTROLS,), "dout": range(CONTROLS + 1, OUTPUTS - 1),
          "dvalid": (OUTPUTS - 1,)}
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
REPORT_INPUTS = ("flow/report.tcl", "flow/bedsa_logic.sdc", "benches/logic_workload_tb.sv")


class FlowError(Exception):
    pass


# ==============================================================================
# Runs
# ==============================================================================

def run_orfs():
    log = REPORTS.parent / "orfs.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"BEDSA_ROOT={ROOT}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"ORFS exited with {done.returncode}, see {log}")


def simulate_workload():
    """Gate-level run of the routed netlist, for the activity of the power report."""
    models = PDK_ROOT / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    image = REPORTS / "workload.vvp"
    vcd = REPORTS / "workload.vcd"
    sources = [models / name for name in CELL_MODELS]
    sources += [RESULTS / "6_final.v", ROOT / "benches" / "logic_workload_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_workload_tb", "-o", str(image)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FlowError(f"workload: iverilog failed\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}"], capture_output=True, text=True,
                         timeout=900)
    if run.returncode != 0 or "logic_workload_tb done" not in run.stdout:
        raise FlowError(f"workload: simulation did not finish\n{run.stdout}{run.stderr}")
    return vcd


def run_report(vcd):
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_REPORTS=str(REPORTS),
                       PLATFORM_DIR=str(FLOW_HOME / "platforms" / PLATFORM),
                       FLOW_SDC=str(ROOT / "flow" / "bedsa_logic.sdc"), FLOW_VCD=str(vcd),
                       FLOW_VCD_SCOPE="logic_workload_tb/dut")
    log = REPORTS / "report.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit",
                               str(ROOT / "flow" / "report.tcl")],
                              env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"report.tcl exited with {done.returncode}, see {log}")


def reports_stale():
    target = REPORTS / "power_typ.rpt"
    if not target.exists():
        return True
    sources = [RESULTS / "6_final.odb"] + [ROOT / name for name in REPORT_INPUTS]
    return any(path.stat().st_mtime > target.stat().st_mtime for path in sources)


def build():
    run_orfs()
    if reports_stale():
        REPORTS.mkdir(parents=True, exist_ok=True)
        run_report(simulate_workload())


# ==============================================================================
# Readers
# ==============================================================================

def read_slack(text, source):
    """(setup, hold) worst slack in ns from a timing report of report.tcl."""
    values = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"(?m)^{name} (\S+)$", text)
        if len(found) != 1:
            raise FlowError(f"{source}: {len(found)} lines of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: {name} is '{found[0]}'") from None
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst_slack(by_corner):
    """Worst setup and hold slack over the corners, {corner: (setup, hold)}."""
    if set(by_corner) != set(CORNERS):
        raise FlowError(f"slack for corners {sorted(by_corner)}, not {list(CORNERS)}")
    return min(value[0] for value in by_corner.values()), min(value[1] for value in by_corner.values())


def read_route_violations(text, source):
    """Detailed-route DRC count from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{source}: no detailedroute__route__drc_errors count")
    return value


def read_power(text, source):
    """Total power in mW from the Total row of report_power."""
    rows = re.findall(r"(?m)^Total\s+(.*)$", text)
    if len(rows) != 1:
        raise FlowError(f"{source}: {len(rows)} Total rows")
    fields = rows[0].split()
    try:
        internal, switching, leakage, total = (float(field) for field in fields[:4])
    except ValueError:
        raise FlowError(f"{source}: Total row '{rows[0]}'") from None
    if len(fields) != 5 or total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"{source}: Total row '{rows[0]}' does not add up")
    return total * 1e3


def read_check_setup(text, source):
    """check_setup must list no unconstrained endpoint, loop or unclocked register."""
    problems = [line for line in text.splitlines() if line.strip()]
    if problems:
        raise FlowError(f"{source}: {problems[0]}")


def read_arrivals(text, source):
    """{(corner, bit): {"max", "min", "rise", "fall"}} in ns for every output
    bit at every corner of BRIDGE_CORNERS, from clock_to_output.rpt."""
    number_pattern = r"(-?\d+\.\d+)"
    pattern = (rf"out\[(\d+)\]\s+(\w+)\s+max\s+{number_pattern}\s+min\s+{number_pattern}"
               rf"\s+rise\s+{number_pattern}\s+fall\s+{number_pattern}")
    arrivals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(pattern, line.strip())
        if not match or match[2] not in BRIDGE_CORNERS or int(match[1]) >= OUTPUTS:
            raise FlowError(f"{source}:{number}: '{line}'")
        key = (match[2], int(match[1]))
        if key in arrivals:
            raise FlowError(f"{source}:{number}: out[{key[1]}] at {key[0]} a second time")
        arrival = dict(zip(("max", "min", "rise", "fall"), (float(value) for value in match.groups()[2:])))
        if not all(arrival["min"] <= arrival[edge] <= arrival["max"] for edge in ("rise", "fall")):
            raise FlowError(f"{source}:{number}: an edge outside min and max in '{line}'")
        arrivals[key] = arrival
    for corner in BRIDGE_CORNERS:
        missing = [bit for bit in range(OUTPUTS) if (corner, bit) not in arrivals]
        if missing:
            raise FlowError(f"{source}: no arrival at out{missing} at {corner}")
    return arrivals


def read_clock_to_output(text, source):
    """{corner: {group: (min, max)}} in ns for the groups of GROUPS, from the
    per-port arrivals at each corner."""
    arrivals = read_arrivals(text, source)
    return {corner: {name: (min(arrivals[(corner, bit)]["min"] for bit in bits),
                            max(arrivals[(corner, bit)]["max"] for bit in bits))
                     for name, bits in GROUPS.items()}
            for corner in BRIDGE_CORNERS}


def read_edge_arrivals(text, corner, source):
    """{bit: (rise, fall)} in ns at one corner, for the co-simulation bridges."""
    if corner not in BRIDGE_CORNERS:
        raise FlowError(f"{source}: no clock-to-output for corner '{corner}'")
    arrivals = read_arrivals(text, source)
    return {bit: (arrivals[(corner, bit)]["rise"], arrivals[(corner, bit)]["fall"]) for bit in range(OUTPUTS)}


def control_window(groups):
    """Spread in ns of the clock-to-output of the controls and the strobe together."""
    spans = (groups["controls"], groups["strobe"])
    return max(span[1] for span in spans) - min(span[0] for span in spans)


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(str(error)) from None


def figures():
    read_check_setup(read_file(REPORTS / "check_setup.rpt"), "check_setup.rpt")
    slack = {corner: read_slack(read_file(REPORTS / f"timing_{corner}.rpt"), f"timing_{corner}.rpt")
             for corner in CORNERS}
    setup, hold = worst_slack(slack)
    violations = read_route_violations(read_file(LOGS / "5_2_route.json"), "5_2_route.json")
    bridges = read_clock_to_output(read_file(REPORTS / "clock_to_output.rpt"), "clock_to_output.rpt")
    power = read_power(read_file(REPORTS / "power_typ.rpt"), "power_typ.rpt")
    lines = [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}",
             f"route_violations = {violations}", f"power_typ_mw = {power:.4f}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    for corner, groups in bridges.items():
        for name, (early, late) in groups.items():
            lines.append(f"clock_to_{name}_{corner}_min_ns = {early:.4f}")
            lines.append(f"clock_to_{name}_{corner}_max_ns = {late:.4f}")
        lines.append(f"control_window_{corner}_ns = {control_window(groups):.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("check", "build"), default="check")
    args = parser.parse_args(argv)
    try:
        build()
        if args.step == "check":
            print("\n".join(figures()))
    except (FlowError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
