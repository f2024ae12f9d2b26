# ==============================================================================
# test_logic.py   logic testbench readers against known output
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic", Path(__file__).parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def main_output(failures="3", checks="13534", done=True):
    lines = ["mismatch after the edge at 40.00 ns", f"checks = {checks}", "decisions = 1353",
             f"failures = {failures}"]
    return "\n".join(lines + (["logic_tb done"] if done else [])) + "\n"


def reset_output(unknown="2", samples="2617", done=True):
    lines = [f"samples = {samples}", f"unknown_outputs = {unknown}"]
    return "\n".join(lines + (["logic_reset_tb done"] if done else [])) + "\n"


def test_failures_are_read():
    assert logic.read_main(main_output("3")) == 3
    assert logic.read_main(main_output("0")) == 0


def test_unknown_outputs_are_read():
    assert logic.read_reset(reset_output("2")) == 2
    assert logic.read_reset(reset_output("0")) == 0


@pytest.mark.parametrize("text", [
    main_output(done=False),
    main_output(failures="x"),
    main_output(failures="-1"),
    main_output(checks="12"),
    main_output().replace("failures = 3\n", ""),
    main_output() + "failures = 0\n",
])
def test_garbled_main_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_main(text)


@pytest.mark.parametrize("text", [
    reset_output(done=False),
    reset_output(unknown="?"),
    reset_output(samples="10"),
    "",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_reset(text)


def test_benches_pass_on_the_rtl(capsys):
    assert logic.main([]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed
    assert "unknown_outputs = 0" in printed
