import os
import sys
from pathlib import Path

import numpy as np

from clupas import measure

CODES = range(8)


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
