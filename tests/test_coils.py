import math

import pytest

from clupas import coils


def test_spiral_inductance_known_answer():
    # two turns of 10 um at 2 um spacing in 200 um: inner 156 um, fill 0.1236,
    # 2.34 mu0 4 (178 um) / (1 + 2.75 x 0.1236) = 1.563 nH
    assert coils.spiral_inductance(200.0, 2) == pytest.approx(1.5626e-9, rel=1e-3)


@pytest.mark.parametrize("turns", coils.TURNS)
def test_outer_diameter_inverts_the_inductance(turns):
    outer = coils.outer_diameter(8e-9, turns)
    assert coils.spiral_inductance(outer, turns) == pytest.approx(8e-9, rel=1e-9)


def test_area_grows_with_inductance_and_impossible_coils_fail():
    assert coils.coil_area(2e-9) < coils.coil_area(8e-9)
    with pytest.raises(ValueError):
        coils.spiral_inductance(50.0, 6)


def test_pi_model_known_answer():
    # 8.5 nH on a 10 um trace: 5 turns, 4107 um of trace as in the review's hand count
    pi = coils.pi_model(8.5e-9, trace=10.0)
    geometry = coils.spiral(8.5e-9, 10.0, turns=5)
    assert geometry["length_um"] == pytest.approx(4107, rel=0.01)
    length = pi["length_um"]
    # half of the trace's area at 6.32 aF/um2 to each end, turns x w^2 at 68.33 aF/um2 across
    assert pi["c_ground_f"] == pytest.approx(0.5 * length * 10 * 6.32e-18, rel=1e-9)
    assert pi["c_across_f"] == pytest.approx(pi["turns"] * 100 * 68.33e-18, rel=1e-9)
    assert pi["r_ohm"] == pytest.approx(2 * math.pi * 3e9 * 8.5e-9 / 12, rel=1e-9)


def test_pi_model_matches_the_area_fit_at_10_um():
    # the area fit over the project's 10 um spirals: 30.8 fF (L / 1 nH)^0.67 to each end
    for inductance in (4e-9, 8.5e-9, 17.8e-9):
        pi = coils.pi_model(inductance, trace=10.0)
        assert pi["c_ground_f"] == pytest.approx(30.8e-15 * (inductance * 1e9) ** 0.67, rel=0.12)


def test_skin_resistance_known_answer():
    # metal 5 at 3 GHz: skin depth sqrt(rho / (pi f mu0)) = 1.756 um, 0.899 um carries current
    resistance = coils.skin_resistance(1000.0, 10.0)
    assert resistance == pytest.approx(0.029 * 1.26 * 100 / 0.899, rel=0.01)
    assert coils.skin_resistance(2000.0, 10.0) == pytest.approx(2 * resistance)
    assert coils.skin_resistance(1000.0, 20.0) == pytest.approx(resistance / 2)


def test_trace_widens_until_q_12_is_reached():
    pi = coils.pi_model(8.5e-9)
    assert pi["q_reached"] and pi["trace_r_ohm"] <= pi["r_ohm"]
    narrower = [trace for trace in coils.TRACES if trace < pi["trace_um"]]
    for trace in narrower:
        geometry = coils.spiral(8.5e-9, trace)
        assert coils.skin_resistance(geometry["length_um"], trace) > pi["r_ohm"]
    # a small coil reaches no Q 12 on metal 5 and says so
    assert not coils.pi_model(1.0e-9)["q_reached"]


def test_self_resonance_falls_with_capacitance():
    small = {"l_h": 8e-9, "c_ground_f": 100e-15, "c_across_f": 0.0}
    assert coils.self_resonance(small) == pytest.approx(1 / (2 * math.pi * math.sqrt(8e-22)))
    assert coils.self_resonance(dict(small, c_across_f=100e-15)) < coils.self_resonance(small)
