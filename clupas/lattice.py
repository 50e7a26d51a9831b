import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from clupas.measure import gain_rms_db, phase_rms_deg, read_touchstone

# BAND AND PORTS
F0 = math.sqrt(2e9 * 4e9)  # geometric centre of the band
BAND = np.linspace(2e9, 4e9, 41)
R0_PAIR = 100.0  # differential
R0_180 = 200.0  # differential, between the LNA and the interstage amplifier

# COILS
COIL_Q = 12.0
COIL_Q_FREQ = 3e9

# MIM CAPACITORS
# C = density (w + dw) (l + dw) for each square, with density in fF/um2 and dw in um
DENSITY_TYPICAL = 2.000
DENSITY_HIGH = 2.231
DENSITY_LOW = 1.778
MIM_DW_TYPICAL = 0.15
MIM_DW_HIGH = 0.245  # dw moves with the density at the kit's corners
MIM_DW_LOW = 0.055
MIM_SIDE_MAX = 40.0  # um, larger values are split into equal squares
MIM_SIDE_STEP = 0.01  # um
CD_MIN = 10e-15  # smaller explicit CD is dropped
BOTTOM_PLATE = 0.03  # estimate, fraction of the MIM's typical value

# WIRES AND DC RETURN
GROUND_RES = 20e3  # AP and AN to VSS
CORE_WIRE_LOAD = 10e-15  # each port, inside the core
COIL_WIRE_LOAD = 15e-15  # each port, between the core and its coils
COUPLING_CAP = 10e-12  # output MIMs, one a side
COUPLING_SIDE = 70.56  # um, one square as drawn in the chain

# SWITCHES
WIDTH_MIN = 20.0  # um
WIDTH_MAX = 600.0
# architecture's nfet_01v8 figures, tt, 27 C
ASSUMED_SWITCH = {
    "ron_ohm_um": 780.0,
    "cds_ff_per_um": 0.05,
    "cterm_on_ff_per_um": 0.7,
    "cterm_off_ff_per_um": 0.7,
}
SWITCH_KEYS = tuple(ASSUMED_SWITCH)
MATRIX_KEYS = ("g_on_s_per_um", "c_on_ff_per_um", "g_off_s_per_um", "c_off_ff_per_um")
# a short when on, open when off, no capacitance to ground
IDEAL_SWITCH = dict.fromkeys(SWITCH_KEYS, 0.0)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_DENSITY = {"tt": DENSITY_TYPICAL, "ss_hot": DENSITY_HIGH, "ss_cold": DENSITY_HIGH,
                  "ff_cold": DENSITY_LOW}
DESIGN_DIR = Path("build/design")

# name, switch corner, MIM density
CASES = (
    ("tt", "tt", DENSITY_TYPICAL),
    ("cap_high_slow", "ss_hot", DENSITY_HIGH),
    ("cap_low_fast", "ff_cold", DENSITY_LOW),
    ("cap_high_fast", "ff_cold", DENSITY_HIGH),
    ("cap_low_slow", "ss_hot", DENSITY_LOW),
)

STATE_A = 0  # bit 0, series switches off
STATE_B = 1  # bit 1, series switches on

# port nodes
AP, AN, BP, BN = range(4)
ARMS = (  # switch side, MIM side, arm kind
    (AP, BP, "series"),
    (AN, BN, "series"),
    (AP, BN, "cross"),
    (AN, BP, "cross"),
)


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


# SWITCH
def switch_admittance(switch, on, width, jw):
    """2x2 admittance of one switch, drain (lattice port) first, source (inner node) second.

    The full matrix is used where the characterisation gives it, because the
    FET's charge partition leaves it asymmetric and non-reciprocal at Vds = 0;
    otherwise a symmetric pi of Ron or Cds with one terminal capacitance.
    """
    label = "on" if on else "off"
    if f"c_{label}_ff_per_um" in switch:
        g = np.asarray(switch[f"g_{label}_s_per_um"], dtype=float)
        c = np.asarray(switch[f"c_{label}_ff_per_um"], dtype=float) * 1e-15
        return [[width * (g[row, column] + jw * c[row, column]) for column in (0, 1)]
                for row in (0, 1)]
    if on:
        through = width / switch["ron_ohm_um"] + 0 * jw
        shunt = jw * switch["cterm_on_ff_per_um"] * width * 1e-15
    else:
        through = jw * switch["cds_ff_per_um"] * width * 1e-15
        shunt = jw * switch["cterm_off_ff_per_um"] * width * 1e-15
    return [[through + shunt, -through], [-through, through + shunt]]


# IDEAL LATTICE
def ideal_lattice_s(y_series, y_cross, r0=1.0):
    """Symmetric lattice from its arm admittances, which may be zero (an open arm)."""
    den = (1 + r0 * y_series) * (1 + r0 * y_cross)
    s11 = (1 - r0 * r0 * y_series * y_cross) / den
    s21 = r0 * (y_series - y_cross) / den
    return np.array([[s11, s21], [s21, s11]]).transpose(
        list(range(2, 2 + np.ndim(s11))) + [0, 1])


def arm_admittance(values, arm, state, w):
    """Normalised arm with an ideal switch, a short when on and CD when off."""
    w = np.asarray(w, dtype=float)
    inductance = values["l" + arm]
    capacitance = values["c" + arm]
    on = (state == STATE_B) == (arm == "x")
    y = 1 / (1j * w * inductance)
    if on:
        y = y + 1j * w * capacitance
    elif values["cd"] > 0:
        y = y + 1j * w * capacitance * values["cd"] / (capacitance + values["cd"])
    return y


def arm_impedance(values, arm, state, w):
    return 1 / arm_admittance(values, arm, state, w)


def ideal_cell_s(values, state, w):
    return ideal_lattice_s(arm_admittance(values, "x", state, w),
                           arm_admittance(values, "y", state, w))


# MIM LAYOUT
def mim_dw(density):
    return float(np.interp(density, (DENSITY_LOW, DENSITY_TYPICAL, DENSITY_HIGH),
                           (MIM_DW_LOW, MIM_DW_TYPICAL, MIM_DW_HIGH)))


def mim_squares(capacitance):
    """Equal squares (count, side in um) that give capacitance at typical."""
    c_ff = capacitance * 1e15
    largest = DENSITY_TYPICAL * (MIM_SIDE_MAX + MIM_DW_TYPICAL) ** 2
    count = max(1, math.ceil(c_ff / largest - 1e-9))
    side = math.sqrt(c_ff / count / DENSITY_TYPICAL) - MIM_DW_TYPICAL
    return count, side


def mim_at(capacitance, density):
    """A MIM sized for capacitance at typical, as it comes out at another density."""
    if capacitance <= 0 or density == DENSITY_TYPICAL:
        return capacitance
    count, side = mim_squares(capacitance)
    return count * density * (side + mim_dw(density)) ** 2 * 1e-15


def coil_impedance(inductance, freq, lossy=True):
    resistance = 2 * math.pi * COIL_Q_FREQ * inductance / COIL_Q if lossy else 0.0
    return resistance + 2j * math.pi * freq * inductance


# TWO-PORT ARITHMETIC
def s_from_y(y, r0):
    eye = np.eye(y.shape[-1])
    return np.linalg.solve(eye + r0 * y, eye - r0 * y)


def abcd_from_y(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22, -np.ones_like(y21)], -1),
                     np.stack([-det, -y11], -1)], -2) / y21[..., None, None]


def abcd_series(z):
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def cascade(*abcds):
    total = abcds[0]
    for abcd in abcds[1:]:
        total = total @ abcd
    return total


def s_from_abcd(abcd, r0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    den = a + b / r0 + c * r0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / r0 - c * r0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / r0 - c * r0 + d) / den
    return s


def differential_y(y4):
    # Vd = VP - VN and Id = (IP - IN) / 2, nodes AP AN BP BN; the lattice is
    # symmetric, so the common mode does not couple in
    m = np.array([[0.5, -0.5, 0, 0], [0, 0, 0.5, -0.5]])
    v = np.array([[0.5, 0], [-0.5, 0], [0, 0.5], [0, -0.5]])
    return m @ y4 @ v


# LATTICE WITH PARASITICS
def lattice_admittance(sizes, state, freq, switch, density=DENSITY_TYPICAL, parasitics=True):
    """Nodal admittance of AP AN BP BN: coils, switches, MIMs and wire loads.

    Each arm is the coil across (switch, inner node, MIM). The inner node is
    eliminated arm by arm, and an ideal on switch merges it with the port.
    """
    freq = np.asarray(freq, dtype=float)
    jw = 2j * math.pi * freq
    y = np.zeros((freq.size, 4, 4), dtype=complex)
    loads = 1.0 if parasitics else 0.0
    ideal = switch["ron_ohm_um"] == 0

    def stamp(a, b, admittance):
        y[:, a, a] += admittance
        if b is None:
            return
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    # port loads
    for node in (AP, AN, BP, BN):
        stamp(node, None, jw * (CORE_WIRE_LOAD + COIL_WIRE_LOAD) * loads)
    for node in (AP, AN):
        stamp(node, None, loads / GROUND_RES + 0 * jw)

    # arms
    for port_switch, port_mim, kind in ARMS:
        tag = "x" if kind == "series" else "y"
        width = sizes["w_" + kind]
        on = (state == STATE_B) == (kind == "series")
        mim = mim_at(sizes["c" + tag], density)
        cd = mim_at(sizes["cd"], density)
        stamp(port_switch, port_mim, 1 / coil_impedance(sizes["l" + tag], freq, parasitics))

        # inner node: switch source, CD, MIM bottom plate
        y_mim = jw * mim
        y_ground = jw * BOTTOM_PLATE * (sizes["c" + tag] + sizes["cd"]) * loads
        if on and ideal:
            stamp(port_switch, port_mim, y_mim)
            stamp(port_switch, None, y_ground)
            continue
        (a11, a12), (a21, a22) = switch_admittance(switch, on, width, jw)
        a11, a12, a21, a22 = a11 + jw * cd, a12 - jw * cd, a21 - jw * cd, a22 + jw * cd
        total = a22 + y_mim + y_ground
        p, m = port_switch, port_mim
        y[:, p, p] += a11 - a12 * a21 / total
        y[:, p, m] += a12 * y_mim / total
        y[:, m, p] += y_mim * a21 / total
        y[:, m, m] += y_mim - y_mim * y_mim / total
    return y


def lattice_network(sizes, state, freq, switch, density=DENSITY_TYPICAL, r0=R0_PAIR,
                    parasitics=True):
    y4 = lattice_admittance(sizes, state, freq, switch, density, parasitics)
    return s_from_y(differential_y(y4), r0)


def lattice_abcd(sizes, state, freq, switch, density=DENSITY_TYPICAL):
    return abcd_from_y(differential_y(lattice_admittance(sizes, state, freq, switch, density)))


def coupling_abcd(freq, density=DENSITY_TYPICAL):
    # bottom plates face the lattice
    jw = 2j * math.pi * np.asarray(freq, dtype=float)
    count, side = 1, COUPLING_SIDE
    cap = count * density * (side + mim_dw(density)) ** 2 * 1e-15
    return cascade(abcd_shunt(jw * BOTTOM_PLATE * COUPLING_CAP / 2), abcd_series(2 / (jw * cap)))


# PAIR AND CHAIN
def pair_response(sizes90, sizes45, freq, switch, density, source_gamma):
    """S21 of the eight codes from the front end's output into 100 ohm."""
    freq = np.asarray(freq, dtype=float)
    gamma = source_gamma(freq) if callable(source_gamma) else source_gamma
    gamma = np.broadcast_to(np.asarray(gamma, dtype=complex), freq.shape)
    coupling = coupling_abcd(freq, density)
    cell90 = [lattice_abcd(sizes90, state, freq, switch, density) for state in (STATE_A, STATE_B)]
    cell45 = [lattice_abcd(sizes45, state, freq, switch, density) for state in (STATE_A, STATE_B)]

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


def figures(codes):
    loss = -20 * np.log10(np.abs(codes))
    return {
        "phase_rms_deg": float(np.max(phase_rms_deg(codes))),
        "gain_rms_db": float(np.max(gain_rms_db(codes))),
        "loss_worst_db": float(np.max(loss)),
    }


# CORNER DATA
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
        for key in MATRIX_KEYS:
            if key in data:
                switch[key] = np.asarray(data[key], dtype=float).reshape(2, 2).tolist()
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"lattice: {path} is garbled ({error!r})") from None
    if not switch["ron_ohm_um"] > 0 or min(switch[key] for key in SWITCH_KEYS) < 0 or not all(
            math.isfinite(switch[key]) for key in SWITCH_KEYS) or not all(
            np.all(np.isfinite(switch[key])) for key in MATRIX_KEYS if key in switch):
        raise SystemExit(f"lattice: {path} holds unphysical figures {switch}")
    if any(key in switch for key in MATRIX_KEYS) and not all(key in switch for key in MATRIX_KEYS):
        raise SystemExit(f"lattice: {path} holds only part of the switch matrices")
    return switch, f"{path.as_posix()}, {data.get('made_by', 'no generator recorded')}"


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


def load_cases(assumed_switch=False, assumed_source=None, switch_directory=None):
    cases = []
    for name, corner, density in CASES:
        switch, switch_from = load_switch(corner, assumed_switch, switch_directory)
        # the front end at a crossing is taken at its transistors' corner
        gamma, source_from = load_source(corner, assumed_source)
        cases.append({"name": name, "corner": corner, "density": density, "switch": switch,
                      "switch_from": switch_from, "source_gamma": gamma,
                      "source_from": source_from})
    return cases


def recorded_cases(data):
    """The optimiser's cases as recorded in a sizes file."""
    return [{"name": name, "corner": case["switch_corner"],
             "density": case["density_ff_per_um2"], "switch": case["switch"],
             "source_gamma": np.array(case["source_gamma_re"]) + 1j * np.array(
                 case["source_gamma_im"])}
            for name, case in data["cases"].items()]


# 180 DEGREE CELL
def cell180_sizes(scale, width, cd_norm):
    # u = 1 keeps the arms equal with CD absorbed, so the cell stays exact
    values = design_equations(180, cd_norm)
    sizes = denormalise(values, R0_180)
    for name in ("lx", "cx", "ly", "cy"):
        sizes[name] *= scale
    sizes.update(w_series=width, w_cross=width)
    return sizes


def cell180_loss_db(sizes, freq, switch, density=DENSITY_TYPICAL):
    loss = [-20 * np.log10(np.abs(
        lattice_network(sizes, state, freq, switch, density, R0_180)[:, 1, 0]))
        for state in (STATE_A, STATE_B)]
    return np.max(loss, axis=0)


def size_180(switch, freq=BAND, density=DENSITY_TYPICAL, iterations=400):
    def cost(x):
        scale, width, cd_norm = x[0], math.exp(x[1]), x[2] ** 2
        if not 0.5 < scale < 3 or not WIDTH_MIN <= width <= WIDTH_MAX:
            return 1e3
        return float(np.max(cell180_loss_db(cell180_sizes(scale, width, cd_norm), freq,
                                            switch, density)))

    best = None
    for scale in (1.2, 1.4, 1.6):
        start = np.array([scale, math.log(300.0), 0.3])
        result = optimize.minimize(cost, start, method="Nelder-Mead",
                                   options={"maxiter": iterations, "maxfev": iterations,
                                            "xatol": 1e-4, "fatol": 1e-5})
        if best is None or result.fun < best.fun:
            best = result
    scale, width, cd_norm = best.x[0], math.exp(best.x[1]), best.x[2] ** 2
    return {"scale": scale, "cd_norm": cd_norm, "sizes": cell180_sizes(scale, width, cd_norm)}


# PAIR OPTIMISER
PHASE_LIMIT = 6.0  # deg
GAIN_LIMIT = 1.2  # dB
LOSS_TARGET = 7.0  # dB, pair worst state at tt
LOSS_WEIGHT = 0.02  # per dB of loss at tt
LOSS_PENALTY = 0.5  # per dB beyond the target
CD_OFFSET = 20.0  # fF, so that CD can reach zero in log space
CD_STARTS = (0.0, 0.1, 0.3)  # normalised
ELEMENTS = ("lx", "ly", "cx", "cy")


def to_units(sizes):
    out = {}
    for name, value in sizes.items():
        if name.startswith("l"):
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
    return sizes


def rounded(sizes):
    record = to_units(sizes)
    sizes = from_units({name: round(float(value), 3 if name.endswith("_nh") else 1)
                        for name, value in record.items()})
    if sizes["cd"] < CD_MIN:
        sizes["cd"] = 0.0
    return sizes


class PairProblem:
    def __init__(self, cases, freq=BAND):
        self.cases = cases
        self.freq = freq
        nominal = [denormalise(design_equations(theta), R0_PAIR) for theta in (90, 45)]
        lower, upper = [], []
        for values in nominal:
            for name in ELEMENTS:
                unit = 1e9 if name.startswith("l") else 1e15
                lower.append(math.log(values[name] * unit / 4))
                upper.append(math.log(values[name] * unit * 4))
            lower += [math.log(CD_OFFSET), math.log(WIDTH_MIN), math.log(WIDTH_MIN)]
            upper += [math.log(CD_OFFSET + 3000), math.log(WIDTH_MAX), math.log(WIDTH_MAX)]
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
        return evaluate_pair(sizes90, sizes45, self.cases, self.freq)

    def cost(self, x):
        self.evaluations += 1
        return objective(self.evaluate(*self.unpack(x)))


def evaluate_pair(sizes90, sizes45, cases, freq=BAND):
    return {case["name"]: figures(pair_response(
        sizes90, sizes45, freq, case["switch"], case["density"], case["source_gamma"]))
        for case in cases}


def objective(results):
    error = max(max(r["phase_rms_deg"] / PHASE_LIMIT, r["gain_rms_db"] / GAIN_LIMIT)
                for r in results.values())
    loss = results["tt"]["loss_worst_db"]
    return error + LOSS_WEIGHT * loss + LOSS_PENALTY * max(loss - LOSS_TARGET, 0.0)


def starting_sizes(cd_norm, width_series=300.0, width_cross=60.0):
    cells = []
    for theta in (90, 45):
        sizes = denormalise(design_equations(theta, cd_norm), R0_PAIR)
        sizes.update(w_series=width_series, w_cross=width_cross)
        cells.append(sizes)
    return cells


def optimise_pair(cases, starts=CD_STARTS, first_evaluations=2500, polish_rounds=3,
                  polish_evaluations=2500, log=print):
    problem = PairProblem(cases)

    def run(x, evaluations):
        return optimize.minimize(problem.cost, x, method="Nelder-Mead", bounds=problem.bounds,
                                 options={"maxfev": evaluations, "maxiter": evaluations,
                                          "xatol": 1e-4, "fatol": 1e-6, "adaptive": True})

    best = None
    for cd_norm in starts:
        x = problem.pack(*starting_sizes(cd_norm))
        log(f"start cd {cd_norm:g}: cost {problem.cost(x):.4f}")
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
    return problem, problem.unpack(best.x)


# RECORD
def cell_record(sizes):
    record = to_units(sizes)
    return {name: round(float(value), 3 if name.endswith("_nh") else 1)
            for name, value in record.items()}


def cell_fingerprint(record):
    """Short hash of a cell's sizes, carried by files made from them."""
    names = ("lx_nh", "ly_nh", "cx_ff", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    text = json.dumps({name: record[name] for name in names}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def read_sizes(path="clupas/lattice_sizes.json"):
    data = json.loads(Path(path).read_text())
    return data, {cell: from_units(data["cells"][cell]) for cell in ("lat180", "lat90", "lat45")}


def optimise(arguments, command):
    cases = load_cases(arguments.assumed_switch, arguments.assumed_source, arguments.switch_dir)
    typical = next(case for case in cases if case["name"] == "tt")

    # LAT180
    cell180 = size_180(typical["switch"])
    sizes180 = rounded(cell180["sizes"])
    loss180 = cell180_loss_db(sizes180, BAND, typical["switch"])
    record180 = cell_record(sizes180)
    record180["scale"] = round(cell180["scale"], 3)
    record180["loss_tt_db"] = {f"{f / 1e9:.1f}GHz": round(float(loss), 3)
                               for f, loss in zip(BAND, loss180) if f in (2e9, 3e9, 4e9)}
    record180["loss_worst_db"] = {case["name"]: round(float(np.max(cell180_loss_db(
        sizes180, BAND, case["switch"], case["density"]))), 3) for case in cases}

    # LAT90 AND LAT45
    problem, (sizes90, sizes45) = optimise_pair(cases)
    sizes90, sizes45 = rounded(sizes90), rounded(sizes45)
    results = problem.evaluate(sizes90, sizes45)

    return {
        "generated_by": command,
        "band_hz": [float(BAND[0]), float(BAND[-1]), int(BAND.size)],
        "centre_hz": F0,
        "bottom_plate": BOTTOM_PLATE,
        "objective": objective(results),
        "evaluations": problem.evaluations,
        "cells": {
            "lat180": record180,
            "lat90": cell_record(sizes90),
            "lat45": cell_record(sizes45),
        },
        "cases": {case["name"]: {
            "switch_corner": case["corner"],
            "density_ff_per_um2": case["density"],
            "switch": case["switch"],
            "switch_from": case["switch_from"],
            "source_from": case["source_from"],
            "source_gamma_re": [float(value) for value in case["source_gamma"].real],
            "source_gamma_im": [float(value) for value in case["source_gamma"].imag],
            **results[case["name"]],
        } for case in cases},
    }


def report(path):
    data = json.loads(Path(path).read_text())
    print(f"made by: {data['generated_by']}")
    names = ("lx_nh", "cx_ff", "ly_nh", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    print(f"{'cell':8}" + "".join(f"{name:>13}" for name in names))
    for cell in ("lat180", "lat90", "lat45"):
        values = data["cells"][cell]
        print(f"{cell:8}" + "".join(f"{values[name]:13.3f}" for name in names))
    lat180 = data["cells"]["lat180"]
    print(f"lat180 scale {lat180['scale']}, loss at tt: " + ", ".join(
        f"{loss} dB at {freq}" for freq, loss in lat180["loss_tt_db"].items()))
    print(f"{'case':15}{'switch':>9}{'density':>9}{'phase_rms':>11}{'gain_rms':>10}"
          f"{'pair loss':>11}{'lat180 loss':>13}")
    for name, case in data["cases"].items():
        print(f"{name:15}{case['switch_corner']:>9}{case['density_ff_per_um2']:9.3f}"
              f"{case['phase_rms_deg']:11.3f}{case['gain_rms_db']:10.3f}"
              f"{case['loss_worst_db']:11.3f}{lat180['loss_worst_db'][name]:13.3f}")
    for name, case in data["cases"].items():
        print(f"{name}: switch from {case['switch_from']}; source {case['source_from']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m clupas.lattice")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("optimise", help="size lat180, lat90 and lat45")
    run.add_argument("--out", default="clupas/lattice_sizes.json")
    run.add_argument("--assumed-switch", action="store_true",
                     help="use the architecture's tt switch figures where a corner's file is missing")
    run.add_argument("--switch-dir", metavar="DIR",
                     help=f"folder of switch_CORNER.json (default {DESIGN_DIR.as_posix()})")
    run.add_argument("--assumed-source", type=float, metavar="OHMS",
                     help="resistive differential source where a corner's front end file is missing")
    show = commands.add_parser("report", help="print the recorded sizes and figures")
    show.add_argument("--sizes", default="clupas/lattice_sizes.json")
    arguments = parser.parse_args(argv)

    if arguments.command == "optimise":
        data = optimise(arguments, "python3 -m clupas.lattice " + " ".join(argv))
        Path(arguments.out).write_text(json.dumps(data, indent=1) + "\n")
        report(arguments.out)
    else:
        report(arguments.sizes)


if __name__ == "__main__":
    main()
