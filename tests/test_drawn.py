import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from clupas import drawn, lattice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_drawn_calibration_known_answer():
    # two cores whose capacitances follow known terms exactly, with one left out
    record = drawn.calibrate_drawn([CASES / "drawn_small_core.spice",
                                    CASES / "drawn_large_core.spice"])
    expected = {"plate": (0.09, 0.02), "bus": (0.2, 0.4), "inner": (0.02, 0.006, 6.0, 12.0),
                "gate": (0.03, 5.0, 2.5), "port_a": (0.0, 15.0), "port_b": (0.005, 3.5),
                "crossing": (5.8,), "junction": (0.03,)}
    for term, values in expected.items():
        assert list(record[term].values()) == pytest.approx(values, rel=1e-4, abs=1e-6), term
        assert record["residual_max_ff"][term] < 1e-3
    assert record["left_out_max_ff"] == pytest.approx(2.0)


def test_cores_without_crossover_fit_no_crossing(tmp_path):
    paths = []
    for name in ("drawn_small_core.spice", "drawn_large_core.spice"):
        text = (CASES / name).read_text()
        paths.append(tmp_path / name)
        paths[-1].write_text("\n".join(line for line in text.splitlines()
                                       if "inner_cp inner_cn" not in line) + "\n")
    record = drawn.calibrate_drawn(paths)
    assert record["crossing"]["one_ff"] == 0.0
    assert record["plate"]["area_ff_per_um2"] == pytest.approx(0.09, rel=1e-4)


def test_drawn_calibration_needs_two_sizes():
    with pytest.raises(SystemExit, match="separate"):
        drawn.calibrate_drawn([CASES / "drawn_small_core.spice"])


def test_missing_or_garbled_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="can't read"):
        drawn.read_extracted(tmp_path / "absent.spice")
    text = (CASES / "drawn_small_core.spice").read_text()
    cases = {
        "no MIM": text.replace("Xspc0 SBP inner_sp", "Xspc0 SBP inner_xx"),
        "garbled": text.replace("w=100 l=0.15", "w=1oo l=0.15"),
        "no subcircuit": text.replace(".subckt", "*"),
        "no extracted capacitance": "\n".join(line for line in text.splitlines()
                                    if not line.startswith("Cw")),
        "no capacitance between": "\n".join(line for line in text.splitlines()
                                            if not line.startswith("Cw") or "inner_cn" not in line),
    }
    for match, garbled in cases.items():
        path = tmp_path / "case.spice"
        path.write_text(garbled)
        with pytest.raises(SystemExit, match=match):
            drawn.calibrate_drawn([path, CASES / "drawn_large_core.spice"])
    with pytest.raises(SystemExit, match="drawn model"):
        drawn.read_drawn({"drawn": {"plate": {"area_ff_per_um2": "x"}}})


def test_lattice_imports_neither_cores_nor_drawn():
    tree = ast.parse((ROOT / "clupas" / "lattice.py").read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            imported |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
    assert not imported & {"clupas.cores", "clupas.drawn", "clupas.layout"}
    assert lattice.read_drawn is drawn.read_drawn
