# ==============================================================================
# test_staircase.py   staircase measurement against known answers
# ==============================================================================

import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import converter  # noqa: E402

spec = importlib.util.spec_from_file_location("staircase", Path(__file__).parents[1] / "benches" / "staircase.py")
staircase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(staircase)

VDDD = 1.2
STEP = 0.5e-9


def ideal_code(step):
    return min(63, max(0, int((step * 0.8 + 0.4) // staircase.LSB)))


def write_run(folder, shift=None, offset=0, invert_valid=False, steps=staircase.STEPS, power=3.25):
    """A run folder as the deck leaves it: conversions every 20 ns, the code of step k
    shown one conversion after its sample, with DVALID high for one clock period."""
    shift = shift or {}
    rows, time = [], 0.0
    end = (2 + steps + 1) * staircase.CONVERSION
    while time < end:
        conversion = int(time // staircase.CONVERSION)
        slot = (time % staircase.CONVERSION) / 1e-9
        held = conversion - 1 - (1 if slot < 12 else 0)
        stair = (held + 0.5) / steps - 0.5 if 0 <= held < steps else 0.0
        shown = conversion - 3
        valid = 0 <= shown < steps and 3 <= slot < 4
        code = 0
        if 0 <= shown < steps:
            step_value = (shown + 0.5) / steps - 0.5
            code = min(63, max(0, ideal_code(step_value) + offset + shift.get(shown, 0)))
        bits = [VDDD * ((code >> place) & 1) for place in range(5, -1, -1)]
        level = VDDD * (valid != invert_valid)
        rows.append(" ".join(f"{value:.6g}" for value in [time, *bits, level, stair, 4.0]))
        time += STEP
    header = "time dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref"
    (folder / "staircase.txt").write_text("\n".join([header, *rows]) + "\n")
    (folder / "run.log").write_text(f"analog_power_mw = {power}\n")


def run(folder, capsys, logic=None, params=None):
    """Status and figures of a finished run folder, against the ideal model."""
    try:
        lines = staircase.report(folder, VDDD, params or converter.ideal_parameters(),
                                 logic or folder / "absent.rpt")
    except (staircase.DataError, OSError):
        return 1, {}
    return 0, dict(line.split(" = ") for line in lines)


def test_ideal_converter_is_within_half_an_lsb(tmp_path, capsys):
    write_run(tmp_path)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert float(figures["max_error_lsb"]) <= 0.5 + 1e-9


def test_one_code_off_by_two(tmp_path, capsys):
    write_run(tmp_path, shift={40: 2})
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["worst_step"] == "40"
    assert 1.5 <= float(figures["max_error_lsb"]) <= 2.5


def test_worst_is_picked_in_either_order(tmp_path, capsys):
    write_run(tmp_path, shift={10: 3, 70: -2})
    assert run(tmp_path, capsys)[1]["worst_step"] == "10"
    write_run(tmp_path, shift={10: -2, 70: 3})
    assert run(tmp_path, capsys)[1]["worst_step"] == "70"


def test_sign_of_an_offset_is_seen(tmp_path, capsys):
    write_run(tmp_path, offset=-2)
    low = float(run(tmp_path, capsys)[1]["max_error_lsb"])
    write_run(tmp_path, offset=2)
    high = float(run(tmp_path, capsys)[1]["max_error_lsb"])
    assert low >= 1.5 and high >= 1.5


def test_swapped_valid_edge_fails(tmp_path, capsys):
    write_run(tmp_path, invert_valid=True)
    assert run(tmp_path, capsys)[0] == 1


def test_missing_codes_fail(tmp_path, capsys):
    write_run(tmp_path, steps=48)
    assert run(tmp_path, capsys)[0] == 1


def test_garbled_table_fails(tmp_path, capsys):
    write_run(tmp_path)
    text = (tmp_path / "staircase.txt").read_text().split("\n")
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "staircase.txt").write_text("\n".join(text))
    assert run(tmp_path, capsys)[0] == 1


def test_missing_table_fails(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] == 1


def test_power_adds_the_logic_report(tmp_path, capsys):
    write_run(tmp_path, power=3.25)
    report = tmp_path / "power.rpt"
    report.write_text("Group   Internal  Switching  Leakage  Total\n"
                      "Total   1.0e-04   2.0e-04    1.0e-06  5.0e-04\n")
    figures = run(tmp_path, capsys, report)[1]
    assert float(figures["power_mw"]) == pytest.approx(3.75)


def test_power_is_not_given_without_the_logic_report(tmp_path, capsys):
    write_run(tmp_path)
    status, figures = run(tmp_path, capsys, tmp_path / "absent.rpt")
    assert status == 0
    assert "power_mw" not in figures


# ------------------------------------------------------------------------------
# Agreement with the model
# ------------------------------------------------------------------------------
# Every third step lies exactly on an ideal transition, where the model and an
# exact quantizer may differ by one code, so the steps below avoid them.

def test_ideal_run_agrees_with_the_ideal_model(tmp_path, capsys):
    write_run(tmp_path)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert int(figures["agreement_lsb"]) <= 1


def test_code_off_by_two_shows_in_the_agreement(tmp_path, capsys):
    write_run(tmp_path, shift={41: 2})
    figures = run(tmp_path, capsys)[1]
    assert figures["agreement_lsb"] == "2"
    assert figures["agreement_step"] == "41"


def test_worst_agreement_is_picked_in_either_order(tmp_path, capsys):
    write_run(tmp_path, shift={41: 2, 72: -3})
    assert run(tmp_path, capsys)[1]["agreement_step"] == "72"
    write_run(tmp_path, shift={41: -3, 72: 2})
    assert run(tmp_path, capsys)[1]["agreement_step"] == "41"


def test_model_offset_shows_in_the_agreement(tmp_path, capsys):
    write_run(tmp_path)
    params = converter.ideal_parameters()
    for shift in (+2, -2):
        moved = replace(params, fine_offsets=(shift * converter.LSB,) * 15)
        assert int(run(tmp_path, capsys, params=moved)[1]["agreement_lsb"]) >= 2


def test_model_codes_follow_the_gain(tmp_path):
    pairs = [(0.26, 0), (-0.26, 0)]
    for gain in (1, 2, 4):
        params = converter.ideal_parameters(gain=gain)
        assert staircase.model_codes(params, pairs) == [48, 15]


# ------------------------------------------------------------------------------
# Deck and command
# ------------------------------------------------------------------------------

def test_deck_takes_the_corner_and_gain():
    deck = staircase.staircase_deck("* corner\n.temp 85\n.param vddd=1.08\n", 2)
    lines = deck.splitlines()
    assert lines[0].startswith("BEDSA whole converter")
    assert "$ROOT" not in deck
    assert ".subckt bedsa_mdac" in deck
    assert lines[-3:] == [".param vddd=1.08", ".param gain=2", ".end"]


def test_command_without_block_runs_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert staircase.main(["--dir", str(tmp_path), "--vddd", "1.2", "--gain", "4"]) == 1
