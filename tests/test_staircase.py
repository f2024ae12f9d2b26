# ==============================================================================
# test_staircase.py   staircase measurement against known answers
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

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


def run(folder, capsys, *extra):
    status = staircase.main(["--dir", str(folder), "--vddd", str(VDDD), *extra])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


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
    figures = run(tmp_path, capsys, "--logic-power", str(report))[1]
    assert float(figures["power_mw"]) == pytest.approx(3.75)


def test_power_is_not_given_without_the_logic_report(tmp_path, capsys):
    write_run(tmp_path)
    status, figures = run(tmp_path, capsys, "--logic-power", str(tmp_path / "absent.rpt"))
    assert status == 0
    assert "power_mw" not in figures
