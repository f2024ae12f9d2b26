# ==============================================================================
# converter.py   BEDSA conversion equations, one instance at a time
# ==============================================================================

from dataclasses import dataclass, field, replace

import numpy as np

FULL_SCALE = 0.8
CODES = 64
LSB = FULL_SCALE / CODES
VCM = 0.6

# ------------------------------------------------------------------------------
# Conversion timing
# ------------------------------------------------------------------------------
# Phi2 starts at 4 ns, the coarse strobe is at 9 ns and Phi3 runs 12 to 20 ns.
COARSE_SETTLE = 5e-9
HOLD_SETTLE = 8e-9
RESIDUE_SETTLE = 8e-9

# ------------------------------------------------------------------------------
# Comparator coding
# ------------------------------------------------------------------------------
# Tap pairs (p side, n side) of preamplifiers 0 to 8 in fine auto-zero, and of
# the six coarse preamplifiers 1, 2, 3, 5, 6 and 7 in coarse auto-zero.
FINE_PAIRS = ((6, 10), (7, 10), (7, 9), (8, 9), (8, 8), (9, 8), (9, 7), (10, 7), (10, 6))
COARSE_PAIRS = ((3, 13), (5, 11), (7, 9), (9, 7), (11, 5), (13, 3))
DAC_HIGH = 10
DAC_LOW = 6

GROUPS = ("c1a", "c1b", "c2", "c4")
UNITS = {"c1a": 1, "c1b": 1, "c2": 2, "c4": 4, "cf": 2}
SAMPLING = {1: ("c1a", "c1b"), 2: ("c1a", "c1b", "c2"), 4: ("c1a", "c1b", "c2", "c4")}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    """Capacitances of one side of the array in farad: unit groups, Cf, and
    the rest of the summing node (wires and the OTA input)."""
    c1a: float
    c1b: float
    c2: float
    c4: float
    cf: float
    parasitic: float

    def total(self):
        return self.c1a + self.c1b + self.c2 + self.c4 + self.cf + self.parasitic


@dataclass(frozen=True)
class Ota:
    dc_gain: float
    gbw_hz: float


@dataclass(frozen=True)
class Noise:
    """Rms noise in volt, differential: sampled charge and OTA noise referred to the
    MDAC output, comparator noise referred to each comparator input."""
    sampled: float = 0.0
    ota: float = 0.0
    comparator: float = 0.0


@dataclass(frozen=True)
class Parameters:
    positive: Side
    negative: Side
    ota: Ota
    taps: tuple
    interp_weight: float = 0.5
    gain: int = 4
    noise: Noise = field(default_factory=Noise)
    fine_offsets: tuple = (0.0,) * 15
    coarse_offsets: tuple = (0.0,) * 6

    def __post_init__(self):
        if self.gain not in SAMPLING:
            raise ModelError(f"gain {self.gain} is not 1, 2 or 4")
        if len(self.taps) != 16:
            raise ModelError(f"{len(self.taps)} tap voltages for T0..T15")
        if len(self.fine_offsets) != 15 or len(self.coarse_offsets) != 6:
            raise ModelError("15 fine and 6 coarse threshold offsets are needed")
        values = [self.ota.dc_gain, self.ota.gbw_hz, self.interp_weight, *self.taps[1:],
                  *vars(self.positive).values(), *vars(self.negative).values()]
        if not all(np.isfinite(values)) or self.ota.dc_gain <= 0 or self.ota.gbw_hz <= 0:
            raise ModelError("a block parameter is missing, not finite or not positive")


def ideal_parameters(gain=4, dc_gain=1e12, gbw_hz=1e15, unit=40e-15):
    """An array of exact units, a near-ideal OTA and a ladder of exact 25 mV steps."""
    side = Side(unit, unit, 2 * unit, 4 * unit, 2 * unit, 0.0)
    taps = tuple(0.4 + 0.025 * k for k in range(16))
    return Parameters(side, side, Ota(dc_gain, gbw_hz), taps, gain=gain)


# ==============================================================================
# MDAC
# ==============================================================================

def feedback_factor(side, phase_units):
    """beta = Cf / (units on the summing node + Cf + parasitics)."""
    on_node = sum(getattr(side, name) for name in phase_units)
    return side.cf / (on_node + side.cf + side.parasitic)


def closed_loop(ota, beta):
    """Static gain factor 1 / (1 + 1/(A0 beta)) and settling time constant
    1 / (2 pi GBW beta) of the loop."""
    return 1.0 / (1.0 + 1.0 / (ota.dc_gain * beta)), 1.0 / (2 * np.pi * ota.gbw_hz * beta)


def held_sample(params, side, vin_side):
    """Final Phi2 output of one side, and the loop's gain factor and time constant."""
    sampling = SAMPLING[params.gain]
    charge = sum(getattr(side, name) for name in sampling) * vin_side
    factor, tau = closed_loop(params.ota, feedback_factor(side, sampling))
    return factor * charge / side.cf, tau


def dac_charge(params, side, sign, coarse):
    """Charge that the DAC bottom plates move onto the summing node of one side.
    The 4C, 2C and 1Ca plates take tap 10 or tap 6 by the bits of N (the n side
    the opposite tap), and 1Cb takes tap 10 on the p side."""
    high = params.taps[DAC_HIGH] - VCM
    low = params.taps[DAC_LOW] - VCM
    if sign < 0:
        high, low = low, high
    charge = side.c1b * high
    for name, bit in (("c4", 2), ("c2", 1), ("c1a", 0)):
        on = (coarse >> bit) & 1
        charge = charge + getattr(side, name) * np.where(on, high, low)
    return charge


def residue(params, side, sign, vin_side, coarse, sampled):
    """Residue of one side at the fine strobe, with Phi2 and Phi3 settling."""
    held, tau_hold = held_sample(params, side, vin_side)
    held = held + sampled
    at_phase3 = held * (1 - np.exp(-HOLD_SETTLE / tau_hold))
    factor, tau = closed_loop(params.ota, feedback_factor(side, GROUPS))
    final = held - factor * dac_charge(params, side, sign, coarse) / side.cf
    return final + (at_phase3 - final) * np.exp(-RESIDUE_SETTLE / tau)


# ==============================================================================
# Comparators
# ==============================================================================

def fine_thresholds(params):
    """Q1..Q15: even latches on preamplifiers 1..7, odd latches on the
    interpolated midpoints, each with its own offset."""
    preamp = np.array([params.taps[p] - params.taps[n] for p, n in FINE_PAIRS])
    weight = params.interp_weight
    levels = []
    for j in range(1, 16):
        if j % 2 == 0:
            levels.append(preamp[j // 2])
        else:
            levels.append(weight * preamp[(j - 1) // 2] + (1 - weight) * preamp[(j + 1) // 2])
    return np.array(levels) + np.array(params.fine_offsets)


def coarse_thresholds(params):
    levels = np.array([params.taps[p] - params.taps[n] for p, n in COARSE_PAIRS])
    return levels + np.array(params.coarse_offsets)


# ==============================================================================
# Conversion
# ==============================================================================

def convert(params, vin, rng=None):
    """Output codes for differential input voltages vin. With a numpy Generator,
    every conversion gets its own sampled, OTA and comparator noise."""
    vin = np.asarray(vin, dtype=float)
    shape = vin.shape

    def draw(sigma, *extra):
        if rng is None or sigma == 0:
            return np.zeros(shape + extra)
        return rng.normal(0.0, sigma, shape + extra)

    # sampled charge noise, shared by both phases, split over the two sides
    sampled = draw(params.noise.sampled) / 2

    # held sample and coarse decision
    held_p, tau_p = held_sample(params, params.positive, vin / 2)
    held_m, tau_m = held_sample(params, params.negative, -vin / 2)
    held = (held_p + sampled) * (1 - np.exp(-COARSE_SETTLE / tau_p)) \
        - (held_m - sampled) * (1 - np.exp(-COARSE_SETTLE / tau_m))
    held = held[..., None] + draw(params.noise.comparator, 6)
    coarse = np.sum(held > coarse_thresholds(params), axis=-1)

    # residue and fine decision
    res_p = residue(params, params.positive, +1, vin / 2, coarse, sampled)
    res_m = residue(params, params.negative, -1, -vin / 2, coarse, -sampled)
    res = res_p - res_m + draw(params.noise.ota)
    res = res[..., None] + draw(params.noise.comparator, 15)
    fine = np.sum(res > fine_thresholds(params), axis=-1)

    # add-one encoder: upper bits N + F[3], lower bits F[2:0]
    return 8 * coarse + fine


def ideal_codes(vin, gain):
    return np.clip(np.floor((gain * np.asarray(vin) + FULL_SCALE / 2) / LSB), 0, CODES - 1).astype(int)


# ==============================================================================
# Mismatch instances
# ==============================================================================

def instance(params, rng, unit_sigma, fine_sigma, coarse_sigma, preamp_sigma=0.0):
    """One seeded instance: each capacitor unit scaled by its own draw of relative
    sigma unit_sigma, and each latch threshold moved by its own offset. A
    preamplifier offset, if given, moves its own threshold and half of each
    interpolated one next to it."""
    def side(base):
        values = {}
        for name, units in UNITS.items():
            values[name] = getattr(base, name) * np.mean(1 + rng.normal(0, unit_sigma, units))
        return replace(base, **values)

    preamp = rng.normal(0, preamp_sigma, 9)
    shared = []
    for j in range(1, 16):
        if j % 2 == 0:
            shared.append(preamp[j // 2])
        else:
            w = params.interp_weight
            shared.append(w * preamp[(j - 1) // 2] + (1 - w) * preamp[(j + 1) // 2])
    fine = np.array(params.fine_offsets) + np.array(shared) + rng.normal(0, fine_sigma, 15)
    coarse = np.array(params.coarse_offsets) + preamp[[1, 2, 3, 5, 6, 7]] + rng.normal(0, coarse_sigma, 6)
    return replace(params, positive=side(params.positive), negative=side(params.negative),
                   fine_offsets=tuple(fine), coarse_offsets=tuple(coarse))


# ==============================================================================
# Static and dynamic figures
# ==============================================================================

def transition_levels(params, points=16384):
    """Input levels T1..T63, in volt at the MDAC output, from a fine noiseless
    ramp: T_k lies above every ramp point whose code is below k."""
    span = 1.04 * FULL_SCALE / 2
    levels = np.linspace(-span, span, points)
    codes = convert(params, levels / params.gain)
    step = levels[1] - levels[0]
    below = np.array([np.count_nonzero(codes < k) for k in range(1, CODES)])
    return levels[0] - step / 2 + step * below


def dnl(transitions):
    """DNL of codes 1..62 against the mean code width between T1 and T63."""
    widths = np.diff(transitions)
    mean = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if mean <= 0:
        raise ModelError("the transfer has no rising range of codes")
    return widths / mean - 1


def coherent_sine(samples=4096, cycles=2015, amplitude=0.99, gain=4, phase=0.3):
    """Differential input of a coherent sine; 2015 cycles in 4096 samples at
    50 MS/s is 24.597 MHz. The amplitude is a fraction of full scale."""
    if np.gcd(samples, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent")
    n = np.arange(samples)
    return amplitude * FULL_SCALE / 2 / gain * np.sin(2 * np.pi * cycles * n / samples + phase)


def spectrum_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent record, from its unwindowed spectrum."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    if signal <= 0:
        raise ModelError("no signal in the record")
    rest = np.delete(power, cycles)
    sndr = 10 * np.log10(signal / rest.sum())
    sfdr = 10 * np.log10(signal / rest.max())
    return sndr, sfdr
