import os
import sys

import numpy as np

sys.path.insert(0, ".")
from clupas import bench

RAMP_END = 1e-6
BAND = 0.01  # of vdd
FINAL_WINDOW = 0.5e-6
NODES = ("nb", "vcas", "lna_drain_p", "lna_drain_n", "isamp_drain_p", "isamp_drain_n",
         "lat180_a", "lat180_b", "lat90_a", "lat45_a", "lat45_b")

vdd = float(os.environ["SIGNOFF_VDD"])
# wrdata writes a time column with every vector: supply current, then the nodes
data = bench.read_table("startup_nodes", columns=2 * (len(NODES) + 1))
time = data[:, 0]
final = time >= time[-1] - FINAL_WINDOW

# supply power once settled
current = -data[:, 1]
bench.emit("pdc_mw", vdd * current[final].mean() * 1e3)

# last time each node leaves the band round its final value
settle = {}
for index, node in enumerate(NODES):
    wave = data[:, 2 * index + 3]
    target = wave[final].mean()
    if np.ptp(wave[final]) > BAND * vdd / 4:
        sys.exit(f"startup: {node} still moves in the last {FINAL_WINDOW * 1e6:g} us")
    outside = np.nonzero(np.abs(wave - target) > BAND * vdd)[0]
    last = time[min(outside[-1] + 1, time.size - 1)] if outside.size else time[0]
    settle[node] = max(last - RAMP_END, 0.0)
    print(f"{node}_final_v = {target:.4g}")

slowest = max(settle, key=settle.get)
bench.emit("settle_us", settle[slowest] * 1e6)
print(f"# slowest node: {slowest}")
