import dataclasses
import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import coils, lattice, measure, model, network, pair  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "clupas" / "lattice_sizes.json"
BAND = np.linspace(2e9, 4e9, 21)


# HELPERS

@pytest.fixture(scope="module")
def recorded():
    return lattice.read_sizes(SIZES)


@pytest.fixture(scope="module")
def tt_case():
    """tt from the simulated amplifiers in the test cases, the model's input coil left out
    because the amplifier bench holds it, and assumed noise parameters."""
    data = json.loads(SIZES.read_text())
    amplifiers = {}
    for name in ("lna", "isamp"):
        simulated = measure.read_touchstone(CASES / f"lattice_{name}_tt.s2p", ports=2)
        simulated.renormalize(100.0)
        zero = np.zeros(simulated.f.size)
        amplifiers[name] = model.Amplifier(simulated.f, simulated.s, zero + 3.0, zero + 30.0,
                                           zero + 0.2)
    corner = model.Corner(freq=BAND, lna=amplifiers["lna"], isamp=amplifiers["isamp"],
                          switch=lattice.switch_from_record(data["switches"]["tt"]),
                          density=network.DENSITY_TYPICAL, kelvin=300.15, sizes=data,
                          input_coil=False, straps=True)
    return pair.Case("tt", corner, pair.front_end_abcd(corner), "corner")


def results_of(phase, gain, step=1.0, loss=6.0, crossing=(3.0, 0.5)):
    # the objective reads a case's name and weight alone
    cases = [SimpleNamespace(name=f"corner{index}", weight="corner")
             for index in range(len(phase))]
    cases.append(SimpleNamespace(name="crossing", weight="crossing"))
    results = {case.name: {"phase_rms_deg": p, "gain_rms_db": g, "step_err_deg": step,
                           "pair_loss_db": loss}
               for case, p, g in zip(cases, phase, gain)}
    results["crossing"] = {"phase_rms_deg": crossing[0], "gain_rms_db": crossing[1],
                           "step_err_deg": 0.0, "pair_loss_db": 0.0}
    return results, cases


# ARITHMETIC

def test_pair_chain_is_the_models_chain(tt_case, recorded):
    _, sizes = recorded
    s = pair.chain_s(tt_case, sizes["lat90"], sizes["lat45"])
    assert np.max(np.abs(s - model.chain(tt_case.corner)["s"])) < 1e-9


def test_chain_follows_the_sizes_it_is_given(tt_case, recorded):
    _, sizes = recorded
    larger = dict(sizes["lat45"], ly=sizes["lat45"]["ly"] * 1.05)
    moved = pair.chain_s(tt_case, sizes["lat90"], larger)
    assert np.max(np.abs(moved - pair.chain_s(tt_case, sizes["lat90"], sizes["lat45"]))) > 1e-3


def test_links_and_shunt_are_the_models(tt_case, recorded):
    _, sizes = recorded
    corner = dataclasses.replace(tt_case.corner, links=(("in", 1.2), ("mid", 1.5), ("out", 1.0)),
                                 isamp_shunt_ohm=300.0)
    case = pair.Case("tt", corner, pair.front_end_abcd(corner), "corner")
    s = pair.chain_s(case, sizes["lat90"], sizes["lat45"])
    assert np.max(np.abs(s - model.chain(corner)["s"])) < 1e-9
    assert np.max(np.abs(s - pair.chain_s(tt_case, sizes["lat90"], sizes["lat45"]))) > 1e-3


def test_link_is_a_pi_coil_in_each_line():
    freq = np.array([3e9])
    corner = SimpleNamespace(coil_q=math.inf, kelvin=300.0)
    abcd, _ = model.link_block(corner, freq, 1.0)
    assert abcd[0, 0, 1] == pytest.approx(2 * 2j * math.pi * 3e9 * 1e-9, rel=0.2)
    across, ground = network.coil_capacitances(1e-9)
    assert abcd[0, 1, 0].imag > 2 * math.pi * 3e9 * ground / 2 * 0.9


# OBJECTIVE

def test_smooth_max_is_the_worst_within_its_sharpness():
    for values in (np.array([1.0, 0.5]), np.array([1.0, 0.999, 0.998])):
        found = pair.smooth_max(values)
        assert values.max() <= found <= values.max() + math.log(values.size) / pair.SHARPNESS


def test_objective_holds_corners_to_targets_and_crossings_at_their_weight():
    quiet, cases = results_of((3.0, 3.0), (0.5, 0.5))
    base = pair.objective(quiet, cases)
    # the worst corner's phase against 5.5 degrees, in both orders
    for phase in ((6.0, 3.0), (3.0, 6.0)):
        loud, _ = results_of(phase, (0.5, 0.5))
        primary, _, _ = pair.ratios(loud, cases)
        assert primary.max() == pytest.approx(6.0 / pair.PHASE_TARGET)
        assert pair.objective(loud, cases) > base + 0.5
    # a crossing twice as bad moves the cost by its weight only
    _, crossing_ratio, _ = pair.ratios(quiet, cases)
    doubled, _ = results_of((3.0, 3.0), (0.5, 0.5), crossing=(6.0, 0.5))
    change = pair.objective(doubled, cases) - base
    assert change == pytest.approx(pair.CROSSING_WEIGHT * (6.0 / pair.CROSSING_PHASE
                                                           - crossing_ratio.max()), abs=0.02)


def test_loss_beyond_its_target_is_charged():
    within, cases = results_of((3.0, 3.0), (0.5, 0.5), loss=pair.LOSS_TARGET)
    beyond, _ = results_of((3.0, 3.0), (0.5, 0.5), loss=pair.LOSS_TARGET + 2.0)
    assert pair.objective(beyond, cases) - pair.objective(within, cases) == pytest.approx(
        2.0 * pair.LOSS_PENALTY)


# SEARCH

def test_search_is_repeatable_by_counts(tt_case):
    ends = []
    for _ in range(2):
        problem = pair.Problem([tt_case])
        cells, _, _ = pair.search(problem, start_evaluations=25, polish_rounds=1,
                               polish_evaluations=25, log=lambda text: None, first=2)
        ends.append([lattice.cell_record(cell) for cell in cells])
    assert ends[0] == ends[1]


def test_problem_packs_and_unpacks_within_its_bounds(recorded):
    _, sizes = recorded
    problem = pair.Problem([])
    x = problem.pack(sizes["lat90"], sizes["lat45"])
    for cell, back in zip((sizes["lat90"], sizes["lat45"]), problem.unpack(x)):
        for name in pair.ELEMENTS:
            assert back[name] == pytest.approx(cell[name], rel=1e-12)
    far = problem.unpack(x + 50)
    assert far[0]["ly"] <= pair.COIL_MAX * (1 + 1e-12)
    assert far[0]["w_series"] <= lattice.WIDTH_MAX * (1 + 1e-12)


def test_link_spread_is_judged_at_the_corners(tt_case, recorded):
    _, sizes = recorded
    corner = dataclasses.replace(tt_case.corner, links=())
    case = pair.Case("tt", corner, pair.front_end_abcd(corner), "corner")
    problem = pair.Problem([case], link_places=("mid",), link_tolerance=0.1)
    x = problem.pack(sizes["lat90"], sizes["lat45"], {"mid": 2.0})
    results = problem.results(x)
    assert set(results) == {"tt", "tt, mid link x0.9", "tt, mid link x1.1"}
    by_hand = pair.evaluate([case], sizes["lat90"], sizes["lat45"], {"mid": (2.2, 2.0)})["tt"]
    assert results["tt, mid link x1.1"] == pytest.approx(by_hand, rel=1e-12)
    assert [judged.weight for judged in problem.judged] == ["corner"] * 3
    # the drawn spiral keeps its capacitance when its inductance is off
    moved = pair.evaluate([case], sizes["lat90"], sizes["lat45"], {"mid": 2.2})["tt"]
    assert moved["phase_rms_deg"] != pytest.approx(by_hand["phase_rms_deg"], abs=1e-6)


def test_rounded_link_keeps_its_spiral():
    # the planned spiral of 2.2131 nH takes a 26 um trace, that of 2.213 nH a 30 um one
    assert coils.pi_model(2.213e-9)["trace_um"] != coils.pi_model(2.2131e-9)["trace_um"]
    assert pair.rounded_link(2.21305) == pytest.approx(2.214)
    assert pair.rounded_link(2.1284) == pytest.approx(2.128)


def test_check_takes_the_straps_the_search_ran_with():
    used = {"series": {"r_ohm": 1.0, "l_nh": 0.05}, "cross": {"r_ohm": 2.0, "l_nh": 0.1}}
    later = {"series": {"r_ohm": 0.5, "l_nh": 0.02}, "cross": {"r_ohm": 0.7, "l_nh": 0.03}}
    data = {"cells": {"lat90": {"straps": later}, "lat45": {"straps": later}},
            "pair": {"straps": {"lat90": used, "lat45": used}}}
    checked = pair.searched_straps(data)
    assert checked["cells"]["lat45"]["straps"] == used
    assert data["cells"]["lat45"]["straps"] == later
    bare = {"cells": {"lat90": {"straps": later}}}
    assert pair.searched_straps(bare) == bare


def test_missing_block_folder_fails(tmp_path, recorded):
    data, _ = recorded
    with pytest.raises(SystemExit, match="missing"):
        pair.load_cases(data, ("tt",), tmp_path)


@pytest.mark.parametrize("argv", (["--evaluations", "0"],))
def test_search_needs_a_positive_count(argv, tmp_path):
    with pytest.raises(SystemExit):
        pair.main(argv + ["--sizes", str(tmp_path / "sizes.json")])
    assert not (tmp_path / "sizes.json").exists()


# CHOSEN SIZES

def test_chosen_sizes_hold_at_mim_corners(recorded, capsys):
    # every case of the pair's own record: CI's corners carry the MIMs high (ss) and low (ff),
    # the crossings both extremes against the other corners; the figures are the search's,
    # with the links, each cell's straps and the simulated interstage output, and make
    # sizes-check computes them again from fresh block files
    data, _ = recorded
    cases = data["pair"]["cases"]
    assert set(cases) == set(pair.CORNERS + pair.CROSSINGS)
    missed = []
    with capsys.disabled():
        print()
    for name, figures in cases.items():
        with capsys.disabled():
            print(f"{name:15} {figures['phase_rms_deg']:.2f} deg {figures['gain_rms_db']:.3f} dB RMS")
        ci = name in pair.CORNERS
        if figures["phase_rms_deg"] > (pair.PHASE_TARGET if ci else pair.CROSSING_PHASE) \
                or figures["gain_rms_db"] > (pair.GAIN_TARGET if ci else pair.CROSSING_GAIN):
            missed.append(name)
    assert not missed
