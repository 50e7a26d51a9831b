import os
import re
import sys
from pathlib import Path

import numpy as np

from clupas import measure, network

CODES = range(8)
SWITCH_INSTANCE = re.compile(r"^xdrain(\d+) .* switch_dut width=(\S+)", re.M)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        sys.exit("post script: SIGNOFF_DIR is not a run folder")
    return Path(folder)


def read_table(name, columns=None):
    """A wrdata table from the run folder; the run fails on a missing or short one."""
    path = run_dir() / name
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"post script: can't read {path}: {error}")
    if len(data) < 2 or (columns is not None and data.shape[1] != columns):
        sys.exit(f"post script: {path} has shape {data.shape}, expected {columns} columns")
    return data


def emit(name, value):
    if not np.isfinite(value):
        sys.exit(f"post script: {name} is not a number")
    print(f"{name} = {value:.6g}")


def chain_modes(prefix):
    """Differential and common-mode networks of the eight codes, from the 4-port runs."""
    folder = run_dir()
    modes = []
    for code in CODES:
        network = measure.read_ngspice_sparams(folder / f"{prefix}{code}", ports=4)
        modes.append(measure.mixed_mode(network))
    return modes


def stack(networks, row, column):
    return np.array([n.s[:, row, column] for n in networks])


# SWITCH TABLES

def switch_widths(deck):
    """Switch widths of the switch deck, in the order of its instances."""
    found = SWITCH_INSTANCE.findall(Path(deck).read_text())
    if not found:
        sys.exit(f"post script: no switches found in {deck}")
    return [float(width) for _, width in sorted(found, key=lambda match: int(match[0]))]


def _significant(value):
    return float(f"{value:.9g}")


def switch_record(folder, widths):
    """Per-um admittance tables of each width in both states, from switch_state0 and 1.

    Each width's four currents come in the order drain-driven (d, s), source-driven
    (d, s), and the current into a terminal is minus its source's current.
    """
    record = {"widths_um": list(widths)}
    for state, label in ((1, "on"), (0, "off")):
        path = Path(folder) / f"switch_state{state}"
        if not path.is_file():
            sys.exit(f"post script: {path} is missing")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            sys.exit(f"post script: can't read {path}: {error}")
        if data.shape[1] != 3 * 4 * len(widths) or len(data) < 2:
            sys.exit(f"post script: {path} has shape {data.shape} for {len(widths)} widths")
        freq = data[:, 0]
        current = -(data[:, 1::3] + 1j * data[:, 2::3])
        # frequency, width, driven terminal, terminal; Y is terminal by driven terminal
        current = current.reshape(len(freq), len(widths), 2, 2)
        y = current.transpose(1, 0, 3, 2) / np.array(widths)[:, None, None, None]
        omega = 2 * np.pi * freq[None, :, None, None]
        record["freq_hz"] = freq.tolist()
        record[f"g_{label}_s_per_um"] = np.vectorize(_significant)(y.real).tolist()
        record[f"c_{label}_ff_per_um"] = np.vectorize(_significant)(
            y.imag / omega * 1e15).tolist()

    # symmetric pi figures at 100 um and 3 GHz, for the record
    at = network.switch_table_at(record, 100.0, 3e9)
    record.update(network.pi_figures(at))
    return record
