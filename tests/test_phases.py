# ==============================================================================
# test_phases.py   bench phase generator against known sequences
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("phases", Path(__file__).parents[1] / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def evaluate(expression, gain, code, vddd=1.2):
    """A level expression of the generator evaluated as ngspice would."""
    if expression == "0":
        return 0.0
    text = expression.strip("{}")
    choice = re.fullmatch(r"vddd\*\(gain < 1\.5 \? (.+) : gain < 3 \? (.+) : (.+)\)", text)
    if choice:
        text = f"vddd*({choice.group(1 if gain < 1.5 else 2 if gain < 3 else 3)})"
    return eval(text, {"floor": lambda x: float(int(x // 1)), "pow": pow, "gain": gain, "code": code, "vddd": vddd})


def sequences(word_of):
    """Parse-ready text with one word per slot for every gain and code."""
    lines = []
    for gain in phases.GAINS:
        for code in phases.CODES:
            for slot in range(3):
                lines.append(f"{gain} {code} {slot} {word_of(gain, code, slot)}")
    return "\n".join(lines)


def test_constant_levels():
    assert phases.level([[1] * 7] * 3) == "{vddd}"
    assert phases.level([[0] * 7] * 3) == "0"


@pytest.mark.parametrize("code", range(7))
@pytest.mark.parametrize("gain", [1, 2, 4])
def test_code_bit_follows_the_code(gain, code):
    bit2 = [[(value >> 2) & 1 for value in range(7)]] * 3
    assert evaluate(phases.level(bit2), gain, code) == pytest.approx(1.2 * ((code >> 2) & 1))
    bit0 = [[value & 1 for value in range(7)]] * 3
    assert evaluate(phases.level(bit0), gain, code) == pytest.approx(1.2 * (code & 1))


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_gain_bit_follows_the_gain(gain):
    gain2 = [[0] * 7, [1] * 7, [1] * 7]
    gain4 = [[0] * 7, [0] * 7, [1] * 7]
    assert evaluate(phases.level(gain2), gain, 3) == pytest.approx(1.2 * (gain >= 2))
    assert evaluate(phases.level(gain4), gain, 3) == pytest.approx(1.2 * (gain >= 4))


def test_parse_reads_every_slot():
    words = phases.parse(sequences(lambda gain, code, slot: f"{code:024b}"))
    assert len(words) == 21
    assert words[(4, 5)] == [f"{5:024b}"] * 3


def test_garbled_line_fails():
    text = sequences(lambda gain, code, slot: "x" * 24)
    with pytest.raises(phases.SequenceError):
        phases.parse(text)


def test_missing_sequence_fails():
    text = "\n".join(line for line in sequences(lambda g, c, s: "0" * 24).splitlines() if not line.startswith("2 3 "))
    with pytest.raises(phases.SequenceError):
        phases.parse(text)


def test_slot_out_of_order_fails():
    lines = sequences(lambda g, c, s: "0" * 24).splitlines()
    lines[0], lines[1] = lines[1], lines[0]
    with pytest.raises(phases.SequenceError):
        phases.parse("\n".join(lines))


def test_edges_move_with_the_hold():
    assert phases.time(12) == "{1.2e-08 + (12 >= hold_slot ? hold_ns*1e-9 : 0)}"


def test_sequencer_bit_order(tmp_path):
    """P1E (bit 0) opens at 3 ns and STROBE (bit 23) fires in slots 9 and 20."""
    words = phases.parse(phases.run_sequencer(Path(__file__).parents[1], tmp_path))
    sequence = words[(4, 6)]
    p1e = [int(word[-1]) for word in sequence[:21]]
    strobe = [int(word[0]) for word in sequence[:21]]
    assert p1e[:4] == [1, 1, 1, 0]
    assert [slot for slot, bit in enumerate(strobe) if bit] == [0, 9, 20]
