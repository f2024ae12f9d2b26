# ==============================================================================
# blocks.py   block runs that give the model its parameters
# ==============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import converter

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
COMPARATOR_DECK = ROOT / "benches" / "comparator.sp"
WHITE_FROM = 1e6

# The kit's cap_cmim subcircuit (libs.tech/ngspice/models/capacitors_mod_mismatch.lib)
# scales each capacitor by 1 + agauss(0, 0.01)/sqrt(w*l in um2): 1% over the
# square root of the area in um2.
CMIM_MATCHING = 0.01

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*error\b.*|.*(simulation interrupted|aborted|timestep too small|"
                     r"source stepping failed).*", re.IGNORECASE | re.MULTILINE)


class BlockError(Exception):
    pass


# ==============================================================================
# Running decks
# ==============================================================================

def figures(text, names, source):
    """The last value printed as 'name = number' for each name. A name that is
    missing or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BlockError(f"{source}: no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BlockError(f"{source}: {name} is '{found[name]}', not a number") from None
        if not math.isfinite(values[name]):
            raise BlockError(f"{source}: {name} is {found[name]}")
    return values


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    lines = []
    sections = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and "cornerDIO" not in words[1]:
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            sections += 1
        if line.lower().startswith(".option seed"):
            line = f".option seed={seed}"
        lines.append(line)
    if sections == 0:
        raise BlockError("the header names no model section that has a mismatch variant")
    if not any(line.startswith(".option seed=") for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


class Runner:
    """Writes each block deck into its own folder with the corner's header and
    cells, and runs ngspice on it."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"no file {path}")

    def run(self, name, deck, params=None, header_text=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header_text or self.header.read_text())
        (folder / "cells.spice").write_text(self.netlist.read_text())
        (folder / "params.spice").write_text("".join(f".param {key} = {value}\n"
                                                     for key, value in (params or {}).items()))
        text = Path(deck).read_text()
        if ".include header.spice" not in text:
            raise BlockError(f"{deck} does not include header.spice")
        (folder / "run.sp").write_text(text)
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        output = (folder / "run.log").read_text()
        if status != 0:
            raise BlockError(f"{name}: ngspice exit status {status}, see {folder / 'run.log'}")
        failure = FAILURE.search(output)
        if failure:
            raise BlockError(f"{name}: '{failure[0].strip()}' in {folder / 'run.log'}")
        return folder, output


# ==============================================================================
# Netlist facts
# ==============================================================================

def subcircuit(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", netlist_text)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match[1]


def cmim_sizes(netlist_text, cell, instance=r"\S+"):
    """Width and length in um of each cap_cmim of a cell whose name matches."""
    body = subcircuit(netlist_text, cell)
    sizes = []
    for match in re.finditer(rf"(?im)^{instance}\s.*\bcap_cmim\b.*$", body):
        size = []
        for key in ("w", "l"):
            value = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)(u?)", match[0])
            if not value:
                raise BlockError(f"{cell}: no {key} in '{match[0].strip()}'")
            size.append(float(value[1]) * (1 if value[2] else 1e6))
        sizes.append(tuple(size))
    if not sizes:
        raise BlockError(f"no cap_cmim {instance} in {cell}")
    return sizes


def unit_sigma(netlist_text):
    """Relative sigma of one array unit. The smallest cap_cmim of the array is
    taken as the unit, so the names of a drawn array do not matter."""
    width, length = min(cmim_sizes(netlist_text, "bedsa_caparray"), key=lambda size: size[0] * size[1])
    return CMIM_MATCHING / math.sqrt(width * length)


# ==============================================================================
# Block runs
# ==============================================================================

SIDE_NAMES = ("c1a", "c1b", "c2", "c4", "cf", "cx")


def capacitor_array(runner):
    names = [f"{name}_{side}_ff" for side in "pm" for name in SIDE_NAMES]
    _, log = runner.run("caparray", DECKS / "caparray.sp")
    values = figures(log, names, "caparray")
    array = {}
    for side in "pm":
        sizes = {name: values[f"{name}_{side}_ff"] * 1e-15 for name in SIDE_NAMES}
        wires = sizes["cx"] - sum(sizes[name] for name in SIDE_NAMES[:5])
        if min(sizes.values()) <= 0 or wires < -1e-16:
            raise BlockError(f"caparray: side {side} capacitances do not add up: {values}")
        array[side] = sizes
    return array


def references(runner):
    names = [f"tap{k}" for k in range(1, 16)] + ["interp_weight_p", "interp_weight_m"]
    _, log = runner.run("references", DECKS / "references.sp")
    values = figures(log, names, "references")
    taps = [0.4] + [values[f"tap{k}"] for k in range(1, 16)]
    if any(b <= a for a, b in zip(taps[1:], taps[2:])):
        raise BlockError(f"references: ladder taps do not rise: {taps[1:]}")
    for side in "pm":
        if not 0 < values[f"interp_weight_{side}"] < 1:
            raise BlockError(f"references: interpolation weight {values[f'interp_weight_{side}']}")
    return taps, (values["interp_weight_p"] + values["interp_weight_m"]) / 2


def read_columns(path, columns):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != columns or len(table) < 10:
        raise BlockError(f"{path}: expected {columns} columns of data")
    return table


def unity_crossing(frequency, magnitude):
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(magnitude):
        raise BlockError("the OTA gain never crosses unity in the sweep")
    k = above[-1]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k]))


def ota_response(ac, noise, array_side):
    """DC gain, unity-gain frequency, input capacitance and closed-loop output
    noise at gain 4, from the loaded open-loop AC and noise tables."""
    # XP drives the inverting side for VOP, so the forward gain is the negated
    # response, and a Miller copy of Cf loads the summing node.
    frequency = ac[:, 0]
    gain = -(ac[:, 1] + 1j * ac[:, 2])
    current = ac[:, 4] + 1j * ac[:, 5]
    magnitude = np.abs(gain)
    dc_gain = magnitude[0]
    gbw = unity_crossing(frequency, magnitude)

    # OTA input capacitance from the summing-node admittance less the array's
    omega = 2 * np.pi * frequency
    drive = 0.5
    array = 1j * omega * ((array_side["cx"] - array_side["cf"]) + array_side["cf"] * (1 + gain / 2 / drive))
    admittance = -current / drive - array
    near = np.argmin(np.abs(frequency - 1e8))
    input_cap = admittance[near].imag / omega[near]
    if not 0 <= input_cap < 1e-12:
        raise BlockError(f"OTA input capacitance {input_cap:.3g} F is not plausible")

    # closed-loop output noise of the OTA at beta of gain 4
    units = sum(array_side[name] for name in ("c1a", "c1b", "c2", "c4"))
    wires = array_side["cx"] - units - array_side["cf"]
    beta = array_side["cf"] / (array_side["cx"] + input_cap)
    noise_frequency = noise[:, 0]
    loop_gain = np.interp(noise_frequency, frequency, gain.real) + 1j * np.interp(noise_frequency, frequency, gain.imag)
    referred = noise[:, 1] / np.abs(loop_gain)
    closed = referred * np.abs(loop_gain / (1 + loop_gain * beta))

    # Noise below 1 MHz is left out: the offset stored in every Phi1 removes
    # it, and below 100 kHz the spectrum is that of the bench's 10 Mohm hold
    # pins. The storage samples the white noise once more, so its power counts
    # twice.
    white = noise_frequency >= WHITE_FROM
    ota_noise = math.sqrt(2 * np.trapezoid(closed[white] ** 2, noise_frequency[white]))
    return {"dc_gain": dc_gain, "gbw_hz": gbw, "input_cap": input_cap, "wires": wires,
            "beta": beta, "ota_noise": ota_noise}


def ota(runner, netlist_text, array_side):
    width, length = cmim_sizes(netlist_text, "bedsa_preamp", "XC1")[0]
    load = math.sqrt(9 * width * length)
    folder, log = runner.run("ota", DECKS / "ota.sp", {"cload_w": f"{load:.4g}u"})
    values = figures(log, ["op_vop", "op_vom", "op_xp", "op_v03"], "ota")
    for name in ("op_vop", "op_vom"):
        if abs(values[name] - converter.VCM) > 0.01:
            raise BlockError(f"ota: {name} = {values[name]:.4f} V, not at VCM, so the OTA has no "
                             f"working point to measure")
    if abs(values["op_xp"] - values["op_v03"]) > 0.005:
        raise BlockError(f"ota: summing node at {values['op_xp']:.4f} V, V03 at {values['op_v03']:.4f} V")
    ac = read_columns(folder / "ota_ac.txt", 6)
    noise = read_columns(folder / "ota_noise.txt", 2)
    return ota_response(ac, noise, array_side)


def sampling_noise(runner, array):
    params = {}
    for side in "pm":
        for name in SIDE_NAMES:
            params[f"{name}_{side}"] = f"{array[side][name]:.6g}"
    _, log = runner.run("sampling_noise", DECKS / "sampling_noise.sp", params)
    return figures(log, ["sampled_noise_uv"], "sampling_noise")["sampled_noise_uv"] * 1e-6


def preamp_noise(runner):
    _, log = runner.run("preamp_noise", DECKS / "preamp_noise.sp")
    return figures(log, ["stored_noise_uv"], "preamp_noise")["stored_noise_uv"] * 1e-6


def comparator_offsets(runner, seeds, parallel=2):
    """Offset of the comparator deck's latch 8 after auto-zero, one seeded
    mismatch run per seed, at most two runs at a time."""
    deck = COMPARATOR_DECK.read_text().split("\n", 1)
    if len(deck) < 2:
        raise BlockError(f"{COMPARATOR_DECK} is empty")
    body = f"{deck[0]}\n.include header.spice\n.include cells.spice\n{deck[1]}"
    template = runner.folder / "comparator.sp"
    template.write_text(body)
    header = runner.header.read_text()

    def one(seed):
        _, log = runner.run(f"comparator_seed{seed}", template,
                            header_text=mismatch_header(header, seed))
        return figures(log, ["offset_mv"], f"comparator seed {seed}")["offset_mv"] * 1e-3

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(one, seeds))


# ==============================================================================
# Model parameters
# ==============================================================================

def side_parameters(sizes, input_cap):
    wires = sizes["cx"] - sum(sizes[name] for name in ("c1a", "c1b", "c2", "c4", "cf"))
    return converter.Side(sizes["c1a"], sizes["c1b"], sizes["c2"], sizes["c4"], sizes["cf"],
                          max(wires, 0.0) + input_cap)


def measure(runner, gain=4, with_noise=False):
    """Nominal parameters of the converter at the runner's corner, and the
    block figures that they come from."""
    netlist_text = runner.netlist.read_text()
    array = capacitor_array(runner)
    taps, weight = references(runner)
    loop = ota(runner, netlist_text, array["p"])
    report = {
        "unit_cap_ff": array["p"]["c1a"] * 1e15,
        "cf_ff": array["p"]["cf"] * 1e15,
        "ota_dc_gain_db": 20 * math.log10(loop["dc_gain"]),
        "ota_gbw_mhz": loop["gbw_hz"] * 1e-6,
        "ota_input_cap_ff": loop["input_cap"] * 1e15,
        "beta_gain4": loop["beta"],
        "dac_step_mv": (taps[converter.DAC_HIGH] - taps[converter.DAC_LOW]) * 1e3,
        "interp_weight": weight,
    }
    noise = converter.Noise()
    if with_noise:
        sampled = sampling_noise(runner, array)
        stored = preamp_noise(runner)
        # The decision sees about as much preamplifier noise as auto-zero
        # stores, so the stored figure is counted twice in power.
        noise = converter.Noise(sampled=sampled, ota=loop["ota_noise"], comparator=math.sqrt(2) * stored)
        report.update(sampled_noise_uv=sampled * 1e6, ota_noise_uv=loop["ota_noise"] * 1e6,
                      comparator_noise_uv=noise.comparator * 1e6)
    params = converter.Parameters(
        side_parameters(array["p"], loop["input_cap"]), side_parameters(array["m"], loop["input_cap"]),
        converter.Ota(loop["dc_gain"], loop["gbw_hz"]), tuple(taps), weight, gain, noise)
    return params, report


def environment_runner(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return Runner(folder, header, netlist)
