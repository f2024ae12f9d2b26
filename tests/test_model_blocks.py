# ==============================================================================
# test_model_blocks.py   block-run results read into model parameters
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import blocks  # noqa: E402

NETLIST = """* cells
.subckt bedsa_caparray XP XM OP OM
XC1AP XP B1AP cap_cmim w=5.11e-6 l=5.11e-6 m=1
XC4AP T4P B4P cap_cmim w=7.2e-6 l=7.2e-6 m=1
.ends bedsa_caparray
.subckt bedsa_preamp VDD VSS
XC1 GP XP cap_cmim w=5.5u l=5.5u m=1
.ends bedsa_preamp
"""

HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp 85
"""


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_take_the_last_printed_value():
    text = "tap1 = 0.4\nother = 3\ntap1 = 0.425\n"
    assert blocks.figures(text, ["tap1"], "test") == {"tap1": 0.425}


def test_missing_figure_fails():
    with pytest.raises(blocks.BlockError, match="no tap2"):
        blocks.figures("tap1 = 0.4\n", ["tap1", "tap2"], "test")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", ""])
def test_garbled_figure_fails(value):
    with pytest.raises(blocks.BlockError):
        blocks.figures(f"tap1 = {value}\n", ["tap1"], "test")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(" 1 2 3" for _ in range(20)) + "\n 1 x 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "absent.txt", 3)


# ------------------------------------------------------------------------------
# Netlist and header
# ------------------------------------------------------------------------------

def test_unit_sigma_follows_the_kit_matching():
    assert blocks.cmim_sizes(NETLIST, "bedsa_preamp", "XC1") == [pytest.approx((5.5, 5.5))]
    assert blocks.unit_sigma(NETLIST) == pytest.approx(0.01 / 5.11)


def test_missing_capacitor_fails():
    with pytest.raises(blocks.BlockError):
        blocks.cmim_sizes(NETLIST, "bedsa_ota", "XC1")
    with pytest.raises(blocks.BlockError):
        blocks.cmim_sizes(NETLIST, "bedsa_preamp", "XC9")


def test_mismatch_header_takes_the_mismatch_sections_and_seed():
    text = blocks.mismatch_header(HEADER, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert ".temp 85" in text
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header("* no kit\n.temp 27\n", 1)


# ------------------------------------------------------------------------------
# OTA response
# ------------------------------------------------------------------------------

def one_pole(dc_gain, pole, input_cap, array):
    """AC and noise tables of an inverting one-pole OTA with a known input
    capacitance, driven with +-0.5 V on the summing nodes."""
    frequency = np.logspace(3, 10, 141)
    forward = dc_gain / (1 + 1j * frequency / pole)
    response = -forward
    omega = 2 * np.pi * frequency
    load = 1j * omega * ((array["cx"] - array["cf"]) + array["cf"] * (1 + forward) + input_cap)
    current = -0.5 * load
    ac = np.column_stack([frequency, response.real, response.imag, frequency, current.real, current.imag])
    noise = np.column_stack([frequency, np.abs(forward) * 10e-9])
    return ac, noise


ARRAY = {"c1a": 40e-15, "c1b": 40e-15, "c2": 80e-15, "c4": 160e-15, "cf": 80e-15, "cx": 410e-15}


@pytest.mark.parametrize("dc_gain, pole", [(1000, 500e3), (3000, 100e3)])
def test_ota_response_reads_gain_bandwidth_and_input(dc_gain, pole):
    ac, noise = one_pole(dc_gain, pole, 50e-15, ARRAY)
    result = blocks.ota_response(ac, noise, ARRAY)
    assert result["dc_gain"] == pytest.approx(dc_gain, rel=0.01)
    assert result["gbw_hz"] == pytest.approx(dc_gain * pole, rel=0.02)
    assert result["input_cap"] == pytest.approx(50e-15, rel=0.01)
    beta = 80 / 460
    assert result["beta"] == pytest.approx(beta, rel=0.01)
    # 10 nV/rtHz at the input, 1/beta to the output over a noise bandwidth of
    # pi/2 times the loop crossover, counted twice in power
    expected = math.sqrt(2 * (10e-9 / beta) ** 2 * math.pi / 2 * beta * dc_gain * pole)
    assert result["ota_noise"] == pytest.approx(expected, rel=0.05)


def test_ota_without_unity_crossing_fails():
    ac, noise = one_pole(1000, 1e9, 50e-15, ARRAY)
    with pytest.raises(blocks.BlockError):
        blocks.ota_response(ac, noise, ARRAY)


# ------------------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------------------

def test_missing_header_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.Runner(tmp_path, tmp_path / "absent.spice", tmp_path / "absent.spice")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_and_missing_result_fail(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    runner = blocks.Runner(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice")

    broken = tmp_path / "broken.sp"
    broken.write_text("broken deck\n.include header.spice\n.include cells.spice\n"
                      "x1 a 0 no_such_cell\nr1 a 0 1k\n.control\nop\necho \"value = 1\"\n.endc\n.end\n")
    with pytest.raises(blocks.BlockError):
        runner.run("broken", broken)

    quiet = tmp_path / "quiet.sp"
    quiet.write_text("quiet deck\n.include header.spice\n.include cells.spice\n"
                     "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    _, log = runner.run("quiet", quiet)
    with pytest.raises(blocks.BlockError):
        blocks.figures(log, ["value"], "quiet")
