import argparse
import dataclasses
import sys
from pathlib import Path

from clupas import model, records
from clupas.lattice import CORNERS

PAIR = ("lat90", "lat45")
FIGURES = {
    "phase_rms_deg": "phase_rms_max_deg",
    "gain_rms_db": "gain_rms_max_db",
    "s21_min_db": "s21_min_db",
    "rl_in_min_db": "return_loss_min_db",
}
OUT = records.OUT / "split.csv"

# the chain as the model gives it, then each cause taken out alone
FULL = {"straps": True}
CAUSES = (
    ("pair ideal", {"ideal_cells": PAIR}),
    ("pair coil Q", {"lossless_coil_cells": PAIR}),
    ("pair coil capacitance", {"bare_coil_cells": PAIR}),
    ("pair switches", {"ideal_switch_cells": PAIR}),
    ("pair MIM corner", {"typical_mim_cells": PAIR}),
    ("pair straps", {"unstrapped_cells": PAIR}),
    ("interstage output", {"matched_isamp_output": True}),
    ("lat180", {"ideal_cells": ("lat180",)}),
    ("input coil", {"ideal_input_coil": True}),
)
# cases beside the causes
EXTRA = (
    ("all straps off", {"straps": False}),
    ("straps with 1.5 times their L", {"strap_inductance_scale": 1.5}),
    ("every cause out, the pair's own design", {
        "ideal_cells": PAIR + ("lat180",), "matched_isamp_output": True,
        "ideal_input_coil": True}),
)


def cases():
    yield "full model, straps at full weight", "", FULL
    for name, knobs in CAUSES:
        yield f"without {name}", name, {**FULL, **knobs}
    for name, knobs in EXTRA:
        yield name, "", {**FULL, **knobs}


def split(corners, sizes=None):
    rows = []
    for corner_name in corners:
        corner = records.in_band(records.load(corner_name))
        if sizes is not None:
            corner = dataclasses.replace(corner, sizes=sizes)
        full = None
        for case, cause, knobs in cases():
            figures = model.chain(dataclasses.replace(corner, **knobs))["figures"]
            row = {"corner": corner_name, "case": case, "cause": cause,
                   **{name: figures[key] for name, key in FIGURES.items()}}
            if full is None:
                full = row
            for name in FIGURES:
                row["change_" + name] = row[name] - full[name]
            rows.append(row)
    return rows


def table(rows):
    lines = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        lines.append(f"{corner}")
        lines.append(f"{'case':42}{'phase deg':>10}{'gain dB':>9}{'S21 dB':>8}{'RL dB':>7}"
                     f"{'d phase':>9}{'d gain':>8}{'d S21':>7}{'d RL':>7}")
        for row in rows:
            if row["corner"] != corner:
                continue
            lines.append(f"{row['case']:42}{row['phase_rms_deg']:10.2f}"
                         f"{row['gain_rms_db']:9.2f}{row['s21_min_db']:8.2f}"
                         f"{row['rl_in_min_db']:7.2f}{row['change_phase_rms_deg']:9.2f}"
                         f"{row['change_gain_rms_db']:8.2f}{row['change_s21_min_db']:7.2f}"
                         f"{row['change_rl_in_min_db']:7.2f}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.split")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--sizes", help="sizes file in place of the committed one")
    parser.add_argument("--out", default=OUT.as_posix())
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    sizes = model.read_sizes(arguments.sizes) if arguments.sizes else None
    rows = split(arguments.corners, sizes)
    records.write_csv(Path(arguments.out), rows)
    print(table(rows))


if __name__ == "__main__":
    main()
