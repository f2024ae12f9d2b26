#!/usr/bin/env python3
# ==============================================================================
# model_bench.py   DNL yield, SNDR and SFDR of the converter model
# ==============================================================================
"""Converter model figures at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, converter  # noqa: E402

INSTANCES = 200
DNL_LIMIT = 0.9
YIELD_SHARE = 0.95
INSTANCE_SEED = 1
NOISE_SEED = 2

# Twenty seeded comparator runs take about ten CPU minutes at a slow corner and
# give the offset sigma to about 16%. The yield moves by several percent over
# that range, so fewer seeds would make the row a draw.
COMPARATOR_SEEDS = range(1, 21)


def offset_sigma(offsets):
    if len(offsets) < 2:
        raise blocks.BlockError("at least two comparator offsets are needed for a sigma")
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0:
        raise blocks.BlockError("the seeded comparator runs all give one offset, so no mismatch was applied")
    return sigma


def dnl_yield(params, sigmas, rng, instances=INSTANCES):
    """Share of instances whose every code is within DNL_LIMIT, and each
    instance's worst DNL."""
    worst = []
    for _ in range(instances):
        sample = converter.instance(params, rng, **sigmas)
        worst.append(np.abs(converter.dnl(converter.transition_levels(sample))).max())
    worst = np.array(worst)
    return 100.0 * np.count_nonzero(worst <= DNL_LIMIT) / len(worst), worst


def sine_figures(params, sigmas, instance_rng, noise_rng, instances=INSTANCES, cycles=2015):
    """SNDR and SFDR of each instance on the coherent 24.6 MHz sine with noise."""
    vin = converter.coherent_sine(cycles=cycles, gain=params.gain)
    sndr, sfdr = [], []
    for _ in range(instances):
        sample = converter.instance(params, instance_rng, **sigmas)
        figures = converter.spectrum_figures(converter.convert(sample, vin, noise_rng), cycles)
        sndr.append(figures[0])
        sfdr.append(figures[1])
    return np.array(sndr), np.array(sfdr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--instances", type=int, default=INSTANCES)
    parser.add_argument("--parallel", type=int, default=2, help="comparator runs at a time")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("needs --dir or SIGNOFF_DIR")

    try:
        runner = blocks.environment_runner(Path(args.dir) / "blocks")
        params, report = blocks.measure(runner, gain=4, with_noise=True)
        offsets = blocks.comparator_offsets(runner, COMPARATOR_SEEDS, args.parallel)
        sigma = offset_sigma(offsets)
        unit = blocks.unit_sigma(runner.netlist.read_text())
    except (blocks.BlockError, converter.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The comparator run measures preamplifier and latch offset together at one
    # latch. Every threshold gets that whole sigma on its own, which spreads
    # neighbouring thresholds the most.
    sigmas = {"unit_sigma": unit, "fine_sigma": sigma, "coarse_sigma": sigma}
    try:
        yield_pct, worst = dnl_yield(params, sigmas, np.random.default_rng(INSTANCE_SEED), args.instances)
        sndr, sfdr = sine_figures(params, sigmas, np.random.default_rng(INSTANCE_SEED),
                                  np.random.default_rng(NOISE_SEED), args.instances)
    except converter.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("model: noise from .noise runs, an estimate; figures are from the model", file=sys.stderr)
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    print(f"comparator_offset_sigma_mv = {sigma * 1e3:.4f}")
    print(f"comparator_offset_samples = {len(offsets)}")
    print(f"unit_cap_sigma_pct = {unit * 100:.4f}")
    print(f"instances = {len(worst)}")
    print(f"worst_dnl_lsb = {worst.max():.4f}")
    print(f"median_worst_dnl_lsb = {np.median(worst):.4f}")
    print(f"dnl_yield_pct = {yield_pct:.2f}")

    # The SNDR and SFDR figures are those that 95% of the instances meet.
    low = 100 * (1 - YIELD_SHARE)
    print(f"sndr_db = {np.percentile(sndr, low):.3f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"sfdr_db = {np.percentile(sfdr, low):.3f}")
    print(f"sfdr_median_db = {np.median(sfdr):.3f}")
    if not all(math.isfinite(value) for value in (*sndr, *sfdr)):
        print("model: a spectrum figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
