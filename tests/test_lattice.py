import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import cores, lattice, measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "clupas" / "lattice_sizes.json"
ANGLES = (180.0, 90.0, 45.0, 22.5)


# HELPERS

def step_deg(values, w):
    """Phase of state B against state A."""
    a = lattice.ideal_cell_s(values, lattice.STATE_A, w)[..., 1, 0]
    b = lattice.ideal_cell_s(values, lattice.STATE_B, w)[..., 1, 0]
    return np.angle(b / a, deg=True)


def lossless_abcd(values, state, freq, r0=lattice.R0_PAIR):
    sizes = lattice.denormalise(values, r0)
    sizes.update(w_series=100.0, w_cross=100.0)
    y4 = lattice.lattice_admittance(sizes, state, freq, lattice.IDEAL_SWITCH, parasitics=False)
    return lattice.abcd_from_y(lattice.differential_y(y4))


def equation_pair_codes(freq):
    cells = [[lossless_abcd(lattice.design_equations(theta), state, freq)
              for state in (lattice.STATE_A, lattice.STATE_B)] for theta in (90, 45)]
    codes = []
    for code in range(8):
        abcd = lattice.cascade(cells[0][code >> 1 & 1], cells[1][code & 1])
        codes.append((-1) ** (code >> 2) * lattice.s_from_abcd(abcd, lattice.R0_PAIR)[:, 1, 0])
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
    for state in (lattice.STATE_A, lattice.STATE_B):
        s = lattice.ideal_cell_s(values, state, np.array([1.0]))[0]
        assert abs(s[1, 0]) == pytest.approx(1.0, abs=1e-9)
        assert abs(s[0, 0]) < 1e-9
    # state B leads state A by theta, each half of it from 0 degrees
    state_a = lattice.ideal_cell_s(values, lattice.STATE_A, np.array([1.0]))[0, 1, 0]
    assert np.angle(state_a, deg=True) == pytest.approx(-theta / 2, abs=1e-9)
    assert step_deg(values, np.array([1.0]))[0] % 360 == pytest.approx(theta, abs=1e-9)


def test_equation_lattice_is_not_all_pass_off_centre():
    # parallel-resonant arms are duals only at the centre frequency
    values = lattice.design_equations(45)
    w = np.array([0.8])
    s21 = lattice.ideal_cell_s(values, lattice.STATE_B, w)[:, 1, 0]
    assert abs(s21[0]) < 0.99
    assert abs(step_deg(values, w)[0] - 45) > 3


@pytest.mark.parametrize("theta", ANGLES)
@pytest.mark.parametrize("cd", (0.05, 0.2, 0.5))
def test_cd_absorbed_arms_equal_ideal_arms_at_centre(theta, cd):
    ideal = lattice.design_equations(theta)
    absorbed = lattice.design_equations(theta, cd)
    assert absorbed["cx"] > ideal["cx"] and absorbed["lx"] < ideal["lx"]
    for arm in ("x", "y"):
        for state in (lattice.STATE_A, lattice.STATE_B):
            z_ideal = lattice.arm_impedance(ideal, arm, state, 1.0)
            z_absorbed = lattice.arm_impedance(absorbed, arm, state, 1.0)
            assert abs(z_absorbed / z_ideal - 1) < 0.01
            assert abs(z_absorbed / z_ideal - 1) < 1e-9


def test_dual_arms_are_all_pass_at_every_frequency():
    w = np.linspace(0.3, 3.0, 50)
    y_series = 1 / (1j * w * 0.7) + 1j * w * 0.4  # any reactance
    for r0 in (1.0, 100.0):
        y_cross = 1 / (r0 * r0 * y_series)
        s21 = lattice.ideal_lattice_s(y_series, y_cross, r0)[:, 1, 0]
        assert np.max(np.abs(np.abs(s21) - 1)) < 1e-9


@pytest.mark.parametrize("theta", (180.0, 90.0, 45.0))
@pytest.mark.parametrize("cd", (0.0, 0.3))
def test_lossless_nodal_lattice_matches_ideal(theta, cd):
    # the nodal model with ideal switches and lossless coils, both states
    values = lattice.design_equations(theta, cd)
    sizes = lattice.denormalise(values, lattice.R0_PAIR)
    sizes.update(w_series=100.0, w_cross=100.0)
    freq = np.array([lattice.F0, 2.5e9, 3.5e9])
    for state in (lattice.STATE_A, lattice.STATE_B):
        s = lattice.lattice_network(sizes, state, freq, lattice.IDEAL_SWITCH, parasitics=False)
        ideal = lattice.ideal_cell_s(values, state, freq / lattice.F0)
        assert abs(abs(s[0, 1, 0]) - 1) < 1e-9
        assert np.max(np.abs(s - ideal)) < 1e-9


# BAND EDGE OF THE EQUATION PAIR

def test_equation_pair_fails_at_band_edge(capsys):
    values = lattice.design_equations(45)
    w = np.array([2.0e9]) / lattice.F0
    state_b = lattice.ideal_cell_s(values, lattice.STATE_B, w)[0, 1, 0]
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
        count, side = lattice.mim_squares(c_ff * 1e-15)
        assert side <= lattice.MIM_SIDE_MAX + 1e-9
        assert count * 2.0 * (side + 0.15) ** 2 == pytest.approx(c_ff, rel=1e-9)
    assert lattice.mim_squares(3521.3e-15) == (2, pytest.approx(29.5203, abs=1e-4))


def test_mim_corners_move_density_and_edge():
    # two squares of 29.52 um at 2.231 fF/um2 with 0.245 um, and 1.778 with 0.055 um
    assert lattice.mim_at(3521.3e-15, lattice.DENSITY_HIGH) == pytest.approx(3953.20e-15, rel=1e-5)
    assert lattice.mim_at(3521.3e-15, lattice.DENSITY_LOW) == pytest.approx(3110.42e-15, rel=1e-5)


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
        {**lattice.ASSUMED_SWITCH, "c_on_ff_per_um": [[1, 0], [0, 1]]}))
    with pytest.raises(SystemExit, match="part of"):
        lattice.load_switch("tt", directory=tmp_path)


def test_front_end_file_wins_over_assumed_source(tmp_path):
    # a 100 ohm load written at 50 ohm reads 1/3 there and 0 at 100 ohm
    frequency = skrf.Frequency(1, 5, 9, unit="GHz")
    network = skrf.Network(frequency=frequency, s=np.full((9, 1, 1), 1 / 3), z0=50,
                           name="frontend_tt")
    network.write_touchstone(str(tmp_path / "frontend_tt"))
    gamma, source = lattice.load_source("tt", assumed_ohms=300.0, directory=tmp_path)
    assert source.endswith("frontend_tt.s1p")
    assert np.max(np.abs(gamma)) < 1e-9


def test_missing_front_end_needs_an_assumption(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        lattice.load_source("tt", directory=tmp_path)
    gamma, source = lattice.load_source("tt", assumed_ohms=300.0, directory=tmp_path)
    assert gamma[0] == pytest.approx(0.5)
    assert source.startswith("assumed")


# CHOSEN SIZES

def test_chosen_sizes_hold_at_mim_corners(recorded, capsys):
    data, sizes = recorded
    cases = lattice.recorded_cases(data)
    assert {case["density"] for case in cases} >= {lattice.DENSITY_LOW, lattice.DENSITY_HIGH}
    results = lattice.evaluate_pair(sizes["lat90"], sizes["lat45"], cases)
    with capsys.disabled():
        print()
        for name, figures in results.items():
            print(f"{name:14} {figures['phase_rms_deg']:.2f} deg {figures['gain_rms_db']:.3f} dB "
                  f"RMS, worst state {figures['loss_worst_db']:.2f} dB down")
    for name, figures in results.items():
        assert figures["phase_rms_deg"] == pytest.approx(data["cases"][name]["phase_rms_deg"],
                                                         abs=1e-6)
        assert figures["gain_rms_db"] == pytest.approx(data["cases"][name]["gain_rms_db"],
                                                       abs=1e-6)
        assert figures["phase_rms_deg"] <= lattice.PHASE_LIMIT
        assert figures["gain_rms_db"] <= lattice.GAIN_LIMIT


def test_terminal_capacitance_moves_pair_error(recorded):
    # the switches' capacitance to ground weighs more than the model's 1 degree agreement
    data, sizes = recorded
    case = next(case for case in lattice.recorded_cases(data) if case["name"] == "tt")
    stripped = dict(case["switch"])
    for state in ("on", "off"):
        c = np.array(stripped[f"c_{state}_ff_per_um"])
        stripped[f"c_{state}_ff_per_um"] = [[-c[0, 1], c[0, 1]], [c[1, 0], -c[1, 0]]]
    base, bare = (lattice.figures(lattice.pair_response(
        sizes["lat90"], sizes["lat45"], lattice.BAND, switch, case["density"],
        case["source_gamma"]))["phase_rms_deg"] for switch in (case["switch"], stripped))
    assert abs(bare - base) > 1.0


def test_lat180_is_exact_by_symmetry(recorded):
    data, sizes = recorded
    case = lattice.recorded_cases(data)[0]
    for density in (lattice.DENSITY_LOW, lattice.DENSITY_HIGH):
        a, b = (lattice.lattice_network(sizes["lat180"], state, lattice.BAND, case["switch"],
                                        density, lattice.R0_180)[:, 1, 0]
                for state in (lattice.STATE_A, lattice.STATE_B))
        assert np.max(np.abs(b + a)) < 1e-9


def test_generated_cells_match_sizes():
    for path, text in cores.generated(SIZES).items():
        committed = (ROOT / path).read_text()
        assert committed.splitlines()[0].startswith("* generated by python3 -m clupas.cores")
        assert committed == text, f"{path} is out of date, run python3 -m clupas.cores"


# SIMULATED CELLS

@pytest.mark.parametrize("cell", ("lat180", "lat90", "lat45"))
@pytest.mark.parametrize("state", (lattice.STATE_A, lattice.STATE_B))
def test_model_matches_simulated_cell(recorded, cell, state):
    # Touchstone from the core bench at tt, copied from its run folder
    data, sizes = recorded
    path = CASES / f"lattice_{cell}_b{state}_tt.s2p"
    network = measure.read_touchstone(path, ports=2)
    fingerprint = lattice.cell_fingerprint(data["cells"][cell])
    assert fingerprint in network.comments, f"{path.name} was simulated from other sizes"

    case = next(case for case in lattice.recorded_cases(data) if case["name"] == "tt")
    r0 = lattice.R0_180 if cell == "lat180" else lattice.R0_PAIR
    assert network.z0[0, 0].real == pytest.approx(r0)
    assert network.f[0] <= 2e9 and network.f[-1] >= 4e9
    model = lattice.lattice_network(sizes[cell], state, network.f, case["switch"],
                                    case["density"], r0)
    ratio = network.s[:, 1, 0] / model[:, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.5
    assert np.max(np.abs(np.angle(ratio, deg=True))) < 1.0
