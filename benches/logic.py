#!/usr/bin/env python3
# ==============================================================================
# logic.py   Logic testbench and reset test in Icarus
# ==============================================================================
"""Runs the self-checking testbench and the reset test on the RTL and prints
failures and unknown_outputs."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / name for name in ("bedsa_encoder.sv", "bedsa_sequencer.sv", "bedsa_logic.sv")]
CHECKS_LEAST = 10000
SAMPLES_LEAST = 2000


class BenchError(Exception):
    pass


def figure(text, name, bench):
    """The one integer that a testbench printed as 'name = N'."""
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) != 1:
        raise BenchError(f"{bench}: {len(values)} lines of {name}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{bench}: {name} is '{values[0]}', not a count")
    return int(values[0])


def read_bench(text, bench, count, least, result):
    """The result figure of a testbench that finished and made at least
    'least' of its 'count'."""
    if not re.search(rf"(?m)^{bench} done$", text):
        raise BenchError(f"{bench}: did not finish")
    made = figure(text, count, bench)
    if made < least:
        raise BenchError(f"{bench}: {made} {count}, fewer than {least}")
    return figure(text, result, bench)


def read_main(text):
    """Failures of the self-checking testbench, from its output."""
    return read_bench(text, "logic_tb", "checks", CHECKS_LEAST, "failures")


def read_reset(text):
    """Output bits that the reset test saw unknown, from its output."""
    return read_bench(text, "logic_reset_tb", "samples", SAMPLES_LEAST, "unknown_outputs")


def simulate(top, bench, work):
    image = Path(work) / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                              + [str(path) for path in SOURCES + [bench]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top}: iverilog failed\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {run.returncode}\n{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path, help="copy of both testbenches' output")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as work:
        try:
            main_text = simulate("logic_tb", ROOT / "benches" / "logic_tb.sv", work)
            reset_text = simulate("logic_reset_tb", ROOT / "benches" / "logic_reset_tb.sv", work)
            if args.log:
                args.log.write_text(main_text + reset_text)
            failures = read_main(main_text)
            unknown = read_reset(reset_text)
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    sys.stdout.write("".join(line + "\n" for line in main_text.splitlines() if line.startswith("mismatch")))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
