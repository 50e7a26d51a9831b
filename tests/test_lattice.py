import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import cores, lattice, measure, model, network, pair  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "clupas" / "lattice_sizes.json"
ANGLES = (180.0, 90.0, 45.0, 22.5)


# HELPERS

def step_deg(values, w):
    """Phase of state B against state A."""
    a = network.ideal_cell_s(values, network.STATE_A, w)[..., 1, 0]
    b = network.ideal_cell_s(values, network.STATE_B, w)[..., 1, 0]
    return np.angle(b / a, deg=True)


def lossless_abcd(values, state, freq, r0=network.R0_PAIR):
    sizes = lattice.denormalise(values, r0)
    sizes.update(w_series=100.0, w_cross=100.0)
    y4 = network.lattice_admittance(sizes, state, freq, network.IDEAL_SWITCH, parasitics=False)
    return network.abcd_from_y(network.differential_y(y4))


def equation_pair_codes(freq):
    cells = [[lossless_abcd(lattice.design_equations(theta), state, freq)
              for state in (network.STATE_A, network.STATE_B)] for theta in (90, 45)]
    codes = []
    for code in range(8):
        abcd = network.cascade(cells[0][code >> 1 & 1], cells[1][code & 1])
        codes.append((-1) ** (code >> 2) * network.s_from_abcd(abcd, network.R0_PAIR)[:, 1, 0])
    return np.array(codes)


@pytest.fixture(scope="module")
def recorded():
    return lattice.read_sizes(SIZES)


# DESIGN EQUATIONS

@pytest.mark.parametrize("theta", ANGLES)
def test_cd_zero_gives_classical_lattice(theta):
    u = math.tan(math.radians(theta) / 4)
    values = lattice.design_equations(theta)
    assert values["lx"] == pytest.approx(u, rel=1e-12)
    assert values["cx"] == pytest.approx(2 / u, rel=1e-12)
    assert values["ly"] == pytest.approx(1 / u, rel=1e-12)
    assert values["cy"] == pytest.approx(2 * u, rel=1e-12)


def test_ninety_degree_cell_known_values():
    # u = tan(22.5 deg) = sqrt(2) - 1; 100 ohm at 2.828427 GHz
    values = lattice.design_equations(-90)
    assert values["lx"] == pytest.approx(0.4142136, rel=1e-6)
    assert values["cx"] == pytest.approx(4.8284271, rel=1e-6)
    sizes = lattice.denormalise(values, 100.0)
    assert sizes["lx"] == pytest.approx(2.330770e-9, rel=1e-5)
    assert sizes["cx"] == pytest.approx(2.716945e-12, rel=1e-5)
    assert sizes["ly"] == pytest.approx(13.584724e-9, rel=1e-5)
    assert sizes["cy"] == pytest.approx(0.4661540e-12, rel=1e-5)


@pytest.mark.parametrize("theta", ANGLES)
@pytest.mark.parametrize("cd", (0.0, 0.1, 0.5))
def test_ideal_lattice_steps_theta_at_centre(theta, cd):
    values = lattice.design_equations(theta, cd)
    for state in (network.STATE_A, network.STATE_B):
        s = network.ideal_cell_s(values, state, np.array([1.0]))[0]
        assert abs(s[1, 0]) == pytest.approx(1.0, abs=1e-9)
        assert abs(s[0, 0]) < 1e-9
    # state B leads state A by theta, each half of it from 0 degrees
    state_a = network.ideal_cell_s(values, network.STATE_A, np.array([1.0]))[0, 1, 0]
    assert np.angle(state_a, deg=True) == pytest.approx(-theta / 2, abs=1e-9)
    assert step_deg(values, np.array([1.0]))[0] % 360 == pytest.approx(theta, abs=1e-9)


def test_equation_lattice_is_not_all_pass_off_centre():
    # parallel-resonant arms are duals only at the centre frequency
    values = lattice.design_equations(45)
    w = np.array([0.8])
    s21 = network.ideal_cell_s(values, network.STATE_B, w)[:, 1, 0]
    assert abs(s21[0]) < 0.99
    assert abs(step_deg(values, w)[0] - 45) > 3


@pytest.mark.parametrize("theta", ANGLES)
@pytest.mark.parametrize("cd", (0.05, 0.2, 0.5))
def test_cd_absorbed_arms_equal_ideal_arms_at_centre(theta, cd):
    ideal = lattice.design_equations(theta)
    absorbed = lattice.design_equations(theta, cd)
    assert absorbed["cx"] > ideal["cx"] and absorbed["lx"] < ideal["lx"]
    for arm in ("x", "y"):
        for state in (network.STATE_A, network.STATE_B):
            z_ideal = network.arm_impedance(ideal, arm, state, 1.0)
            z_absorbed = network.arm_impedance(absorbed, arm, state, 1.0)
            assert abs(z_absorbed / z_ideal - 1) < 0.01
            assert abs(z_absorbed / z_ideal - 1) < 1e-9


def test_dual_arms_are_all_pass_at_every_frequency():
    w = np.linspace(0.3, 3.0, 50)
    y_series = 1 / (1j * w * 0.7) + 1j * w * 0.4  # any reactance
    for r0 in (1.0, 100.0):
        y_cross = 1 / (r0 * r0 * y_series)
        s21 = network.ideal_lattice_s(y_series, y_cross, r0)[:, 1, 0]
        assert np.max(np.abs(np.abs(s21) - 1)) < 1e-9


@pytest.mark.parametrize("theta", (180.0, 90.0, 45.0))
@pytest.mark.parametrize("cd", (0.0, 0.3))
def test_lossless_nodal_lattice_matches_ideal(theta, cd):
    # the nodal model with ideal switches and lossless coils, both states
    values = lattice.design_equations(theta, cd)
    sizes = lattice.denormalise(values, network.R0_PAIR)
    sizes.update(w_series=100.0, w_cross=100.0)
    freq = np.array([lattice.F0, 2.5e9, 3.5e9])
    for state in (network.STATE_A, network.STATE_B):
        s = network.lattice_network(sizes, state, freq, network.IDEAL_SWITCH, parasitics=False)
        ideal = network.ideal_cell_s(values, state, freq / lattice.F0)
        assert abs(abs(s[0, 1, 0]) - 1) < 1e-9
        assert np.max(np.abs(s - ideal)) < 1e-9


# BAND EDGE OF THE EQUATION PAIR

def test_equation_pair_fails_at_band_edge(capsys):
    values = lattice.design_equations(45)
    w = np.array([2.0e9]) / lattice.F0
    state_b = network.ideal_cell_s(values, network.STATE_B, w)[0, 1, 0]
    step = step_deg(values, w)[0]
    codes = equation_pair_codes(np.array([2.0e9, 2.2e9]))
    rms = measure.phase_rms_deg(codes)
    with capsys.disabled():
        print(f"\nequation lat45 at 2.0 GHz: step {step:.2f} deg, state B "
              f"{20 * math.log10(abs(state_b)):.2f} dB; equation pair RMS phase error "
              f"{rms[0]:.1f} deg at 2.0 GHz, {rms[1]:.2f} deg at 2.2 GHz")
    assert step == pytest.approx(113.7, abs=0.3)
    assert 20 * math.log10(abs(state_b)) == pytest.approx(-11.3, abs=0.15)
    assert rms[0] == pytest.approx(61.4, abs=1.0)
    assert rms[1] == pytest.approx(10.3, abs=0.3)


# MIM LAYOUT

def test_mim_squares_reproduce_value():
    for c_ff in (60.0, 533.3, 3224.0, 3521.3, 11683.2):
        count, side = network.mim_squares(c_ff * 1e-15)
        assert side <= network.MIM_SIDE_MAX + 1e-9
        assert count * 2.0 * (side + 0.15) ** 2 == pytest.approx(c_ff, rel=1e-9)
    assert network.mim_squares(3521.3e-15) == (2, pytest.approx(29.5203, abs=1e-4))


def test_mim_corners_move_density_and_edge():
    # two squares drawn at 29.52 um, at 2.231 fF/um2 with 0.245 um and 1.778 with 0.055 um
    assert network.mim_at(3521.3e-15, network.DENSITY_HIGH) == pytest.approx(3953.13e-15, rel=1e-5)
    assert network.mim_at(3521.3e-15, network.DENSITY_LOW) == pytest.approx(3110.36e-15, rel=1e-5)
    assert network.mim_at(3521.3e-15, network.DENSITY_TYPICAL) == pytest.approx(3521.24e-15,
                                                                                rel=1e-5)


def test_junctions_known_answer():
    # 100 um in 20 fingers of 5 um: 10.5 strips of 0.29 um each side
    assert cores.junctions(100.0, 20) == (pytest.approx(15.225), pytest.approx(11.09))


# CORNER INPUTS

def test_missing_switch_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        lattice.load_switch("tt", directory=tmp_path)


def test_garbled_switch_file_fails(tmp_path):
    (tmp_path / "switch_tt.json").write_text('{"ron_ohm_um": "fast"}')
    with pytest.raises(SystemExit, match="garbled"):
        lattice.load_switch("tt", directory=tmp_path)
    (tmp_path / "switch_tt.json").write_text(json.dumps(
        {**network.ASSUMED_SWITCH, "c_on_ff_per_um": [[1, 0], [0, 1]]}))
    with pytest.raises(SystemExit, match="part of"):
        lattice.load_switch("tt", directory=tmp_path)


def test_front_end_file_wins_over_assumed_source(tmp_path):
    # a 100 ohm load written at 50 ohm reads 1/3 there and 0 at 100 ohm
    frequency = skrf.Frequency(1, 5, 9, unit="GHz")
    load = skrf.Network(frequency=frequency, s=np.full((9, 1, 1), 1 / 3), z0=50,
                        name="frontend_tt")
    load.write_touchstone(str(tmp_path / "frontend_tt"))
    gamma, source = lattice.load_source("tt", assumed_ohms=300.0, directory=tmp_path)
    assert source.endswith("frontend_tt.s1p")
    assert np.max(np.abs(gamma)) < 1e-9


def test_missing_front_end_needs_an_assumption(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        lattice.load_source("tt", directory=tmp_path)
    gamma, source = lattice.load_source("tt", assumed_ohms=300.0, directory=tmp_path)
    assert gamma[0] == pytest.approx(0.5)
    assert source.startswith("assumed")


def switch_table(widths, freq, value):
    """Tables whose every entry is value(width, frequency)."""
    grid = np.array([[value(width, f) for f in freq] for width in widths])
    table = {key: np.repeat(np.repeat(grid[:, :, None, None], 2, 2), 2, 3)
             for key in network.TABLE_KEYS}
    return {**network.ASSUMED_SWITCH, **table, "widths_um": np.array(widths, dtype=float),
            "freq_hz": np.array(freq, dtype=float)}


def test_switch_table_interpolates_in_width_and_frequency():
    switch = switch_table((20.0, 100.0, 600.0), (2e9, 4e9), lambda w, f: w + f / 1e9)
    at = network.switch_table_at(switch, 60.0, np.array([3e9, 1e9, 5e9]))
    assert at["g_on"][:, 0, 0] == pytest.approx([63.0, 62.0, 64.0])  # held beyond the band
    assert at["c_off"][0, 1, 1] == pytest.approx(63e-15)
    # per-um figures at the ends of the grid, times the width
    y_small = network.switch_admittance(switch, True, 20.0, np.array([2j * math.pi * 2e9]))
    y_wide = network.switch_admittance(switch, True, 600.0, np.array([2j * math.pi * 2e9]))
    assert y_small[0][1][0].real == pytest.approx(20 * 22)
    assert y_wide[1][0][0].real == pytest.approx(600 * 602)


def test_switch_admittance_keeps_the_matrix_unsymmetric():
    switch = switch_table((20.0, 600.0), (2e9, 4e9), lambda w, f: 1.0)
    switch["c_off_ff_per_um"] = np.broadcast_to(np.array([[0.6, -0.09], [-0.06, 0.5]]),
                                                (2, 2, 2, 2)).copy()
    jw = np.array([2j * math.pi * 3e9])
    (a11, a12), (a21, a22) = network.switch_admittance(switch, False, 100.0, jw)
    assert a12.imag / a21.imag == pytest.approx(1.5)
    assert a11.imag / a22.imag == pytest.approx(1.2)


def test_switch_tables_must_cover_the_widths(tmp_path):
    switch = switch_table((50.0, 600.0), (2e9, 4e9), lambda w, f: 1.0)
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in switch.items()}
    (tmp_path / "switch_tt.json").write_text(json.dumps(record))
    with pytest.raises(SystemExit, match="do not cover"):
        lattice.load_switch("tt", directory=tmp_path)
    record["widths_um"] = [20.0, 600.0]
    record["g_on_s_per_um"] = record["g_on_s_per_um"][:1]
    (tmp_path / "switch_tt.json").write_text(json.dumps(record))
    with pytest.raises(SystemExit, match="not a finite table"):
        lattice.load_switch("tt", directory=tmp_path)


def test_switch_bench_draws_switches_as_the_generator():
    # the bench's figures stand for the cores' switches only if both are drawn alike, and
    # the bench simulates them as the extraction gives them, one device a finger
    deck = (ROOT / "benches" / "switch.sp").read_text()
    instances = re.findall(r"^xdrain\d+ .* switch_dut width=(\S+) fingers=(\S+) lg=(\S+)$",
                           deck, re.M)
    widths = [float(width) for width, *_ in instances]
    assert widths[0] <= lattice.WIDTH_MIN and widths[-1] >= lattice.WIDTH_MAX
    assert len(re.findall(r"^xsource\d+ ", deck, re.M)) == len(widths)
    for width, count, length in instances:
        width = float(width)
        assert int(count) == cores.fingers(width) and int(count) >= 4
        assert float(length) == pytest.approx(cores.gate_resistor(width)[0], abs=0.051)
    # the strips of clupas.cores.finger_junctions, as the subcircuit writes them
    assert f"half_a={{{cores.INNER_STRIP / 2:g}*width/fingers}}" in deck
    assert f"outer_a={{{cores.OUTER_STRIP:g}*width/fingers}}" in deck
    assert f"half_p={{width/fingers+{cores.INNER_STRIP:g}}}" in deck
    assert f"outer_p={{2*width/fingers+{2 * cores.OUTER_STRIP:g}}}" in deck
    assert " nf=" not in deck.split(".ends switch_dut")[0]


def test_finger_junctions_known_answer():
    # lat180's 40 um, 8-finger switch as Magic extracted it from the generator's layout:
    # both outer strips on the port, so the port has 8.05 um2 and 53.22 um of AD and PD
    totals = cores.finger_junctions(40.0, 8)
    assert totals["port"] == (pytest.approx(8.05), pytest.approx(53.22))
    assert totals["inner"] == (pytest.approx(6.6), pytest.approx(42.64))
    # an odd count puts one outer strip on each side
    odd = cores.finger_junctions(35.0, 7)
    assert odd["port"] == pytest.approx(odd["inner"])


def test_two_port_conversions_round_trip():
    rng = np.random.default_rng(7)
    s = (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))) * 0.4
    for r0 in (50.0, 100.0):
        assert np.max(np.abs(network.s_from_abcd(network.abcd_from_s(s, r0), r0) - s)) < 1e-12
    y = rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))
    assert np.max(np.abs(network.y_from_abcd(network.abcd_from_y(y)) - y)) < 1e-12


# CHOSEN SIZES

def test_step_figure_reads_the_steps_bench_tone():
    # codes that step by exactly 45 degrees but for code 3, 4 degrees late at 3 GHz only
    freq = lattice.BAND
    codes = np.exp(1j * np.radians(45.0 * np.arange(8)))[:, None] * np.ones(freq.size)
    tone = int(np.argmin(np.abs(freq - lattice.STEP_TONE)))
    codes[3, tone] *= np.exp(-1j * np.radians(4.0))
    assert lattice.figures(codes, freq)["step_err_deg"] == pytest.approx(4.0)


# SEARCH INPUTS

def test_recorded_inputs_are_the_search_inputs(recorded):
    # the record holds the rounded inputs exactly, so a search from it sees what made it
    data, _ = recorded
    for case in lattice.recorded_cases(data):
        entry = data["cases"][case["name"]]
        assert np.array_equal(case["source_gamma"].real, entry["source_gamma_re"])
        assert np.array_equal(case["source_gamma"].imag, entry["source_gamma_im"])
        table = data["switches"][case["corner"]]
        for key in network.TABLE_KEYS:
            assert np.array_equal(case["recorded_switch"][key], table[key])


def test_quantised_rounds_on_one_decade_grid():
    values = lattice.quantised([1.23456789e-3, -2.5e-7, 0.0])
    assert values[0] == pytest.approx(1.234568e-3, abs=1e-15)
    assert values[1] == pytest.approx(-2.5e-7, abs=1e-15)
    assert values[2] == 0.0
    assert np.array_equal(lattice.quantised(values), values)
    # a change far below the grid's step leaves the rounded value as it was
    assert np.array_equal(lattice.quantised(values * (1 + 1e-9)), values)


# STRAPS

def test_strap_inductance_raises_mim_branch_capacitance():
    # with w^2 L C = 1/2 the MIM branch reads twice its capacitance
    freq = np.array([3e9])
    w = 2 * math.pi * freq[0]
    sizes = lattice.denormalise(lattice.design_equations(45), network.R0_PAIR)
    sizes.update(w_series=100.0, w_cross=100.0)
    strap = {"series": {"r_ohm": 0.0, "l_nh": 0.5 / (w * w * sizes["cx"]) * 1e9},
             "cross": {"r_ohm": 0.0, "l_nh": 0.0}}
    doubled = dict(sizes, cx=2 * sizes["cx"])
    with_strap = network.lattice_network(sizes, network.STATE_B, freq, network.IDEAL_SWITCH,
                                         parasitics=False, straps=strap)
    reference = network.lattice_network(doubled, network.STATE_B, freq, network.IDEAL_SWITCH,
                                        parasitics=False)
    assert np.max(np.abs(with_strap - reference)) < 1e-9


def test_strap_resistance_adds_loss():
    freq = np.array([lattice.F0])
    sizes = lattice.denormalise(lattice.design_equations(45), network.R0_PAIR)
    sizes.update(w_series=100.0, w_cross=100.0)
    lossy = {kind: {"r_ohm": 1.0, "l_nh": 0.0} for kind in lattice.STRAP_KINDS}
    through = [abs(network.lattice_network(sizes, network.STATE_B, freq, network.IDEAL_SWITCH,
                                           parasitics=False, straps=straps)[0, 1, 0])
               for straps in (None, lossy)]
    assert through[0] == pytest.approx(1.0, abs=1e-9)
    assert through[1] < 0.999


def test_estimated_straps_move_pair_error(recorded, capsys):
    # strap inductance in a large MIM branch weighs like the 1 degree model row (R16), held
    # on the seed pair with its wide switches and the straps of the older record
    data, _ = recorded
    sizes = dict(zip(("lat90", "lat45"), (lattice.from_units(record)
                                          for record in pair.SEED_PAIR)))
    # the layout's estimates before the cores were re-pinned
    straps = {"lat90": {"series": {"r_ohm": 0.422, "l_nh": 0.0232},
                        "cross": {"r_ohm": 1.145, "l_nh": 0.0528}},
              "lat45": {"series": {"r_ohm": 1.293, "l_nh": 0.0562},
                        "cross": {"r_ohm": 2.027, "l_nh": 0.1078}}}
    shifts = {}
    for case in lattice.recorded_cases(data):
        bare, strapped = (lattice.figures(lattice.pair_response(
            sizes["lat90"], sizes["lat45"], lattice.BAND, case["switch"], case["density"],
            case["source_gamma"], chosen))["phase_rms_deg"] for chosen in (None, straps))
        shifts[case["name"]] = strapped - bare
    with capsys.disabled():
        print("\nstraps move the RMS phase error by " + ", ".join(
            f"{name} {shift:+.2f}" for name, shift in shifts.items()) + " deg")
    assert max(abs(shift) for shift in shifts.values()) > 0.2


def test_missing_straps_fail():
    with pytest.raises(SystemExit, match="straps"):
        lattice.read_straps({"cells": {}})
    with pytest.raises(SystemExit, match="straps"):
        lattice.read_straps({"cells": {"lat90": {}, "lat45": {}}})
    with pytest.raises(SystemExit, match="unphysical"):
        lattice.read_straps({"cells": {cell: {"straps": {
            kind: {"r_ohm": -0.1, "l_nh": 0.05} for kind in lattice.STRAP_KINDS}}
            for cell in ("lat90", "lat45")}})


def test_terminal_capacitance_moves_pair_error(recorded):
    # the switches' capacitance to ground weighs more than the model's 1 degree agreement,
    # held on the seed pair, whose switches are up to 577 um wide
    data, _ = recorded
    sizes = dict(zip(("lat90", "lat45"), (lattice.from_units(record)
                                          for record in pair.SEED_PAIR)))
    case = next(case for case in lattice.recorded_cases(data) if case["name"] == "tt")
    stripped = dict(case["switch"])
    for state in ("on", "off"):
        c = np.array(stripped[f"c_{state}_ff_per_um"])
        bare = np.empty_like(c)
        bare[..., 0, 0], bare[..., 0, 1] = -c[..., 0, 1], c[..., 0, 1]
        bare[..., 1, 0], bare[..., 1, 1] = c[..., 1, 0], -c[..., 1, 0]
        stripped[f"c_{state}_ff_per_um"] = bare
    base, bare = (lattice.figures(lattice.pair_response(
        sizes["lat90"], sizes["lat45"], lattice.BAND, switch, case["density"],
        case["source_gamma"]))["phase_rms_deg"] for switch in (case["switch"], stripped))
    assert abs(bare - base) > 1.0


def test_lat180_is_exact_by_symmetry(recorded):
    data, sizes = recorded
    case = lattice.recorded_cases(data)[0]
    for density in (network.DENSITY_LOW, network.DENSITY_HIGH):
        a, b = (network.lattice_network(sizes["lat180"], state, lattice.BAND, case["switch"],
                                        density, lattice.R0_180)[:, 1, 0]
                for state in (network.STATE_A, network.STATE_B))
        assert np.max(np.abs(b + a)) < 1e-9


def test_input_coil_is_the_same_everywhere():
    for path in ("spice/clupas.sp", "benches/amp_stability.sp", "benches/lna.sp",
                 "benches/frontend.sp"):
        found = re.findall(r"^x\w*coil \S+ \S+ (\S+)$", (ROOT / path).read_text(), re.M)
        assert found and set(found) == {"input_coil"}, f"{path} has no input coil"


def test_generated_cells_match_sizes():
    for path, text in cores.generated(SIZES).items():
        committed = (ROOT / path).read_text()
        assert committed.splitlines()[0].startswith("* generated by python3 -m clupas.cores")
        assert committed == text, f"{path} is out of date, run python3 -m clupas.cores"


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_links_are_the_models_and_the_sizes_files():
    data = json.loads(SIZES.read_text())
    netlist = (ROOT / "spice" / "pair_links.sp").read_text()
    found = {}
    for place, body in re.findall(r"^\.subckt link_(\w+) AP AN BP BN\n(.*?)^\.ends", netlist,
                                  re.M | re.S):
        lines = re.findall(r"^x\w+ (\w+) (\w+) coil (.*?)(?: ;.*)?$", body, re.M)
        assert [line[:2] for line in lines] == [("AP", "BP"), ("AN", "BN")]
        values = [dict(token.split("=") for token in line[2].split()) for line in lines]
        assert values[0] == values[1], f"link {place} is not balanced"
        found[place] = {name: spice_value(value) for name, value in values[0].items()}
    sized = dict(model.sized_links(data))
    assert set(found) == set(sized) == set(model.LINK_PLACES)
    for place, inductance_nh in sized.items():
        inductance = inductance_nh * 1e-9
        across, ground = network.coil_capacitances(inductance)
        resistance = network.coil_impedance(inductance, 0.0).real
        assert found[place]["l"] == pytest.approx(inductance, rel=1e-6)
        assert found[place]["r"] == pytest.approx(resistance, abs=1e-3)
        assert found[place]["cs"] == pytest.approx(across, abs=0.06e-15)
        assert found[place]["cg"] == pytest.approx(ground, abs=0.06e-15)


def test_chain_places_the_links_between_the_cells():
    text = (ROOT / "spice" / "clupas.sp").read_text()
    order = re.findall(r"^x(?:isamp|lat90|lat45|link_\w+|cout_p1) (.*)$", text, re.M)
    ports = [line.split() for line in order]
    isamp, link_in, lat90, link_mid, lat45, link_out, coupling = ports
    assert link_in[:2] == isamp[2:4] and lat90[:2] == link_in[2:4]
    assert link_mid[:2] == lat90[2:4] and lat45[:2] == link_mid[2:4]
    assert link_out[:2] == lat45[2:4] and coupling[1] == link_out[2]
    assert [line[4] for line in (link_in, link_mid, link_out)] == [
        "link_in", "link_mid", "link_out"]
    includes = (ROOT / "benches" / "chain.inc").read_text()
    assert "$ROOT/spice/pair_links.sp" in includes


# SIMULATED CELLS

@pytest.mark.parametrize("cell", ("lat180", "lat90", "lat45"))
@pytest.mark.parametrize("state", (network.STATE_A, network.STATE_B))
def test_model_matches_simulated_cell(recorded, cell, state):
    # Touchstone from the core bench at tt on the extracted cores in their wrappers, copied
    # from its run folder
    data, sizes = recorded
    path = CASES / f"lattice_{cell}_b{state}_tt.s2p"
    simulated = measure.read_touchstone(path, ports=2)
    fingerprint = lattice.cell_fingerprint(data["cells"][cell])
    assert fingerprint in simulated.comments, f"{path.name} was simulated from other sizes"

    case = next(case for case in lattice.recorded_cases(data) if case["name"] == "tt")
    r0 = lattice.R0_180 if cell == "lat180" else network.R0_PAIR
    assert simulated.z0[0, 0].real == pytest.approx(r0)
    assert simulated.f[0] <= 2e9 and simulated.f[-1] >= 4e9
    model = network.lattice_network(sizes[cell], state, simulated.f, case["switch"],
                                    case["density"], r0, drawn=lattice.read_drawn(data),
                                    straps=lattice.read_straps(data, cells=(cell,))[cell])
    ratio = simulated.s[:, 1, 0] / model[:, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.5
    assert np.max(np.abs(np.angle(ratio, deg=True))) < 1.0
