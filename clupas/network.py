import bisect
import functools
import math

import numpy as np

from clupas import coils

# PORTS
R0_PAIR = 100.0  # differential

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
MIM_SIDE_MAX = 30.0  # um, the kit's MIM generator stops here, so larger values are split into equal squares
MIM_SIDE_STEP = 0.01  # um
CD_MIN = 10e-15  # smaller explicit CD is dropped
BOTTOM_PLATE = 0.03  # estimate, fraction of the MIM's typical value

# WIRES AND DC RETURN
GROUND_RES = 20e3  # AP and AN to VSS, where a cell records none of its own
SWITCH_NODE_TAU = 10e-9  # each switch node to VSS with its switch off
CORE_WIRE_LOAD = 10e-15  # each port, inside the core
COIL_WIRE_LOAD = 15e-15  # each port, between the core and its coils
COUPLING_CAP = 10e-12  # output MIMs, each side
COUPLING_SQUARES = 4  # as drawn in the chain
COUPLING_SIDE = 35.2  # um

# SWITCHES
# architecture's nfet_01v8 figures, tt, 27 C
ASSUMED_SWITCH = {
    "ron_ohm_um": 780.0,
    "cds_ff_per_um": 0.05,
    "cterm_on_ff_per_um": 0.7,
    "cterm_off_ff_per_um": 0.7,
}
# an off switch's capacitance on its switch node, beside the MIM, F per um
SWITCH_NODE_CAP = (ASSUMED_SWITCH["cterm_off_ff_per_um"] + ASSUMED_SWITCH["cds_ff_per_um"]) * 1e-15


def switch_node_res(capacitance, width):
    """Resistance from a switch node to VSS, beside a MIM of capacitance and a switch of width um.

    The cores draw it on the poly grid (clupas.cores), within a few percent of this value."""
    return SWITCH_NODE_TAU / (capacitance + SWITCH_NODE_CAP * width)


SWITCH_KEYS = tuple(ASSUMED_SWITCH)
# simulated 2x2 tables per um, by width and frequency
TABLE_KEYS = ("g_on_s_per_um", "c_on_ff_per_um", "g_off_s_per_um", "c_off_ff_per_um")
# a short when on, open when off, no capacitance to ground
IDEAL_SWITCH = dict.fromkeys(SWITCH_KEYS, 0.0)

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


# SWITCH
def _interpolate(axis_values, point, table):
    """Linear in one axis, held at the ends."""
    axis_values = np.asarray(axis_values, dtype=float)
    point = np.clip(point, axis_values[0], axis_values[-1])
    upper = np.clip(np.searchsorted(axis_values, point, side="right"), 1, axis_values.size - 1)
    lower = upper - 1
    t = (point - axis_values[lower]) / (axis_values[upper] - axis_values[lower])
    t = np.reshape(t, np.shape(t) + (1,) * (table.ndim - 1))
    return table[lower] * (1 - t) + table[upper] * t


def _bracket(axis_values, point):
    """Indices and weight of linear interpolation at one point, held at the ends."""
    point = min(max(point, axis_values[0]), axis_values[-1])
    upper = min(max(bisect.bisect_right(axis_values, point), 1), len(axis_values) - 1)
    lower = upper - 1
    return lower, upper, (point - axis_values[lower]) / (axis_values[upper] - axis_values[lower])


def switch_table_at(switch, width, freq, keys=TABLE_KEYS):
    """Per-um 2x2 conductance (S) and capacitance (F) of each state at one width."""
    widths = np.asarray(switch["widths_um"], dtype=float)
    table_freq = np.asarray(switch["freq_hz"], dtype=float)
    freq = np.asarray(freq, dtype=float)
    on_grid = freq.shape == table_freq.shape and np.allclose(freq, table_freq, rtol=1e-12, atol=0)
    lower, upper, t = _bracket(widths, float(width))
    out = {}
    for key in keys:
        table = np.asarray(switch[key], dtype=float)  # width, frequency, row, column
        at_width = table[lower] * (1 - t) + table[upper] * t
        if on_grid:
            values = at_width
        else:
            values = _interpolate(table_freq, freq.ravel(), at_width).reshape(
                freq.shape + (2, 2))
        out[key[:key.index("_", 2)]] = values * (1e-15 if key.startswith("c") else 1.0)
    return out


def switch_on_grid(switch, freq):
    """The switch with its tables resampled to freq, so that a search interpolates in width only."""
    if "widths_um" not in switch:
        return switch
    freq = np.asarray(freq, dtype=float)
    table_freq = np.asarray(switch["freq_hz"], dtype=float)
    out = dict(switch, freq_hz=freq)
    for key in TABLE_KEYS:
        by_freq = np.moveaxis(np.asarray(switch[key], dtype=float), 1, 0)
        out[key] = np.moveaxis(_interpolate(table_freq, freq, by_freq), 0, 1)
    return out


def pi_figures(at):
    """Ron, Cds and terminal capacitances seen from the drain, in the record's units."""
    return {
        "ron_ohm_um": float(-1 / at["g_on"][..., 1, 0]),
        "cds_ff_per_um": float(-at["c_off"][..., 1, 0] * 1e15),
        "cterm_on_ff_per_um": float((at["c_on"][..., 0, 0] + at["c_on"][..., 1, 0]) * 1e15),
        "cterm_off_ff_per_um": float((at["c_off"][..., 0, 0] + at["c_off"][..., 1, 0]) * 1e15),
    }


def switch_admittance(switch, on, width, jw):
    """2x2 admittance of one switch, drain (lattice port) first, source (inner node) second.

    The simulated matrices are used where the characterisation gives them,
    interpolated in width and frequency, because the FET's charge partition
    leaves the switch asymmetric and non-reciprocal at Vds = 0 and its losses
    per um grow with width; otherwise a symmetric pi of Ron or Cds with one
    terminal capacitance.
    """
    label = "on" if on else "off"
    if "widths_um" in switch:
        freq = np.imag(jw) / (2 * math.pi)
        at = switch_table_at(switch, width, freq,
                             (f"g_{label}_s_per_um", f"c_{label}_ff_per_um"))
        y = width * (at["g_" + label] + jw[..., None, None] * at["c_" + label])
        return [[y[..., row, column] for column in (0, 1)] for row in (0, 1)]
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
    """A MIM sized for capacitance at typical, as drawn (side on its grid) at a density."""
    if capacitance <= 0:
        return capacitance
    count, side = mim_squares(capacitance)
    side = round(side / MIM_SIDE_STEP) * MIM_SIDE_STEP
    return count * density * (side + mim_dw(density)) ** 2 * 1e-15


def coil_impedance(inductance, freq, lossy=True, q=COIL_Q):
    resistance = 2 * math.pi * COIL_Q_FREQ * inductance / q if lossy else 0.0
    return resistance + 2j * math.pi * freq * inductance


@functools.lru_cache(maxsize=4096)
def coil_capacitances(inductance, trace=None):
    """C across and C to ground at each end of the coil's planned spiral, F."""
    pi = coils.pi_model(inductance, trace)
    return pi["c_across_f"], pi["c_ground_f"]


def stamp_coil(stamp, a, b, inductance, freq, lossy=True, q=COIL_Q, trace=None,
               capacitance=True, drawn_as=None):
    """The pi coil between nodes a and b; a lossless coil has no capacitance either.

    drawn_as, an inductance, keeps the capacitances of that coil's spiral, as for a drawn
    coil whose inductance is off."""
    jw = 2j * math.pi * np.asarray(freq, dtype=float)
    across, ground = coil_capacitances(drawn_as or inductance, trace) \
        if lossy and capacitance else (0.0, 0.0)
    stamp(a, b, 1 / coil_impedance(inductance, freq, lossy, q) + jw * across)
    stamp(a, None, jw * ground)
    stamp(b, None, jw * ground)


def coil_shunt_admittance(inductance, freq, q=COIL_Q, trace=None, capacitance=True):
    """Differential admittance of a pi coil across a balanced line."""
    jw = 2j * math.pi * np.asarray(freq, dtype=float)
    across, ground = coil_capacitances(inductance, trace) if capacitance else (0.0, 0.0)
    return 1 / coil_impedance(inductance, freq, q=q) + jw * (across + ground / 2)


# TWO-PORT ARITHMETIC
def s_from_y(y, r0):
    eye = np.eye(y.shape[-1])
    return np.linalg.solve(eye + r0 * y, eye - r0 * y)


def abcd_from_y(y):
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    det = y11 * y22 - y12 * y21
    return np.stack([np.stack([-y22, -np.ones_like(y21)], -1),
                     np.stack([-det, -y11], -1)], -2) / y21[..., None, None]


def y_from_abcd(abcd):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    det = a * d - b * c
    return np.stack([np.stack([d, -det], -1), np.stack([-np.ones_like(b), a], -1)],
                    -2) / b[..., None, None]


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


def abcd_from_s(s, r0):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = r0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * r0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


# LATTICE WITH PARASITICS
def stamper(y):
    """Adds an admittance between two nodes of y, or from one node to ground (b None)."""
    def stamp(a, b, admittance):
        y[:, a, a] += admittance
        if b is None:
            return
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance
    return stamp


def lattice_admittance(sizes, state, freq, switch, density=DENSITY_TYPICAL, parasitics=True,
                       straps=None, drawn=None, coil_q=COIL_Q, coil_capacitance=True):
    """Nodal admittance of AP AN BP BN: coils, switches, MIMs and wire loads.

    Each arm is the coil across (switch, inner node, MIM, strap). The inner node is
    eliminated arm by arm, and an ideal on switch merges it with the port. straps
    gives each arm kind's strap resistance and inductance, in series with its MIM.
    drawn, a calibrated layout record, replaces the schematic's wire loads and bottom
    plates with the drawn core's parasitics.
    """
    if drawn is not None:
        return drawn_admittance(sizes, state, freq, switch, density, drawn, straps, coil_q,
                                coil_capacitance)
    freq = np.asarray(freq, dtype=float)
    jw = 2j * math.pi * freq
    y = np.zeros((freq.size, 4, 4), dtype=complex)
    loads = 1.0 if parasitics else 0.0
    ideal = switch["ron_ohm_um"] == 0

    stamp = stamper(y)

    # port loads
    for node in (AP, AN, BP, BN):
        stamp(node, None, jw * (CORE_WIRE_LOAD + COIL_WIRE_LOAD) * loads)
    for node in (AP, AN):
        stamp(node, None, loads / sizes.get("ground_res", GROUND_RES) + 0 * jw)

    # arms
    for port_switch, port_mim, kind in ARMS:
        tag = "x" if kind == "series" else "y"
        width = sizes["w_" + kind]
        on = (state == STATE_B) == (kind == "series")
        if parasitics:
            mim, cd = mim_at(sizes["c" + tag], density), mim_at(sizes["cd"], density)
        else:
            mim, cd = sizes["c" + tag], sizes["cd"]
        stamp_coil(stamp, port_switch, port_mim, sizes["l" + tag], freq, parasitics, coil_q,
                   sizes.get("l" + tag + "_trace"), coil_capacitance)

        # inner node: switch source, CD, MIM bottom plate
        y_mim = jw * mim
        if straps is not None:
            y_mim = 1 / (1 / y_mim + strap_impedance(straps[kind], freq))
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


def strap_impedance(strap, freq):
    return strap["r_ohm"] + 2j * math.pi * np.asarray(freq, dtype=float) * strap["l_nh"] * 1e-9


def lattice_network(sizes, state, freq, switch, density=DENSITY_TYPICAL, r0=R0_PAIR,
                    parasitics=True, straps=None, drawn=None):
    y4 = lattice_admittance(sizes, state, freq, switch, density, parasitics, straps, drawn)
    return s_from_y(differential_y(y4), r0)


def lattice_abcd(sizes, state, freq, switch, density=DENSITY_TYPICAL, straps=None, drawn=None):
    return abcd_from_y(differential_y(lattice_admittance(sizes, state, freq, switch, density,
                                                         straps=straps, drawn=drawn)))


# DRAWN CORES
# The extraction's capacitances, as linear terms in what the sizes set: MIM area and
# perimeter, switch width and arm kind. Each term is fitted over the drawn cores'
# extracted netlists and kept in the sizes file under "drawn".
ARM_NAMES = ("sp", "sn", "cp", "cn")  # in the order of ARMS
FEED = "port"  # the A feed of a drawn core, common to both arms, where the layout gives it
DRAWN_TERMS = {
    "plate": ("area", "perimeter"),  # MIM port to inner node, beside the MIM
    "bus": ("width", "one"),  # switch port to inner node, drain and source buses
    "inner": ("area", "width", "series", "cross"),  # inner node to ground
    "gate": ("width", "series", "cross"),  # switch gate to ground
    "port_a": ("width", "one"),  # switch-side pins of a node to ground, over its switches
    "port_b": ("area", "one"),  # MIM port to ground, area of the squares on it
    "crossing": ("one",),  # between the two cross arms' inner nodes
    "junction": ("width",),  # each switch terminal to ground, beyond the switch bench's junctions
}
DRAWN_UNITS = {"area": "ff_per_um2", "perimeter": "ff_per_um", "width": "ff_per_um",
               "one": "ff", "series": "ff", "cross": "ff"}


def arm_features(area, perimeter, width, kind):
    return {"area": area, "perimeter": perimeter, "width": width, "one": 1.0,
            "series": float(kind == "series"), "cross": float(kind == "cross")}


def read_drawn(data, where="sizes file"):
    """The drawn model's terms from a sizes file; a missing or garbled record fails."""
    try:
        record = data["drawn"]
        for term, names in DRAWN_TERMS.items():
            for name in names:
                value = float(record[term][f"{name}_{DRAWN_UNITS[name]}"])
                if not math.isfinite(value):
                    raise ValueError(f"{term} {name} is {value}")
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"the {where} holds no usable drawn model ({error!r})") from None
    return record


def drawn_capacitance(drawn, term, features):
    """One term of the drawn model in F."""
    return sum(drawn[term][f"{name}_{DRAWN_UNITS[name]}"] * features[name]
               for name in DRAWN_TERMS[term]) * 1e-15


def sized_arm_features(sizes, kind):
    count, side = mim_squares(sizes["c" + ("x" if kind == "series" else "y")])
    side = round(side / MIM_SIDE_STEP) * MIM_SIDE_STEP
    return arm_features(count * side * side, 4 * count * side, sizes["w_" + kind], kind)


def drawn_admittance(sizes, state, freq, switch, density, drawn, straps=None, coil_q=COIL_Q,
                     coil_capacitance=True):
    """Nodal admittance of AP AN BP BN for a drawn core and its coils.

    Nodes beyond the four pads: the A feed's far end on each side (the switch row),
    then the four inner nodes, all eliminated at the end. The feed (straps "port")
    is common to the two arms of its side, so it is not folded into their straps.
    Half of each gate's capacitance to ground is put on each switch terminal,
    because the gate follows the channel through the device's own Cgs and Cgd.
    """
    if sizes["cd"] >= CD_MIN:
        raise ValueError("the drawn cores carry no CD MIM")
    freq = np.asarray(freq, dtype=float)
    jw = 2j * math.pi * freq
    feed = straps.get(FEED) if straps is not None else None
    row_a = {AP: 4, AN: 5} if feed is not None else {AP: AP, AN: AN}
    inner = {arm: 4 + len(set(row_a.values()) - {AP, AN}) + index
             for index, arm in enumerate(ARM_NAMES)}
    size = max(inner.values()) + 1
    y = np.zeros((freq.size, size, size), dtype=complex)

    stamp = stamper(y)

    # pads and feeds
    for node in (AP, AN):
        width = sum(sizes["w_" + kind] for port_switch, _, kind in ARMS if port_switch == node)
        stamp(node, None, 1 / sizes.get("ground_res", GROUND_RES) + jw * (COIL_WIRE_LOAD + drawn_capacitance(
            drawn, "port_a", arm_features(0, 0, width, None))))
        if feed is not None:
            stamp(node, row_a[node], 1 / strap_impedance(feed, freq))
    for node in (BP, BN):
        area = sum(sized_arm_features(sizes, kind)["area"]
                   for _, port_mim, kind in ARMS if port_mim == node)
        stamp(node, None, jw * (COIL_WIRE_LOAD + drawn_capacitance(
            drawn, "port_b", arm_features(area, 0, 0, None))))

    # arms
    for (port_switch, port_mim, kind), arm in zip(ARMS, ARM_NAMES):
        tag = "x" if kind == "series" else "y"
        features = sized_arm_features(sizes, kind)
        on = (state == STATE_B) == (kind == "series")
        stamp_coil(stamp, port_switch, port_mim, sizes["l" + tag], freq, q=coil_q,
                   trace=sizes.get("l" + tag + "_trace"), capacitance=coil_capacitance)
        p, node = row_a[port_switch], inner[arm]

        y_mim = jw * (mim_at(sizes["c" + tag], density)
                      + drawn_capacitance(drawn, "plate", features))
        if straps is not None:
            y_mim = 1 / (1 / y_mim + strap_impedance(straps[kind], freq))
        stamp(node, port_mim, y_mim)
        stamp(p, node, jw * drawn_capacitance(drawn, "bus", features))
        gate = jw * drawn_capacitance(drawn, "gate", features) / 2
        junction = jw * drawn_capacitance(drawn, "junction", features)
        stamp(p, None, gate + junction)
        stamp(node, None, gate + junction + jw * drawn_capacitance(drawn, "inner", features)
              + 1 / switch_node_res(sizes["c" + tag], sizes["w_" + kind]))

        (a11, a12), (a21, a22) = switch_admittance(switch, on, sizes["w_" + kind], jw)
        y[:, p, p] += a11
        y[:, p, node] += a12
        y[:, node, p] += a21
        y[:, node, node] += a22
    stamp(inner["cp"], inner["cn"], jw * drawn_capacitance(
        drawn, "crossing", arm_features(0, 0, 0, "cross")))

    # inner nodes and feed ends out
    kept, dropped = slice(0, 4), slice(4, size)
    return y[:, kept, kept] - y[:, kept, dropped] @ np.linalg.solve(
        y[:, dropped, dropped], y[:, dropped, kept])


def coupling_abcd(freq, density=DENSITY_TYPICAL):
    # bottom plates face the lattice
    jw = 2j * math.pi * np.asarray(freq, dtype=float)
    count, side = COUPLING_SQUARES, COUPLING_SIDE
    cap = count * density * (side + mim_dw(density)) ** 2 * 1e-15
    return cascade(abcd_shunt(jw * BOTTOM_PLATE * COUPLING_CAP / 2), abcd_series(2 / (jw * cap)))

