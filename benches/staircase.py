#!/usr/bin/env python3
# ==============================================================================
# staircase.py   transistor staircase against the model, and power
# ==============================================================================
"""Transistor staircase and its agreement with the model at one corner."""

import argparse
import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter  # noqa: E402

DECK = ROOT / "benches" / "staircase.sp"
CLOCK_TO_OUTPUT = ROOT / "build" / "flow" / "reports" / "clock_to_output.rpt"
BRIDGE_FILE = "bridge_delays.spice"
FULL_SCALE = 0.8
LSB = FULL_SCALE / 64
STEPS = 96
CONVERSION = 20e-9
SAMPLE_LEAD = 19e-9
COLUMNS = ("dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "dvalid", "stair")


# Routed delays of the logic's outputs
# Liberty corner of the flow for each MOS corner of the kit, and the delays
# that bedsa_digital.spice adds to the routed arrival on its own.
LOGIC_CORNERS = {"mos_tt": "typ", "mos_ss": "slow", "mos_ff": "fast"}
COSIM_DELAY_NS = 0.050
OUTPUT_RAMP_NS = 0.050
SHORTEST_DELAY_NS = 0.001


class DataError(Exception):
    pass


def load_flow():
    spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ==============================================================================
# Transistor run
# ==============================================================================

def inline(text, root, seen=()):
    """The deck with every .include of $ROOT written out in place and every
    other $ROOT made absolute, as signoff does for a plain deck."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\s*\.include\s+\$ROOT/(\S+)\s*$", line)
        if match:
            path = Path(root) / match[1]
            if path in seen:
                raise DataError(f"{path} includes itself")
            lines.append(inline(path.read_text(), path.parent, (*seen, path)))
            continue
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if match and not match[1].startswith("/") and seen:
            path = seen[-1].parent / match[1]
            lines.append(inline(path.read_text(), root, (*seen, path)))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


# ==============================================================================
# Bridge delays
# ==============================================================================

def logic_corner(header):
    """The flow's Liberty corner for a signoff header, from the MOS corner that
    its .lib lines name."""
    names = set(re.findall(r"(?im)^\s*\.lib\s+\S*cornerMOS\w*\.lib\s+(\S+)\s*$", header))
    if not names:
        raise DataError("the header names no MOS corner")
    unknown = sorted(name for name in names if name.lower() not in LOGIC_CORNERS)
    if unknown:
        raise DataError(f"no routed logic corner for {', '.join(unknown)}")
    corners = {LOGIC_CORNERS[name.lower()] for name in names}
    if len(corners) != 1:
        raise DataError(f"the header mixes MOS corners {', '.join(sorted(names))}")
    return corners.pop()


def bridge_delays(report_text, corner, source="clock_to_output.rpt"):
    """{bit: (rise, fall)} in ns that each output's delay model adds after
    d_cosim, so that its edge crosses VDDD/2 at the routed clock-to-output."""
    flow = load_flow()
    try:
        arrivals = flow.read_edge_arrivals(report_text, corner, source)
    except flow.FlowError as error:
        raise DataError(str(error)) from None
    delays = {}
    for bit, edges in arrivals.items():
        delays[bit] = tuple(arrival - COSIM_DELAY_NS - OUTPUT_RAMP_NS / 2 for arrival in edges)
        if min(delays[bit]) < SHORTEST_DELAY_NS:
            raise DataError(f"{source}: out[{bit}] at {corner} arrives at {min(edges):.4f} ns, "
                            "before the bridges' own delay")
    return delays


def bridge_models(header, report):
    """The delay models of the logic's outputs for the header's corner, from the
    routed clock-to-output report."""
    corner = logic_corner(header)
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise DataError(f"routed clock-to-output: {error}") from None
    delays = bridge_delays(text, corner, Path(report).name)
    lines = [f"* {BRIDGE_FILE} written by benches/staircase.py from {Path(report).name} at the {corner} corner",
             f"* output delays after d_cosim ({COSIM_DELAY_NS * 1e3:.0f} ps) and half the "
             f"output ramp ({OUTPUT_RAMP_NS * 1e3:.0f} ps), in ns"]
    for bit, (rise, fall) in sorted(delays.items()):
        lines.append(f".model bedsa_out{bit:<2} d_buffer rise_delay={rise:.4f}n fall_delay={fall:.4f}n")
    return "\n".join(lines) + "\n"


def corner_deck(deck, header, overrides=()):
    """A whole-converter deck with the corner's header, cells and bridge delays,
    and the header's parameters overridden at the end as signoff overrides them."""
    title, body = Path(deck).read_text().split("\n", 1)
    params = [line for line in header.splitlines() if line.lower().startswith(".param")]
    body = inline(body, ROOT)
    if "\n.end" not in body:
        raise DataError(f"{deck}: no .end")
    body = body[:body.rindex("\n.end")]
    return "\n".join([title, header, ".include cells.spice", f".include {BRIDGE_FILE}", body, *params,
                      *overrides, ".end", ""])


def run_deck(folder, netlist, bridges, name, text, label):
    """Writes the cells, the bridge delays and the deck into the run folder and
    runs ngspice there."""
    folder = Path(folder)
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    (folder / BRIDGE_FILE).write_text(bridges)
    (folder / name).write_text(text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise DataError(f"{label} deck: ngspice exit status {status}, see {folder / 'run.log'}")


def staircase_deck(header, gain):
    """The staircase deck at the corner, with its own gain."""
    return corner_deck(DECK, header, [f".param gain={gain}"])


def run_staircase(folder, header, netlist, gain, bridges):
    run_deck(folder, netlist, bridges, "staircase_run.sp", staircase_deck(Path(header).read_text(), gain),
             "staircase")


# ==============================================================================
# Codes
# ==============================================================================

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    missing = [name for name in ("time",) + COLUMNS if name not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            for name, word in zip(names, words):
                table[name].append(float(word))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(table["time"]) < 2:
        raise DataError(f"{path}: no samples")
    return table


def value_at(table, name, when):
    times = table["time"]
    index = min(range(len(times)), key=lambda i: abs(times[i] - when))
    return table[name][index]


def codes(table, threshold):
    """(step value, code) for each DVALID pulse: the code in the middle of the pulse and
    the staircase value one conversion earlier, when that sample was taken."""
    times, valid = table["time"], table["dvalid"]
    found = []
    for index in range(1, len(times)):
        if valid[index - 1] < threshold <= valid[index]:
            rise = times[index]
            if value_at(table, "dvalid", rise + 1.5e-9) >= threshold:
                raise DataError(f"DVALID still high 1.5 ns after its rise at {rise * 1e9:.2f} ns")
            bits = [value_at(table, name, rise + 0.5e-9) > threshold for name in COLUMNS[:6]]
            code = sum(bit << (5 - place) for place, bit in enumerate(bits))
            found.append((value_at(table, "stair", rise - SAMPLE_LEAD), code))
    return found


def code_errors(pairs):
    """Error of each code against the ideal transfer, in LSB. The step value is in units of
    the full scale at the MDAC output, so the ideal does not depend on the gain."""
    return [code + 0.5 - (step * FULL_SCALE + FULL_SCALE / 2) / LSB for step, code in pairs]


def check_steps(pairs):
    expected = [(k + 0.5) / STEPS - 0.5 for k in range(STEPS)]
    if len(pairs) != STEPS:
        raise DataError(f"{len(pairs)} codes for {STEPS} steps")
    for k, ((step, _), want) in enumerate(zip(pairs, expected)):
        if abs(step - want) > 0.1 / STEPS:
            raise DataError(f"step {k}: staircase at {step:.5f}, expected {want:.5f}")


def model_codes(params, pairs):
    """The model's codes for the same steps. The deck drives the input with
    step * 0.8 V / gain differential."""
    vin = np.array([step for step, _ in pairs]) * FULL_SCALE / params.gain
    return [int(code) for code in converter.convert(params, vin)]


def agreement(pairs, predicted):
    """Worst code difference between the transistors and the model, and its step."""
    if len(pairs) != len(predicted):
        raise DataError(f"{len(predicted)} model codes for {len(pairs)} steps")
    differences = [abs(code - other) for (_, code), other in zip(pairs, predicted)]
    worst = max(range(len(differences)), key=lambda k: differences[k])
    return differences[worst], worst


# ==============================================================================
# Power
# ==============================================================================

def logic_power_mw(report):
    """Total power of the routed logic from OpenROAD's report_power, in mW."""
    text = Path(report).read_text()
    match = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text)
    if not match:
        raise DataError(f"{report}: no Total line")
    return float(match[1]) * 1e3


def analog_power_mw(log):
    match = re.findall(r"(?m)^analog_power_mw = (\S+)", Path(log).read_text())
    if not match:
        raise DataError(f"{log}: no analog_power_mw")
    return float(match[-1])


# ==============================================================================
# Figures
# ==============================================================================

def report(folder, vddd, params, logic_report):
    """Figures of a finished run folder against the model's parameters."""
    folder = Path(folder)
    pairs = codes(read_table(folder / "staircase.txt"), float(vddd) / 2)
    check_steps(pairs)
    errors = code_errors(pairs)
    analog = analog_power_mw(folder / "run.log")
    difference, at = agreement(pairs, model_codes(params, pairs))
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    # The codes go out as one plain line with no '=', so that no checker reads
    # them as a figure.
    print("transistor codes: " + " ".join(str(code) for _, code in pairs))
    lines = [f"max_error_lsb = {abs(errors[worst]):.4f}",
             f"worst_step = {worst}",
             f"worst_code = {pairs[worst][1]}",
             f"agreement_lsb = {difference}",
             f"agreement_step = {at}"]
    # The power row counts the logic too, which the co-simulation does not draw.
    try:
        lines.append(f"power_mw = {analog + logic_power_mw(logic_report):.4f}")
    except (DataError, OSError) as error:
        print(f"staircase: power_mw not given, the logic power is missing ({error})", file=sys.stderr)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    parser.add_argument("--gain", type=float, default=os.environ.get("SIGNOFF_GAIN"))
    parser.add_argument("--logic-power", default="build/flow/reports/power_typ.rpt")
    parser.add_argument("--clock-to-output", default=str(CLOCK_TO_OUTPUT))
    args = parser.parse_args(argv)
    if not args.dir or args.vddd is None or args.gain is None:
        parser.error("needs --dir, --vddd and --gain (or SIGNOFF_DIR, SIGNOFF_VDDD and SIGNOFF_GAIN)")
    gain = int(round(args.gain))
    try:
        runner = blocks.environment_runner(Path(args.dir) / "blocks")
        bridges = bridge_models(Path(runner.header).read_text(), args.clock_to_output)
        params, block_figures = blocks.measure(runner, gain=gain)
        run_staircase(args.dir, runner.header, runner.netlist, gain, bridges)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines = report(args.dir, args.vddd, params, args.logic_power)
    except (DataError, blocks.BlockError, converter.ModelError, OSError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    for name, value in block_figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
