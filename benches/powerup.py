#!/usr/bin/env python3
# ==============================================================================
# powerup.py   whole converter's first codes after a supply ramp
# ==============================================================================
"""Runs benches/powerup.sp at one corner with the routed bridge delays and
prints the worst error of any code that DVALID marks, in LSB."""

import argparse
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "powerup.sp"
EXPECTED_CODES = 27


def load_staircase():
    spec = importlib.util.spec_from_file_location("staircase", ROOT / "benches" / "staircase.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


staircase = load_staircase()
DataError = staircase.DataError


def powerup_deck(header):
    """The deck with the corner's header and cells, its supplies overridden at
    the end as signoff overrides them."""
    title, body = DECK.read_text().split("\n", 1)
    overrides = [line for line in header.splitlines() if line.lower().startswith(".param")]
    body = staircase.inline(body, ROOT)
    if "\n.end" not in body:
        raise DataError(f"{DECK}: no .end")
    body = body[:body.rindex("\n.end")]
    return "\n".join([title, header, ".include cells.spice", f".include {staircase.BRIDGE_FILE}",
                      body, *overrides, ".end", ""])


def run(folder, header, netlist, clock_to_output):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    (folder / staircase.BRIDGE_FILE).write_text(staircase.bridge_models(header_text, clock_to_output))
    (folder / "powerup_run.sp").write_text(powerup_deck(header_text))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "powerup_run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise DataError(f"power-up deck: ngspice exit status {status}, see {folder / 'run.log'}")


def figures(table_path, vddd, expected=EXPECTED_CODES):
    """Worst code error of the marked codes, against the input one conversion
    before each DVALID pulse."""
    pairs = staircase.codes(staircase.read_table(table_path), float(vddd) / 2)
    if len(pairs) != expected:
        raise DataError(f"{len(pairs)} marked codes, expected {expected}")
    errors = [abs(error) for error in staircase.code_errors(pairs)]
    worst = max(range(len(errors)), key=lambda k: errors[k])
    print("marked codes: " + " ".join(str(code) for _, code in pairs))
    return [f"first_code_error_lsb = {errors[worst]:.4f}",
            f"first_code_worst_index = {worst}",
            f"marked_codes = {len(pairs)}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    parser.add_argument("--clock-to-output", default=str(staircase.CLOCK_TO_OUTPUT))
    args = parser.parse_args(argv)
    if not args.dir or not args.header or not args.netlist or args.vddd is None:
        parser.error("needs --dir, --header, --netlist and --vddd (or the SIGNOFF_ variables)")
    try:
        run(args.dir, args.header, args.netlist, args.clock_to_output)
        lines = figures(Path(args.dir) / "powerup.txt", args.vddd)
    except (DataError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
