import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import measure  # noqa: E402
from clupas.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


# HELPERS

def s_from_y(y, z0):
    """S of a nodal admittance matrix, equal real reference on every port."""
    unit = np.eye(y.shape[-1])
    return np.linalg.solve(unit + z0 * y, unit - z0 * y)


def lattice_s21(za, zb):
    """Symmetric lattice between 1 ohm terminations, series arms za, cross arms zb."""
    return (zb - za) / ((1 + za) * (1 + zb))


def lattice_s21_nodal(za, zb):
    """Same lattice solved node by node, 1 ohm differential source and load."""
    ya, yb = 1 / za, 1 / zb
    own = ya + yb + 2
    # nodes AP AN BP BN, each with 0.5 ohm to ground, source +-1 V behind AP and AN
    g = np.array([[own, 0, -ya, -yb],
                  [0, own, -yb, -ya],
                  [-ya, -yb, own, 0],
                  [-yb, -ya, 0, own]], dtype=complex)
    v = np.linalg.solve(g, np.array([2, -2, 0, 0], dtype=complex))
    return v[2] - v[3]  # 2 Vout / Vsource with a 2 V source


def bit_s21(w, theta_deg, state):
    u = math.tan(math.radians(theta_deg) / 4)
    if state:
        za, zb = u / (1j * w), 1j * w / u  # series C = 1/u, cross L = 1/u
    else:
        za, zb = 1j * w * u, 1 / (1j * w * u)  # series L = u, cross C = u
    return lattice_s21(za, zb)


def shifter_s21(w):
    """Eight codes of ideal 180, 90 and 45 degree bits, shape (8, len(w))."""
    w = np.atleast_1d(w).astype(float)
    rows = []
    for code in range(8):
        bits = ((code >> 2) & 1, (code >> 1) & 1, code & 1)
        s21 = np.ones_like(w, dtype=complex)
        for theta, state in zip((180, 90, 45), bits):
            s21 = s21 * bit_s21(w, theta, state)
        rows.append(s21)
    return np.array(rows)


def shifter_errors_deg(w):
    """Code errors from arctangents alone, without complex S21."""
    errors = []
    for code in range(8):
        bits = ((code >> 2) & 1, (code >> 1) & 1, code & 1)
        phase = 0.0
        for theta, state in zip((180, 90, 45), bits):
            u = math.tan(math.radians(theta) / 4)
            if state:
                phase += 2 * math.degrees(math.atan(u / w) + math.atan(w * u))
        errors.append(phase - 45 * code)
    return np.array(errors)


def output_noise(resistors, nodes, out):
    """Output noise PSD (V^2/Hz) of each resistor from 4kT/R and its node transfer.

    resistors: {name: (node_a, node_b, ohms, kelvin)}, node None is ground.
    """
    index = {node: n for n, node in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms, _ in resistors.values():
        for node, other in ((a, b), (b, a)):
            if node is not None:
                g[index[node], index[node]] += 1 / ohms
                if other is not None:
                    g[index[node], index[other]] -= 1 / ohms
    z = np.linalg.inv(g)

    psd = {}
    for name, (a, b, ohms, kelvin) in resistors.items():
        transfer = (z[index[out], index[a]] if a is not None else 0) \
            - (z[index[out], index[b]] if b is not None else 0)
        psd[name] = 4 * BOLTZMANN * kelvin / ohms * transfer ** 2
    return psd


def pad(kind, z0, loss_db, pad_kelvin, source_kelvin):
    """Matched resistive pad between a source resistor and a noiseless load."""
    k = 10 ** (loss_db / 20)
    if kind == "tee":
        arm, shunt = z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)
        resistors = {"source": ("in", None, z0, source_kelvin),
                     "arm_in": ("in", "mid", arm, pad_kelvin),
                     "shunt": ("mid", None, shunt, pad_kelvin),
                     "arm_out": ("mid", "out", arm, pad_kelvin)}
        nodes = ["in", "mid", "out"]
    else:
        shunt, series = z0 * (k + 1) / (k - 1), z0 * (k * k - 1) / (2 * k)
        resistors = {"source": ("in", None, z0, source_kelvin),
                     "shunt_in": ("in", None, shunt, pad_kelvin),
                     "series": ("in", "out", series, pad_kelvin),
                     "shunt_out": ("out", None, shunt, pad_kelvin)}
        nodes = ["in", "out"]
    resistors["load"] = ("out", None, z0, 0.0)  # noiseless load
    psd = output_noise(resistors, nodes, "out")
    return sum(psd.values()), psd["source"]


# TOUCHSTONE

def write_two_port(path, rows, header="# GHz S RI R 50"):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


def test_touchstone_reads_good_file(tmp_path):
    path = write_two_port(tmp_path / "good.s2p", [[2, 0.1, 0, 0.9, -0.1, 0.9, -0.1, 0.2, 0],
                                                   [3, 0.1, 0, 0.8, -0.3, 0.8, -0.3, 0.2, 0]])
    network = measure.read_touchstone(path, ports=2)
    assert network.f == pytest.approx([2e9, 3e9])
    assert network.s[1, 1, 0] == pytest.approx(0.8 - 0.3j)


def test_touchstone_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_touchstone(tmp_path / "absent.s2p")


def test_touchstone_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_touchstone(CASES / "measure_garbled.s2p")


def test_touchstone_wrong_port_count_fails(tmp_path):
    path = write_two_port(tmp_path / "good.s2p", [[2, 0.1, 0, 0.9, 0, 0.9, 0, 0.2, 0]])
    with pytest.raises(MeasureError, match="2 ports, expected 4"):
        measure.read_touchstone(path, ports=4)


@pytest.mark.parametrize("rows", [[], [[2, "nan", 0, 0.9, 0, 0.9, 0, 0.2, 0]],
                                  [[3, 0.1, 0, 0.9, 0, 0.9, 0, 0.2, 0],
                                   [2, 0.1, 0, 0.9, 0, 0.9, 0, 0.2, 0]]])
def test_touchstone_empty_nan_or_unordered_fails(tmp_path, rows):
    path = write_two_port(tmp_path / "bad.s2p", rows)
    with pytest.raises(MeasureError):
        measure.read_touchstone(path, ports=2)


# NGSPICE WRDATA

def vccs4_expected(f):
    """S of the 4-port in measure_vccs4.sp, from its admittance matrix."""
    gm = np.array([[0, 1, 2, 3], [4, 0, 5, 6], [7, 8, 0, 9], [10, 11, 12, 0]]) * 1e-3
    s = []
    for w in 2 * np.pi * f:
        y = -gm + np.diag([1 / 40, 1 / 60, 1 / 80 + 1j * w * 1e-12, 1 / 100])
        s.append(s_from_y(y, 50.0))
    return np.array(s)


@pytest.mark.parametrize("name", ["measure_vccs4.txt", "measure_vccs4_single.txt"])
def test_ngspice_layout_matches_circuit(name):
    network = measure.read_ngspice_sparams(CASES / name, 4)
    assert network.f[[0, -1]] == pytest.approx([1e9, 3e9])
    assert network.z0 == pytest.approx(50.0)
    # a swapped S_i_j and S_j_i would miss by about 0.4
    assert np.abs(network.s - vccs4_expected(network.f)).max() < 1e-6


def test_ngspice_z0_is_passed_on():
    network = measure.read_ngspice_sparams(CASES / "measure_vccs4.txt", 4, z0=75)
    assert network.z0 == pytest.approx(75.0)


def ngspice_copy(tmp_path, edit):
    lines = (CASES / "measure_vccs4.txt").read_text().splitlines()
    path = tmp_path / "sp.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:3] + [lines[3].replace("e-01", "e-0x", 1)] + lines[4:],
    lambda lines: lines[:3] + [" ".join(lines[3].split()[:-3])] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("nan", "x") + " 1.0"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[3], "1.1e9", 1)] + lines[4:],
    lambda lines: [lines[0].replace(lines[0].split()[1], "nan", 1)] + lines[1:],
    lambda lines: [],
], ids=["bad number", "short row", "long row", "frequency mismatch", "nan", "empty"])
def test_ngspice_garbled_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        measure.read_ngspice_sparams(ngspice_copy(tmp_path, edit), 4)


def test_ngspice_wrong_ports_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="columns"):
        measure.read_ngspice_sparams(CASES / "measure_vccs4.txt", 2)
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_ngspice_sparams(tmp_path / "absent.txt", 4)


# MIXED MODE

SERIES, ACROSS = 10.0, 150.0  # ohms in each wire, ohms from P1 to N1


def pair_network(swap_output=False):
    """Series resistor in each wire, one resistor across the input pair."""
    import skrf

    gs, ga = 1 / SERIES, 1 / ACROSS
    y = np.array([[gs + ga, -ga, -gs, 0],
                  [-ga, gs + ga, 0, -gs],
                  [-gs, 0, gs, 0],
                  [0, -gs, 0, gs]])
    if swap_output:
        y = y[:, [0, 1, 3, 2]][[0, 1, 3, 2]]
    s = np.repeat(s_from_y(y, 50.0)[None], 3, axis=0)
    return skrf.Network(frequency=skrf.Frequency.from_f([2e9, 3e9, 4e9], unit="Hz"), s=s, z0=50)


def abcd_to_s(a, b, c, d, z0):
    total = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total],
                     [2 / total, (-a + b / z0 - c * z0 + d) / total]])


def test_mixed_mode_against_half_circuits():
    dd, cc = measure.mixed_mode(pair_network())

    # differential: shunt 150 then series 2 x 10, in 100 ohm
    across = 1 / ACROSS
    expected_dd = abcd_to_s(1, 2 * SERIES, across, 1 + 2 * SERIES * across, 100.0)
    # common mode: the wires in parallel, no current across the pair, in 25 ohm
    expected_cc = abcd_to_s(1, SERIES / 2, 0, 1, 25.0)

    assert dd.z0 == pytest.approx(100.0)
    assert cc.z0 == pytest.approx(25.0)
    assert np.abs(dd.s - expected_dd).max() < 1e-12
    assert np.abs(cc.s - expected_cc).max() < 1e-12
    assert dd.s[0, 1, 0] == pytest.approx(2 / 3, abs=0.01)  # not the common mode's 0.91


def test_mixed_mode_swapped_output_negates_sdd21():
    straight, straight_cc = measure.mixed_mode(pair_network())
    crossed, crossed_cc = measure.mixed_mode(pair_network(swap_output=True))
    assert crossed.s[:, 1, 0] == pytest.approx(-straight.s[:, 1, 0], abs=1e-12)
    assert crossed.s[:, 0, 1] == pytest.approx(-straight.s[:, 0, 1], abs=1e-12)
    assert crossed.s[:, 0, 0] == pytest.approx(straight.s[:, 0, 0], abs=1e-12)
    assert crossed_cc.s == pytest.approx(straight_cc.s, abs=1e-12)


def test_mixed_mode_pairs_and_skrf_agree():
    network = measure.read_ngspice_sparams(CASES / "measure_vccs4.txt", 4)
    dd, cc = measure.mixed_mode(network)

    reordered = network.copy()
    reordered.renumber([1, 2], [2, 1])  # now P1 P2 N1 N2
    dd_pairs, cc_pairs = measure.mixed_mode(reordered, pairs=((0, 2), (1, 3)))
    assert np.abs(dd_pairs.s - dd.s).max() < 1e-12
    assert np.abs(cc_pairs.s - cc.s).max() < 1e-12

    reference = network.copy()
    reference.se2gmm(p=2)  # scikit-rf pairs ports 0-1 and 2-3
    assert np.abs(reference.s[:, :2, :2] - dd.s).max() < 1e-12
    assert np.abs(reference.s[:, 2:, 2:] - cc.s).max() < 1e-12


def test_mixed_mode_rejects_wrong_input():
    network = pair_network()
    with pytest.raises(MeasureError):
        measure.mixed_mode(network.subnetwork([0, 1]))
    with pytest.raises(MeasureError):
        measure.mixed_mode(network, pairs=((0, 1), (1, 3)))
    uneven = network.copy()
    uneven.z0 = [50, 50, 50, 75]
    with pytest.raises(MeasureError):
        measure.mixed_mode(uneven)


# LATTICE CHECKS

def test_lattice_formula_matches_nodal_solution():
    for za, zb in ((0.7j, 1 / 0.7j), (2 - 1j, 0.3 + 4j), (-0.4j, 2.5j)):
        assert lattice_s21(za, zb) == pytest.approx(lattice_s21_nodal(za, zb), abs=1e-12)
    # series arms short, cross arms open: straight through
    assert lattice_s21_nodal(1e-9, 1e9) == pytest.approx(1, abs=1e-6)


def test_lattice_bits_step_by_weight_at_centre():
    for theta in (180, 90, 45):
        step = np.angle(bit_s21(1.0, theta, 1) / bit_s21(1.0, theta, 0), deg=True)
        assert measure.wrap_deg(step) == pytest.approx(measure.wrap_deg(theta), abs=1e-9)
        assert abs(bit_s21(1.3, theta, 1)) == pytest.approx(1, abs=1e-12)


# PHASE AND GAIN ERROR

def test_phase_rms_zero_at_centre_and_known_off_centre():
    w = np.array([1.0, 2.0])
    rms = measure.phase_rms_deg(shifter_s21(w))
    assert rms[0] == pytest.approx(0, abs=1e-9)

    errors = shifter_errors_deg(2.0)
    expected = math.sqrt(np.mean((errors - errors.mean()) ** 2))
    assert expected > 5
    assert rms[1] == pytest.approx(expected, abs=1e-9)
    assert measure.code_errors_deg(shifter_s21(w))[:, 1] == pytest.approx(errors, abs=1e-9)
    assert measure.gain_rms_db(shifter_s21(w)) == pytest.approx([0, 0], abs=1e-9)


def test_common_phase_is_no_error():
    s21 = shifter_s21(np.array([0.8, 1.0, 1.25]))
    rotated = s21 * np.exp(1j * math.radians(40))
    assert measure.phase_rms_deg(rotated) == pytest.approx(measure.phase_rms_deg(s21), abs=1e-9)

    # a phase on every code but 0 is common too once the mean is removed
    shifted = s21.copy()
    shifted[1:] *= np.exp(1j * math.radians(10))
    errors = np.array([0] + [10] * 7)
    expected = math.sqrt(np.mean((errors - errors.mean()) ** 2))
    assert measure.phase_rms_deg(shifted)[1] == pytest.approx(expected, abs=1e-9)


def test_one_code_error_counts_exactly():
    s21 = shifter_s21(np.array([1.0]))
    s21[3] *= np.exp(1j * math.radians(5))
    errors = np.array([0, 0, 0, 5, 0, 0, 0, 0])
    expected = math.sqrt(np.mean((errors - errors.mean()) ** 2))  # 5 sqrt(7) / 8
    assert expected == pytest.approx(1.6536, abs=1e-4)
    assert measure.phase_rms_deg(s21)[0] == pytest.approx(expected, abs=1e-9)


def test_swapped_codes_are_caught():
    s21 = shifter_s21(np.array([1.0]))
    s21[[1, 2]] = s21[[2, 1]]
    errors = measure.code_errors_deg(s21)[:, 0]
    assert errors == pytest.approx([0, 45, -45, 0, 0, 0, 0, 0], abs=1e-9)


def test_gain_error_of_one_code():
    s21 = shifter_s21(np.array([1.0, 1.25]))
    s21[6] *= 10 ** (1 / 20)
    assert measure.gain_rms_db(s21) == pytest.approx([math.sqrt(7) / 8] * 2, abs=1e-9)


def test_wrap_range():
    assert measure.wrap_deg([180, -180, 540, -190, 190, 0]) == pytest.approx(
        [180, 180, 180, 170, -170, 0])


def test_error_figures_reject_bad_arrays():
    s21 = shifter_s21(np.array([1.0, 1.25]))
    for bad in (s21[:7], s21[:, 0], np.where(np.arange(8)[:, None] == 2, np.nan, s21),
                np.where(np.arange(8)[:, None] == 0, 0, s21)):
        for figure in (measure.code_errors_deg, measure.phase_rms_deg, measure.gain_rms_db):
            with pytest.raises(MeasureError):
                figure(bad)


def test_worst_level_and_return_loss():
    s21 = np.array([[2.0, 1.5], [1.8, 0.5]])
    s11 = np.array([[0.1, 0.2], [0.35, 0.05]])
    for order in (slice(None), slice(None, None, -1)):
        assert measure.s21_min_db(s21[order]) == pytest.approx(20 * math.log10(0.5))
        assert measure.s21_min_db(s21[:, order]) == pytest.approx(20 * math.log10(0.5))
        assert measure.return_loss_min_db(s11[order]) == pytest.approx(-20 * math.log10(0.35))
    with pytest.raises(MeasureError):
        measure.s21_min_db(np.array([[1.0, np.nan]]))
    with pytest.raises(MeasureError):
        measure.return_loss_min_db(np.array([]).reshape(0, 2))


# STABILITY

def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_matched_attenuator_stability():
    a = 10 ** (-6 / 20)
    s = two_port(0, a, a, 0)
    assert measure.rollett_k(s)[0] == pytest.approx((1 + a ** 4) / (2 * a ** 2))
    assert measure.rollett_k(s)[0] == pytest.approx(2.1161, abs=1e-4)
    assert measure.mu(s)[0] == pytest.approx(1 / a ** 2)


def test_reflection_gain_is_unstable():
    assert measure.mu(two_port(1.2, 0.05, 0.5, 0.3))[0] < 1


def test_active_two_port_by_hand():
    # D = 0.2j - 0.3, |D|^2 = 0.13, K = (1 - 0.25 - 0.16 + 0.13) / 0.6 = 1.2
    # S22 - D conj(S11) = 0.3 - 0.15j, mu = 0.75 / (0.335410 + 0.3)
    s = two_port(0.5j, 0.1, 3, 0.4)
    assert measure.rollett_k(s)[0] == pytest.approx(1.2, abs=1e-12)
    assert measure.mu(s)[0] == pytest.approx(1.180340, abs=1e-6)
    # with the ports swapped mu looks into the other port
    # S22 - D conj(S11) = 0.12 + 0.42j, mu = 0.84 / (0.436807 + 0.3)
    assert measure.mu(two_port(0.4, 3, 0.1, 0.5j))[0] == pytest.approx(1.140055, abs=1e-6)

    # D = -0.8, K = 1.23 / 2, mu = 0.75 / (0.8 + 1.0)
    s = two_port(0.5, 0.2, 5, 0.4)
    assert measure.rollett_k(s)[0] == pytest.approx(0.615, abs=1e-12)
    assert measure.mu(s)[0] == pytest.approx(0.75 / 1.8, abs=1e-12)


def test_stability_rejects_bad_shape():
    with pytest.raises(MeasureError):
        measure.mu(np.eye(2))
    with pytest.raises(MeasureError):
        measure.rollett_k(np.full((1, 2, 2), np.nan))


# WORST OF A SET

def test_worst_in_both_orders():
    for values in ({"tt": 3.1, "ss_hot": 5.2}, {"ss_hot": 5.2, "tt": 3.1}):
        assert measure.worst(values) == ("ss_hot", 5.2)
        assert measure.worst(values, key=min) == ("tt", 3.1)


def test_worst_rejects_bad_input():
    for values in ({}, {"tt": float("nan")}, {"tt": "high"}):
        with pytest.raises(MeasureError):
            measure.worst(values)
    with pytest.raises(MeasureError):
        measure.worst({"tt": 1.0}, key=sorted)


# NOISE FIGURE

@pytest.mark.parametrize("kind", ["tee", "pi"])
def test_pad_noise_figure_is_its_loss(kind):
    total, source = pad(kind, 100.0, 6.0, 290.0, 290.0)
    assert total > 3.9 * source  # the pad's own resistors make most of the noise
    nf = measure.noise_figure_db(np.array([total]), np.array([source]))
    assert nf[0] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("kind", ["tee", "pi"])
def test_hot_pad_with_source_at_290_kelvin(kind):
    loss = 10 ** (6.0 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * 358 / 290)
    total, source = pad(kind, 100.0, 6.0, 358.0, 290.0)
    nf = measure.noise_figure_db(np.array([total]), np.array([source]))[0]
    assert nf == pytest.approx(expected, abs=0.01)

    # a source resistor left at the chip's 358 K reads the plain loss, 0.7 dB low
    total, source = pad(kind, 100.0, 6.0, 358.0, 358.0)
    wrong = measure.noise_figure_db(np.array([total]), np.array([source]))[0]
    assert wrong < expected - 0.5
    assert abs(wrong - expected) > 0.05


def test_noise_figure_rejects_bad_input():
    for total, source in (([2.0], [1.0, 1.0]), ([2.0], [0.0]), ([np.nan], [1.0]),
                          ([0.5], [1.0]), ([], [])):
        with pytest.raises(MeasureError):
            measure.noise_figure_db(np.array(total), np.array(source))


# NOISE PARAMETERS

def source_admittances(r0=100.0):
    """Six sources, resistive and reactive, at two frequencies, shape (6, 2)."""
    impedance = np.array([[100, 100], [50, 50], [200, 200], [100 + 80j, 100 + 160j],
                          [50 + 150j, 50 + 300j], [100 - 120j, 100 - 60j]], dtype=complex)
    return 1 / (impedance * r0 / 100.0)


def test_noise_parameters_of_a_matched_pad():
    # a passive two-port at 290 K has F = 1 / G_A, and a matched pad of power loss K has
    # G_A = (1 - |Gs|^2) / (K (1 - |Gs|^2 / K^2)), so Fmin = K at Gs = 0 and, from the
    # tee's resistors, Rn = r0 (K - 1 / K) / 4
    r0, loss = 100.0, 4.0
    admittance = source_admittances(r0)
    gamma = (1 - admittance * r0) / (1 + admittance * r0)
    magnitude = np.abs(gamma) ** 2
    factor = loss * (1 - magnitude / loss ** 2) / (1 - magnitude)
    found = measure.noise_parameters(admittance, factor, r0)
    assert found["nfmin_db"] == pytest.approx(10 * math.log10(loss), abs=1e-9)
    assert found["rn_ohm"] == pytest.approx(r0 * (loss - 1 / loss) / 4, rel=1e-9)
    assert np.abs(found["gamma_opt"]) == pytest.approx(0, abs=1e-9)
    assert found["residual"] < 1e-12

    # the same from the tee's resistors by their series-noise formula
    k = math.sqrt(loss)
    arm, shunt = r0 * (k - 1) / (k + 1), 2 * r0 * k / (loss - 1)
    assert found["rn_ohm"] == pytest.approx(arm + arm ** 2 / shunt + arm * (1 + arm / shunt) ** 2)


def test_noise_parameters_of_a_series_resistor():
    # a noiseless two-port behind a series resistor at 290 K: F = 1 + R |Ys|^2 / Gs, so
    # Fmin = 1, Rn = R and Yopt = 0 (Gamma_opt = 1)
    admittance = source_admittances()
    factor = 1 + 30.0 * np.abs(admittance) ** 2 / admittance.real
    found = measure.noise_parameters(admittance, factor)
    assert found["nfmin_db"] == pytest.approx(0, abs=1e-6)
    assert found["rn_ohm"] == pytest.approx(30.0, rel=1e-9)
    assert found["gamma_opt"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("gamma_opt", [0.4 - 0.3j, -0.2 + 0.5j])
def test_noise_parameters_round_trip(gamma_opt):
    admittance = source_admittances()
    factor = measure.noise_factor(admittance, 1.5, 12.0, gamma_opt)
    found = measure.noise_parameters(admittance, factor)
    assert found["nfmin_db"] == pytest.approx(1.5, abs=1e-9)
    assert found["rn_ohm"] == pytest.approx(12.0, rel=1e-9)
    assert found["gamma_opt"] == pytest.approx(gamma_opt, abs=1e-9)

    # a doubled noise resistance or a conjugated optimum is told apart
    assert measure.noise_parameters(admittance, measure.noise_factor(
        admittance, 1.5, 24.0, gamma_opt))["rn_ohm"] == pytest.approx(24.0, rel=1e-9)
    conjugate = measure.noise_parameters(admittance, measure.noise_factor(
        admittance, 1.5, 12.0, np.conj(gamma_opt)))["gamma_opt"]
    assert np.abs(conjugate - gamma_opt).max() > 0.5


def test_noise_parameters_reject_bad_input():
    admittance = source_admittances()
    factor = 1 + 30.0 * np.abs(admittance) ** 2 / admittance.real
    with pytest.raises(MeasureError, match="at least 4"):
        measure.noise_parameters(admittance[:3], factor[:3])
    with pytest.raises(MeasureError, match="shape"):
        measure.noise_parameters(admittance, factor[:, :1])
    with pytest.raises(MeasureError):
        measure.noise_parameters(admittance, np.where(np.eye(6, 2) > 0, np.nan, factor))
    with pytest.raises(MeasureError, match="below 1"):
        measure.noise_parameters(admittance, factor - 1)
    # resistive sources alone can't give the optimum susceptance
    resistive = np.array([[0.01, 0.01], [0.02, 0.02], [0.005, 0.005], [0.015, 0.015]])
    with pytest.raises(MeasureError, match="separate"):
        measure.noise_parameters(resistive, 1 + 30.0 * resistive)
    # a factor that no two-port gives
    with pytest.raises(MeasureError, match="noise resistance"):
        measure.noise_parameters(admittance, 2 - 0.1 * np.abs(admittance * 100) ** 2
                                 / (admittance.real * 100))


# TRANSIENT PHASE

def tone(phase_deg, seed, freq=3e9, stop=200e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 15e-12, int(stop / 10e-12) + 100)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = 0.7 * np.cos(2 * np.pi * freq * t + math.radians(phase_deg)) + 0.2
    return t, v


@pytest.mark.parametrize("phase", [37.0, -150.0, 179.0])
def test_tone_phase_known_answer(phase):
    t, v = tone(phase, seed=1)
    measured = measure.tone_phase_deg(t, v, 3e9, 50e-9, 70e-9)
    assert measure.wrap_deg(measured - phase) == pytest.approx(0, abs=0.1)


def test_tone_phase_of_a_delay():
    t, v = tone(0.0, seed=2)
    delay = 40e-12
    late = np.interp(t - delay, t, v)
    measured = measure.tone_phase_deg(t, late, 3e9, 50e-9, 70e-9)
    assert measured == pytest.approx(-360 * 3e9 * delay, abs=0.2)  # -43.2, not +43.2


def test_tone_phase_rejects_bad_window():
    t, v = tone(10.0, seed=3)
    with pytest.raises(MeasureError, match="periods"):
        measure.tone_phase_deg(t, v, 3e9, 50e-9, 50.9e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_phase_deg(t, v, 3e9, 190e-9, 260e-9)
    with pytest.raises(MeasureError, match="no tone"):
        measure.tone_phase_deg(t, np.full_like(t, 0.4), 3e9, 50e-9, 70e-9)
    with pytest.raises(MeasureError):
        measure.tone_phase_deg(t[::-1], v, 3e9, 50e-9, 70e-9)


def test_code_phase_errors():
    errors = np.array([0, 0, 0, 0, 0, 3, -4, 0])
    phases = 10 + 45 * np.arange(8) + errors
    phases[7] -= 360  # wrapped as a fit returns it
    assert measure.code_phase_errors_deg(phases) == pytest.approx(errors, abs=1e-9)
    assert measure.code_phase_err_max_deg(phases) == pytest.approx(4.0)

    swapped = phases[[0, 2, 1, 3, 4, 5, 6, 7]]
    assert measure.code_phase_err_max_deg(swapped) == pytest.approx(45.0)
    for bad in (phases[:7], np.where(np.arange(8) == 4, np.nan, phases)):
        with pytest.raises(MeasureError):
            measure.code_phase_errors_deg(bad)
