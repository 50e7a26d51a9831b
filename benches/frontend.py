import os
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, ".")
from clupas import bench, measure

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0

folder = bench.run_dir()
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    sys.exit("frontend: SIGNOFF_CORNER is not set")

states = []
for state in (0, 1):
    network = measure.read_ngspice_sparams(folder / f"frontend_b2{state}", ports=4)
    dd, _ = measure.mixed_mode(network)
    states.append(dd)

# OUTPUT REFLECTION AND THE 180 DEGREE STEP
s22 = [dd.s[:, 1, 1] for dd in states]
s21 = [dd.s[:, 1, 0] for dd in states]
bench.emit("frontend_s22_max_db", 20 * np.log10(np.abs(np.concatenate(s22)).max()))
bench.emit("frontend_s22_state_diff", np.abs(s22[1] - s22[0]).max())
bench.emit("frontend_s21_min_db", 20 * np.log10(np.abs(np.concatenate(s21)).min()))
bench.emit("frontend_s21_max_db", 20 * np.log10(np.abs(np.concatenate(s21)).max()))
step = np.angle(s21[1] / s21[0], deg=True)
bench.emit("frontend_b2_step_err_max_deg", np.abs(measure.wrap_deg(step - 180)).max())

# GAIN AT THE BAND EDGES AND INPUT MATCH
freq = states[0].f
for edge, label in ((2e9, "2g"), (4e9, "4g")):
    index = int(np.argmin(np.abs(freq - edge)))
    if abs(freq[index] - edge) > 1e6:
        sys.exit(f"frontend: no point at {edge:g} Hz")
    gain = min(20 * np.log10(np.abs(s[index])) for s in s21)
    bench.emit(f"frontend_s21_{label}_db", gain)
s11 = np.concatenate([dd.s[:, 0, 0] for dd in states])
bench.emit("frontend_sdd11_max_db", 20 * np.log10(np.abs(s11).max()))

# NOISE FIGURE
# ngspice gives the input-referred noise in V/sqrt(Hz) against the balun's open-circuit drive
noise = bench.read_table("frontend_noise", columns=2)
source = 4 * BOLTZMANN * T0 * SOURCE_OHM
nf_db = measure.noise_figure_db(noise[:, 1] ** 2, np.full(len(noise), source))
bench.emit("frontend_nf_max_db", nf_db.max())
bench.emit("frontend_nf_3g_db", np.interp(3e9, noise[:, 0], nf_db))

# the pair's synthesis reads the output reflection, 100 ohm differential; a mismatch
# sample writes none, so that the typical file the synthesis reads stays the nominal one
if os.environ.get("SIGNOFF_SEED"):
    sys.exit(0)
out = Path("build/design")
out.mkdir(parents=True, exist_ok=True)
reflection = skrf.Network(frequency=states[0].frequency, s=states[0].s[:, 1:, 1:], z0=100.0,
                          comments=f"made by signoff sim signoff/clupas.toml frontend "
                                   f"--corner {corner}")
reflection.write_touchstone(str(out / f"frontend_{corner}"))
