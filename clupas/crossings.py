import argparse
import sys
from pathlib import Path

from clupas import lattice

CORNERS = lattice.CORNERS + lattice.CROSSINGS


def read_rows(path):
    """Rows of build/crossings.md as (bench, corner, row, limit, worst, unit, status)."""
    if not Path(path).is_file():
        raise SystemExit(f"crossings: no table at {path}, run make crossings first")
    text = Path(path).read_text()
    header = "| Bench | Corner | Row |"
    if header not in text:
        raise SystemExit(f"crossings: {path} has no row table")
    rows = []
    for line in text[text.index(header):].splitlines()[2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 10:
            raise SystemExit(f"crossings: unreadable line in {path}: {line}")
        bench, corner, row, limit, worst, unit, _, _, _, status = cells
        rows.append((bench, corner, row, limit, worst, unit, status))
    if not rows:
        raise SystemExit(f"crossings: {path} holds no rows")
    return rows


def csv_table(rows):
    """The rows pivoted to one line a bench and row, one column a corner, stretch rows left out."""
    order, cells = [], {}
    for bench, corner, row, limit, worst, unit, status in rows:
        if "stretch" in status:
            continue
        key = (bench, row, f"{limit} {unit}".strip())
        if key not in cells:
            order.append(key)
            cells[key] = {}
        value = f"{float(worst):.4g}"
        cells[key][corner] = value + (" (missed)" if status.startswith("missed") else "")
    lines = [".. csv-table::", "   :header-rows: 1", "",
             "   " + ", ".join(f'"{name}"' for name in ("Bench", "Row", "Limit") + CORNERS)]
    for key in order:
        values = list(key) + [cells[key].get(corner, "not run") for corner in CORNERS]
        lines.append("   " + ", ".join(f'"{value}"' for value in values))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.crossings")
    parser.add_argument("table", nargs="?", default="build/crossings.md")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    print(csv_table(read_rows(arguments.table)))


if __name__ == "__main__":
    main()
