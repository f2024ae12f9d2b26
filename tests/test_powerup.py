# ==============================================================================
# test_powerup.py   power-up figures against known answers
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("powerup", Path(__file__).parents[1] / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)

VDDD = 1.08
STEP = 0.5e-9
CONVERSION = 20e-9


def write_table(path, codes, levels):
    """Conversions every 20 ns; the input held in conversion k is levels[k] in LSB,
    and its code, codes[k], shows one conversion later with DVALID for 1 ns."""
    rows, time = [], 0.0
    end = (len(codes) + 4) * CONVERSION
    while time < end:
        conversion = int(time // CONVERSION)
        slot = (time % CONVERSION) / 1e-9
        held = conversion - 1 - (1 if slot < 12 else 0)
        level = levels[held] if 0 <= held < len(levels) else 32.0
        stair = level / 64 - 0.5
        shown = conversion - 3
        valid = 0 <= shown < len(codes) and 3 <= slot < 4
        code = codes[shown] if 0 <= shown < len(codes) else 0
        bits = [VDDD * ((code >> place) & 1) for place in range(5, -1, -1)]
        rows.append(" ".join(f"{value:.6g}" for value in [time, *bits, VDDD * valid, stair, 4.0]))
        time += STEP
    header = "time dout5 dout4 dout3 dout2 dout1 dout0 dvalid stair gainref"
    path.write_text("\n".join([header, *rows]) + "\n")


def figures(path):
    return dict(line.split(" = ") for line in powerup.figures(path, VDDD, expected=24))


def test_settled_codes_give_no_error(tmp_path):
    write_table(tmp_path / "run.txt", [20] * 12 + [44] * 12, [20.5] * 12 + [44.5] * 12)
    assert float(figures(tmp_path / "run.txt")["first_code_error_lsb"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("index", [0, 23])
def test_worst_code_is_found_at_either_end(tmp_path, index):
    codes = [20] * 12 + [44] * 12
    codes[index] += 2 if index else -3
    write_table(tmp_path / "run.txt", codes, [20.5] * 12 + [44.5] * 12)
    found = figures(tmp_path / "run.txt")
    assert float(found["first_code_error_lsb"]) == pytest.approx(2.0 if index else 3.0, abs=1e-6)
    assert int(found["first_code_worst_index"]) == index


def test_too_few_marked_codes_fail(tmp_path):
    write_table(tmp_path / "run.txt", [20] * 20, [20.5] * 20)
    with pytest.raises(powerup.DataError):
        powerup.figures(tmp_path / "run.txt", VDDD, expected=24)


def test_missing_table_fails(tmp_path):
    with pytest.raises((powerup.DataError, OSError)):
        powerup.figures(tmp_path / "absent.txt", VDDD, expected=24)


def test_deck_takes_the_corner():
    deck = powerup.powerup_deck("* corner\n.temp -20\n.param vdd=1.08\n.param vddd=1.08\n")
    lines = deck.splitlines()
    assert lines[0].startswith("BEDSA whole converter, power-up")
    assert "$ROOT" not in deck
    assert ".include bridge_delays.spice" in lines
    assert lines[-3:] == [".param vdd=1.08", ".param vddd=1.08", ".end"]
