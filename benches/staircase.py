#!/usr/bin/env python3
# ==============================================================================
# staircase.py   staircase code error and converter power
# ==============================================================================
"""Reads the staircase deck's output and prints max_error_lsb and power_mw."""

import argparse
import os
import re
import sys
from pathlib import Path

FULL_SCALE = 0.8
LSB = FULL_SCALE / 64
STEPS = 96
CONVERSION = 20e-9
SAMPLE_LEAD = 19e-9
COLUMNS = ("dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "dvalid", "stair")


class DataError(Exception):
    pass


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    parser.add_argument("--logic-power", default="build/flow/reports/power_typ.rpt")
    args = parser.parse_args(argv)
    if not args.dir or args.vddd is None:
        parser.error("needs --dir and --vddd (or SIGNOFF_DIR and SIGNOFF_VDDD)")
    folder = Path(args.dir)
    try:
        pairs = codes(read_table(folder / "staircase.txt"), float(args.vddd) / 2)
        check_steps(pairs)
        errors = code_errors(pairs)
        analog = analog_power_mw(folder / "run.log")
    except (DataError, OSError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    print(f"max_error_lsb = {abs(errors[worst]):.4f}")
    print(f"worst_step = {worst}")
    print(f"worst_code = {pairs[worst][1]}")
    # The power row counts the logic too, which the co-simulation does not draw.
    try:
        print(f"power_mw = {analog + logic_power_mw(args.logic_power):.4f}")
    except (DataError, OSError) as error:
        print(f"staircase: power_mw not given, the logic power is missing ({error})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
