import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from clupas.lattice import (
    BAND, CD_OFFSET, COIL_MAX, CORNERS, DESIGN_DIR, R0_180, SIZES, WIDTH_MAX, cell_record,
    common_record, denormalise, design_equations, dump_json, from_units, load_switch, report,
    rounded, start_record, switch_record)
from clupas.measure import read_touchstone
from clupas.network import (
    DENSITY_HIGH, DENSITY_LOW, DENSITY_TYPICAL, R0_PAIR, STATE_A, STATE_B, abcd_from_s, cascade,
    lattice_abcd, lattice_network, s_from_abcd)

# 180 DEGREE CELL
# The cell sits between the LNA's output and the interstage amplifier's input, so it
# is sized for the front end's gain between the simulated amplifiers, with the
# chain's input match as a constraint because the LNA's feedback passes its load on.
RETURN_LOSS_MIN = 11.0  # dB, chain input
RETURN_LOSS_WEIGHT = 2.0  # per dB short of the minimum
# front-end gain wanted at the band edges, linear in dB between them, so that the chain
# keeps 5 dB after the pair's worst state and the output coupling
GAIN_TARGET_DB = (13.0, 9.0)
# Every corner's amplifiers meet every MIM corner in the cell. The crossings' bench
# output comes from signoff sim design/crossings.toml, as make design runs it.
CROSSINGS_180 = ("ff_hot_lv", "ss_hot_plow")
CASES_180 = tuple((corner, density) for corner in CORNERS + CROSSINGS_180
                  for density in (DENSITY_LOW, DENSITY_TYPICAL, DENSITY_HIGH))
EVALUATIONS_180 = 600  # per start
# Narrower switches let the cell run at a higher impedance, where the core bench left the
# simulated cell 0.205 dB from the synthesis at ff_cold with 23 um
WIDTH_MIN_180 = 40.0  # um
# DC return: LNA output MIMs and interstage input MIMs, each side, all on the cell's node
NODE_CAP_180 = 6.5e-12
SETTLE_TAU = 200e-9


def load_amplifier(name, corner, directory=None, freq=BAND):
    """Differential 2-port of an amplifier alone, as ABCD on freq."""
    path = Path(DESIGN_DIR if directory is None else directory) / f"{name}_{corner}.s2p"
    if not path.is_file():
        raise SystemExit(f"size180: {path} is missing (made by the amp_stability bench)")
    return read_amplifier(path, freq), path.as_posix()


def read_amplifier(path, freq=BAND):
    network = read_touchstone(path, ports=2)
    network.renormalize(R0_PAIR)
    if network.f[0] > freq[0] * (1 + 1e-9) or network.f[-1] < freq[-1] * (1 - 1e-9):
        raise SystemExit(f"size180: {path} does not cover {freq[0]:g} to {freq[-1]:g} Hz")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for row in (0, 1):
        for column in (0, 1):
            values = network.s[:, row, column]
            s[:, row, column] = (np.interp(freq, network.f, values.real)
                                 + 1j * np.interp(freq, network.f, values.imag))
    return abcd_from_s(s, R0_PAIR)


def cell180_sizes(inductance, capacitance, width, cd=0.0):
    # equal arms keep the cell exact whatever the values
    return {"lx": inductance, "ly": inductance, "cx": capacitance, "cy": capacitance,
            "cd": cd, "w_series": width, "w_cross": width}


def front_end_s(sizes, case, freq=BAND):
    """LNA, lat180 and interstage amplifier at 100 ohm; both states give the same S11 and |S21|."""
    cell = lattice_abcd(sizes, STATE_A, freq, case["switch"], case["density"])
    return s_from_abcd(cascade(case["lna"], cell, case["isamp"]), R0_PAIR)


def gain_target_db(freq=BAND):
    freq = np.asarray(freq, dtype=float)
    return np.interp(freq, (BAND[0], BAND[-1]), GAIN_TARGET_DB)


def front_end_figures(sizes, case, freq=BAND):
    s = front_end_s(sizes, case, freq)
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    return {"s21_min_db": float(gain.min()), "s21_max_db": float(gain.max()),
            "s21_2g_db": float(gain[0]), "s21_4g_db": float(gain[-1]),
            "margin_db": float((gain - gain_target_db(freq)).min()),
            "s11_max_db": float(20 * np.log10(np.abs(s[:, 0, 0])).max())}


def cell180_loss_db(sizes, freq, switch, density=DENSITY_TYPICAL):
    """Worst state's loss between 200 ohm ports, for the record."""
    loss = [-20 * np.log10(np.abs(
        lattice_network(sizes, state, freq, switch, density, R0_180)[:, 1, 0]))
        for state in (STATE_A, STATE_B)]
    return np.max(loss, axis=0)


def load_front_end_cases(switch_directory=None, assumed_switch=False, directory=None):
    cases = []
    for corner, density in CASES_180:
        switch, switch_from = load_switch(corner, assumed_switch, switch_directory)
        lna, lna_from = load_amplifier("lna", corner, directory)
        isamp, isamp_from = load_amplifier("isamp", corner, directory)
        cases.append({"name": f"{corner}_{density:.3f}", "corner": corner, "density": density,
                      "switch": switch, "switch_from": switch_from, "lna": lna,
                      "lna_from": lna_from, "isamp": isamp, "isamp_from": isamp_from})
    return cases


def front_end_objective(sizes, cases):
    """Worst gain margin over the target, at every frequency and case, to maximise, less a
    penalty for the input match at every case."""
    results = [front_end_figures(sizes, case) for case in cases]
    margin = min(r["margin_db"] for r in results)
    shortfall = max(max(r["s11_max_db"] for r in results) + RETURN_LOSS_MIN, 0.0)
    return -margin + RETURN_LOSS_WEIGHT * shortfall


def size_180(cases, evaluations=EVALUATIONS_180, log=print):
    def unpack(x):
        return cell180_sizes(math.exp(x[0]) * 1e-9, math.exp(x[1]) * 1e-15, math.exp(x[2]),
                             max(math.exp(x[3]) - CD_OFFSET, 0.0) * 1e-15)

    def cost(x):
        sizes = unpack(x)
        if sizes["lx"] > COIL_MAX or not WIDTH_MIN_180 <= sizes["w_series"] <= WIDTH_MAX:
            return 1e3
        return front_end_objective(sizes, cases)

    # fixed starts and a fixed count, so that a re-run lands on the same sizes
    best = None
    for scale in (0.6, 1.0, 1.4):
        for width in (60.0, 100.0, 300.0):
            start = denormalise(design_equations(180), R0_180)
            x = np.array([math.log(min(start["lx"] * scale, 0.95 * COIL_MAX) * 1e9),
                          math.log(start["cx"] * scale * 1e15), math.log(width),
                          math.log(CD_OFFSET)])
            result = optimize.minimize(cost, x, method="Nelder-Mead",
                                       options={"maxfev": evaluations, "xatol": 0, "fatol": 0})
            log(f"lat180 start scale {scale:g} width {width:g}: cost {result.fun:.4f} "
                f"after {result.nfev} evaluations")
            if best is None or result.fun < best.fun:
                best = result
    sizes = unpack(best.x)
    sizes["ground_res"] = ground_res_180()
    return sizes


def ground_res_180():
    # a whole number of kOhm, near 200 ns with the couplers on the node
    return float(max(round(SETTLE_TAU / NODE_CAP_180 / 1e3), 1) * 1e3)


def switches_record(arguments):
    # every corner, so that the core bench can hold the cores against this record
    return {corner: switch_record(*load_switch(corner, arguments.assumed_switch,
                                               arguments.switch_dir))
            for corner in CORNERS}


def size_180_record(arguments, command):
    cases = load_front_end_cases(arguments.switch_dir, arguments.assumed_switch)
    data = common_record(start_record(arguments.sizes))
    if arguments.keep:
        # the recorded cell judged again on fresh bench output, with no search
        if "lat180" not in data["cells"]:
            raise SystemExit(f"size180: {arguments.sizes} holds no lat180 to keep")
        sizes = from_units(data["cells"]["lat180"])
        command = f"{data['made_by']['lat180']}, then {command}"
    else:
        sizes = rounded(size_180(cases))
    # the pair's record, quantised and with the crossings, stays where there is one
    data["switches"] = {**switches_record(arguments), **data["switches"]}
    data["made_by"]["lat180"] = command
    record = cell_record(sizes)
    typical = next(case for case in cases if case["corner"] == "tt")
    loss = cell180_loss_db(sizes, BAND, typical["switch"])
    record["loss_200_ohm_tt_db"] = [round(float(loss.min()), 3), round(float(loss.max()), 3)]
    # the straps follow the layout, and python3 -m clupas.layout record plans them again
    if "straps" in data["cells"].get("lat180", {}):
        record["straps"] = data["cells"]["lat180"]["straps"]
    data["cells"]["lat180"] = record
    data["front_end"] = {
        "return_loss_min_db": RETURN_LOSS_MIN,
        "gain_target_db": list(GAIN_TARGET_DB),
        "coil_max_nh": COIL_MAX * 1e9,
        "evaluations_per_start": EVALUATIONS_180,
        "objective": front_end_objective(sizes, cases),
        "cases": {case["name"]: {
            "corner": case["corner"], "density_ff_per_um2": case["density"],
            "lna_from": case["lna_from"], "isamp_from": case["isamp_from"],
            "switch_from": case["switch_from"],
            **{name: round(value, 3) for name, value in front_end_figures(sizes, case).items()},
        } for case in cases},
    }
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        prog="python3 -m clupas.size180",
        description="size lat180 between the simulated LNA and interstage amplifier")
    parser.add_argument("--keep", action="store_true",
                        help="keep the recorded lat180 and record its figures on fresh bench output")
    parser.add_argument("--sizes", default=SIZES.as_posix(), help="sizes file, updated in place")
    parser.add_argument("--assumed-switch", action="store_true",
                        help="use the architecture's tt switch figures where a corner's file is "
                             "missing")
    parser.add_argument("--switch-dir", metavar="DIR",
                        help=f"folder of switch_CORNER.json (default {DESIGN_DIR.as_posix()})")
    arguments = parser.parse_args(argv)

    command = "python3 -m clupas.size180 " + " ".join(argv)
    data = size_180_record(arguments, command.strip())
    Path(arguments.sizes).write_text(dump_json(data))
    report(arguments.sizes)


if __name__ == "__main__":
    main()
