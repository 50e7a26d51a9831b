"""Polish lat90's four arm values against the chain with the extracted cores.

The pair's synthesis does not model the drawn lat45 closely enough (doc/notes/pair-on-drawn-cores.rst),
so this search scales lat90's values in clupas/lattice_sizes.json and judges each point by the
chain's own sparam bench at the four corners. Each evaluation regenerates
the cores, draws them and simulates, so the count is kept small. Run from the project's root
after make layout, with the environment's python3 first on PATH.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, ".")
from clupas.lattice import dump_json

SIZES = Path("clupas/lattice_sizes.json")
KEYS = ("lx_nh", "ly_nh", "cx_ff", "cy_ff")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
EVALUATIONS = 24
PHASE_LIMIT, GAIN_LIMIT = 6.0, 1.2

start = json.loads(SIZES.read_text())
base = {key: start["cells"]["lat90"][key] for key in KEYS}
log = []


def write(scales):
    data = json.loads(json.dumps(start))
    for key, scale in zip(KEYS, scales):
        data["cells"]["lat90"][key] = round(base[key] * scale, 3 if key.endswith("nh") else 1)
    SIZES.write_text(dump_json(data))
    subprocess.run([sys.executable, "-m", "clupas.cores"], check=True, capture_output=True)
    subprocess.run(["make", "--no-print-directory", "layout"], check=True, capture_output=True)


def figures(corner):
    run = subprocess.run(["signoff", "sim", "signoff/clupas.toml", "sparam", "--corner", corner,
                          "--samples", "0"], capture_output=True, text=True)
    line = next(line for line in run.stdout.splitlines() if line.startswith("sparam "))
    values = dict(re.findall(r"(\w+)=([-0-9.e]+)", line))
    return float(values["phase_rms_deg"]), float(values["gain_rms_db"])


def cost(scales):
    write(scales)
    worst = 0.0
    for corner in CORNERS:
        phase, gain = figures(corner)
        worst = max(worst, phase / PHASE_LIMIT, gain / GAIN_LIMIT)
    log.append((list(np.round(scales, 4)), round(worst, 4)))
    print(log[-1], flush=True)
    return worst


result = optimize.minimize(cost, np.ones(len(KEYS)), method="Nelder-Mead",
                           options={"maxfev": EVALUATIONS, "initial_simplex": np.vstack(
                               [np.ones(4)] + [np.ones(4) + 0.03 * np.eye(4)[i] * (-1) ** i
                                               for i in range(4)])})
best = min(log, key=lambda item: item[1])
write(best[0])
print("best", best)
