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
