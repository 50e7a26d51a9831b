import math

# Square spiral on the top metal, by the modified Wheeler expression of Mohan, del Mar
# Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances",
# section II). An area estimate only: the coils are lumped models and are not drawn, and
# nothing here checks the Q of 12.
MU0 = 4e-7 * math.pi
K1 = 2.34  # square spiral
K2 = 2.75
TRACE = 10.0  # um
SPACE = 2.0  # um
FILL_MIN = 0.3  # inner over outer diameter, so that the turns stay off the field's centre
KEEP_OUT = 20.0  # um on every side, to the next coil or the core
TURNS = (2, 3, 4, 5, 6)


def spiral_inductance(outer, turns, trace=TRACE, space=SPACE):
    """Inductance (H) of a square spiral of outer diameter outer (um)."""
    inner = outer - 2 * turns * trace - 2 * (turns - 1) * space
    if inner <= 0:
        raise ValueError(f"a {turns}-turn spiral does not fit in {outer} um")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + K2 * fill)


def outer_diameter(inductance, turns, trace=TRACE, space=SPACE):
    """Outer diameter (um) of the square spiral of the given inductance (H), by bisection."""
    low = 2 * turns * trace + 2 * (turns - 1) * space + 1e-6
    high = 5000.0
    if spiral_inductance(high, turns, trace, space) < inductance:
        raise ValueError(f"{inductance * 1e9:.2f} nH needs more than {high} um in {turns} turns")
    for _ in range(100):
        middle = (low + high) / 2
        if spiral_inductance(middle, turns, trace, space) < inductance:
            low = middle
        else:
            high = middle
    return high


def coil_area(inductance):
    """Least area (um2) with keep-out over the turn counts whose spiral stays hollow."""
    areas = []
    for turns in TURNS:
        outer = outer_diameter(inductance, turns)
        inner = outer - 2 * turns * TRACE - 2 * (turns - 1) * SPACE
        if inner >= FILL_MIN * outer:
            areas.append((outer + 2 * KEEP_OUT) ** 2)
    if not areas:
        raise ValueError(f"no hollow spiral of {inductance * 1e9:.2f} nH")
    return min(areas)


# PI MODEL
# Physical spiral model of Yue and Wong ("Physical modeling of spiral inductors on silicon",
# sections II and III): the trace's skin-effect resistance, half the trace's oxide capacitance
# to the substrate at each end, and the underpass overlap across the coil. The kit's metal-5
# area capacitance stands for the whole oxide stack, and the substrate under it is taken as
# grounded, so its resistance and capacitance are left out.
Q = 12.0
Q_FREQ = 3e9
SHEET_M5 = 0.029  # ohm per square at typical
THICKNESS_M5 = 1.26e-6  # m
CAP_M5_SUBSTRATE = 6.32e-18  # F per um2
CAP_M5_M4 = 68.33e-18  # F per um2, the underpass on metal 4
TRACES = (10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 23.0, 26.0, 30.0)  # um


def trace_length(outer, turns, trace=TRACE, space=SPACE):
    """Length (um) of a square spiral's trace, four sides a turn at the mean diameter."""
    inner = outer - 2 * turns * trace - 2 * (turns - 1) * space
    return 4 * turns * (outer + inner) / 2


def skin_resistance(length, trace, freq=Q_FREQ):
    """Series resistance (ohm) of a metal-5 trace at freq, current within a skin depth."""
    resistivity = SHEET_M5 * THICKNESS_M5
    depth = math.sqrt(resistivity / (math.pi * freq * MU0))
    effective = depth * (1 - math.exp(-THICKNESS_M5 / depth))
    return resistivity * length * 1e-6 / (trace * 1e-6 * effective)


def q_resistance(inductance, q=Q, freq=Q_FREQ):
    """Series resistance that gives the coil its Q at freq, as the specification sets it."""
    return 2 * math.pi * freq * inductance / q


def spiral(inductance, trace=TRACE, space=SPACE, turns=None):
    """Geometry of the hollow spiral with the least oxide capacitance, or of the turns given."""
    choices = []
    for count in (turns,) if turns else TURNS:
        try:
            outer = outer_diameter(inductance, count, trace, space)
        except ValueError:
            continue
        inner = outer - 2 * count * trace - 2 * (count - 1) * space
        if inner < FILL_MIN * outer:
            continue
        length = trace_length(outer, count, trace, space)
        choices.append({"turns": count, "trace_um": trace, "space_um": space,
                        "outer_um": outer, "inner_um": inner, "length_um": length})
    if not choices:
        raise ValueError(f"no hollow spiral of {inductance * 1e9:.2f} nH with a {trace} um trace")
    return min(choices, key=lambda geometry: geometry["length_um"] * geometry["trace_um"])


def narrowest_trace(inductance, q=Q):
    """The narrowest trace of TRACES whose spiral reaches Q at 3 GHz by its own resistance.

    A small coil on metal 5 reaches Q 12 with no trace listed, and then takes the widest,
    which comes nearest."""
    for trace in TRACES:
        try:
            geometry = spiral(inductance, trace)
        except ValueError:
            continue
        if skin_resistance(geometry["length_um"], trace) <= q_resistance(inductance, q):
            return trace
    return TRACES[-1]


def pi_model(inductance, trace=None, q=Q):
    """L, R, C across and C to ground at each end of a coil, from its planned spiral.

    R gives exactly the coil's Q at 3 GHz. The trace, if not given, is the narrowest that
    reaches that Q by its own skin-effect resistance, and q_reached says whether it does."""
    trace = trace or narrowest_trace(inductance, q)
    geometry = spiral(inductance, trace)
    length, turns = geometry["length_um"], geometry["turns"]
    trace_resistance = skin_resistance(length, trace)
    return dict(geometry,
                l_h=inductance,
                r_ohm=q_resistance(inductance, q),
                trace_r_ohm=trace_resistance,
                q_reached=trace_resistance <= q_resistance(inductance, q),
                c_ground_f=0.5 * length * trace * CAP_M5_SUBSTRATE,
                c_across_f=turns * trace ** 2 * CAP_M5_M4)


def self_resonance(pi):
    """Self-resonance (Hz) with one end grounded: L against the capacitance at the other end."""
    return 1 / (2 * math.pi * math.sqrt(pi["l_h"] * (pi["c_ground_f"] + pi["c_across_f"])))


def grounded_q(pi, freq=Q_FREQ):
    """Q at freq of the pi with one end grounded, as a one-port at the other end."""
    w = 2 * math.pi * freq
    admittance = (1 / complex(pi["r_ohm"], w * pi["l_h"])
                  + 1j * w * (pi["c_across_f"] + pi["c_ground_f"]))
    return -admittance.imag / admittance.real


# COIL POSITIONS
def positions(data):
    """Each coil position of the sizes file: name, inductance (H) and trace (um or None)."""
    rows = [("input coil", data["input_coil"]["l_nh"] * 1e-9, data["input_coil"].get("trace_um"))]
    for cell in ("lat180", "lat90", "lat45"):
        record = data["cells"][cell]
        kinds = (("arms", "lx"),) if record["lx_nh"] == record["ly_nh"] else (
            ("series arms", "lx"), ("cross arms", "ly"))
        for label, key in kinds:
            rows.append((f"{cell} {label}", record[key + "_nh"] * 1e-9,
                         record.get(key + "_trace_um")))
    for place, record in data.get("links", {}).items():
        rows.append((f"{place} link, each line", record["l_nh"] * 1e-9, record.get("trace_um")))
    return rows


def table(data):
    lines = ["| Position | L | Spiral | R | Q at 3 GHz, series | Q at 3 GHz, one end grounded "
             "| C to ground, each end | C across | Self-resonance, one end grounded | Area with keep-out |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, inductance, trace in positions(data):
        pi = pi_model(inductance, trace)
        spiral_text = (f"{pi['turns']} turns, {pi['trace_um']:g} um, {pi['outer_um']:.0f} um"
                       + ("" if pi["q_reached"] else ", Q 12 not reached by metal 5"))
        lines.append(
            f"| {name} | {inductance * 1e9:.3f} nH | {spiral_text} | {pi['r_ohm']:.2f} ohm "
            f"| {Q:g} | {grounded_q(pi):.1f} | {pi['c_ground_f'] * 1e15:.0f} fF "
            f"| {pi['c_across_f'] * 1e15:.0f} fF | {self_resonance(pi) / 1e9:.2f} GHz "
            f"| {(pi['outer_um'] + 2 * KEEP_OUT) ** 2 / 1e6:.3f} mm2 |")
    return "\n".join(lines)


if __name__ == "__main__":
    import json
    import sys

    print(table(json.loads(open(sys.argv[1] if len(sys.argv) > 1
                                else "clupas/lattice_sizes.json").read())))
