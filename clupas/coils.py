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
