# ==============================================================================
# test_bridges.py   routed delays of the co-simulation bridges
# ==============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow", "flow/flow.py")
staircase = load("staircase", "benches/staircase.py")

LIB = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(mos_lv="mos_tt", mos_hv="mos_tt"):
    return (f"* corner\n.lib {LIB}/cornerMOSlv.lib {mos_lv}\n.lib {LIB}/cornerMOShv.lib {mos_hv}\n"
            f".lib {LIB}/cornerRES.lib res_wcs\n.temp 27\n.param vddd=1.2\n")


# Known report: out[k] rises at base + 0.01 k and falls 0.02 ns later, with
# the late and early arrivals 0.03 ns either side.
BASES = {"slow": 0.80, "typ": 0.50, "fast": 0.30}


def report(skip=None, corners=tuple(BASES), extra=""):
    lines = []
    for corner in corners:
        for bit in range(flow.OUTPUTS):
            if (corner, bit) == skip:
                continue
            rise = BASES[corner] + 0.01 * bit
            fall = rise + 0.02
            lines.append(f"out[{bit}]  {corner:<5} max {fall + 0.03:.4f} min {rise - 0.03:.4f} "
                         f"rise {rise:.4f} fall {fall:.4f}")
    return "\n".join(lines) + "\n" + extra


# ------------------------------------------------------------------------------
# Corner of the header
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mos, corner", [("mos_tt", "typ"), ("mos_ss", "slow"), ("mos_ff", "fast")])
def test_header_gives_the_logic_corner(mos, corner):
    assert staircase.logic_corner(header(mos, mos)) == corner


@pytest.mark.parametrize("text", [header("mos_sf", "mos_sf"), header("mos_ss", "mos_ff"),
                                  "* tt\n.temp 27\n", header("nokit", "nokit")])
def test_unknown_or_mixed_corner_fails(text):
    with pytest.raises(staircase.DataError):
        staircase.logic_corner(text)


# ------------------------------------------------------------------------------
# Delays from the report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(BASES))
def test_known_report_gives_known_delays(corner):
    delays = staircase.bridge_delays(report(), corner)
    assert sorted(delays) == list(range(flow.OUTPUTS))
    own = staircase.COSIM_DELAY_NS + staircase.OUTPUT_RAMP_NS / 2
    for bit in (0, 23, 30):
        rise, fall = delays[bit]
        assert rise == pytest.approx(BASES[corner] + 0.01 * bit - own, abs=1e-9)
        assert fall == pytest.approx(rise + 0.02, abs=1e-9)


def test_corners_are_not_swapped():
    slow = staircase.bridge_delays(report(), "slow")
    fast = staircase.bridge_delays(report(), "fast")
    assert slow[5][0] - fast[5][0] == pytest.approx(0.5)


def test_missing_output_fails():
    with pytest.raises(staircase.DataError):
        staircase.bridge_delays(report(skip=("typ", 17)), "typ")


@pytest.mark.parametrize("text", ["", report(corners=("slow", "fast")),
                                  report(extra="out[4]  typ   max 0.6 min 0.4 rise x fall 0.5\n"),
                                  report(extra="out[4]  typ   max 0.6 min 0.4 rise 0.5 fall 0.5\n"),
                                  report().replace("rise 0.5000", "rise 0.9000"),
                                  report().replace(" fall ", " ")])
def test_garbled_report_fails(text):
    with pytest.raises(staircase.DataError):
        staircase.bridge_delays(text, "typ")


def test_unknown_corner_fails():
    with pytest.raises(staircase.DataError):
        staircase.bridge_delays(report(), "nokit")


def test_arrival_inside_the_bridges_fails():
    early = report().replace("out[24]  fast  max 0.5900 min 0.5100 rise 0.5400 fall 0.5600",
                             "out[24]  fast  max 0.0900 min 0.0500 rise 0.0600 fall 0.0700")
    assert early != report()
    with pytest.raises(staircase.DataError):
        staircase.bridge_delays(early, "fast")


# ------------------------------------------------------------------------------
# Model file and subcircuit
# ------------------------------------------------------------------------------

def test_model_file_follows_the_header(tmp_path):
    path = tmp_path / "clock_to_output.rpt"
    path.write_text(report())
    text = staircase.bridge_models(header("mos_ss", "mos_ss"), path)
    first = text.splitlines()[0]
    assert first.startswith(f"* {staircase.BRIDGE_FILE} written by benches/staircase.py")
    assert "slow" in first
    models = dict(re.findall(r"(?m)^\.model (bedsa_out\d+)\s+d_buffer (.*)$", text))
    assert len(models) == flow.OUTPUTS
    own = staircase.COSIM_DELAY_NS + staircase.OUTPUT_RAMP_NS / 2
    assert models["bedsa_out30"] == (f"rise_delay={1.10 - own:.4f}n fall_delay={1.12 - own:.4f}n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(staircase.DataError):
        staircase.bridge_models(header(), tmp_path / "absent.rpt")


def test_subcircuit_matches_the_generator():
    text = (ROOT / "spice" / "bedsa_digital.spice").read_text()
    cosim = re.search(r"(?m)^\.model bedsa_logic d_cosim .*delay=(\d+)p\s*$", text)
    ramps = re.search(r"(?m)^\.model bedsa_write dac_bridge .*t_rise=(\d+)p t_fall=(\d+)p\s*$", text)
    assert cosim and ramps
    assert float(cosim[1]) * 1e-3 == pytest.approx(staircase.COSIM_DELAY_NS)
    assert float(ramps[1]) * 1e-3 == float(ramps[2]) * 1e-3 == pytest.approx(staircase.OUTPUT_RAMP_NS)
    used = re.findall(r"(?m)^adelay_\w+\s+d_(\w+)\s+d_\1_late\s+bedsa_out(\d+)\s*$", text)
    bits = {"dvalid": 30, **{f"dout{k}": 24 + k for k in range(6)}, **{f"c{k}": k for k in range(24)}}
    assert sorted(int(bit) for _, bit in used) == list(range(flow.OUTPUTS))
    assert all(bits[name] == int(bit) for name, bit in used)
