import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import cores, lattice, network, size180  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "clupas" / "lattice_sizes.json"


@pytest.fixture(scope="module")
def recorded():
    return lattice.read_sizes(SIZES)


# FRONT-END ARITHMETIC

def test_front_end_cascade_of_matched_stages():
    # two matched stages of 2 and 0.5 with a through between them give unity, and the
    # input sees the first stage's match whatever follows
    freq = np.array([3e9])
    gain = network.abcd_from_s(np.array([[[0, 0], [2.0, 0]]], dtype=complex) + 1e-12, 100.0)
    loss = network.abcd_from_s(np.array([[[0, 0], [0.5, 0]]], dtype=complex) + 1e-12, 100.0)
    through = size180.cell180_sizes(1e-9, 1e-12, 100.0)
    ideal = dict(network.IDEAL_SWITCH)
    case = {"lna": gain, "isamp": loss, "switch": ideal, "density": network.DENSITY_TYPICAL}
    s = size180.front_end_s(through, case, freq)
    cell = network.lattice_network(through, network.STATE_A, freq, ideal, r0=100.0)
    assert abs(s[0, 1, 0]) == pytest.approx(abs(cell[0, 1, 0]), rel=1e-6)
    assert abs(s[0, 0, 0]) < 1e-6


def test_missing_amplifier_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="amp_stability"):
        size180.load_amplifier("lna", "tt", directory=tmp_path)


# RECORDED LAT180

def front_end_at_tt(recorded):
    # amplifiers' tt 2-ports copied from the amp_stability bench's design output
    data, sizes = recorded
    switch = lattice.switch_from_record(data["switches"]["tt"])
    case = {"switch": switch, "density": network.DENSITY_TYPICAL,
            "lna": size180.read_amplifier(CASES / "lattice_lna_tt.s2p"),
            "isamp": size180.read_amplifier(CASES / "lattice_isamp_tt.s2p")}
    return size180.front_end_figures(sizes["lat180"], case)


def test_lat180_front_end_at_tt(recorded, capsys):
    data, sizes = recorded
    figures = front_end_at_tt(recorded)
    with capsys.disabled():
        print(f"\nfront end at tt: S21 {figures['s21_min_db']:.2f} to "
              f"{figures['s21_max_db']:.2f} dB, S11 at most {figures['s11_max_db']:.2f} dB")
    recorded_figures = data["front_end"]["cases"]["tt_2.000"]
    for name, value in figures.items():
        assert value == pytest.approx(recorded_figures[name], abs=0.002)
    assert sizes["lat180"]["lx"] <= size180.COIL_MAX
    assert sizes["lat180"]["lx"] == sizes["lat180"]["ly"]
    assert sizes["lat180"]["cx"] == sizes["lat180"]["cy"]


@pytest.mark.xfail(reason="listed miss in signoff/pending: the front end's input match with "
                          "the pi coils", strict=False)
def test_lat180_front_end_match_at_tt(recorded):
    figures = front_end_at_tt(recorded)
    assert figures["s11_max_db"] <= -size180.RETURN_LOSS_MIN + 0.01


def test_lat180_objective_takes_every_corner_and_the_crossings(recorded):
    data, sizes = recorded
    corners = {case["corner"] for case in data["front_end"]["cases"].values()}
    assert corners == set(lattice.CORNERS) | set(size180.CROSSINGS_180)
    # the objective is the worst margin over the target, so a case short of it sets it
    worst = min(case["margin_db"] for case in data["front_end"]["cases"].values())
    assert data["front_end"]["objective"] >= -worst - 1e-3
    target = size180.gain_target_db(np.array([2e9, 3e9, 4e9]))
    assert target == pytest.approx([13.0, 11.0, 9.0])


def test_ground_resistor_is_per_cell(recorded):
    data, sizes = recorded
    for cell in ("lat90", "lat45"):
        assert "ground_res" not in sizes[cell]
        assert f"{network.GROUND_RES / 1e3:.3g} kOhm" in cores.core_text(cell, data["cells"][cell])
    record = data["cells"]["lat180"]
    assert sizes["lat180"]["ground_res"] == pytest.approx(record["ground_res_kohm"] * 1e3)
    tau = sizes["lat180"]["ground_res"] * size180.NODE_CAP_180
    assert 150e-9 <= tau <= 250e-9
    # the resistor loads the lattice, so the model must carry it
    light = dict(sizes["lat180"], ground_res=1e9)
    freq = np.array([2e9])
    heavy = dict(sizes["lat180"], ground_res=100.0)
    a, b = (network.lattice_network(s, network.STATE_A, freq, network.IDEAL_SWITCH, r0=200.0)
            for s in (light, heavy))
    assert abs(a[0, 0, 0] - b[0, 0, 0]) > 0.1
