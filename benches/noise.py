import os
import sys

import numpy as np

sys.path.insert(0, ".")
from clupas import bench, measure

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0
PAD_LOSS_DB = 6.00


def noise_figures(name):
    data = bench.read_table(name, columns=2)
    # ngspice gives the input-referred noise in V/sqrt(Hz)
    total = data[:, 1] ** 2
    source = np.full_like(total, 4 * BOLTZMANN * T0 * SOURCE_OHM)
    return measure.noise_figure_db(total, source)


if sys.argv[1:] == ["pad"]:
    # a matched pad at T has F = 1 + (L - 1) T / T0
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    loss = 10 ** (PAD_LOSS_DB / 10)
    expected = 10 * np.log10(1 + (loss - 1) * kelvin / T0)
    measured = noise_figures("noise_pad")
    bench.emit("pad_nf_db", measured.max())
    bench.emit("pad_nf_expected_db", expected)
    bench.emit("pad_nf_error_db", np.abs(measured - expected).max())
    sys.exit(0)

worst = {f"code{code}": noise_figures(f"noise_code{code}").max() for code in bench.CODES}
name, value = measure.worst(worst, key=max)
bench.emit("nf_max_db", value)
print(f"nf_worst_code = {int(name[4:])}")
