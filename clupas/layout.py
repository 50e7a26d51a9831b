import argparse
import json
import math
import shutil
import sys
from pathlib import Path

from clupas import cores, lattice, network

BUILD = Path("build/layout")
SCRIPT = Path("layout/lattice_core.tcl")
CROSS_WIRE = 5.0  # um, both cross-arm wires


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
    values = {"cell": cell, "wire": CROSS_WIRE, "equal_arms": int(equal_arms)}
    for kind in ("series", "cross"):
        width = sizes["w_" + kind]
        count = cores.fingers(width)
        values[f"nf_{kind}"] = count
        values[f"fw_{kind}"] = grid(width / count)
        if values[f"fw_{kind}"] < 4.0:
            sys.exit(f"layout: {cell} {kind} fingers of {values[f'fw_{kind}']} um leave no room "
                     "for the drain and source buses, which need 4 um")
        values[f"rg_{kind}_l"] = grid(cores.gate_resistor(width)[0], 0.1)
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
    """Series R and L of each arm's straps and of the A port feed, from the drawn pieces.

    Each piece counts its sheet resistance times its squares and its partial self-inductance
    as a lone strip. Mutual terms and the return path are left out, so L is an upper estimate
    for pieces that run over their own return.
    """
    result = {}
    for kind in sorted({row[0] for row in rows}):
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.layout")
    parser.add_argument("step", choices=("script", "straps"))
    parser.add_argument("cells", nargs="+", choices=cores.CELLS)
    parser.add_argument("--sizes", default=str(cores.SIZES))
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    data = json.loads(Path(arguments.sizes).read_text())

    if arguments.step == "script":
        for cell in arguments.cells:
            # Magic would load a stale top cell of the same name, so each run starts empty
            folder = BUILD / f"{cell}_core"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            path = BUILD / f"{cell}_core.tcl"
            path.write_text(script_text(numbers(cell, data["cells"][cell])))
            print(f"wrote {path.as_posix()}")
        return

    straps = {cell: strap_estimates(read_straps(cell)) for cell in arguments.cells}
    path = BUILD / "straps.json"
    path.write_text(json.dumps(straps, indent=1) + "\n")
    print(f"wrote {path.as_posix()}")


if __name__ == "__main__":
    main()
