#!/usr/bin/env python3
# ==============================================================================
# plots.py   datasheet plots from staircase and model runs
# ==============================================================================
"""Datasheet plots from finished staircase and model run folders."""

import argparse
import importlib.util
import io
import os
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, converter  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


staircase = load("staircase", ROOT / "benches" / "staircase.py")
model_bench = load("model_bench", ROOT / "benches" / "model_bench.py")

LIMITS = ROOT / "signoff" / "bedsa.limits.toml"
RUNS = ROOT / "build" / "signoff"
SIZE = (8, 4.5)
DPI = 100
SAMPLE_RATE = 50e6
CYCLES = 2015
SAMPLES = 4096


class PlotError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def corners(limits=LIMITS):
    """Corner name to its logic supply, from the specification's corners."""
    table = tomllib.loads(Path(limits).read_text())
    return {corner["name"]: float(corner["params"]["vddd"]) for corner in table["corner"]}


def runs(pairs, known):
    """(corner, note, folder) for each LABEL=DIR argument."""
    found = []
    for pair in pairs:
        label, equals, folder = pair.partition("=")
        if not equals or not label or not folder:
            raise PlotError(f"'{pair}' is not LABEL=DIR")
        corner, _, note = label.partition(":")
        if corner not in known:
            raise PlotError(f"'{corner}' is not a corner of {LIMITS.name} ({', '.join(known)})")
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"no run folder {folder}")
        found.append((corner, note, folder))
    return found


def run_name(folder):
    """A run folder named by its path under build/signoff, else by its own path."""
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(RUNS))
    except ValueError:
        return str(folder)


# ==============================================================================
# Measurements
# ==============================================================================

def staircase_errors(folder, vddd):
    """Code error in LSB of each of the 96 steps, and the run's gain."""
    table = staircase.read_table(Path(folder) / "staircase.txt")
    pairs = staircase.codes(table, vddd / 2)
    staircase.check_steps(pairs)
    gains = set(table.get("gainref", []))
    gain = int(round(gains.pop())) if len(gains) == 1 else None
    return np.array(staircase.code_errors(pairs)), gain


def inl(transitions):
    """INL of transitions T1..T63 in LSB against the line through the end
    transitions, whose slope is the mean code width of the DNL."""
    transitions = np.asarray(transitions, dtype=float)
    mean = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if mean <= 0:
        raise converter.ModelError("the transfer has no rising range of codes")
    return (transitions - transitions[0]) / mean - np.arange(len(transitions))


def seeded_instance(params, folder):
    """The model bench's first mismatch instance, with the comparator sigma of
    the seeded runs in the folder's blocks, or None when it has none."""
    logs = sorted(Path(folder).glob("blocks/comparator_seed*/run.log"))
    if not logs:
        return None, 0
    offsets = [blocks.figures(log.read_text(), ["offset_mv"], str(log))["offset_mv"] * 1e-3 for log in logs]
    sigma = model_bench.offset_sigma(offsets)
    unit = blocks.unit_sigma((Path(folder) / "cells.spice").read_text())
    rng = np.random.default_rng(model_bench.INSTANCE_SEED)
    sample = converter.instance(params, rng, unit_sigma=unit, fine_sigma=sigma, coarse_sigma=sigma)
    return sample, len(offsets)


def simulator_setup(folder):
    """The spice folder that signoff wrote beside its run, whose .spiceinit
    loads the kit's compiled device models."""
    for parent in Path(folder).resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file() and (parent / ".signoff").exists():
            return parent / "spice"
    raise PlotError(f"no signoff run above {folder} with a spice/.spiceinit, so the kit's "
                    f"device models would not load")


def model_parameters(folder, work):
    folder = Path(folder)

    # The block decks need the run's own ngspice set-up, which signoff passes
    # to its benches in SPICE_USERINIT_DIR.
    os.environ.setdefault("SPICE_USERINIT_DIR", str(simulator_setup(folder)))
    runner = blocks.Runner(work, folder / "header.spice", folder / "cells.spice")
    params, _ = blocks.measure(runner, gain=4, with_noise=True)
    return params


# ==============================================================================
# Figures
# ==============================================================================

def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, caption, path):
    lines = textwrap.wrap(caption, 150)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    fig.tight_layout(rect=(0, 0.02 + 0.028 * len(lines), 1, 1))

    # A palette of 256 colours keeps an antialiased line plot near 30 kB.
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def draw_staircase(traces, view, path):
    """traces: (legend, step errors) for each run."""
    fig, axes = figure()
    for legend, errors in traces:
        axes.plot(np.arange(len(errors)), errors, marker=".", markersize=3, linewidth=0.8, label=legend)
    for level in (-1, 1):
        axes.axhline(level, color="firebrick", linestyle="--", linewidth=0.8)
    axes.set_xlabel("step")
    axes.set_ylabel("code error (LSB)")
    axes.set_xlim(0, staircase.STEPS - 1)
    axes.set_title(f"Staircase code error, transistors ({view})", fontsize=11)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), frameon=False)
    save(fig, "Dashed lines: the +-1 LSB limit. Each legend entry names its corner, gain and run.", path)


def draw_linearity(nominal, seeded, title, caption, path):
    """DNL and INL of the nominal model, and of a seeded instance if given."""
    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
    for params, legend, style in ((nominal, "nominal", "-"), (seeded, "mismatch instance", ":")):
        if params is None:
            continue
        transitions = converter.transition_levels(params)
        upper.step(np.arange(1, 63), converter.dnl(transitions), where="mid", linestyle=style,
                   linewidth=0.9, label=legend)
        lower.plot(np.arange(1, 64), inl(transitions), linestyle=style, linewidth=0.9, label=legend)
    for level in (-0.9, 0.9):
        upper.axhline(level, color="firebrick", linestyle="--", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 63)
    upper.set_title(title, fontsize=11)
    upper.legend(fontsize=7, loc="upper right")
    save(fig, caption, path)


def draw_spectrum(params, title, caption, path, seed=model_bench.NOISE_SEED):
    """Output spectrum of the coherent 24.6 MHz sine at gain 4, with noise."""
    vin = converter.coherent_sine(samples=SAMPLES, cycles=CYCLES, gain=params.gain)
    codes = converter.convert(params, vin, np.random.default_rng(seed))
    sndr, sfdr = converter.spectrum_figures(codes, CYCLES)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[0] = 0

    # A full-scale sine of 64 codes peak to peak is 0 dBFS
    full_scale = (SAMPLES / 2 * converter.CODES / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-20) / full_scale)
    frequency = np.arange(len(power)) * SAMPLE_RATE / SAMPLES / 1e6

    fig, axes = figure()
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(title, fontsize=11)
    axes.text(0.02, 0.95, f"SNDR {sndr:.1f} dB\nSFDR {sfdr:.1f} dB", transform=axes.transAxes,
              va="top", fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(fig, caption, path)
    return sndr, sfdr


# ==============================================================================
# Commands
# ==============================================================================

def plot_staircase(args):
    known = corners()
    traces = []
    for corner, note, folder in runs(args.runs, known):
        errors, gain = staircase_errors(folder, known[corner])
        legend = f"{corner}" + (f" ({note})" if note else "") + (f", gain {gain}" if gain else "")
        traces.append((f"{legend}, worst {np.abs(errors).max():.2f} LSB: {run_name(folder)}", errors))
    if not traces:
        raise PlotError("no run folder given")
    draw_staircase(traces, args.view, args.out)
    for legend, _ in traces:
        print(legend)


def plot_model(args):
    corner, note, folder = runs([args.run], corners())[0]
    params = model_parameters(folder, Path(args.work) / corner)
    seeded, seeds = seeded_instance(params, folder)
    source = f"block runs on the header and netlist of {run_name(folder)} ({args.view})"
    label = corner + (f", {note}" if note else "")

    caption = f"Model at {label}, gain 4, {source}."
    if seeded is not None:
        caption = (f"Model at {label}, gain 4, {source}. Dotted: mismatch instance of seed "
                   f"{model_bench.INSTANCE_SEED}, comparator sigma from its {seeds} seeded runs.")
    draw_linearity(params, seeded, f"Model DNL and INL, {label}, gain 4", caption, args.out_dir / "model_dnl_inl.png")

    caption = (f"Model at {label}, {SAMPLES} samples, {CYCLES} cycles at 50 MS/s, noise from .noise "
               f"(an estimate), no mismatch, {source}.")
    sndr, sfdr = draw_spectrum(params, f"Model output spectrum, {label}, gain 4, 24.6 MHz input",
                               caption, args.out_dir / "model_spectrum.png")
    print(f"sndr_db = {sndr:.2f}\nsfdr_db = {sfdr:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    stairs = commands.add_parser("staircase", help="code error against step, one trace a run")
    stairs.add_argument("runs", nargs="+", metavar="LABEL=DIR",
                        help="a corner name, optionally with a note after a colon (tt:older OTA), "
                             "and a folder holding a staircase run's staircase.txt")
    stairs.add_argument("--view", required=True, choices=("schematic", "extracted"),
                        help="view of the MDAC core in these runs")
    stairs.add_argument("--out", type=Path, default=ROOT / "doc" / "staircase_error.png")

    model = commands.add_parser("model", help="DNL, INL and spectrum of the model at one corner")
    model.add_argument("run", metavar="LABEL=DIR",
                       help="a corner name and a staircase or model run folder holding the "
                            "header.spice and cells.spice that signoff wrote")
    model.add_argument("--view", required=True, choices=("schematic", "extracted"),
                       help="view of the netlist in that run")
    model.add_argument("--work", type=Path, default=ROOT / "build" / "plots",
                       help="folder for the block runs")
    model.add_argument("--out-dir", type=Path, default=ROOT / "doc")

    args = parser.parse_args(argv)
    try:
        if args.command == "staircase":
            plot_staircase(args)
        else:
            plot_model(args)
    except (PlotError, staircase.DataError, blocks.BlockError, converter.ModelError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
