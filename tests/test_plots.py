# ==============================================================================
# test_plots.py   datasheet plots on small synthetic runs
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT))
from model import converter  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots", ROOT / "doc" / "plots.py")
runs = load("staircase_runs", TESTS / "test_staircase.py")

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run_folder(parent, name, **options):
    folder = parent / name
    folder.mkdir()
    runs.write_run(folder, **options)
    return folder


# ------------------------------------------------------------------------------
# Staircase plot
# ------------------------------------------------------------------------------

def test_staircase_plot_is_written(tmp_path):
    typical = run_folder(tmp_path, "typical")
    shifted = run_folder(tmp_path, "shifted", shift={40: 2})
    out = tmp_path / "staircase_error.png"
    status = plots.main(["staircase", "--view", "schematic", f"tt={typical}",
                         f"tt:shifted={shifted}", "--out", str(out)])
    assert status == 0
    data = out.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < 60_000


def test_staircase_errors_follow_the_codes(tmp_path):
    folder = run_folder(tmp_path, "run", shift={40: 2, 70: -3})
    errors, gain = plots.staircase_errors(folder, 1.2)
    assert gain == 4
    assert len(errors) == 96
    assert 1.5 <= errors[40] <= 2.5
    assert -3.5 <= errors[70] <= -2.5
    assert np.argmax(np.abs(errors)) == 70


def test_missing_folder_fails(tmp_path):
    out = tmp_path / "staircase_error.png"
    status = plots.main(["staircase", "--view", "schematic", f"tt={tmp_path / 'absent'}", "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_folder_without_table_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert plots.main(["staircase", "--view", "schematic", f"tt={empty}",
                       "--out", str(tmp_path / "out.png")]) == 1


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path, "run")
    lines = (folder / "staircase.txt").read_text().split("\n")
    lines[200] = lines[200].replace(" ", " x", 1)
    (folder / "staircase.txt").write_text("\n".join(lines))
    assert plots.main(["staircase", "--view", "schematic", f"tt={folder}",
                       "--out", str(tmp_path / "out.png")]) == 1


def test_short_run_fails(tmp_path):
    folder = run_folder(tmp_path, "run", steps=48)
    assert plots.main(["staircase", "--view", "schematic", f"tt={folder}",
                       "--out", str(tmp_path / "out.png")]) == 1


def test_unknown_corner_fails(tmp_path):
    folder = run_folder(tmp_path, "run")
    assert plots.main(["staircase", "--view", "schematic", f"nokit_typical={folder}",
                       "--out", str(tmp_path / "out.png")]) == 1


def test_model_run_outside_signoff_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert plots.main(["model", "--view", "schematic", f"tt={tmp_path}", "--work", str(tmp_path / "work"),
                       "--out-dir", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# INL and the model plots
# ------------------------------------------------------------------------------

def test_inl_of_one_wide_code():
    transitions = np.arange(63, dtype=float)
    transitions[20:] += 0.5
    transitions[40:] -= 0.5
    values = plots.inl(transitions)
    assert values[0] == pytest.approx(0)
    assert values[-1] == pytest.approx(0)
    assert values[10] == pytest.approx(0)
    assert values[20] == pytest.approx(0.5)
    assert values[39] == pytest.approx(0.5)
    assert values[40] == pytest.approx(0)


def test_inl_sign_follows_the_shift():
    transitions = np.arange(63, dtype=float)
    transitions[30] += 0.25
    assert plots.inl(transitions)[30] == pytest.approx(0.25)
    transitions[30] -= 0.5
    assert plots.inl(transitions)[30] == pytest.approx(-0.25)


def test_falling_transfer_fails():
    with pytest.raises(converter.ModelError):
        plots.inl(np.arange(63, dtype=float)[::-1])


def test_model_plots_of_the_ideal_converter(tmp_path):
    params = converter.ideal_parameters()
    plots.draw_linearity(params, None, "ideal", "ideal converter", tmp_path / "linearity.png")
    sndr, sfdr = plots.draw_spectrum(params, "ideal", "ideal converter", tmp_path / "spectrum.png")
    for name in ("linearity.png", "spectrum.png"):
        assert (tmp_path / name).read_bytes().startswith(PNG_SIGNATURE)

    # 6.02 N + 1.76 dB for a 6-bit quantizer, less a little for the -0.09 dBFS amplitude
    assert 35 < sndr < 38.5
    assert sfdr > sndr
