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
