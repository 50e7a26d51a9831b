import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np

from clupas.measure import code_errors_deg, gain_rms_db, phase_rms_deg, read_touchstone
from clupas.network import (
    ASSUMED_SWITCH, BOTTOM_PLATE, CD_MIN, COIL_Q, DENSITY_HIGH, DENSITY_LOW, DENSITY_TYPICAL,
    R0_PAIR, STATE_A, STATE_B, SWITCH_KEYS, TABLE_KEYS, cascade, coupling_abcd,
    lattice_abcd, read_drawn, s_from_abcd, switch_on_grid)

# BAND AND PORTS
F0 = math.sqrt(2e9 * 4e9)  # geometric centre of the band
BAND = np.linspace(2e9, 4e9, 41)
R0_180 = 200.0  # differential, between the LNA and the interstage amplifier

# SWITCH WIDTHS
WIDTH_MIN = 20.0  # um
WIDTH_MAX = 600.0

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CROSSINGS = ("ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh")
CORNER_DENSITY = {"tt": DENSITY_TYPICAL, "ss_hot": DENSITY_HIGH, "ss_cold": DENSITY_HIGH,
                  "ff_cold": DENSITY_LOW, "ff_hot_lv": DENSITY_LOW, "ss_hot_plow": DENSITY_LOW,
                  "ss_cold_plow": DENSITY_LOW, "ff_hot_phigh": DENSITY_HIGH,
                  "ff_cold_phigh": DENSITY_HIGH}
DESIGN_DIR = Path("build/design")

# name, switch corner, MIM density
CASES = (
    ("tt", "tt", DENSITY_TYPICAL),
    ("cap_high_slow", "ss_hot", DENSITY_HIGH),
    ("cap_low_fast", "ff_cold", DENSITY_LOW),
    ("cap_high_fast", "ff_cold", DENSITY_HIGH),
    ("cap_low_slow", "ss_hot", DENSITY_LOW),
    ("ss_cold", "ss_cold", DENSITY_HIGH),
) + tuple((corner, corner, CORNER_DENSITY[corner]) for corner in CROSSINGS)


# DESIGN EQUATIONS
def design_equations(theta_deg, cd=0.0):
    """Normalised Type-II arms (R0 = 1, w0 = 1) with the switch's off capacitance cd absorbed.

    Series arm Lx || (switch + Cx), cross arm Ly || (switch + Cy). State B has the
    series switches on and leads state A by theta at the centre frequency.
    """
    u = math.tan(math.radians(abs(theta_deg)) / 4)
    cx = (1 + math.sqrt(1 + 2 * u * cd)) / u
    lx = u / math.sqrt(1 + 2 * u * cd)
    ly = 1 / math.sqrt(u * u + 2 * u * cd)
    cy = u + math.sqrt(u * u + 2 * u * cd)
    return {"cx": cx, "lx": lx, "ly": ly, "cy": cy, "cd": cd}


def denormalise(values, r0, f0=F0):
    w0 = 2 * math.pi * f0
    out = {}
    for name, value in values.items():
        if name.startswith("l"):
            out[name] = value * r0 / w0
        elif name.startswith("c"):
            out[name] = value / (r0 * w0)
        else:
            out[name] = value
    return out


# SEARCH INPUTS
# The pair's search is chaotic: inputs that differ in their ninth digit end on other
# points. Its inputs are therefore rounded, each table on one decade grid six digits
# below its largest entry, and recorded exactly as rounded.
INPUT_DIGITS = 6


def quantised(values, digits=INPUT_DIGITS):
    values = np.asarray(values, dtype=float)
    largest = float(np.max(np.abs(values))) if values.size else 0.0
    if largest == 0 or not math.isfinite(largest):
        return values.copy()
    step = 10.0 ** (math.floor(math.log10(largest)) - digits)
    return np.round(values / step) * step


def quantised_switch(switch):
    out = {key: float(quantised(switch[key])) for key in SWITCH_KEYS}
    for key in TABLE_KEYS:
        if key in switch:
            out[key] = quantised(switch[key])
    for key in ("widths_um", "freq_hz"):
        if key in switch:
            out[key] = np.asarray(switch[key], dtype=float)
    return out


def quantised_gamma(gamma):
    gamma = np.asarray(gamma, dtype=complex)
    parts = quantised(np.concatenate([gamma.real, gamma.imag]))
    return parts[:gamma.size] + 1j * parts[gamma.size:]


# PAIR AND CHAIN
def pair_response(sizes90, sizes45, freq, switch, density, source_gamma, straps=None,
                  drawn=None):
    """S21 of the eight codes from the front end's output into 100 ohm.

    straps, if given, holds each cell's strap record by cell name (lat90, lat45), and
    drawn the drawn cores' parasitics in place of the schematic's estimates.
    """
    freq = np.asarray(freq, dtype=float)
    gamma = source_gamma(freq) if callable(source_gamma) else source_gamma
    gamma = np.broadcast_to(np.asarray(gamma, dtype=complex), freq.shape)
    coupling = coupling_abcd(freq, density)
    straps = {} if straps is None else straps
    cell90 = [lattice_abcd(sizes90, state, freq, switch, density, straps.get("lat90"), drawn)
              for state in (STATE_A, STATE_B)]
    cell45 = [lattice_abcd(sizes45, state, freq, switch, density, straps.get("lat45"), drawn)
              for state in (STATE_A, STATE_B)]

    pair = np.empty((2, 2, freq.size), dtype=complex)
    for bit1 in (0, 1):
        for bit0 in (0, 1):
            s = s_from_abcd(cascade(cell90[bit1], cell45[bit0], coupling), R0_PAIR)
            pair[bit1, bit0] = s[:, 1, 0] / (1 - s[:, 0, 0] * gamma)

    # lat180 is exact, so B2 only flips the sign
    codes = np.empty((8, freq.size), dtype=complex)
    for code in range(8):
        codes[code] = (-1) ** (code >> 2) * pair[code >> 1 & 1, code & 1]
    return codes


def figures(codes, freq=BAND):
    # worst state's loss over the band and at its two ends
    loss = np.max(-20 * np.log10(np.abs(codes)), axis=0)
    # each code's step against code 0 at the steps bench's tone, with no mean taken off
    tone = int(np.argmin(np.abs(np.asarray(freq) - STEP_TONE)))
    return {
        "step_err_deg": float(np.max(np.abs(code_errors_deg(codes)[:, tone]))),
        "phase_rms_deg": float(np.max(phase_rms_deg(codes))),
        "gain_rms_db": float(np.max(gain_rms_db(codes))),
        "loss_worst_db": float(np.max(loss)),
        "loss_worst_low_db": float(loss[0]),
        "loss_worst_high_db": float(loss[-1]),
    }


# CORNER DATA
def check_switch(switch, where):
    """Raise SystemExit unless switch holds usable figures and, if any, whole tables."""
    scalars = [switch.get(key) for key in SWITCH_KEYS]
    if not all(isinstance(value, float) and math.isfinite(value) and value >= 0
               for value in scalars) or not switch["ron_ohm_um"] > 0:
        raise SystemExit(f"{where} holds unphysical figures "
                         f"{dict(zip(SWITCH_KEYS, scalars))}")
    present = [key for key in TABLE_KEYS + ("widths_um", "freq_hz") if key in switch]
    if not present:
        return
    if len(present) != len(TABLE_KEYS) + 2:
        raise SystemExit(f"{where} holds only part of the switch tables ({', '.join(present)})")
    widths = np.asarray(switch["widths_um"], dtype=float)
    freq = np.asarray(switch["freq_hz"], dtype=float)
    for axis, name in ((widths, "widths_um"), (freq, "freq_hz")):
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0) or axis[0] <= 0:
            raise SystemExit(f"{where}: {name} must rise from a positive value")
    if widths[0] > WIDTH_MIN or widths[-1] < WIDTH_MAX:
        raise SystemExit(f"{where}: widths {widths[0]:g} to {widths[-1]:g} um do not cover "
                         f"the optimiser's {WIDTH_MIN:g} to {WIDTH_MAX:g} um")
    for key in TABLE_KEYS:
        table = np.asarray(switch[key], dtype=float)
        if table.shape != (widths.size, freq.size, 2, 2) or not np.all(np.isfinite(table)):
            raise SystemExit(f"{where}: {key} is not a finite table of "
                             f"{widths.size} widths by {freq.size} frequencies")


def load_switch(corner, assumed=False, directory=None):
    directory = DESIGN_DIR if directory is None else directory
    path = Path(directory) / f"switch_{corner}.json"
    if not path.is_file():
        if not assumed:
            raise SystemExit(f"lattice: {path} is missing (give --assumed-switch to use "
                             "the architecture's tt figures)")
        return dict(ASSUMED_SWITCH), "assumed, architecture figures at tt 27 C"
    try:
        data = json.loads(path.read_text())
        switch = {key: float(data[key]) for key in SWITCH_KEYS}
        for key in TABLE_KEYS + ("widths_um", "freq_hz"):
            if key in data:
                switch[key] = np.asarray(data[key], dtype=float)
    except (ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"lattice: {path} is garbled ({error!r})") from None
    check_switch(switch, f"lattice: {path}")
    return switch, f"{path.as_posix()}, made by {data.get('made_by', 'no generator recorded')}"


def load_source(corner, assumed_ohms=None, directory=None, freq=BAND):
    """Reflection of the front end's output at 100 ohm; the file wins over an assumption."""
    path = Path(DESIGN_DIR if directory is None else directory) / f"frontend_{corner}.s1p"
    if not path.is_file():
        if assumed_ohms is None:
            raise SystemExit(f"lattice: {path} is missing (give --assumed-source OHMS to "
                             "use a resistive source)")
        gamma = (assumed_ohms - R0_PAIR) / (assumed_ohms + R0_PAIR)
        return np.full(len(freq), gamma, dtype=complex), f"assumed, {assumed_ohms:g} ohm differential"
    network = read_touchstone(path, ports=1)
    network.renormalize(R0_PAIR)
    if network.f[0] > freq[0] or network.f[-1] < freq[-1]:
        raise SystemExit(f"lattice: {path} does not cover {freq[0]:g} to {freq[-1]:g} Hz")
    s11 = network.s[:, 0, 0]
    gamma = np.interp(freq, network.f, s11.real) + 1j * np.interp(freq, network.f, s11.imag)
    return gamma, path.as_posix()


def search_case(name, corner, density, switch, gamma, **extra):
    """One case of the pair's search, its inputs rounded and its switch on the band's grid."""
    switch = quantised_switch(switch)
    return {"name": name, "corner": corner, "density": density, "switch": switch_on_grid(
        switch, BAND), "recorded_switch": switch, "source_gamma": quantised_gamma(gamma),
        **extra}


COIL_MAX = 20e-9  # any cell's coil



# PAIR OPTIMISER
CD_OFFSET = 20.0  # fF, so that CD can reach zero in log space
STEP_TONE = 3e9
ELEMENTS = ("lx", "ly", "cx", "cy")


def to_units(sizes):
    out = {}
    for name, value in sizes.items():
        if name == "ground_res":
            out["ground_res_kohm"] = value / 1e3
        elif name.startswith("l"):
            out[name + "_nh"] = value * 1e9
        elif name.startswith("c"):
            out[name + "_ff"] = value * 1e15
        else:
            out[name + "_um"] = value
    return out


def from_units(record):
    sizes = {}
    for name in ELEMENTS + ("cd",):
        sizes[name] = record[name + ("_nh" if name.startswith("l") else "_ff")] * (
            1e-9 if name.startswith("l") else 1e-15)
    sizes["w_series"] = record["w_series_um"]
    sizes["w_cross"] = record["w_cross_um"]
    if "ground_res_kohm" in record:
        sizes["ground_res"] = record["ground_res_kohm"] * 1e3
    for name in ("lx_trace", "ly_trace"):
        if name + "_um" in record:
            sizes[name] = record[name + "_um"]
    return sizes


def rounded(sizes):
    record = to_units(sizes)
    sizes = from_units({name: round(float(value), 3 if name.endswith("_nh") else 1)
                        for name, value in record.items()})
    if sizes["cd"] < CD_MIN:
        sizes["cd"] = 0.0
    return sizes


# RECORD
def dump_json(value, indent=0):
    """JSON with one line per list of numbers, so that tables stay readable in a diff."""
    pad = " " * indent
    if isinstance(value, dict) and value:
        items = [f'{pad} {json.dumps(key)}: {dump_json(item, indent + 1).lstrip()}'
                 for key, item in value.items()]
        text = "{\n" + ",\n".join(items) + f"\n{pad}}}"
    elif isinstance(value, list) and any(isinstance(item, dict) for item in value):
        items = [pad + " " + dump_json(item, indent + 1).lstrip() for item in value]
        text = "[\n" + ",\n".join(items) + f"\n{pad}]"
    else:
        text = json.dumps(value)
    return pad + text + ("\n" if indent == 0 else "")


def cell_record(sizes):
    record = to_units(sizes)
    return {name: round(float(value), 3 if name.endswith("_nh") else 1)
            for name, value in record.items()}


def cell_fingerprint(record):
    """Short hash of a cell's sizes, carried by files made from them."""
    names = ("lx_nh", "ly_nh", "cx_ff", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    text = json.dumps({name: record[name] for name in names}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


SIZES = Path("clupas/lattice_sizes.json")


def read_sizes(path=SIZES):
    data = json.loads(Path(path).read_text())
    return data, {cell: from_units(data["cells"][cell]) for cell in ("lat180", "lat90", "lat45")}


def recorded_cases(data):
    """The pair optimiser's cases as recorded in a sizes file."""
    switches = {corner: switch_from_record(record) for corner, record in data["switches"].items()}
    return [search_case(name, case["switch_corner"], case["density_ff_per_um2"],
                        switches[case["switch_corner"]],
                        np.array(case["source_gamma_re"]) + 1j * np.array(
                            case["source_gamma_im"]))
            for name, case in data["cases"].items()]


# STRAPS
# Each branch kind's whole strap, lattice node to lattice node, in series with its MIM. The
# values sit in each cell's record, planned from the floor plan by python3 -m clupas.layout.
STRAP_KINDS = ("series", "cross")


def read_straps(data, where="sizes file", cells=("lat90", "lat45")):
    """Strap records of the cells; a missing or unphysical one fails."""
    try:
        straps = {cell: {kind: {"r_ohm": float(data["cells"][cell]["straps"][kind]["r_ohm"]),
                                "l_nh": float(data["cells"][cell]["straps"][kind]["l_nh"])}
                         for kind in STRAP_KINDS}
                  for cell in cells}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"lattice: the {where} holds no usable straps ({error!r})") from None
    for cell, kinds in straps.items():
        for kind, strap in kinds.items():
            if not all(math.isfinite(value) and value >= 0 for value in strap.values()):
                raise SystemExit(f"lattice: {where}: {cell} {kind} strap {strap} is unphysical")
    return straps


def switch_from_record(record):
    switch = {key: float(record[key]) for key in SWITCH_KEYS}
    for key in TABLE_KEYS + ("widths_um", "freq_hz"):
        if key in record:
            switch[key] = np.asarray(record[key], dtype=float)
    return switch


def switch_record(switch, source):
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
              for key, value in switch.items()}
    record["from"] = source
    return record


def start_record(path):
    """The sizes file as it stands, or an empty one."""
    if Path(path).is_file():
        return json.loads(Path(path).read_text())
    return {"made_by": {}, "cells": {}, "switches": {}}


def common_record(data):
    data.update({"band_hz": [float(BAND[0]), float(BAND[-1]), int(BAND.size)],
                 "centre_hz": F0, "coil_q_at_3ghz": COIL_Q, "bottom_plate": BOTTOM_PLATE})
    return data


def report(path):
    data = json.loads(Path(path).read_text())
    for part, command in data["made_by"].items():
        print(f"{part} made by: {command}")
    names = ("lx_nh", "cx_ff", "ly_nh", "cy_ff", "cd_ff", "w_series_um", "w_cross_um")
    print(f"{'cell':8}" + "".join(f"{name:>13}" for name in names))
    for cell in ("lat180", "lat90", "lat45"):
        if cell in data["cells"]:
            values = data["cells"][cell]
            print(f"{cell:8}" + "".join(f"{values[name]:13.3f}" for name in names))
    if "front_end" in data:
        front_end = data["front_end"]
        loss = data["cells"]["lat180"]["loss_200_ohm_tt_db"]
        print(f"lat180 loss between 200 ohm ports at tt: {loss[0]} to {loss[1]} dB")
        print(f"front end, lna + lat180 + isamp at 100 ohm (input match held in every case to "
              f"{front_end['return_loss_min_db']} dB)")
        print(f"{'case':15}{'S21 min':>9}{'S21 max':>9}{'S11 max':>9}")
        for name, case in front_end["cases"].items():
            print(f"{name:15}{case['s21_min_db']:9.2f}{case['s21_max_db']:9.2f}"
                  f"{case['s11_max_db']:9.2f}")
    if "cases" in data:
        print(f"{'case':15}{'switch':>9}{'density':>9}{'phase_rms':>11}{'gain_rms':>10}"
              f"{'pair loss':>11}")
        for name, case in data["cases"].items():
            print(f"{name:15}{case['switch_corner']:>9}{case['density_ff_per_um2']:9.3f}"
                  f"{case['phase_rms_deg']:11.3f}{case['gain_rms_db']:10.3f}"
                  f"{case['loss_worst_db']:11.3f}")
        if all("without_straps" in case for case in data["cases"].values()):
            print("without straps, as the schematic and the extracted cores")
            for name, case in data["cases"].items():
                bare = case["without_straps"]
                print(f"{name:15}{case['switch_corner']:>9}{case['density_ff_per_um2']:9.3f}"
                      f"{bare['phase_rms_deg']:11.3f}{bare['gain_rms_db']:10.3f}"
                      f"{bare['loss_worst_db']:11.3f}")
        for name, case in data["cases"].items():
            print(f"{name}: source {case['source_from']}")
        for corner, switch in data["switches"].items():
            print(f"switch {corner}: {switch['from']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m clupas.lattice")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("report", help="print the recorded sizes and figures")
    show.add_argument("--sizes", default=SIZES.as_posix())
    arguments = parser.parse_args(argv)
    report(arguments.sizes)


if __name__ == "__main__":
    main()
