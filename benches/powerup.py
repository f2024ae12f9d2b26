#!/usr/bin/env python3
# ==============================================================================
# powerup.py   whole converter's first codes after a supply ramp
# ==============================================================================
"""Runs benches/powerup.sp at one corner with the routed bridge delays and
prints the worst error of any code that DVALID marks, in LSB."""

import argparse
import importlib.util
import os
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
    """The power-up deck at the corner."""
    return staircase.corner_deck(DECK, header)


def run(folder, header, netlist, clock_to_output):
    Path(folder).mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    staircase.run_deck(folder, netlist, staircase.bridge_models(header_text, clock_to_output),
                       "powerup_run.sp", powerup_deck(header_text), "power-up")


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
