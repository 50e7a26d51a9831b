import argparse
import sys
from pathlib import Path

import numpy as np

from clupas import cores, lattice
from clupas.network import (
    DRAWN_TERMS, DRAWN_UNITS, arm_features, drawn_capacitance, read_drawn)

# DRAWN CORE CALIBRATION
# nfet_01v8 junction capacitance at 0 V and tt, from a one-finger .ac run with AD and PD
# moved apart. PD barely counts because the model takes the gate edge off it.
JUNCTION_AREA_CAP = 1.35  # fF/um2
JUNCTION_PERIMETER_CAP = 0.0024  # fF/um
ARM_PINS = cores.BRANCHES  # switch-side pin, MIM-side pin, kind
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    text = text.lower()
    for suffix in ("meg",) + tuple(SPICE_SCALE):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SPICE_SCALE[suffix]
    return float(text)


def read_extracted(path):
    """Branch geometry and capacitances (fF) of one drawn core's extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"drawn: can't read {path} ({error!r})") from None
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    if not any(line.lower().startswith(".subckt") for line in statements):
        raise SystemExit(f"drawn: {path} holds no subcircuit")

    arms = {arm: {"area": 0.0, "perimeter": 0.0, "width": 0.0, "fingers": 0,
                  "junction_port": 0.0, "junction_inner": 0.0} for arm in ARM_PINS}
    capacitance = {}
    try:
        for line in statements:
            tokens = line.split()
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            nodes = [token for token in tokens[1:] if "=" not in token]
            if tokens[0][0] in "Cc":
                pair = frozenset(nodes[:2])
                capacitance[pair] = capacitance.get(pair, 0.0) + spice_number(nodes[2]) * 1e15
            elif tokens[0][0] in "Xx" and nodes[-1].endswith("cap_mim_m3_1"):
                arm = next((arm for arm, (_, pin, _) in ARM_PINS.items()
                            if set(nodes[:2]) == {pin, f"inner_{arm}"}), None)
                if arm is not None:
                    w, l = spice_number(values["w"]), spice_number(values["l"])
                    arms[arm]["area"] += w * l
                    arms[arm]["perimeter"] += 2 * (w + l)
            elif tokens[0][0] in "Xx" and "nfet" in nodes[-1] and nodes[1].startswith("gate_"):
                arm = nodes[1][len("gate_"):]
                if arm in arms:
                    arms[arm]["width"] += spice_number(values["w"])
                    arms[arm]["fingers"] += int(values.get("nf", 1))
                    for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
                        side = "inner" if node == f"inner_{arm}" else "port"
                        arms[arm]["junction_" + side] += (
                            JUNCTION_AREA_CAP * spice_number(values[area])
                            + JUNCTION_PERIMETER_CAP * spice_number(values[perimeter]))
    except (KeyError, IndexError, ValueError) as error:
        raise SystemExit(f"drawn: {path} is garbled ({error!r})") from None
    for arm, geometry in arms.items():
        if geometry["area"] <= 0 or geometry["width"] <= 0:
            raise SystemExit(f"drawn: {path} holds no MIM or no switch on branch {arm}")
    if not capacitance:
        raise SystemExit(f"drawn: {path} holds no extracted capacitance")
    return arms, capacitance


def drawn_rows(arms, capacitance, where):
    """(term, features, capacitance in fF) for every capacitance the drawn model carries.

    The wrapper joins each lattice node's two pins, so a node's capacitance to ground is the
    sum over its pins. The cores have no crossover, so the two cross branches' switch nodes
    may share no capacitance at all, which counts as none.
    """
    rows, used = [], set()

    def found(a, b):
        pair = frozenset((a, b))
        if pair not in capacitance:
            raise SystemExit(f"drawn: {where} has no capacitance between {a} and {b}")
        used.add(pair)
        return capacitance[pair]

    for arm, (pin_switch, pin_mim, kind) in ARM_PINS.items():
        features = arm_features(arms[arm]["area"], arms[arm]["perimeter"], arms[arm]["width"],
                                kind)
        rows.append(("plate", features, found(pin_mim, f"inner_{arm}")))
        rows.append(("bus", features, found(pin_switch, f"inner_{arm}")))
        rows.append(("inner", features, found(f"inner_{arm}", "VSS")))
        rows.append(("gate", features, found(f"gate_{arm}", "VSS")))

        # junctions beyond those that the switch bench gives each finger (clupas.cores)
        bench = cores.finger_junctions(arms[arm]["width"], arms[arm]["fingers"])
        for side in ("port", "inner"):
            area, perimeter = bench[side]
            expected = JUNCTION_AREA_CAP * area + JUNCTION_PERIMETER_CAP * perimeter
            rows.append(("junction", features, arms[arm]["junction_" + side] - expected))
    for node in ("AP", "AN", "BP", "BN"):
        side = 0 if node[0] == "A" else 1
        pins = [(arm, branch[side]) for arm, branch in ARM_PINS.items()
                if cores.NODES[branch[side]] == node]
        total = sum(found(pin, "VSS") for _, pin in pins)
        if node[0] == "A":
            width = sum(arms[arm]["width"] for arm, _ in pins)
            rows.append(("port_a", arm_features(0, 0, width, None), total))
        else:
            area = sum(arms[arm]["area"] for arm, _ in pins)
            rows.append(("port_b", arm_features(area, 0, 0, None), total))
    crossing = frozenset(("inner_cp", "inner_cn"))
    used.add(crossing)
    rows.append(("crossing", arm_features(0, 0, 0, "cross"), capacitance.get(crossing, 0.0)))
    left_out = max((value for pair, value in capacitance.items() if pair not in used),
                   default=0.0)
    return rows, left_out


def calibrate_drawn(paths):
    """Least-squares fit of every term of the drawn model over the extracted cores."""
    rows, left_out = [], 0.0
    for path in paths:
        arms, capacitance = read_extracted(path)
        found, missed = drawn_rows(arms, capacitance, path)
        rows += found
        left_out = max(left_out, missed)
    record = {"from": [Path(path).as_posix() for path in paths], "residual_max_ff": {},
              "left_out_max_ff": round(left_out, 3)}
    for term, names in DRAWN_TERMS.items():
        chosen = [(features, value) for name, features, value in rows if name == term]
        matrix = np.array([[features[name] for name in names] for features, _ in chosen])
        values = np.array([value for _, value in chosen])
        if np.linalg.matrix_rank(matrix) < len(names):
            raise SystemExit(f"drawn: the extracted cores can't separate the {term} term's "
                             f"{', '.join(names)}; give cores of other sizes")
        solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
        record[term] = {f"{name}_{DRAWN_UNITS[name]}": float(f"{value:.6g}")
                        for name, value in zip(names, solution)}
        fitted = [drawn_capacitance(record, term, features) * 1e15 for features, _ in chosen]
        record["residual_max_ff"][term] = round(float(np.max(np.abs(
            np.array(fitted) - values))), 3)
    return record


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m clupas.drawn",
        description="fit the drawn cores' parasitics to their extracted netlists")
    parser.add_argument("extracted", nargs="+", metavar="NETLIST",
                        help="extracted core, from signoff extract signoff/clupas.toml CELL_core")
    parser.add_argument("--sizes", default=lattice.SIZES.as_posix(),
                        help="sizes file, updated in place")
    arguments = parser.parse_args(argv)

    data = lattice.start_record(arguments.sizes)
    data["drawn"] = calibrate_drawn(arguments.extracted)
    data["made_by"]["drawn"] = "python3 -m clupas.drawn " + " ".join(argv)
    Path(arguments.sizes).write_text(lattice.dump_json(data))
    for term, residual in data["drawn"]["residual_max_ff"].items():
        print(f"{term:9} {data['drawn'][term]}  residual at most {residual} fF")
    print(f"largest capacitance left out: {data['drawn']['left_out_max_ff']} fF")


if __name__ == "__main__":
    main()
