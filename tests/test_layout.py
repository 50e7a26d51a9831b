import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import cores, lattice, layout, network  # noqa: E402

SIZES = ROOT / "clupas" / "lattice_sizes.json"


def test_strip_inductance_known_answer():
    # 1 mm by 10 um, 0.845 um thick: 0.2 (ln(2000 / 10.845) + 0.5 + 10.845 / 3000) nH
    assert layout.strip_inductance(1000.0, 10.0, 0.845) == pytest.approx(1.1442, abs=2e-4)
    assert layout.strip_inductance(0.0, 10.0, 0.845) == 0.0


def test_strap_estimates_add_pieces_by_kind():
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
    for kind, arm in (("series", "sp"), ("cross", "cp")):
        line = next(text for text in netlist.splitlines() if text.startswith(f"xrin_{arm} "))
        assert line.split()[1:3] == [f"inner_{arm}", "VSS"]
        assert f" w={cores.number(values[f'rin_{kind}_w'])} " in line
        assert f" l={cores.number(values[f'rin_{kind}_l'], 1)} " in line
    assert "cw_" not in netlist


def test_switch_nodes_settle_near_10_ns():
    data = json.loads(SIZES.read_text())
    for cell in cores.CELLS:
        sizes = lattice.from_units(data["cells"][cell])
        for kind, tag in (("series", "x"), ("cross", "y")):
            width, length, _ = cores.switch_node_res(sizes["c" + tag], sizes["w_" + kind])
            node = sizes["c" + tag] + network.SWITCH_NODE_CAP * sizes["w_" + kind]
            tau = cores.poly_resistance(width, length) * node
            assert length >= cores.NODE_RES_LENGTH_MIN
            if length > cores.NODE_RES_LENGTH_MIN or width < cores.NODE_RES_WIDTHS[-1]:
                assert tau == pytest.approx(network.SWITCH_NODE_TAU, rel=0.05), (cell, kind)
            else:
                # held at the shortest body of the widest poly, so slower, never faster
                assert network.SWITCH_NODE_TAU * 0.95 <= tau <= 2 * network.SWITCH_NODE_TAU
    # a series node of about 8 pF, as lat45's was, takes a return near 1.2 kOhm
    width, length, _ = cores.switch_node_res(7.91e-12, 362.4)
    assert cores.poly_resistance(width, length) == pytest.approx(1.2e3, rel=0.05)


# STRAPS

@pytest.mark.parametrize("cell", cores.CELLS)
def test_sizes_file_holds_the_planned_straps(cell):
    record = json.loads(SIZES.read_text())["cells"][cell]
    planned = layout.planned_straps(cell, record)
    assert set(planned) == {"series", "cross"}
    assert record["straps"] == planned, "run python3 -m clupas.layout record"
    for strap in planned.values():
        assert strap["r_ohm"] > 0 and strap["l_nh"] > 0


@pytest.mark.parametrize("cell", cores.CELLS)
def test_wrapper_straps_are_the_sizes_record(cell):
    record = json.loads(SIZES.read_text())["cells"][cell]
    lines = cores.wrapper_text(cell, record).splitlines()
    core = next(line.split() for line in lines if line.startswith("xcore "))
    pins = dict(zip(cores.PINS, core[1:-1]))
    for arm, (pin_switch, pin_mim, kind) in cores.BRANCHES.items():
        resistor = next(line.split() for line in lines if line.startswith(f"rstrap_{arm} "))
        inductor = next(line.split() for line in lines if line.startswith(f"lstrap_{arm} "))
        # switch-side pins sit on their lattice node, MIM-side pins reach it through the strap
        assert pins[pin_switch] == cores.NODES[pin_switch]
        assert resistor[1] == pins[pin_mim] and resistor[2] == inductor[1]
        assert inductor[2] == cores.NODES[pin_mim]
        assert float(resistor[3]) == pytest.approx(record["straps"][kind]["r_ohm"], abs=1e-9)
        assert float(inductor[3].rstrip("n")) == pytest.approx(record["straps"][kind]["l_nh"],
                                                              abs=1e-9)


def test_lat180_straps_are_equal():
    record = json.loads(SIZES.read_text())["cells"]["lat180"]
    assert record["straps"]["series"] == record["straps"]["cross"]
    planned = layout.planned_straps("lat180", record)
    assert planned["series"] == planned["cross"]


def test_planned_straps_follow_sizes_not_drawn():
    # a larger series MIM and switch than any core drawn spread the series strap further
    record = json.loads(SIZES.read_text())["cells"]["lat90"]
    larger = dict(record, cx_ff=2 * record["cx_ff"], w_series_um=2 * record["w_series_um"])
    base = layout.planned_straps("lat90", record)["series"]
    wider = layout.planned_straps("lat90", larger)["series"]
    assert wider["l_nh"] > base["l_nh"]


def test_drawn_and_planned_straps_must_agree():
    planned = {"series": {"r_ohm": 0.2, "l_nh": 0.05}, "cross": {"r_ohm": 1.0, "l_nh": 0.3}}
    close = {"series": {"r_ohm": 0.201, "l_nh": 0.0502}, "cross": {"r_ohm": 1.0, "l_nh": 0.3}}
    assert layout.disagreements(close, planned) == []
    far = {"series": {"r_ohm": 0.2, "l_nh": 0.052}, "cross": {"r_ohm": 1.0, "l_nh": 0.3}}
    assert layout.disagreements(far, planned) == ["series l_nh drawn 0.052, planned 0.05"]
    assert layout.disagreements({"series": planned["series"]}, planned)


def test_missing_straps_stop_the_wrapper():
    record = dict(json.loads(SIZES.read_text())["cells"]["lat90"])
    del record["straps"]
    with pytest.raises(SystemExit, match="layout record"):
        cores.wrapper_text("lat90", record)


def test_cd_mims_are_refused():
    record = dict(json.loads(SIZES.read_text())["cells"]["lat90"], cd_ff=50.0)
    with pytest.raises(SystemExit):
        layout.numbers("lat90", record)
