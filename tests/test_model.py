# ==============================================================================
# test_model.py   converter model against known answers
# ==============================================================================

import importlib.util
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import converter  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

LSB = converter.LSB


def offsets(latch, shift):
    values = [0.0] * 15
    values[latch - 1] = shift
    return tuple(values)


def scaled(params, **factors):
    side = replace(params.positive, **{name: getattr(params.positive, name) * factor
                                       for name, factor in factors.items()})
    return replace(params, positive=side, negative=side)


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

def test_ideal_converter_matches_the_ideal_quantizer():
    params = converter.ideal_parameters()
    # step points that avoid the exact transitions
    vin = (np.arange(64) + 0.3) * LSB / 4 - converter.FULL_SCALE / 8
    assert np.array_equal(converter.convert(params, vin), converter.ideal_codes(vin, 4))


def test_ideal_converter_has_zero_dnl():
    transitions = converter.transition_levels(converter.ideal_parameters())
    assert np.abs(converter.dnl(transitions)).max() < 0.01
    assert transitions[0] == pytest.approx(-31 * LSB, abs=0.01 * LSB)
    assert transitions[-1] == pytest.approx(31 * LSB, abs=0.01 * LSB)


def test_ideal_sndr_at_full_scale_is_that_of_six_bits():
    vin = converter.coherent_sine(amplitude=1.0)
    sndr, _ = converter.spectrum_figures(converter.convert(converter.ideal_parameters(), vin), 2015)
    assert sndr == pytest.approx(6.02 * 6 + 1.76, abs=0.5)


@pytest.mark.parametrize("gain", [1, 2, 4])
def test_every_gain_maps_full_scale_onto_the_codes(gain):
    vin = np.array([-0.99, -0.51, 0.0013, 0.49, 0.99]) * converter.FULL_SCALE / 2 / gain
    codes = converter.convert(converter.ideal_parameters(gain=gain), vin)
    assert list(codes) == list(converter.ideal_codes(vin, gain))


# ------------------------------------------------------------------------------
# Known errors, both signs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_latch_offset_moves_its_two_codes(sign):
    """Q8 decides at 0 V of residue, so a half-LSB offset widens code 8N+7 and
    narrows code 8N+8 by half an LSB, the other way for the other sign."""
    params = replace(converter.ideal_parameters(), fine_offsets=offsets(8, sign * LSB / 2))
    values = converter.dnl(converter.transition_levels(params))
    assert values[31 - 1] == pytest.approx(sign * 0.5, abs=0.03)
    assert values[32 - 1] == pytest.approx(-sign * 0.5, abs=0.03)
    assert abs(values[20 - 1]) < 0.03


@pytest.mark.parametrize("error", [+0.02, -0.02])
def test_msb_unit_error_moves_the_coarse_step(error):
    """A 4C group 2% large moves the residue jump at N = 3 to 4 by 200 mV * 2%,
    0.32 LSB, around codes 35 and 36."""
    values = converter.dnl(converter.transition_levels(scaled(converter.ideal_parameters(), c4=1 + error)))
    worst = int(np.argmax(np.abs(values)))
    assert worst + 1 in (35, 36)
    assert values[worst] == pytest.approx(16 * error, abs=0.04)


@pytest.mark.parametrize("error", [+0.02, -0.02])
def test_feedback_capacitor_sets_the_fine_code_width(error):
    transitions = converter.transition_levels(scaled(converter.ideal_parameters(), cf=1 + error))
    width = (transitions[6] - transitions[0]) / 6 / LSB
    assert width == pytest.approx(1 + error, abs=0.003)


def test_finite_ota_gain_lowers_the_held_sample():
    params = converter.ideal_parameters(dc_gain=100)
    beta = converter.feedback_factor(params.positive, converter.GROUPS)
    held, _ = converter.held_sample(params, params.positive, 0.05)
    assert held == pytest.approx(4 * 0.05 / (1 + 1 / (100 * beta)), rel=1e-6)
    assert beta == pytest.approx(1 / 5)


def test_slow_ota_leaves_settling_error():
    """GBW 100 MHz at beta 0.2 is tau = 7.96 ns, so the residue keeps
    exp(-8/7.96) of its Phi3 step at the fine strobe."""
    params = converter.ideal_parameters(gbw_hz=100e6)
    side = params.positive
    tau = 1 / (2 * math.pi * 100e6 * 0.2)
    value = converter.residue(params, side, +1, np.array(0.0), np.array(6), 0.0)
    final = -converter.dac_charge(params, side, +1, np.array(6)) / side.cf
    assert value == pytest.approx(final * (1 - math.exp(-converter.RESIDUE_SETTLE / tau)), rel=1e-6)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_spur_at_minus_40_dbc_sets_sfdr():
    n = np.arange(4096)
    record = np.sin(2 * np.pi * 2015 * n / 4096) + 0.01 * np.sin(2 * np.pi * 3 * 2015 * n / 4096)
    sndr, sfdr = converter.spectrum_figures(record, 2015)
    assert sfdr == pytest.approx(40, abs=0.01)
    assert sndr == pytest.approx(40, abs=0.01)


def test_noise_lowers_sndr():
    params = replace(converter.ideal_parameters(), noise=converter.Noise(sampled=4 * LSB))
    vin = converter.coherent_sine()
    noisy, _ = converter.spectrum_figures(converter.convert(params, vin, np.random.default_rng(3)), 2015)
    quiet, _ = converter.spectrum_figures(converter.convert(params, vin), 2015)
    # 4 LSB rms of noise against 0.29 LSB rms of quantization
    assert quiet - noisy == pytest.approx(10 * math.log10(1 + (4 / 0.2887) ** 2), abs=1.0)


def test_incoherent_sine_fails():
    with pytest.raises(converter.ModelError):
        converter.coherent_sine(samples=4096, cycles=2016)


# ------------------------------------------------------------------------------
# Instances and yield
# ------------------------------------------------------------------------------

def test_instance_offsets_have_the_asked_sigma():
    rng = np.random.default_rng(5)
    draws = [converter.instance(converter.ideal_parameters(), rng, 0.0, 2e-3, 2e-3).fine_offsets
             for _ in range(400)]
    assert np.std(draws) == pytest.approx(2e-3, rel=0.05)


def test_preamplifier_offset_is_shared_by_the_interpolated_latches():
    params = converter.ideal_parameters()
    sample = converter.instance(params, np.random.default_rng(9), 0.0, 0.0, 0.0, preamp_sigma=2e-3)
    fine = np.array(sample.fine_offsets)
    # Q2 and Q4 sit on preamplifiers 1 and 2, Q3 on their midpoint
    assert fine[2] == pytest.approx((fine[1] + fine[3]) / 2)
    assert abs(fine[1] - fine[3]) > 1e-5
    assert np.array(sample.coarse_offsets)[0] == pytest.approx(fine[1])


def test_yield_falls_with_offset_sigma():
    params = converter.ideal_parameters()
    small, _ = model_bench.dnl_yield(params, {"unit_sigma": 0, "fine_sigma": 0.5e-3, "coarse_sigma": 0.5e-3},
                                     np.random.default_rng(1), 20)
    large, worst = model_bench.dnl_yield(params, {"unit_sigma": 0, "fine_sigma": 6e-3, "coarse_sigma": 6e-3},
                                         np.random.default_rng(1), 20)
    assert small == 100
    assert large < 50
    assert worst.max() > 0.9


def test_offset_sigma_needs_two_samples():
    assert model_bench.offset_sigma([1e-3, 3e-3]) == pytest.approx(math.sqrt(2) * 1e-3)
    with pytest.raises(Exception):
        model_bench.offset_sigma([1e-3])
    with pytest.raises(Exception):
        model_bench.offset_sigma([1e-3, 1e-3, 1e-3])


# ------------------------------------------------------------------------------
# Bad parameters
# ------------------------------------------------------------------------------

def test_missing_block_value_fails():
    params = converter.ideal_parameters()
    with pytest.raises(converter.ModelError):
        replace(params, ota=converter.Ota(float("nan"), 1e9))
    with pytest.raises(converter.ModelError):
        replace(params, taps=params.taps[:10])
    with pytest.raises(converter.ModelError):
        replace(params, gain=3)
