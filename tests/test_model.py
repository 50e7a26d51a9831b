import dataclasses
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

from clupas import lattice, measure, model, network, pair  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "clupas" / "lattice_sizes.json"
BAND = np.linspace(2e9, 4e9, 21)


# HELPERS

def amplifier(freq, s21=1.0, s11=0.0, s12=0.0, s22=0.0, nfmin_db=0.0, rn_ohm=0.0,
              gamma_opt=0.0):
    freq = np.asarray(freq, dtype=float)
    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return model.Amplifier(freq, s, np.full(freq.size, nfmin_db), np.full(freq.size, rn_ohm),
                           np.full(freq.size, gamma_opt, dtype=complex))


def ideal_sizes(r0_180=200.0):
    """Cells from the design equations, the pair at 100 ohm."""
    cells = {}
    for cell, theta, r0 in (("lat180", 180, r0_180), ("lat90", 90, 100.0), ("lat45", 45, 100.0)):
        sizes = lattice.denormalise(lattice.design_equations(theta), r0)
        sizes.update(w_series=100.0, w_cross=100.0)
        cells[cell] = lattice.to_units(sizes)
    return {"cells": cells}


def ideal_corner(freq, lna=None, isamp=None, r0_180=200.0, kelvin=model.T0, **knobs):
    freq = np.asarray(freq, dtype=float)
    return model.Corner(freq=freq, lna=lna or amplifier(freq), isamp=isamp or amplifier(freq),
                        switch=dict(network.IDEAL_SWITCH), density=network.DENSITY_TYPICAL,
                        kelvin=kelvin, sizes=ideal_sizes(r0_180), ideal_lattices=True, **knobs)


def analytic_cell(record, state, freq, r0=100.0):
    """ABCD of an ideal lattice whose on arms are L || C and off arms L alone."""
    jw = 2j * math.pi * freq
    admittance = {}
    for arm in ("x", "y"):
        on = (state == network.STATE_B) == (arm == "x")
        admittance[arm] = 1 / (jw * record[f"l{arm}_nh"] * 1e-9) \
            + (jw * record[f"c{arm}_ff"] * 1e-15 if on else 0)
    s = network.ideal_lattice_s(admittance["x"], admittance["y"], r0)
    return network.abcd_from_s(s, r0)


def pi_pad(loss_db, r0=100.0):
    """Admittance matrix of a matched resistive pi pad."""
    k = 10 ** (loss_db / 20)
    shunt = (k - 1) / (k + 1) / r0
    series = 2 * k / (k * k - 1) / r0
    return np.array([[[shunt + series, -series], [-series, shunt + series]]], dtype=complex)


def without_terminal_capacitance(switch):
    """The switch with its through capacitance alone, nothing to ground."""
    out = dict(switch)
    for state in ("on", "off"):
        c = np.array(out[f"c_{state}_ff_per_um"])
        bare = np.empty_like(c)
        bare[..., 0, 1], bare[..., 1, 0] = c[..., 0, 1], c[..., 1, 0]
        bare[..., 0, 0], bare[..., 1, 1] = -c[..., 0, 1], -c[..., 1, 0]
        out[f"c_{state}_ff_per_um"] = bare
    return out


@pytest.fixture(scope="module")
def recorded_corner():
    """tt as the sizes file records it, between the amplifiers' tt S-parameters.

    The amp_stability bench simulates the LNA with the input coil across it, so the
    model's own coil is left out. The noise parameters are assumed.
    """
    data = json.loads(SIZES.read_text())
    amplifiers = {}
    for name in ("lna", "isamp"):
        simulated = measure.read_touchstone(CASES / f"lattice_{name}_tt.s2p", ports=2)
        simulated.renormalize(100.0)
        assumed = amplifier(simulated.f, nfmin_db=3.0, rn_ohm=30.0, gamma_opt=0.2 + 0.1j)
        amplifiers[name] = dataclasses.replace(assumed, s=simulated.s)
    return model.Corner(freq=BAND, lna=amplifiers["lna"], isamp=amplifiers["isamp"],
                        switch=lattice.switch_from_record(data["switches"]["tt"]),
                        density=network.DENSITY_TYPICAL, kelvin=300.15, sizes=data,
                        input_coil=False)


def corner_folder(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    model.write_amplifier(folder / "lna.s2p", corner.lna)
    model.write_amplifier(folder / "isamp.s2p", corner.isamp)
    switch = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in corner.switch.items()}
    (folder / "switch.json").write_text(json.dumps(switch))
    (folder / "corner.json").write_text(json.dumps(
        {"corner": "tt", "density": corner.density, "kelvin": corner.kelvin}))
    return folder


# IDEAL CHAINS

def test_ideal_lattices_match_analytic_cascade():
    # amplifiers of any S, Q 12 input coil, output coupling at typical density
    lna = amplifier(BAND, s21=3.1 - 1.2j, s11=0.2 + 0.1j, s12=0.03j, s22=-0.1 + 0.3j)
    isamp = amplifier(BAND, s21=-1.5 + 2.2j, s11=0.4, s12=0.01 - 0.02j, s22=0.25j)
    result = model.chain(ideal_corner(BAND, lna, isamp))
    assert result["lattices"] == "ideal"

    jw = 2j * math.pi * BAND
    coil = model.INPUT_COIL
    first = network.abcd_shunt(network.coil_shunt_admittance(coil, BAND))
    coupling_cap = 4 * 2.0 * (35.2 + 0.15) ** 2 * 1e-15
    last = network.cascade(network.abcd_shunt(jw * 0.03 * 10e-12 / 2),
                           network.abcd_series(2 / (jw * coupling_cap)))
    cells = ideal_sizes()["cells"]
    for code in range(8):
        states = {"lat180": code >> 2 & 1, "lat90": code >> 1 & 1, "lat45": code & 1}
        blocks = [first, network.abcd_from_s(lna.s, 100.0)]
        blocks += [analytic_cell(cells["lat180"], states["lat180"], BAND),
                   network.abcd_from_s(isamp.s, 100.0)]
        blocks += [analytic_cell(cells[cell], states[cell], BAND) for cell in ("lat90", "lat45")]
        expected = network.s_from_abcd(network.cascade(*blocks, last), 100.0)
        assert np.max(np.abs(result["s"][code] - expected)) < 1e-9, f"code {code}"


def test_lossless_chain_of_ideal_lattices_has_unit_gain():
    # design-equation lattices are all-pass at the centre, where each steps its angle
    freq = np.array([lattice.F0])
    corner = ideal_corner(freq, r0_180=100.0, input_coil=False, output_coupling=False)
    result = model.chain(corner)
    s21 = result["s"][:, :, 1, 0]
    assert np.max(np.abs(np.abs(s21) - 1)) < 1e-9
    assert np.max(np.abs(measure.code_errors_deg(s21))) < 1e-6
    assert result["figures"]["phase_rms_max_deg"] < 1e-6
    assert result["figures"]["gain_rms_max_db"] < 1e-9
    assert result["figures"]["s21_min_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["figures"]["nf_max_db"] == pytest.approx(0.0, abs=1e-9)


def test_chain_codes_take_bit_two_for_lat180():
    # only lat180 flips the sign, so codes 4 to 7 are codes 0 to 3 negated
    result = model.chain(ideal_corner(BAND))
    s21 = result["s"][:, :, 1, 0]
    assert np.max(np.abs(s21[4:] + s21[:4])) < 1e-9
    assert np.min(np.abs(s21[1] - s21[0])) > 1e-3


# NOISE

@pytest.mark.parametrize("loss_db", (3.0, 6.0, 10.0))
def test_pad_noise_figure_is_its_loss(loss_db):
    noise = model.passive_noise(pi_pad(loss_db), model.T0)
    assert model.noise_figure_db(noise)[0] == pytest.approx(loss_db, abs=1e-9)
    # two halves in cascade, and the same pad at 85 C
    half = pi_pad(loss_db / 2)
    _, cascaded = model.cascade_blocks(
        [(network.abcd_from_y(half), model.passive_noise(half, model.T0))] * 2)
    assert model.noise_figure_db(cascaded)[0] == pytest.approx(loss_db, abs=1e-9)
    loss, kelvin = 10 ** (loss_db / 10), 358.15
    hot = model.passive_noise(pi_pad(loss_db), kelvin)
    assert model.noise_figure_db(hot)[0] == pytest.approx(
        10 * math.log10(1 + (loss - 1) * kelvin / model.T0), abs=1e-9)


def test_amplifier_noise_follows_its_source_admittance():
    # behind a lossless input coil the LNA sees Ys = 1/100 + 1/(j w L), and nothing else
    # in the chain makes noise
    f_min, rn, gamma_opt = 10 ** (2.0 / 10), 20.0, 0.3 * np.exp(1j * math.radians(40))
    lna = amplifier(BAND, s21=4.0, nfmin_db=2.0, rn_ohm=rn, gamma_opt=gamma_opt)
    corner = ideal_corner(BAND, lna, coil_q=math.inf)
    y_source = 1 / 100 + network.coil_shunt_admittance(model.INPUT_COIL, BAND, q=math.inf)
    y_opt = (1 - gamma_opt) / (1 + gamma_opt) / 100
    expected = f_min + rn / y_source.real * np.abs(y_source - y_opt) ** 2
    nf_db = model.chain(corner)["nf_db"]
    for code in range(8):
        assert np.max(np.abs(nf_db[code] - 10 * np.log10(expected))) < 1e-9


def test_input_coil_loss_adds_its_conductance():
    # a shunt conductance G at T across a source R at T0 gives F = 1 + G R T / T0
    corner = ideal_corner(BAND, kelvin=358.15)
    y = network.coil_shunt_admittance(model.INPUT_COIL, BAND)
    expected = 1 + y.real * 100 * 358.15 / model.T0
    assert np.max(np.abs(model.chain(corner)["nf_db"] - 10 * np.log10(expected))) < 1e-9


def test_second_stage_noise_is_divided_by_the_first_stage_gain():
    # matched unilateral amplifiers either side of lat180 at its centre: F1 + (F2 - 1) / G1
    freq = np.array([lattice.F0])
    lna = amplifier(freq, s21=3.0, nfmin_db=1.5, rn_ohm=10.0)
    isamp = amplifier(freq, s21=2.0, nfmin_db=4.0, rn_ohm=50.0)
    corner = ideal_corner(freq, lna, isamp, r0_180=100.0, input_coil=False)
    f1, f2 = 10 ** 0.15, 10 ** 0.4
    nf_db = model.chain(corner)["nf_db"]
    assert np.max(np.abs(nf_db - 10 * math.log10(f1 + (f2 - 1) / 9.0))) < 1e-9


def test_lossy_lattice_noise_is_its_available_loss(recorded_corner):
    # a passive two-port at T0 has F = 1 / G_A, with G_A = |S21|^2 / (1 - |S22|^2) from 100 ohm,
    # which holds for the switches' unsymmetric tables too
    corner = dataclasses.replace(recorded_corner, kelvin=model.T0, straps=True)
    for cell, states in model.lattice_blocks(corner, BAND).items():
        for abcd, noise in states:
            s = network.s_from_abcd(abcd, 100.0)
            available = np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2)
            assert np.max(np.abs(model.noise_figure_db(noise) + 10 * np.log10(available))) \
                < 1e-9, cell


# THE SYNTHESIS' ARITHMETIC

def test_model_pair_is_the_synthesis_pair(recorded_corner):
    # between unilateral amplifiers, the LNA matched and the interstage output reflecting
    # as the simulated one does, the chain is lat180 at 100 ohm times the pair as the
    # synthesis computes it from that source, which knows no links between the cells
    reflection = 0.55 * np.exp(-1j * math.radians(30))
    corner = dataclasses.replace(
        recorded_corner, lna=amplifier(recorded_corner.lna.freq),
        isamp=amplifier(recorded_corner.isamp.freq, s22=reflection), links=())
    data = corner.sizes
    sizes = {cell: lattice.from_units(data["cells"][cell]) for cell in model.CELLS}
    drawn = lattice.read_drawn(data)
    s21 = model.chain(corner)["s"][:, :, 1, 0]
    pair = lattice.pair_response(sizes["lat90"], sizes["lat45"], BAND, corner.switch,
                                 corner.density, reflection, drawn=drawn)
    cell180 = [network.lattice_network(sizes["lat180"], state, BAND, corner.switch,
                                       corner.density, 100.0, drawn=drawn)[:, 1, 0]
               for state in (network.STATE_A, network.STATE_B)]
    for code in range(8):
        bit2 = code >> 2 & 1
        expected = cell180[bit2] * (-1) ** bit2 * pair[code]
        assert np.max(np.abs(s21[code] / expected - 1)) < 1e-9


def test_terminal_capacitance_moves_phase_error(recorded_corner, capsys):
    # R9: a model without the switches' capacitance to ground misses by far more than the
    # model row's 1 degree. Held on the seed pair, whose switches are up to 577 um wide, in
    # the topology it was designed for, without links.
    sizes = json.loads(json.dumps(recorded_corner.sizes))
    for cell, record in zip(("lat90", "lat45"), pair.SEED_PAIR):
        sizes["cells"][cell].update(record)
    wide = dataclasses.replace(recorded_corner, sizes=sizes, links=())
    base = model.chain(wide)["figures"]
    stripped = dataclasses.replace(wide, switch=without_terminal_capacitance(wide.switch))
    bare = model.chain(stripped)["figures"]
    moved = np.abs(bare["phase_rms_deg"] - base["phase_rms_deg"])
    with capsys.disabled():
        print(f"\nwithout terminal capacitance the RMS phase error moves by up to "
              f"{moved.max():.2f} deg at {BAND[moved.argmax()] / 1e9:.1f} GHz, and its worst "
              f"from {base['phase_rms_max_deg']:.2f} to {bare['phase_rms_max_deg']:.2f} deg")
    assert moved.max() > 5.0


# KNOBS

def test_amplifier_gain_adds_to_both_amplifiers():
    plain = model.chain(ideal_corner(BAND))["s"]
    raised = model.chain(ideal_corner(BAND, amplifier_gain_db=3.0))["s"]
    assert np.max(np.abs(raised[..., 1, 0] / plain[..., 1, 0] - 10 ** (6 / 20))) < 1e-9
    assert np.max(np.abs(raised[..., 0, 0] - plain[..., 0, 0])) < 1e-12


def test_knobs_act_on_what_they_name(recorded_corner):
    corner = dataclasses.replace(recorded_corner, straps=True)
    halved = dict(corner.switch, g_on_s_per_um=np.asarray(corner.switch["g_on_s_per_um"]) / 2)
    larger = dict(corner.sizes, cells={
        cell: dict(record, lx_nh=record["lx_nh"] * 1.1, ly_nh=record["ly_nh"] * 1.1)
        for cell, record in corner.sizes["cells"].items()})
    pairs = (
        (dict(ron_scale=2.0), dict(switch=halved)),
        (dict(density_scale=1.1), dict(density=corner.density * 1.1)),
        (dict(coil_scale=1.1), dict(sizes=larger)),
    )
    for knob, equivalent in pairs:
        turned = model.chain(dataclasses.replace(corner, **knob))["s"]
        assert np.max(np.abs(turned - model.chain(dataclasses.replace(
            corner, **equivalent))["s"])) < 1e-12, knob
        assert np.max(np.abs(turned - model.chain(corner)["s"])) > 1e-3, knob
    lossless = model.chain(dataclasses.replace(corner, coil_q=math.inf))["figures"]
    assert lossless["s21_min_db"] > model.chain(corner)["figures"]["s21_min_db"] + 0.1


def test_cause_knobs_act_on_their_cells_only(recorded_corner):
    corner = dataclasses.replace(recorded_corner, straps=True)
    plain = model.lattice_blocks(corner, BAND)
    for knob in ("ideal_cells", "lossless_coil_cells", "bare_coil_cells", "ideal_switch_cells",
                 "unstrapped_cells"):
        turned = model.lattice_blocks(dataclasses.replace(corner, **{knob: ("lat90",)}), BAND)
        for cell in model.CELLS:
            moved = max(np.max(np.abs(turned[cell][state][0] - plain[cell][state][0]))
                        for state in (0, 1))
            assert (moved > 1e-3) == (cell == "lat90"), (knob, cell)
    # at the typical density only the drawn MIMs' rounding could move
    hot = dataclasses.replace(corner, density=network.DENSITY_HIGH)
    typical = model.lattice_blocks(dataclasses.replace(hot, typical_mim_cells=model.CELLS), BAND)
    for cell in model.CELLS:
        assert np.max(np.abs(typical[cell][1][0] - plain[cell][1][0])) < 1e-12, cell


def test_matched_isamp_output_is_an_isamp_without_reflection(recorded_corner):
    isamp = recorded_corner.isamp
    s = isamp.s.copy()
    s[:, 1, 1] = 0
    matched = model.chain(dataclasses.replace(recorded_corner, matched_isamp_output=True))["s"]
    by_hand = model.chain(dataclasses.replace(recorded_corner,
                                              isamp=dataclasses.replace(isamp, s=s)))["s"]
    assert np.max(np.abs(matched - by_hand)) < 1e-12
    assert np.max(np.abs(matched - model.chain(recorded_corner)["s"])) > 1e-3


def test_ideal_input_coil_is_a_lossless_inductance(recorded_corner):
    corner = dataclasses.replace(recorded_corner, input_coil=True, ideal_input_coil=True)
    abcd, noise = model.input_coil_block(corner, BAND)
    expected = 1 / (2j * math.pi * BAND * model.INPUT_COIL)
    assert np.max(np.abs(abcd[:, 1, 0] / expected - 1)) < 1e-12
    assert np.max(np.abs(noise)) == 0


def test_cell_straps_are_each_cells_own():
    cell = {"series": {"r_ohm": 1.0, "l_nh": 0.05}, "cross": {"r_ohm": 2.0, "l_nh": 0.1}}
    data = {"cells": {"lat90": {"straps": cell}, "lat45": {}}}
    assert model.cell_straps(data, ("lat90",))["lat90"]["cross"] == cell["cross"]
    with pytest.raises(SystemExit):
        model.cell_straps(data, ("lat90", "lat45"))
    with pytest.raises(SystemExit):
        model.cell_straps({"cells": {"lat90": {"straps": {"series": cell["series"]}}}}, ("lat90",))


def test_strap_inductance_scale_moves_only_the_inductance(recorded_corner):
    corner = dataclasses.replace(recorded_corner, straps=True)
    scaled = dataclasses.replace(corner, strap_inductance_scale=1.5)
    sizes = json.loads(json.dumps(corner.sizes))
    for cell in model.CELLS:
        for strap in sizes["cells"][cell]["straps"].values():
            strap["l_nh"] *= 1.5
    by_hand = dataclasses.replace(corner, sizes=sizes)
    assert np.max(np.abs(model.chain(scaled)["s"] - model.chain(by_hand)["s"])) < 1e-12


def test_input_coil_is_the_chains():
    found = re.findall(r"^xcoil A B coil l=(\S+)n ",
                       (ROOT / "spice" / "input_coil.sp").read_text(), re.M)
    assert [float(value) * 1e-9 for value in found] == [pytest.approx(model.INPUT_COIL)]


# BLOCK FILES

def test_amplifier_file_round_trips(tmp_path):
    rng = np.random.default_rng(3)
    freq = np.linspace(2e9, 4e9, 5)
    s = (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2))) * 0.5
    original = model.Amplifier(freq, s, rng.uniform(1, 4, 5), rng.uniform(5, 50, 5),
                               0.5 * np.exp(1j * rng.uniform(-3, 3, 5)))
    model.write_amplifier(tmp_path / "amp.s2p", original)
    read = model.read_amplifier(tmp_path / "amp.s2p")
    assert np.array_equal(read.freq, original.freq)
    assert np.array_equal(read.s, original.s)
    assert read.nfmin_db == pytest.approx(original.nfmin_db, rel=1e-14)
    assert read.rn_ohm == pytest.approx(original.rn_ohm, rel=1e-14)
    assert np.max(np.abs(read.gamma_opt - original.gamma_opt)) < 1e-14


@pytest.mark.parametrize("form", ("RI", "MA", "DB"))
def test_amplifier_file_at_50_ohm_is_renormalised(tmp_path, form):
    freq = np.array([2e9, 3e9, 4e9])
    s = np.array([[[0.1 + 0.2j, 0.05j], [2.0 - 1.0j, -0.3]]] * 3)
    gamma = np.array([0.2, 0.3j, -0.1 + 0.1j])
    at_50 = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=100.0)
    at_50.renormalize(50.0)
    z_opt = 100 * (1 + gamma) / (1 - gamma)
    gamma_50 = (z_opt - 50) / (z_opt + 50)

    def pair(value):
        value = complex(value)
        if form == "RI":
            return f"{value.real!r} {value.imag!r}"
        magnitude = abs(value) if form == "MA" else 20 * math.log10(abs(value))
        return f"{magnitude!r} {math.degrees(np.angle(value))!r}"

    # Touchstone's order is S11 S21 S12 S22, and its noise row NFmin |Gamma| angle Rn/R
    lines = [f"# GHZ S {form} R 50"]
    for f, matrix in zip(freq, at_50.s):
        values = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f"{f / 1e9:g} " + " ".join(pair(value) for value in values))
    for f, value in zip(freq, gamma_50):
        lines.append(f"{f / 1e9:g} 2.5 {abs(complex(value))!r} "
                     f"{math.degrees(np.angle(value))!r} 0.4")
    (tmp_path / "amp.s2p").write_text("\n".join(lines) + "\n")
    read = model.read_amplifier(tmp_path / "amp.s2p")
    assert read.freq == pytest.approx(freq, rel=1e-12)
    assert np.max(np.abs(read.s - s)) < 1e-12
    assert np.max(np.abs(read.gamma_opt - gamma)) < 1e-12
    assert read.rn_ohm == pytest.approx([20.0] * 3, rel=1e-12)
    assert read.nfmin_db == pytest.approx([2.5] * 3)


def test_load_corner_gives_the_corner_it_was_written_from(recorded_corner, tmp_path):
    folder = corner_folder(tmp_path / "tt", recorded_corner)
    loaded = model.load_corner(folder, SIZES, freq=BAND)
    assert loaded.name == "tt" and loaded.kelvin == recorded_corner.kelvin
    loaded.input_coil = False
    # the chain's wrappers carry the straps, so a loaded corner does too
    assert loaded.straps
    written = dataclasses.replace(recorded_corner, straps=True)
    assert np.max(np.abs(model.chain(loaded)["s"] - model.chain(written)["s"])) < 1e-12
    assert np.array_equal(model.load_corner(folder, SIZES).freq, recorded_corner.lna.freq)


GARBLED = {
    "lna.s2p": ("# HZ S RI R 100\n2e9 0.1 0.1 2 0 0 0 0.1 0\n",  # no noise block
                "# HZ S RI R 100\n2e9 0.1 0.1 2 0 0 0 0.1\n2e9 2 0.1 30 0.3\n",
                "# HZ S RI R 100\n2e9 0.1 0.1 2 0 0 0 0.1 x\n2e9 2 0.1 30 0.3\n"),
    "isamp.s2p": ("# HZ Y RI R 100\n2e9 0.1 0.1 2 0 0 0 0.1 0\n2e9 2 0.1 30 0.3\n",
                  "# HZ S RI R 100\n3e9 0.1 0.1 2 0 0 0 0.1 0\n2e9 0.1 0.1 2 0 0 0 0.1 0\n"
                  "2e9 2 0.1 30 0.3\n"),
    "switch.json": ('{"ron_ohm_um": "fast"}', "{not json"),
    "corner.json": ('{"corner": "tt", "density": 2.0}', '{"corner": "tt", "density": -2.0, '
                    '"kelvin": 300}', "[1, 2"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_missing_or_garbled_block_file_fails(recorded_corner, tmp_path, name):
    folder = corner_folder(tmp_path / "tt", recorded_corner)
    (folder / name).unlink()
    with pytest.raises(SystemExit, match=re.escape(name) + ".* is missing"):
        model.load_corner(folder, SIZES)
    for text in GARBLED[name]:
        (folder / name).write_text(text)
        with pytest.raises(SystemExit, match=re.escape(name)):
            model.load_corner(folder, SIZES)


def test_missing_or_garbled_sizes_fail(recorded_corner, tmp_path):
    folder = corner_folder(tmp_path / "tt", recorded_corner)
    with pytest.raises(SystemExit, match="sizes.json is missing"):
        model.load_corner(folder, tmp_path / "sizes.json")
    (tmp_path / "sizes.json").write_text(json.dumps({"cells": {"lat180": {}}}))
    with pytest.raises(SystemExit, match="sizes.json holds no usable"):
        model.load_corner(folder, tmp_path / "sizes.json")


def test_chain_needs_amplifiers_and_switch_tables_over_its_band(recorded_corner):
    wide = np.linspace(1e9, 4e9, 7)
    with pytest.raises(ValueError, match="amplifier data .* short of"):
        model.chain(dataclasses.replace(recorded_corner, freq=wide))
    with pytest.raises(ValueError, match="switch tables .* short of"):
        model.chain(dataclasses.replace(recorded_corner, freq=wide, lna=amplifier(wide),
                                        isamp=amplifier(wide)))
