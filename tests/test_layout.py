import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import cores, layout  # noqa: E402

SIZES = ROOT / "clupas" / "lattice_sizes.json"


def test_strip_inductance_known_answer():
    # 1 mm by 10 um, 0.845 um thick: 0.2 (ln(2000 / 10.845) + 0.5 + 10.845 / 3000) nH
    assert layout.strip_inductance(1000.0, 10.0, 0.845) == pytest.approx(1.1442, abs=2e-4)
    assert layout.strip_inductance(0.0, 10.0, 0.845) == 0.0


def test_strap_estimates_add_pieces_by_arm():
    rows = [("series", "riser", "10", "2", "m3"), ("series", "b_bus", "30", "6", "m4"),
            ("cross", "run_p", "20", "5", "m1m2"), ("port", "a_lead", "40", "5", "m4")]
    straps = layout.strap_estimates(rows)
    assert straps["series"]["r_ohm"] == pytest.approx(0.047 * 5 + 0.047 * 5, abs=1e-3)
    assert straps["cross"]["r_ohm"] == pytest.approx(0.0625 * 4, abs=1e-3)
    assert straps["port"]["r_ohm"] == pytest.approx(0.047 * 8, abs=1e-3)
    # twice as long is more than twice the inductance, never less
    longer = layout.strap_estimates([("series", "riser", "20", "2", "m3")])
    assert longer["series"]["l_nh"] > 2 * layout.strap_estimates(rows[:1])["series"]["l_nh"]


def test_missing_strap_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "BUILD", tmp_path)
    with pytest.raises(SystemExit):
        layout.read_straps("lat90")
    (tmp_path / "lat90_core").mkdir()
    (tmp_path / "lat90_core" / "lat90_core.straps").write_text("\n")
    with pytest.raises(SystemExit):
        layout.read_straps("lat90")


@pytest.mark.parametrize("cell", cores.CELLS)
def test_drawn_numbers_match_the_netlist(cell):
    """The script draws the fingers, squares and resistor lengths that the core netlist holds."""
    record = json.loads(SIZES.read_text())["cells"][cell]
    values = layout.numbers(cell, record)
    netlist = cores.core_text(cell, record)
    for kind, arm in (("series", "sp"), ("cross", "cp")):
        line = next(text for text in netlist.splitlines() if text.startswith(f"xsw_{arm} "))
        width = float(re.search(r" w=([\d.]+)", line).group(1))
        assert int(re.search(r" nf=(\d+)", line).group(1)) == values[f"nf_{kind}"]
        assert values[f"nf_{kind}"] * values[f"fw_{kind}"] == pytest.approx(width, rel=0.01)
    for tag, arm in (("x", "p"), ("y", "p")):
        squares = [text for text in netlist.splitlines() if text.startswith(f"xc{tag}_{arm}")]
        assert len(squares) == values[f"c{tag}_count"]
        assert f"w={cores.number(values[f'c{tag}_side'], 2)} " in squares[0]
    assert "cw_" not in netlist


def test_cd_mims_are_refused():
    record = dict(json.loads(SIZES.read_text())["cells"]["lat90"], cd_ff=50.0)
    with pytest.raises(SystemExit):
        layout.numbers("lat90", record)
