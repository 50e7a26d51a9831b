import argparse
import json
import math
import shutil
import sys
from pathlib import Path

from clupas import cores, lattice, network

BUILD = Path("build/layout")
SCRIPT = Path("layout/lattice_core.tcl")
AGREEMENT = 0.01  # drawn and planned straps, relative

# FLOOR PLAN
# distances of layout/lattice_core.tcl in um: the dc return from the axis, the bottom of every
# resistor ring, the gaps beside each slot and before each dummy square
FLOOR = {"u_dc": 5.8, "y_res": 1.4, "slot_gap": 1.0, "dummy_gap": 1.5}
# planned joins outside the core, all metal 5 but the crossover's underpass: an A bar along the
# A edge of each half, and B bars in two channels above the B edge that change channels at the
# axis; each lattice node sits on its bar at the centroid of the MIM area it joins
JOINS = {"join_width": 10.0, "join_stub": 5.0, "join_rise": 5.0, "join_pitch": 15.0}
PITCH = 0.48  # finger pitch at l = 0.15


def grid(value, step=0.01):
    return round(round(value / step) * step, 4)


def mim_square(capacitance):
    count, side = network.mim_squares(capacitance)
    return count, grid(side, network.MIM_SIDE_STEP)


def numbers(cell, record):
    """What the Magic script needs for one core, by the same arithmetic as the netlist."""
    sizes = lattice.from_units(record)
    if sizes["cd"] > 0:
        sys.exit(f"layout: {cell} has a CD MIM across its switches, which the script does not draw")
    # a cell whose arms are equal is exact only if its drawn arms are equal too
    equal_arms = (record["lx_nh"] == record["ly_nh"] and record["cx_ff"] == record["cy_ff"]
                  and record["w_series_um"] == record["w_cross_um"])
    values = {"cell": cell, "equal_arms": int(equal_arms), **FLOOR, **JOINS}
    for kind, tag in (("series", "x"), ("cross", "y")):
        width = sizes["w_" + kind]
        count = cores.fingers(width)
        values[f"nf_{kind}"] = count
        values[f"fw_{kind}"] = grid(width / count)
        if values[f"fw_{kind}"] < 4.0:
            sys.exit(f"layout: {cell} {kind} fingers of {values[f'fw_{kind}']} um leave no room "
                     "for the drain and source buses, which need 4 um")
        values[f"rg_{kind}_l"] = grid(cores.gate_resistor(width)[0], 0.1)
        poly, length, _ = cores.switch_node_res(sizes["c" + tag], width)
        values[f"rin_{kind}_w"] = poly
        values[f"rin_{kind}_l"] = grid(length, 0.1)
    for tag in ("x", "y"):
        count, side = mim_square(sizes["c" + tag])
        values[f"c{tag}_count"] = count
        values[f"c{tag}_side"] = side
    values["rdc_l"] = grid(cores.poly_length(sizes.get("ground_res", network.GROUND_RES),
                                              cores.GROUND_RES_WIDTH), 0.1)
    for name, width, finger in (("n", cores.INVERTER_N, 2.0), ("p", cores.INVERTER_P, 4.0)):
        if cores.fingers(width, finger) != 2:
            sys.exit("layout: the script draws two-finger inverters")
        values[f"inv_{name}_fw"] = grid(width / 2)
    return values


def script_text(values):
    lines = [f"set {name} {value}" for name, value in values.items()]
    lines += ["set root [pwd]", f"cd {BUILD.as_posix()}/{values['cell']}_core",
              f"source $root/{SCRIPT.as_posix()}", ""]
    return "\n".join(lines)


# SCRIPT GEOMETRY
# the arithmetic of layout/lattice_core.tcl that places the columns and rows
def ring_x(nf):
    return nf / 2 * PITCH + 0.655


def finger_x(nf, j):
    return (j - (nf - 1) / 2) * PITCH


def res_half(length):
    return length / 2 + 2.73


def res_side(width):
    return width / 2 + 0.65


def mim_far(side):
    return side / 2 + 0.2


def mim_near(side):
    return side / 2 + 1.66


def mim_pitch(side):
    return side + 3.36


def floor_plan(values):
    """Rows and columns of a core in the P half, where x < 0."""
    fw_max = max(values["fw_series"], values["fw_cross"])
    y_sw = 3.6 + fw_max / 2
    y_mim = y_sw + 0.9
    y_n = 1.1 + 1.0 + values["inv_n_fw"] / 2 + 0.87
    y_p = y_n + values["inv_n_fw"] / 2 + 0.87 + 1.6 + values["inv_p_fw"] / 2 + 1.095
    y_vdd = y_p + values["inv_p_fw"] / 2 + 1.7
    side_max = max(values["cx_side"], values["cy_side"])
    y_top = max(y_mim + side_max + 2.5, y_vdd + 1.0,
                *(values["y_res"] + 2 * res_half(values[name]) + 0.5
                  for name in ("rdc_l", "rg_series_l", "rg_cross_l", "rin_series_l",
                               "rin_cross_l")))

    columns = {}
    u = values["u_dc"] + res_side(0.35)
    for kind, tag in (("cross", "y"), ("series", "x")):
        nf, side, count = values[f"nf_{kind}"], values[f"c{tag}_side"], values[f"c{tag}_count"]
        width = values[f"rin_{kind}_w"]
        u_in = u + values["slot_gap"] + res_side(width)
        u_gate = u_in + res_side(width) + 0.55 + res_side(0.35)
        spread = (count - 1) / 2 * mim_pitch(side)
        reach_in = max(ring_x(nf) + 1.0, spread + mim_near(side))
        reach_out = max(ring_x(nf), spread + mim_far(side))
        u_col = u_gate + res_side(0.35) + values["slot_gap"] + reach_in
        u_dummy = u_col + reach_out + values["dummy_gap"] + mim_near(side)
        u = u_dummy + mim_far(side)
        columns[kind] = {"x": -u_col, "side": side, "count": count, "nf": nf,
                         "fw": values[f"fw_{kind}"],
                         "squares": [-u_col + (i - (count - 1) / 2) * mim_pitch(side)
                                     for i in range(count)]}
    return {"y_sw": y_sw, "y_mim": y_mim, "y_top": y_top, "columns": columns,
            "x_edge": -u - 1.0}


def strap_rows(values):
    """The strap pieces the script records, (kind, piece, length, width, layer) in um."""
    plan = floor_plan(values)
    columns = plan["columns"]
    area = {kind: column["count"] * column["side"] ** 2 for kind, column in columns.items()}
    x_s, x_c = columns["series"]["x"], columns["cross"]["x"]
    total = area["series"] + area["cross"]
    node_a = (area["series"] * x_s + area["cross"] * x_c) / total
    node_b = (area["series"] * x_s - area["cross"] * x_c) / total
    rows = []
    for kind in ("series", "cross"):
        column = columns[kind]
        x, nf, fw, side = column["x"], column["nf"], column["fw"], column["side"]
        squares = column["squares"]
        fingers = [x + finger_x(nf, j) for j in range(nf)]
        y_centre = plan["y_mim"] + side / 2 + 0.2
        row_width = squares[-1] - squares[0] + mim_near(side) + mim_far(side)
        crossover = kind == "cross" or values["equal_arms"]
        b_run = abs(x - node_b) if kind == "series" else abs(-x - node_b)
        rows += [
            (kind, "a_rise", plan["y_sw"] - fw / 4, 2 * ring_x(nf), "m5"),
            (kind, "a_spread", sum(abs(xf - x) for xf in fingers) / nf,
             plan["y_sw"] - 0.3, "m5"),
            (kind, "inner_plate", sum(abs(xf - xq) for xf in fingers for xq in squares)
             / (nf * len(squares)), side + 0.4, "m3"),
            (kind, "b_spread", sum(abs(xq - x) for xq in squares) / len(squares), side, "m5"),
            (kind, "b_rise", plan["y_top"] - y_centre, row_width, "m5"),
            (kind, "a_stub", values["join_stub"], values["join_width"], "m5"),
            (kind, "a_run", abs(x - node_a), values["join_width"], "m5"),
            (kind, "b_riser", values["join_rise"] + (0 if crossover else values["join_pitch"]),
             values["join_width"], "m5"),
            (kind, "b_run", b_run, values["join_width"], "m5"),
        ]
        if crossover:
            rows.append((kind, "crossover", values["join_pitch"], values["join_width"], "m4"))
    return rows


def planned_straps(cell, record):
    """Each branch kind's whole strap, lattice node to lattice node, from the sizes alone.

    The same pieces as the Magic script records: its A pin, inner plate and B pin, and the
    planned joins and crossover outside the core. Returns {"series": {"r_ohm", "l_nh"},
    "cross": {...}}.
    """
    return strap_estimates(strap_rows(numbers(cell, record)))


# STRAP ESTIMATES
# sheet resistance of the kit's metals at typical, ohm per square
SHEET = {"m1": 0.125, "m2": 0.125, "m1m2": 0.0625, "m3": 0.047, "m4": 0.047, "m5": 0.029}
THICKNESS = {"m1": 0.36, "m2": 0.36, "m1m2": 1.1, "m3": 0.845, "m4": 0.845, "m5": 1.26}  # um


def strip_inductance(length, width, thickness):
    """Partial self-inductance of a flat strip in nH (Grover's rectangular-bar formula)."""
    if length <= 0:
        return 0.0
    length_mm = length * 1e-3
    return 0.2 * length_mm * (math.log(2 * length / (width + thickness)) + 0.5
                              + (width + thickness) / (3 * length))


def strap_estimates(rows):
    """Series R and L of each branch kind's strap, from its pieces.

    Each piece counts its sheet resistance times its squares and its partial self-inductance
    as a lone strip. Mutual terms and the return path are left out, so L is an upper estimate
    for pieces that run over their own return.
    """
    result = {}
    for kind in dict.fromkeys(row[0] for row in rows):
        pieces = [(float(length), float(width), layer)
                  for group, _, length, width, layer in rows if group == kind]
        resistance = sum(SHEET[layer] * length / width for length, width, layer in pieces)
        inductance = sum(strip_inductance(length, width, THICKNESS[layer])
                         for length, width, layer in pieces)
        result[kind] = {"r_ohm": round(resistance, 3), "l_nh": round(inductance, 4)}
    return result


def read_straps(cell):
    path = BUILD / f"{cell}_core" / f"{cell}_core.straps"
    if not path.is_file():
        sys.exit(f"layout: no strap record at {path.as_posix()}, run the Magic script first")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        sys.exit(f"layout: empty strap record {path.as_posix()}")
    return rows


def disagreements(drawn, planned):
    """Values of the drawn straps more than AGREEMENT away from the planned ones."""
    found = []
    for kind in sorted(set(drawn) | set(planned)):
        for name in ("r_ohm", "l_nh"):
            mine, theirs = drawn.get(kind, {}).get(name), planned.get(kind, {}).get(name)
            if mine is None or theirs is None or abs(mine - theirs) > AGREEMENT * abs(theirs):
                found.append(f"{kind} {name} drawn {mine}, planned {theirs}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.layout")
    parser.add_argument("step", choices=("script", "straps", "record"))
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help=f"any of {', '.join(cores.CELLS)} (default all)")
    parser.add_argument("--sizes", default=str(cores.SIZES))
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    cells = arguments.cells or list(cores.CELLS)
    unknown = sorted(set(cells) - set(cores.CELLS))
    if unknown:
        parser.error(f"unknown cells {', '.join(unknown)}")
    data = json.loads(Path(arguments.sizes).read_text())

    if arguments.step == "script":
        for cell in cells:
            # Magic would load a stale top cell of the same name, so each run starts empty
            folder = BUILD / f"{cell}_core"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            path = BUILD / f"{cell}_core.tcl"
            path.write_text(script_text(numbers(cell, data["cells"][cell])))
            print(f"wrote {path.as_posix()}")
        return

    if arguments.step == "record":
        for cell in cells:
            data["cells"][cell]["straps"] = planned_straps(cell, data["cells"][cell])
        data["made_by"]["straps"] = "python3 -m clupas.layout record"
        Path(arguments.sizes).write_text(lattice.dump_json(data))
        print(f"wrote the straps of {', '.join(cells)} into {arguments.sizes}")
        return

    failed = []
    for cell in cells:
        drawn = strap_estimates(read_straps(cell))
        planned = planned_straps(cell, data["cells"][cell])
        for kind, strap in drawn.items():
            print(f"{cell} {kind}: {strap['r_ohm']} ohm, {strap['l_nh']} nH")
        failed += [f"{cell} {text}" for text in disagreements(drawn, planned)]
    if failed:
        sys.exit("layout: the drawn straps differ from planned_straps: " + "; ".join(failed))


if __name__ == "__main__":
    main()
