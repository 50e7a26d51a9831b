from pathlib import Path

import pytest

from clupas import crossings

CASES = Path(__file__).resolve().parent / "cases"


def test_rows_pivot_by_corner_with_misses_marked():
    table = crossings.csv_table(crossings.read_rows(CASES / "crossings_rows.md"))
    line = next(text for text in table.splitlines() if '"S21"' in text)
    values = [value.strip().strip('"') for value in line.split(",")]
    assert values[:3] == ["sparam", "S21", "at least 3 dB"]
    assert values[3] == "4.5"
    assert values[3 + crossings.CORNERS.index("ff_hot_lv")] == "-1.25 (missed)"
    assert values[3 + crossings.CORNERS.index("ss_hot")] == "not run"
    assert "stretch" not in table


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.read_rows(tmp_path / "absent.md")
    garbled = tmp_path / "garbled.md"
    garbled.write_text("| Bench | Corner | Row |\n|---|\n| sparam | tt | S21 |\n")
    with pytest.raises(SystemExit):
        crossings.read_rows(garbled)
