import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from clupas import records  # noqa: E402
from test_model import ideal_corner  # noqa: E402

BAND = np.linspace(2e9, 4e9, 21)


@pytest.fixture
def corner(monkeypatch):
    chosen = ideal_corner(BAND)
    monkeypatch.setattr(records, "load", lambda name, freq=None: dataclasses.replace(
        chosen, name=name))
    return chosen


def test_yields_count_each_row_and_all_together():
    rows = [{"corner": "tt", "phase_rms": 5.0, "gain_rms": 1.0, "noise_figure": 6.0,
             "gain": 4.0, "input_return_loss": 12.0},
            {"corner": "tt", "phase_rms": 6.5, "gain_rms": 1.0, "noise_figure": 6.0,
             "gain": 4.0, "input_return_loss": 12.0},
            {"corner": "tt", "phase_rms": 5.0, "gain_rms": 1.0, "noise_figure": 6.0,
             "gain": 2.0, "input_return_loss": 12.0},
            {"corner": "tt", "phase_rms": 5.0, "gain_rms": 1.3, "noise_figure": 6.0,
             "gain": 4.0, "input_return_loss": 12.0}]
    table = records.yields(rows)["tt"]
    assert table["phase_rms"] == 0.75 and table["gain"] == 0.75 and table["gain_rms"] == 0.75
    assert table["noise_figure"] == 1.0 and table["input_return_loss"] == 1.0
    assert table["all"] == 0.25


def test_spread_is_repeatable_and_nothing_without_it(corner, monkeypatch):
    first = records.spread_corner(corner, np.random.default_rng(records.SEED))
    again = records.spread_corner(corner, np.random.default_rng(records.SEED))
    assert first.sizes == again.sizes and first.density_scale == again.density_scale
    assert first.sizes != corner.sizes
    monkeypatch.setattr(records, "SPREAD", dict.fromkeys(records.SPREAD, 0.0))
    still = records.spread_corner(corner, np.random.default_rng(records.SEED))
    nominal = records.model.chain(corner)["figures"]
    spread = records.model.chain(still)["figures"]
    for name in ("phase_rms_max_deg", "gain_rms_max_db", "s21_min_db", "nf_max_db"):
        assert spread[name] == pytest.approx(nominal[name], abs=1e-9)


def test_yield_record_takes_the_fixed_count(corner):
    rows = records.yield_record(["tt"], samples=3)
    assert [row["sample"] for row in rows] == [0, 1, 2]
    assert rows == records.yield_record(["tt"], samples=3)


def test_coil_q_record_takes_every_q(corner):
    rows = records.coil_q(["tt"])
    assert [row["coil_q"] for row in rows] == list(records.COIL_Q)


def test_sweep_needs_block_files_over_its_range(corner):
    with pytest.raises(SystemExit, match="not 0.5 to 6 GHz"):
        records.sweep("tt")


def test_missing_block_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BLOCKS", tmp_path)
    with pytest.raises(SystemExit, match="model --corner tt"):
        records.load("tt")


def test_extreme_corners_spread_only_what_the_kit_does_not_cover():
    assert records.spread_of("tt") == records.SPREAD
    extreme = records.spread_of("ss_hot")
    assert all(extreme[key] == 0.0 for key in records.DIE_SPREAD)
    assert extreme["coil_q"] == records.SPREAD["coil_q"] > 0


def test_rows_take_their_bounds_from_the_limits(tmp_path):
    assert records.ROWS["phase_rms"][1:] == (6.0, "max")
    assert records.ROWS["gain"][1:] == (3.0, "min")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "phase_rms"\nmax = 6.0\n')
    with pytest.raises(SystemExit, match="has no row"):
        records.read_limits(garbled)
