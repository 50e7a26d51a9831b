import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from clupas.measure import code_errors_deg, gain_rms_db, phase_rms_deg, read_touchstone
from clupas.network import (
    ASSUMED_SWITCH, BOTTOM_PLATE, CD_MIN, COIL_Q, COUPLING_SIDE, COUPLING_SQUARES, DENSITY_HIGH,
    DENSITY_LOW, DENSITY_TYPICAL, R0_PAIR, STATE_A, STATE_B, SWITCH_KEYS, TABLE_KEYS, abcd_from_s,
    cascade, coupling_abcd, lattice_abcd, lattice_network, read_drawn, s_from_abcd,
    switch_on_grid)

# BAND AND PORTS
F0 = math.sqrt(2e9 * 4e9)  # geometric centre of the band
BAND = np.linspace(2e9, 4e9, 41)
R0_180 = 200.0  # differential, between the LNA and the interstage amplifier

# SWITCH WIDTHS
WIDTH_MIN = 20.0  # um
WIDTH_MAX = 600.0

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CROSSINGS = ("ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh")
CORNER_DENSITY = {"tt": DENSITY_TYPICAL, "ss_hot": DENSITY_HIGH, "ss_cold": DENSITY_HIGH,
                  "ff_cold": DENSITY_LOW, "ff_hot_lv": DENSITY_LOW, "ss_hot_plow": DENSITY_LOW,
                  "ss_cold_plow": DENSITY_LOW, "ff_hot_phigh": DENSITY_HIGH,
                  "ff_cold_phigh": DENSITY_HIGH}
DESIGN_DIR = Path("build/design")

# name, switch corner, MIM density
CASES = (
    ("tt", "tt", DENSITY_TYPICAL),
    ("cap_high_slow", "ss_hot", DENSITY_HIGH),
    ("cap_low_fast", "ff_cold", DENSITY_LOW),
    ("cap_high_fast", "ff_cold", DENSITY_HIGH),
    ("cap_low_slow", "ss_hot", DENSITY_LOW),
    ("ss_cold", "ss_cold", DENSITY_HIGH),
) + tuple((corner, corner, CORNER_DENSITY[corner]) for corner in CROSSINGS)


# DESIGN EQUATIONS
def design_equations(theta_deg, cd=0.0):
    """Normalised Type-II arms (R0 = 1, w0 = 1) with the switch's off capacitance cd absorbed.

    Series arm Lx || (switch + Cx), cross arm Ly || (switch + Cy). State B has the
    series switches on and leads state A by theta at the centre frequency.
    """
    u = math.tan(math.radians(abs(theta_deg)) / 4)
    cx = (1 + math.sqrt(1 + 2 * u * cd)) / u
    lx = u / math.sqrt(1 + 2 * u * cd)
    ly = 1 / math.sqrt(u * u + 2 * u * cd)
    cy = u + math.sqrt(u * u + 2 * u * cd)
    return {"cx": cx, "lx": lx, "ly": ly, "cy": cy, "cd": cd}


def denormalise(values, r0, f0=F0):
    w0 = 2 * math.pi * f0
    out = {}
    for name, value in values.items():
        if name.startswith("l"):
            out[name] = value * r0 / w0
        elif name.startswith("c"):
            out[name] = value / (r0 * w0)
        else:
            out[name] = value
    return out


# SEARCH INPUTS
# The pair's search is chaotic: inputs that differ in their ninth digit end on other
# points. Its inputs are therefore rounded, each table on one decade grid six digits
# below its largest entry, and recorded exactly as rounded.
INPUT_DIGITS = 6


def quantised(values, digits=INPUT_DIGITS):
    values = np.asarray(values, dtype=float)
    largest = float(np.max(np.abs(values))) if values.size else 0.0
    if largest == 0 or not math.isfinite(largest):
        return values.copy()
    step = 10.0 ** (math.floor(math.log10(largest)) - digits)
    return np.round(values / step) * step


def quantised_switch(switch):
    out = {key: float(quantised(switch[key])) for key in SWITCH_KEYS}
    for key in TABLE_KEYS:
        if key in switch:
            out[key] = quantised(switch[key])
    for key in ("widths_um", "freq_hz"):
        if key in switch:
            out[key] = np.asarray(switch[key], dtype=float)
    return out


def quantised_gamma(gamma):
    gamma = np.asarray(gamma, dtype=complex)
    parts = quantised(np.concatenate([gamma.real, gamma.imag]))
    return parts[:gamma.size] + 1j * parts[gamma.size:]


# PAIR AND CHAIN
def pair_response(sizes90, sizes45, freq, switch, density, source_gamma, straps=None,
                  drawn=None):
    """S21 of the eight codes from the front end's output into 100 ohm.

    straps, if given, holds each cell's strap record by cell name (lat90, lat45), and
    drawn the drawn cores' parasitics in place of the schematic's estimates.
    """
    freq = np.asarray(freq, dtype=float)
    gamma = source_gamma(freq) if callable(source_gamma) else source_gamma
    gamma = np.broadcast_to(np.asarray(gamma, dtype=complex), freq.shape)
    coupling = coupling_abcd(freq, density)
    straps = {} if straps is None else straps
    cell90 = [lattice_abcd(sizes90, state, freq, switch, density, straps.get("lat90"), drawn)
              for state in (STATE_A, STATE_B)]
    cell45 = [lattice_abcd(sizes45, state, freq, switch, density, straps.get("lat45"), drawn)
              for state in (STATE_A, STATE_B)]

    pair = np.empty((2, 2, freq.size), dtype=complex)
    for bit1 in (0, 1):
        for bit0 in (0, 1):
            s = s_from_abcd(cascade(cell90[bit1], cell45[bit0], coupling), R0_PAIR)
            pair[bit1, bit0] = s[:, 1, 0] / (1 - s[:, 0, 0] * gamma)

    # lat180 is exact, so B2 only flips the sign
    codes = np.empty((8, freq.size), dtype=complex)
    for code in range(8):
        codes[code] = (-1) ** (code >> 2) * pair[code >> 1 & 1, code & 1]
    return codes


def figures(codes, freq=BAND):
    # worst state's loss over the band and at its two ends
    loss = np.max(-20 * np.log10(np.abs(codes)), axis=0)
    # each code's step against code 0 at the steps bench's tone, with no mean taken off
    tone = int(np.argmin(np.abs(np.asarray(freq) - STEP_TONE)))
    return {
        "step_err_deg": float(np.max(np.abs(code_errors_deg(codes)[:, tone]))),
        "phase_rms_deg": float(np.max(phase_rms_deg(codes))),
        "gain_rms_db": float(np.max(gain_rms_db(codes))),
        "loss_worst_db": float(np.max(loss)),
        "loss_worst_low_db": float(loss[0]),
        "loss_worst_high_db": float(loss[-1]),
    }


# CORNER DATA
def check_switch(switch, where):
    """Raise SystemExit unless switch holds usable figures and, if any, whole tables."""
    scalars = [switch.get(key) for key in SWITCH_KEYS]
    if not all(isinstance(value, float) and math.isfinite(value) and value >= 0
               for value in scalars) or not switch["ron_ohm_um"] > 0:
        raise SystemExit(f"{where} holds unphysical figures "
                         f"{dict(zip(SWITCH_KEYS, scalars))}")
    present = [key for key in TABLE_KEYS + ("widths_um", "freq_hz") if key in switch]
    if not present:
        return
    if len(present) != len(TABLE_KEYS) + 2:
        raise SystemExit(f"{where} holds only part of the switch tables ({', '.join(present)})")
    widths = np.asarray(switch["widths_um"], dtype=float)
    freq = np.asarray(switch["freq_hz"], dtype=float)
    for axis, name in ((widths, "widths_um"), (freq, "freq_hz")):
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0) or axis[0] <= 0:
            raise SystemExit(f"{where}: {name} must rise from a positive value")
    if widths[0] > WIDTH_MIN or widths[-1] < WIDTH_MAX:
        raise SystemExit(f"{where}: widths {widths[0]:g} to {widths[-1]:g} um do not cover "
                         f"the optimiser's {WIDTH_MIN:g} to {WIDTH_MAX:g} um")
    for key in TABLE_KEYS:
        table = np.asarray(switch[key], dtype=float)
        if table.shape != (widths.size, freq.size, 2, 2) or not np.all(np.isfinite(table)):
            raise SystemExit(f"{where}: {key} is not a finite table of "
                             f"{widths.size} widths by {freq.size} frequencies")


def load_switch(corner, assumed=False, directory=None):
    directory = DESIGN_DIR if directory is None else directory
    path = Path(directory) / f"switch_{corner}.json"
    if not path.is_file():
        if not assumed:
            raise SystemExit(f"lattice: {path} is missing (give --assumed-switch to use "
                             "the architecture's tt figures)")
        return dict(ASSUMED_SWITCH), "assumed, architecture figures at tt 27 C"
    try:
        data = json.loads(path.read_text())
        switch = {key: float(data[key]) for key in SWITCH_KEYS}
        for key in TABLE_KEYS + ("widths_um", "freq_hz"):
            if key in data:
                switch[key] = np.asarray(data[key], dtype=float)
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"lattice: {path} is garbled ({error!r})") from None
    check_switch(switch, f"lattice: {path}")
    return switch, f"{path.as_posix()}, made by {data.get('made_by', 'no generator recorded')}"


def load_source(corner, assumed_ohms=None, directory=None, freq=BAND):
    """Reflection of the front end's output at 100 ohm; the file wins over an assumption."""
    path = Path(DESIGN_DIR if directory is None else directory) / f"frontend_{corner}.s1p"
    if not path.is_file():
        if assumed_ohms is None:
            raise SystemExit(f"lattice: {path} is missing (give --assumed-source OHMS to "
                             "use a resistive source)")
        gamma = (assumed_ohms - R0_PAIR) / (assumed_ohms + R0_PAIR)
        return np.full(len(freq), gamma, dtype=complex), f"assumed, {assumed_ohms:g} ohm differential"
    network = read_touchstone(path, ports=1)
    network.renormalize(R0_PAIR)
    if network.f[0] > freq[0] or network.f[-1] < freq[-1]:
        raise SystemExit(f"lattice: {path} does not cover {freq[0]:g} to {freq[-1]:g} Hz")
    s11 = network.s[:, 0, 0]
    gamma = np.interp(freq, network.f, s11.real) + 1j * np.interp(freq, network.f, s11.imag)
    return gamma, path.as_posix()


def search_case(name, corner, density, switch, gamma, **extra):
    """One case of the pair's search, its inputs rounded and its switch on the band's grid."""
    switch = quantised_switch(switch)
    return {"name": name, "corner": corner, "density": density, "switch": switch_on_grid(
        switch, BAND), "recorded_switch": switch, "source_gamma": quantised_gamma(gamma),
        **extra}


def load_cases(assumed_switch=False, assumed_source=None, switch_directory=None,
               source_directory=None):
    cases = []
    for name, corner, density in CASES:
        switch, switch_from = load_switch(corner, assumed_switch, switch_directory)
        # the front end at a MIM crossing is taken at its transistors' corner
        gamma, source_from = load_source(corner, assumed_source, source_directory)
        cases.append(search_case(name, corner, density, switch, gamma,
                                 switch_from=switch_from, source_from=source_from))
    return cases


# 180 DEGREE CELL
# The cell sits between the LNA's output and the interstage amplifier's input, so it
# is sized for the front end's gain between the simulated amplifiers, with the
# chain's input match as a constraint because the LNA's feedback passes its load on.
RETURN_LOSS_MIN = 11.0  # dB, chain input
COIL_MAX = 20e-9
RETURN_LOSS_WEIGHT = 2.0  # per dB short of the minimum
# front-end gain wanted at the band edges, linear in dB between them, so that the chain
# keeps 5 dB after the pair's worst state and the output coupling
GAIN_TARGET_DB = (13.0, 9.0)
# Every corner's amplifiers meet every MIM corner in the cell. The crossings' bench
# output comes from signoff sim design/crossings.toml, as make design runs it.
CROSSINGS_180 = ("ff_hot_lv", "ss_hot_plow")
CASES_180 = tuple((corner, density) for corner in CORNERS + CROSSINGS_180
                  for density in (DENSITY_LOW, DENSITY_TYPICAL, DENSITY_HIGH))
EVALUATIONS_180 = 600  # per start
# Narrower switches let the cell run at a higher impedance, where the core bench left the
# simulated cell 0.205 dB from the synthesis at ff_cold with 23 um
WIDTH_MIN_180 = 40.0  # um
# DC return: LNA output MIMs and interstage input MIMs, each side, all on the cell's node
NODE_CAP_180 = 6.5e-12
SETTLE_TAU = 200e-9


def load_amplifier(name, corner, directory=None, freq=BAND):
    """Differential 2-port of an amplifier alone, as ABCD on freq."""
    path = Path(DESIGN_DIR if directory is None else directory) / f"{name}_{corner}.s2p"
    if not path.is_file():
        raise SystemExit(f"lattice: {path} is missing (made by the amp_stability bench)")
    return read_amplifier(path, freq), path.as_posix()


def read_amplifier(path, freq=BAND):
    network = read_touchstone(path, ports=2)
    network.renormalize(R0_PAIR)
    if network.f[0] > freq[0] * (1 + 1e-9) or network.f[-1] < freq[-1] * (1 - 1e-9):
        raise SystemExit(f"lattice: {path} does not cover {freq[0]:g} to {freq[-1]:g} Hz")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for row in (0, 1):
        for column in (0, 1):
            values = network.s[:, row, column]
            s[:, row, column] = (np.interp(freq, network.f, values.real)
                                 + 1j * np.interp(freq, network.f, values.imag))
    return abcd_from_s(s, R0_PAIR)


def cell180_sizes(inductance, capacitance, width, cd=0.0):
    # equal arms keep the cell exact whatever the values
    return {"lx": inductance, "ly": inductance, "cx": capacitance, "cy": capacitance,
            "cd": cd, "w_series": width, "w_cross": width}


def front_end_s(sizes, case, freq=BAND):
    """LNA, lat180 and interstage amplifier at 100 ohm; both states give the same S11 and |S21|."""
    cell = lattice_abcd(sizes, STATE_A, freq, case["switch"], case["density"])
    return s_from_abcd(cascade(case["lna"], cell, case["isamp"]), R0_PAIR)


def gain_target_db(freq=BAND):
    freq = np.asarray(freq, dtype=float)
    return np.interp(freq, (BAND[0], BAND[-1]), GAIN_TARGET_DB)


def front_end_figures(sizes, case, freq=BAND):
    s = front_end_s(sizes, case, freq)
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    return {"s21_min_db": float(gain.min()), "s21_max_db": float(gain.max()),
            "s21_2g_db": float(gain[0]), "s21_4g_db": float(gain[-1]),
            "margin_db": float((gain - gain_target_db(freq)).min()),
            "s11_max_db": float(20 * np.log10(np.abs(s[:, 0, 0])).max())}


def cell180_loss_db(sizes, freq, switch, density=DENSITY_TYPICAL):
    """Worst state's loss between 200 ohm ports, for the record."""
    loss = [-20 * np.log10(np.abs(
        lattice_network(sizes, state, freq, switch, density, R0_180)[:, 1, 0]))
        for state in (STATE_A, STATE_B)]
    return np.max(loss, axis=0)


def load_front_end_cases(switch_directory=None, assumed_switch=False, directory=None):
    cases = []
    for corner, density in CASES_180:
        switch, switch_from = load_switch(corner, assumed_switch, switch_directory)
        lna, lna_from = load_amplifier("lna", corner, directory)
        isamp, isamp_from = load_amplifier("isamp", corner, directory)
        cases.append({"name": f"{corner}_{density:.3f}", "corner": corner, "density": density,
                      "switch": switch, "switch_from": switch_from, "lna": lna,
                      "lna_from": lna_from, "isamp": isamp, "isamp_from": isamp_from})
    return cases


def front_end_objective(sizes, cases):
    """Worst gain margin over the target, at every frequency and case, to maximise, less a
    penalty for the input match at every case."""
    results = [front_end_figures(sizes, case) for case in cases]
    margin = min(r["margin_db"] for r in results)
    shortfall = max(max(r["s11_max_db"] for r in results) + RETURN_LOSS_MIN, 0.0)
    return -margin + RETURN_LOSS_WEIGHT * shortfall


def size_180(cases, evaluations=EVALUATIONS_180, log=print):
    def unpack(x):
        return cell180_sizes(math.exp(x[0]) * 1e-9, math.exp(x[1]) * 1e-15, math.exp(x[2]),
                             max(math.exp(x[3]) - CD_OFFSET, 0.0) * 1e-15)

    def cost(x):
        sizes = unpack(x)
        if sizes["lx"] > COIL_MAX or not WIDTH_MIN_180 <= sizes["w_series"] <= WIDTH_MAX:
            return 1e3
        return front_end_objective(sizes, cases)

    # fixed starts and a fixed count, so that a re-run lands on the same sizes
    best = None
    for scale in (0.6, 1.0, 1.4):
        for width in (60.0, 100.0, 300.0):
            start = denormalise(design_equations(180), R0_180)
            x = np.array([math.log(min(start["lx"] * scale, 0.95 * COIL_MAX) * 1e9),
                          math.log(start["cx"] * scale * 1e15), math.log(width),
                          math.log(CD_OFFSET)])
            result = optimize.minimize(cost, x, method="Nelder-Mead",
                                       options={"maxfev": evaluations, "xatol": 0, "fatol": 0})
            log(f"lat180 start scale {scale:g} width {width:g}: cost {result.fun:.4f} "
                f"after {result.nfev} evaluations")
            if best is None or result.fun < best.fun:
                best = result
    sizes = unpack(best.x)
    sizes["ground_res"] = ground_res_180()
    return sizes


def ground_res_180():
    # a whole number of kOhm, near 200 ns with the couplers on the node
    return float(max(round(SETTLE_TAU / NODE_CAP_180 / 1e3), 1) * 1e3)


# PAIR OPTIMISER
PHASE_BUDGET = 5.0  # deg, the pair at every corner and crossing
GAIN_BUDGET = 1.05  # dB
LOSS_TARGET = 7.0  # dB, pair worst state at tt
LOSS_WEIGHT = 0.02  # per dB of loss at tt
LOSS_PENALTY = 0.5  # per dB beyond the target
CD_OFFSET = 20.0  # fF, so that CD can reach zero in log space
CD_STARTS = (0.0, 0.1, 0.3)  # normalised
DRAWN_STARTS = (0.0,)  # a drawn pair has no CD to start from
FIRST_EVALUATIONS = 2500  # each start
POLISH_ROUNDS = 3
POLISH_EVALUATIONS = 2500  # each round
BARE = "_without_straps"

# the simplex works on the MIM and switch crossings without straps, where it finds the
# basin; the refinement then holds every case, with and without straps
FIRST_CASES = ("tt", "cap_high_slow", "cap_low_fast", "cap_high_fast", "cap_low_slow")
PRIMARY_CASES = ("tt", "cap_high_slow", "cap_low_fast", "ss_cold")  # CI's corners
# CI's corners are held against the specification's 6 deg and 1.2 dB less what the chain
# has read above the synthesis, because the budget can't be reached there
PRIMARY_PHASE = 5.6  # deg
PRIMARY_GAIN = 1.12  # dB
# the steps bench's worst code at 3 GHz against its 11.25 degree row; the chain read 0.3 to
# 0.55 degrees below this model at tt and ss_hot on the extracted cores
STEP_TONE = 3e9
STEP_BUDGET = 10.3  # deg
EVERY_WEIGHT = 0.1  # on the worst case of all, straps and crossings, beside CI's corners
REFINE_ITERATIONS = 60
# the pair of the five-case synthesis, kept as a second fixed start for the refinement,
# because from the equations the simplex ends in a basin that the refinement can't leave
SEED_PAIR = (
    {"lx_nh": 2.193, "ly_nh": 6.213, "cx_ff": 3394.7, "cy_ff": 640.9, "cd_ff": 0.0,
     "w_series_um": 238.3, "w_cross_um": 32.9},
    {"lx_nh": 1.123, "ly_nh": 13.094, "cx_ff": 7910.9, "cy_ff": 209.1, "cd_ff": 0.0,
     "w_series_um": 355.3, "w_cross_um": 291.3},
)
REFINE_STEP = 1e-4  # log units, for the finite differences
LOSS_HIGH_TARGET = 4.05  # dB, pair worst state at tt and 4 GHz
ELEMENTS = ("lx", "ly", "cx", "cy")
MARGIN_SHARPNESS = 100.0  # per unit of error over its limit
POLISH_STEP = 0.03  # log units, about 3 % on each size
POLISH_ROUND = 1000  # evaluations before a fresh simplex


def to_units(sizes):
    out = {}
    for name, value in sizes.items():
        if name == "ground_res":
            out["ground_res_kohm"] = value / 1e3
        elif name.startswith("l"):
            out[name + "_nh"] = value * 1e9
        elif name.startswith("c"):
            out[name + "_ff"] = value * 1e15
        else:
            out[name + "_um"] = value
    return out


def from_units(record):
    sizes = {}
    for name in ELEMENTS + ("cd",):
        sizes[name] = record[name + ("_nh" if name.startswith("l") else "_ff")] * (
            1e-9 if name.startswith("l") else 1e-15)
    sizes["w_series"] = record["w_series_um"]
    sizes["w_cross"] = record["w_cross_um"]
    if "ground_res_kohm" in record:
        sizes["ground_res"] = record["ground_res_kohm"] * 1e3
    return sizes


def rounded(sizes):
    record = to_units(sizes)
    sizes = from_units({name: round(float(value), 3 if name.endswith("_nh") else 1)
                        for name, value in record.items()})
    if sizes["cd"] < CD_MIN:
        sizes["cd"] = 0.0
    return sizes


class PairProblem:
    """The pair's sizes in log space, judged at every case.

    With straps, each case is judged with them and, under the suffix BARE, without
    them, because the schematic and the extracted cores carry none.
    """

    def __init__(self, cases, freq=BAND, cost_of=None, straps=None, drawn=None):
        self.cases = cases
        self.freq = freq
        self.straps = straps
        self.drawn = drawn
        self.cost_of = objective if cost_of is None else cost_of
        nominal = [denormalise(design_equations(theta), R0_PAIR) for theta in (90, 45)]
        lower, upper = [], []
        for values in nominal:
            for name in ELEMENTS:
                unit = 1e9 if name.startswith("l") else 1e15
                lower.append(math.log(values[name] * unit / 4))
                # a coil beyond COIL_MAX would resonate on its own near the band
                most = min(values[name] * 4, COIL_MAX) if name.startswith("l") else values[name] * 4
                upper.append(math.log(most * unit))
            # the layout draws no CD MIM, so a drawn pair keeps CD at zero
            lower += [math.log(CD_OFFSET), math.log(WIDTH_MIN), math.log(WIDTH_MIN)]
            upper += [math.log(CD_OFFSET + (3000 if drawn is None else 0)),
                      math.log(WIDTH_MAX), math.log(WIDTH_MAX)]
        self.bounds = optimize.Bounds(np.array(lower), np.array(upper))
        self.evaluations = 0

    def pack(self, sizes90, sizes45):
        x = []
        for sizes in (sizes90, sizes45):
            x += [math.log(sizes[name] * (1e9 if name.startswith("l") else 1e15))
                  for name in ELEMENTS]
            x += [math.log(sizes["cd"] * 1e15 + CD_OFFSET), math.log(sizes["w_series"]),
                  math.log(sizes["w_cross"])]
        return np.clip(np.array(x), self.bounds.lb, self.bounds.ub)

    def unpack(self, x):
        x = np.clip(x, self.bounds.lb, self.bounds.ub)
        cells = []
        for part in (x[:7], x[7:]):
            sizes = {name: math.exp(value) * (1e-9 if name.startswith("l") else 1e-15)
                     for name, value in zip(ELEMENTS, part[:4])}
            sizes["cd"] = max(math.exp(part[4]) - CD_OFFSET, 0.0) * 1e-15
            sizes["w_series"] = math.exp(part[5])
            sizes["w_cross"] = math.exp(part[6])
            cells.append(sizes)
        return cells

    def evaluate(self, sizes90, sizes45):
        results = evaluate_pair(sizes90, sizes45, self.cases, self.freq, self.straps, self.drawn)
        if self.straps is not None:
            bare = evaluate_pair(sizes90, sizes45, self.cases, self.freq, drawn=self.drawn)
            results.update({name + BARE: figures for name, figures in bare.items()})
        return results

    def cost(self, x):
        self.evaluations += 1
        return self.cost_of(self.evaluate(*self.unpack(x)))


def evaluate_pair(sizes90, sizes45, cases, freq=BAND, straps=None, drawn=None):
    return {case["name"]: figures(pair_response(
        sizes90, sizes45, freq, case["switch"], case["density"], case["source_gamma"], straps,
        drawn), freq) for case in cases}


def loss_cost(results):
    loss = results["tt"]["loss_worst_db"]
    return LOSS_WEIGHT * loss + LOSS_PENALTY * max(loss - LOSS_TARGET, 0.0)


def error_ratios(results, phase=PHASE_BUDGET, gain=GAIN_BUDGET):
    return np.array([[r["phase_rms_deg"] / phase, r["gain_rms_db"] / gain]
                     for r in results.values()]).ravel()


def step_ratios(results):
    """The steps figure against its budget at CI's corners, without straps where both are."""
    return np.array([results.get(name + BARE, results[name])["step_err_deg"] / STEP_BUDGET
                     for name in PRIMARY_CASES if name in results])


def objective(results):
    return float(max(error_ratios(results).max(), step_ratios(results).max(initial=0.0))) \
        + loss_cost(results)


def margin_objective(results):
    """Smooth worst case of every phase and gain error against its limit.

    A hard maximum lets the simplex trade one case that sits at its limit for
    another, so each figure near the worst one is charged as well.
    """
    ratios = np.concatenate([error_ratios(results), step_ratios(results)])
    worst = ratios.max()
    near = np.log(np.sum(np.exp(MARGIN_SHARPNESS * (ratios - worst)))) / MARGIN_SHARPNESS
    return float(worst + near) + loss_cost(results)


def starting_sizes(cd_norm, width_series=300.0, width_cross=60.0):
    cells = []
    for theta in (90, 45):
        sizes = denormalise(design_equations(theta, cd_norm), R0_PAIR)
        sizes.update(w_series=width_series, w_cross=width_cross)
        cells.append(sizes)
    return cells


def optimise_pair(cases, straps=None, starts=CD_STARTS, first_evaluations=FIRST_EVALUATIONS,
                  polish_rounds=POLISH_ROUNDS, polish_evaluations=POLISH_EVALUATIONS,
                  refine_iterations=REFINE_ITERATIONS, log=print, drawn=None):
    first = PairProblem([case for case in cases if case["name"] in FIRST_CASES], drawn=drawn)

    def run(x, evaluations):
        return optimize.minimize(first.cost, x, method="Nelder-Mead", bounds=first.bounds,
                                 options={"maxfev": evaluations, "maxiter": evaluations,
                                          "xatol": 1e-4, "fatol": 1e-6, "adaptive": True})

    best = None
    for cd_norm in starts:
        x = first.pack(*starting_sizes(cd_norm))
        log(f"start cd {cd_norm:g}: cost {first.cost(x):.4f}")
        result = run(x, first_evaluations)
        log(f"  after {result.nfev} evaluations: cost {result.fun:.4f}")
        if best is None or result.fun < best.fun:
            best = result

    # a fresh simplex round the best point each round
    for round_index in range(polish_rounds):
        result = run(best.x, polish_evaluations)
        log(f"polish {round_index + 1}: cost {result.fun:.4f} after {result.nfev} evaluations")
        if result.fun < best.fun:
            best = result

    problem = PairProblem(cases, straps=straps, drawn=drawn)
    problem.evaluations = first.evaluations
    refined = [refine_pair(problem, x, refine_iterations, log)
               for x in (best.x, problem.pack(*(from_units(record) for record in SEED_PAIR)))]
    x, score = min(refined, key=lambda pair: pair[1])
    log(f"refined score {score:.4f}")
    return problem, problem.unpack(x)


def refine_pair(problem, x, iterations, log=print):
    """Least worst case by SLSQP on its epigraph.

    The worst error ratio of CI's corners without straps (t1) and that of every case
    (t2) are bounded by the ratios, and t1 + EVERY_WEIGHT t2 is minimised with the
    loss at tt held to its targets. The end is kept only if it scores better than the
    start, so that an unfinished run never returns worse. Returns the point and its score.
    """
    cache = {}

    def ratios(x):
        key = x.tobytes()
        if key not in cache:
            problem.evaluations += 1
            results = problem.evaluate(*problem.unpack(x))
            primary = np.concatenate([
                error_ratios({name: results[name + (BARE if problem.straps else "")]
                              for name in PRIMARY_CASES if name in results},
                             PRIMARY_PHASE, PRIMARY_GAIN),
                step_ratios(results)])
            typical = [results[name] for name in ("tt", "tt" + BARE) if name in results]
            loss = {key: max(r[key] for r in typical)
                    for key in ("loss_worst_low_db", "loss_worst_high_db")}
            cache.clear()
            cache[key] = primary, error_ratios(results), loss
        return cache[key]

    def cost(z):
        return z[-2] + EVERY_WEIGHT * z[-1]

    def constraints(z):
        primary, every, typical = ratios(z[:-2])
        return np.concatenate([z[-2] - primary, z[-1] - every,
                               [LOSS_TARGET - typical["loss_worst_low_db"],
                                LOSS_HIGH_TARGET - typical["loss_worst_high_db"]]])

    def score(x):
        primary, every, typical = ratios(x)
        loss = max(typical["loss_worst_low_db"] - LOSS_TARGET,
                   typical["loss_worst_high_db"] - LOSS_HIGH_TARGET, 0.0)
        return primary.max() + EVERY_WEIGHT * every.max() + LOSS_PENALTY * loss

    start = np.clip(x, problem.bounds.lb, problem.bounds.ub)
    primary, every, _ = ratios(start)
    z = np.concatenate([start, [primary.max(), every.max()]])
    bounds = optimize.Bounds(np.concatenate([problem.bounds.lb, [0, 0]]),
                             np.concatenate([problem.bounds.ub, [10, 10]]))
    log(f"refine start: score {score(start):.4f}")
    if iterations < 1:
        return start, score(start)
    result = optimize.minimize(cost, z, method="SLSQP", bounds=bounds,
                               constraints=[{"type": "ineq", "fun": constraints}],
                               options={"maxiter": iterations, "eps": REFINE_STEP,
                                        "ftol": 1e-7})
    end = np.clip(result.x[:-2], problem.bounds.lb, problem.bounds.ub)
    log(f"refine after {result.nit} iterations: score {score(end):.4f} ({result.message})")
    return (end, score(end)) if score(end) < score(start) else (start, score(start))


def polish_pair(cases, sizes90, sizes45, evaluations, straps=None, log=print, drawn=None):
    """Restart the simplex from given sizes, charging the margin at the worst case.

    Rounds of POLISH_ROUND evaluations start from a small simplex round the best
    point so far. The rounded start is kept unless the rounded result beats it.
    """
    problem = PairProblem(cases, cost_of=margin_objective, straps=straps, drawn=drawn)
    start = problem.pack(rounded(sizes90), rounded(sizes45))
    best_x, best_cost = start, problem.cost(start)
    log(f"polish start: cost {best_cost:.4f}")
    left = evaluations
    while left > 0:
        budget = min(POLISH_ROUND, left)
        simplex = np.vstack([best_x] + [best_x + POLISH_STEP * row
                                        for row in np.eye(best_x.size)])
        result = optimize.minimize(problem.cost, best_x, method="Nelder-Mead",
                                   bounds=problem.bounds,
                                   options={"maxfev": budget, "maxiter": budget,
                                            "initial_simplex": simplex, "xatol": 1e-5,
                                            "fatol": 1e-7, "adaptive": True})
        left -= budget
        log(f"  after {result.nfev} evaluations: cost {result.fun:.4f}")
        if result.fun < best_cost:
            best_x, best_cost = result.x, result.fun

    polished = [rounded(sizes) for sizes in problem.unpack(best_x)]
    initial = [rounded(sizes) for sizes in problem.unpack(start)]
    if margin_objective(problem.evaluate(*polished)) >= margin_objective(
            problem.evaluate(*initial)):
        log("polish: rounded result no better than the start, start kept")
        return problem, initial
    return problem, polished


# RECORD
def dump_json(value, indent=0):
    """JSON with one line per list of numbers, so that tables stay readable in a diff."""
    pad = " " * indent
    if isinstance(value, dict) and value:
        items = [f'{pad} {json.dumps(key)}: {dump_json(item, indent + 1).lstrip()}'
                 for key, item in value.items()]
        text = "{\n" + ",\n".join(items) + f"\n{pad}}}"
    elif isinstance(value, list) and any(isinstance(item, dict) for item in value):
        items = [pad + " " + dump_json(item, indent + 1).lstrip() for item in value]
        text = "[\n" + ",\n".join(items) + f"\n{pad}]"
    else:
        text = json.dumps(value)
    return pad + text + ("\n" if indent == 0 else "")


def cell_record(sizes):
    record = to_units(sizes)
    return {name: round(float(value), 3 if name.endswith("_nh") else 1)
            for name, value in record.items()}


def cell_fingerprint(record):
    """Short hash of a cell's sizes, carried by files made from them."""
    names = ("lx_nh", "ly_nh", "cx_ff", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    text = json.dumps({name: record[name] for name in names}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


SIZES = Path("clupas/lattice_sizes.json")


def read_sizes(path=SIZES):
    data = json.loads(Path(path).read_text())
    return data, {cell: from_units(data["cells"][cell]) for cell in ("lat180", "lat90", "lat45")}


def recorded_cases(data):
    """The pair optimiser's cases as recorded in a sizes file."""
    switches = {corner: switch_from_record(record) for corner, record in data["switches"].items()}
    return [search_case(name, case["switch_corner"], case["density_ff_per_um2"],
                        switches[case["switch_corner"]],
                        np.array(case["source_gamma_re"]) + 1j * np.array(
                            case["source_gamma_im"]))
            for name, case in data["cases"].items()]


# STRAPS
# Each branch kind's whole strap, lattice node to lattice node, in series with its MIM. The
# values sit in each cell's record, planned from the floor plan by python3 -m clupas.layout.
STRAP_KINDS = ("series", "cross")


def read_straps(data, where="sizes file", cells=("lat90", "lat45")):
    """Strap records of the cells; a missing or unphysical one fails."""
    try:
        straps = {cell: {kind: {"r_ohm": float(data["cells"][cell]["straps"][kind]["r_ohm"]),
                                "l_nh": float(data["cells"][cell]["straps"][kind]["l_nh"])}
                         for kind in STRAP_KINDS}
                  for cell in cells}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"lattice: the {where} holds no usable straps ({error!r})") from None
    for cell, kinds in straps.items():
        for kind, strap in kinds.items():
            if not all(math.isfinite(value) and value >= 0 for value in strap.values()):
                raise SystemExit(f"lattice: {where}: {cell} {kind} strap {strap} is unphysical")
    return straps


def switch_from_record(record):
    switch = {key: float(record[key]) for key in SWITCH_KEYS}
    for key in TABLE_KEYS + ("widths_um", "freq_hz"):
        if key in record:
            switch[key] = np.asarray(record[key], dtype=float)
    return switch


def switch_record(switch, source):
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in switch.items()}
    record["from"] = source
    return record


def start_record(path):
    """The sizes file as it stands, or an empty one."""
    if Path(path).is_file():
        return json.loads(Path(path).read_text())
    return {"made_by": {}, "cells": {}, "switches": {}}


def common_record(data):
    data.update({"band_hz": [float(BAND[0]), float(BAND[-1]), int(BAND.size)],
                 "centre_hz": F0, "coil_q_at_3ghz": COIL_Q, "bottom_plate": BOTTOM_PLATE})
    return data


def switches_record(arguments):
    # every corner, so that the core bench can hold the cores against this record
    return {corner: switch_record(*load_switch(corner, arguments.assumed_switch,
                                               arguments.switch_dir))
            for corner in CORNERS}


def size_180_record(arguments, command):
    cases = load_front_end_cases(arguments.switch_dir, arguments.assumed_switch)
    data = common_record(start_record(arguments.sizes))
    if arguments.keep:
        # the recorded cell judged again on fresh bench output, with no search
        if "lat180" not in data["cells"]:
            raise SystemExit(f"lattice: {arguments.sizes} holds no lat180 to keep")
        sizes = from_units(data["cells"]["lat180"])
        command = f"{data['made_by']['lat180']}, then {command}"
    else:
        sizes = rounded(size_180(cases))
    data["switches"] = switches_record(arguments)
    data["made_by"]["lat180"] = command
    record = cell_record(sizes)
    typical = next(case for case in cases if case["corner"] == "tt")
    loss = cell180_loss_db(sizes, BAND, typical["switch"])
    record["loss_200_ohm_tt_db"] = [round(float(loss.min()), 3), round(float(loss.max()), 3)]
    data["cells"]["lat180"] = record
    data["front_end"] = {
        "return_loss_min_db": RETURN_LOSS_MIN,
        "gain_target_db": list(GAIN_TARGET_DB),
        "coil_max_nh": COIL_MAX * 1e9,
        "evaluations_per_start": EVALUATIONS_180,
        "objective": front_end_objective(sizes, cases),
        "cases": {case["name"]: {
            "corner": case["corner"], "density_ff_per_um2": case["density"],
            "lna_from": case["lna_from"], "isamp_from": case["isamp_from"],
            "switch_from": case["switch_from"],
            **{name: round(value, 3) for name, value in front_end_figures(sizes, case).items()},
        } for case in cases},
    }
    return data


def pair_record(arguments, command):
    cases = load_cases(arguments.assumed_switch, arguments.assumed_source, arguments.switch_dir)
    data = common_record(start_record(arguments.sizes))
    drawn = read_drawn(data, arguments.sizes) if arguments.drawn else None
    straps = read_straps(data, arguments.sizes)
    if arguments.start == "recorded":
        if "lat90" not in data["cells"] or "lat45" not in data["cells"]:
            raise SystemExit(f"lattice: {arguments.sizes} holds no pair to start from")
        previous = data["made_by"]["lat90, lat45"]
        problem, (sizes90, sizes45) = polish_pair(
            cases, from_units(data["cells"]["lat90"]), from_units(data["cells"]["lat45"]),
            arguments.evaluations, straps, drawn=drawn)
        # the polish is only reproducible after the command that made its start
        command = f"{previous}, then {command}"
    else:
        problem, (sizes90, sizes45) = optimise_pair(
            cases, straps, starts=CD_STARTS if drawn is None else DRAWN_STARTS, drawn=drawn)
    sizes90, sizes45 = rounded(sizes90), rounded(sizes45)
    results = problem.evaluate(sizes90, sizes45)
    data["made_by"]["lat90, lat45"] = command
    data["cells"]["lat90"] = cell_record(sizes90)
    data["cells"]["lat45"] = cell_record(sizes45)
    data["pair"] = {"objective": objective(results), "evaluations": problem.evaluations,
                    "phase_budget_deg": PHASE_BUDGET, "gain_budget_db": GAIN_BUDGET,
                    "coupling": f"{COUPLING_SQUARES} squares of {COUPLING_SIDE} um a side"}
    if arguments.start == "recorded":
        data["pair"]["margin_objective"] = margin_objective(results)

    # every corner the core bench runs at, with the pair's own rounded switch tables
    switches = {}
    for corner in CORNERS + CROSSINGS:
        case = next((case for case in cases if case["corner"] == corner), None)
        if case is None:
            switch, source = load_switch(corner, arguments.assumed_switch, arguments.switch_dir)
            switches[corner] = switch_record(quantised_switch(switch), source)
        else:
            switches[corner] = switch_record(case["recorded_switch"], case["switch_from"])
    data["switches"] = switches
    data["cases"] = {case["name"]: {
        "switch_corner": case["corner"],
        "density_ff_per_um2": case["density"],
        "source_from": case["source_from"],
        "source_gamma_re": case["source_gamma"].real.tolist(),
        "source_gamma_im": case["source_gamma"].imag.tolist(),
        **results[case["name"]],
        "without_straps": results[case["name"] + BARE],
    } for case in cases}
    return data


def check_pair(data, committed, where):
    """Fail unless a fresh synthesis record gives the committed pair, inputs and figures."""
    parts = [("cells", "lat90"), ("cells", "lat45"), ("straps",), ("cases",), ("switches",)]
    differing = []
    for part in parts:
        fresh, kept = data, committed
        for key in part:
            fresh, kept = fresh.get(key), (kept or {}).get(key)
        if dump_json(fresh) != dump_json(kept):
            differing.append(" ".join(part))
    if differing:
        raise SystemExit(f"lattice: the synthesis differs from {where} in: "
                         + ", ".join(differing))
    print(f"lattice: the synthesis gives {where}'s pair again")


def report(path):
    data = json.loads(Path(path).read_text())
    for part, command in data["made_by"].items():
        print(f"{part} made by: {command}")
    names = ("lx_nh", "cx_ff", "ly_nh", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    print(f"{'cell':8}" + "".join(f"{name:>13}" for name in names))
    for cell in ("lat180", "lat90", "lat45"):
        if cell in data["cells"]:
            values = data["cells"][cell]
            print(f"{cell:8}" + "".join(f"{values[name]:13.3f}" for name in names))
    if "front_end" in data:
        front_end = data["front_end"]
        loss = data["cells"]["lat180"]["loss_200_ohm_tt_db"]
        print(f"lat180 loss between 200 ohm ports at tt: {loss[0]} to {loss[1]} dB")
        print(f"front end, lna + lat180 + isamp at 100 ohm (input match held in every case to "
              f"{front_end['return_loss_min_db']} dB)")
        print(f"{'case':15}{'S21 min':>9}{'S21 max':>9}{'S11 max':>9}")
        for name, case in front_end["cases"].items():
            print(f"{name:15}{case['s21_min_db']:9.2f}{case['s21_max_db']:9.2f}"
                  f"{case['s11_max_db']:9.2f}")
    if "cases" in data:
        print(f"{'case':15}{'switch':>9}{'density':>9}{'phase_rms':>11}{'gain_rms':>10}"
              f"{'pair loss':>11}")
        for name, case in data["cases"].items():
            print(f"{name:15}{case['switch_corner']:>9}{case['density_ff_per_um2']:9.3f}"
                  f"{case['phase_rms_deg']:11.3f}{case['gain_rms_db']:10.3f}"
                  f"{case['loss_worst_db']:11.3f}")
        if all("without_straps" in case for case in data["cases"].values()):
            print("without straps, as the schematic and the extracted cores")
            for name, case in data["cases"].items():
                bare = case["without_straps"]
                print(f"{name:15}{case['switch_corner']:>9}{case['density_ff_per_um2']:9.3f}"
                      f"{bare['phase_rms_deg']:11.3f}{bare['gain_rms_db']:10.3f}"
                      f"{bare['loss_worst_db']:11.3f}")
        for name, case in data["cases"].items():
            print(f"{name}: source {case['source_from']}")
        for corner, switch in data["switches"].items():
            print(f"switch {corner}: {switch['from']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m clupas.lattice")
    commands = parser.add_subparsers(dest="command", required=True)
    cell180 = commands.add_parser(
        "size180", help="size lat180 between the simulated LNA and interstage amplifier")
    cell180.add_argument("--keep", action="store_true",
                         help="keep the recorded lat180 and record its figures on fresh bench "
                              "output")
    pair = commands.add_parser("pair", help="size lat90 and lat45 into the front end's output")
    for command in (cell180, pair):
        command.add_argument("--sizes", default=SIZES.as_posix(),
                             help="sizes file, updated in place")
        command.add_argument("--assumed-switch", action="store_true",
                             help="use the architecture's tt switch figures where a corner's "
                                  "file is missing")
        command.add_argument("--switch-dir", metavar="DIR",
                             help=f"folder of switch_CORNER.json (default {DESIGN_DIR.as_posix()})")
    pair.add_argument("--assumed-source", type=float, metavar="OHMS",
                      help="resistive differential source where a corner's front end file is missing")
    pair.add_argument("--start", choices=("equations", "recorded"), default="equations",
                      help="start from the design equations (default) or polish the sizes "
                           "file's pair against the margin at the worst case")
    pair.add_argument("--evaluations", type=int, metavar="N",
                      help="polish budget in model evaluations, with --start recorded")
    pair.add_argument("--drawn", action="store_true",
                      help="judge the pair with the drawn cores' parasitics from the sizes file's "
                           "drawn record")
    pair.add_argument("--check", action="store_true",
                      help="write nothing, and fail unless the synthesis gives the sizes "
                           "file's pair again")
    show = commands.add_parser("report", help="print the recorded sizes and figures")
    show.add_argument("--sizes", default=SIZES.as_posix())
    arguments = parser.parse_args(argv)
    if arguments.command == "pair" and (arguments.start == "recorded") != (
            arguments.evaluations is not None):
        parser.error("--start recorded and --evaluations N go together")
    if arguments.command == "pair" and arguments.evaluations is not None \
            and arguments.evaluations < 1:
        parser.error("--evaluations must be positive")

    command = "python3 -m clupas.lattice " + " ".join(argv)
    if arguments.command == "size180":
        data = size_180_record(arguments, command)
    elif arguments.command == "pair":
        data = pair_record(arguments, command)
        if arguments.check:
            check_pair(data, json.loads(Path(arguments.sizes).read_text()), arguments.sizes)
            return
    else:
        report(arguments.sizes)
        return
    Path(arguments.sizes).write_text(dump_json(data))
    report(arguments.sizes)


if __name__ == "__main__":
    main()
