# ==============================================================================
# test_flow.py   flow report readers against known reports
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow", Path(__file__).parents[1] / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing(setup, hold):
    return f"setup_slack_ns {setup}\nhold_slack_ns {hold}\nStartpoint: x\n"


def arrivals(scale=1.0, skip=None):
    lines = []
    for corner in flow.BRIDGE_CORNERS:
        for bit in range(flow.OUTPUTS):
            if (corner, bit) == skip:
                continue
            late = scale * (0.5 + 0.01 * bit)
            lines.append(f"out[{bit}]  {corner} max {late:.4f} min {late - 0.1:.4f} "
                         f"rise {late - 0.04:.4f} fall {late - 0.06:.4f}")
    return "\n".join(lines) + "\n"


def test_slack_is_read():
    assert flow.read_slack(timing("-0.2100", "0.0600"), "t") == (-0.21, 0.06)


def test_worst_slack_in_either_order():
    assert flow.worst_slack({"slow": (-0.2, 0.3), "fast": (0.1, 0.05)}) == (-0.2, 0.05)
    assert flow.worst_slack({"slow": (0.1, 0.05), "fast": (-0.2, 0.3)}) == (-0.2, 0.05)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": (0.1, 0.1)})


@pytest.mark.parametrize("text", ["", "setup_slack_ns 0.1\n", timing("nan?", "0.1"),
                                  timing("0.1", "0.2") + "hold_slack_ns 0.3\n"])
def test_garbled_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text, "t")


def test_route_violations_are_read():
    text = json.dumps({"detailedroute__route__drc_errors": 7, "other": 1.5})
    assert flow.read_route_violations(text, "r") == 7


@pytest.mark.parametrize("text", ["{", json.dumps({"other": 1}),
                                  json.dumps({"detailedroute__route__drc_errors": "none"})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(text, "r")


def power_report(total="1.2000e-03", internal="9.0000e-04"):
    return ("Group                  Internal  Switching    Leakage      Total\n"
            "Sequential           4.0000e-04 1.0000e-05 2.0000e-08 4.1002e-04  34.2%\n"
            "----------------------------------------------------------------\n"
            f"Total                {internal} 2.9990e-04 1.0000e-07 {total} 100.0%\n"
            "                          75.0%      25.0%       0.0%\n")


def test_power_is_read_in_milliwatts():
    assert flow.read_power(power_report(), "p") == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["", power_report(total="x"), power_report(internal="1.9000e-03"),
                                  power_report() + power_report(),
                                  power_report().replace(" 100.0%", "")])
def test_garbled_power_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_power(text, "p")


def test_check_setup_must_be_empty():
    flow.read_check_setup("\n\n", "c")
    with pytest.raises(flow.FlowError):
        flow.read_check_setup("Warning: There are 2 unconstrained endpoints.\n", "c")


def test_clock_to_output_groups():
    summary = flow.read_clock_to_output(arrivals(), "a")
    assert summary["slow"]["controls"] == pytest.approx((0.4, 0.5 + 0.01 * 22))
    assert summary["slow"]["strobe"] == pytest.approx((0.5 + 0.01 * 23 - 0.1, 0.5 + 0.01 * 23))
    assert summary["fast"]["dout"] == pytest.approx((0.5 + 0.01 * 24 - 0.1, 0.5 + 0.01 * 29))
    assert summary["fast"]["dvalid"] == pytest.approx((0.5 + 0.01 * 30 - 0.1, 0.5 + 0.01 * 30))


def test_clock_to_output_scales():
    assert flow.read_clock_to_output(arrivals(2.0), "a")["typ"]["dvalid"][1] == pytest.approx(1.6)


def test_control_window_spans_controls_and_strobe():
    late_strobe = {"controls": (0.70, 0.80), "strobe": (0.85, 0.95), "dout": (0.0, 5.0)}
    early_strobe = {"controls": (0.70, 0.80), "strobe": (0.55, 0.60), "dout": (0.0, 5.0)}
    assert flow.control_window(late_strobe) == pytest.approx(0.25)
    assert flow.control_window(early_strobe) == pytest.approx(0.25)


@pytest.mark.parametrize("text", [arrivals(skip=("typ", 30)), arrivals() + "out[3] slow max x min 0\n", "",
                                  arrivals().replace(" rise ", " ")])
def test_garbled_clock_to_output_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_clock_to_output(text, "a")
