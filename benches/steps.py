import sys

import numpy as np

sys.path.insert(0, ".")
from clupas import bench, measure

TONE_HZ = 3e9
DWELL = 60e-9
FIT_START = 50e-9  # after each code edge, once the gates have settled
CELLS = ("lat180", "lat90", "lat45")  # four switch nodes each, in the deck's order

data = bench.read_table("steps_out", columns=2)
time, out = data[:, 0], data[:, 1]

phases = [
    measure.tone_phase_deg(time, out, TONE_HZ, code * DWELL + FIT_START, (code + 1) * DWELL)
    for code in bench.CODES
]
errors = measure.code_phase_errors_deg(phases)
for code, error in enumerate(errors):
    bench.emit(f"code{code}_err_deg", error)
bench.emit("code_phase_err_max_deg", measure.code_phase_err_max_deg(phases))

# switch nodes 50 ns after each code edge, where the phase fit starts, each averaged over
# three periods of the tone that rides on it
nodes = bench.read_table("steps_nodes", columns=1 + 4 * len(CELLS))
starts = [code * DWELL + FIT_START for code in bench.CODES if code > 0]
window = 3 / TONE_HZ
if nodes[-1, 0] < starts[-1] + window:
    sys.exit(f"post script: steps_nodes ends at {nodes[-1, 0]:.3g} s, before the last window")
grid = np.array([np.linspace(start, start + window, 301) for start in starts])
levels = np.array([np.interp(grid, nodes[:, 0], nodes[:, column]).mean(axis=1)
                   for column in range(1, nodes.shape[1])])
for index, cell in enumerate(CELLS):
    bench.emit(f"{cell}_switch_node_v_max_mv", 1e3 * np.abs(levels[4 * index:4 * index + 4]).max())
bench.emit("switch_node_v_max_mv", 1e3 * np.abs(levels).max())
