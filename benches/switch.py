import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from clupas import bench, lattice, network  # noqa: E402

DECK = Path("benches/switch.sp")
CONFIGURATIONS = {"clupas": "signoff/clupas.toml", "crossings": "design/crossings.toml"}
INSTANCE = re.compile(r"^xdrain(\d+) .* switch_dut width=(\S+)", re.M)


def significant(value):
    return float(f"{value:.9g}")


folder = bench.run_dir()
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    sys.exit("switch: SIGNOFF_CORNER is not set")
widths = [float(width) for _, width in sorted(
    INSTANCE.findall(DECK.read_text()), key=lambda match: int(match[0]))]
if not widths:
    sys.exit(f"switch: no switches found in {DECK}")

record = {"widths_um": widths}
for state, label in ((1, "on"), (0, "off")):
    path = folder / f"switch_state{state}"
    if not path.is_file():
        sys.exit(f"switch: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * 4 * len(widths):
        sys.exit(f"switch: {path} has {data.shape[1]} columns for {len(widths)} widths")
    freq = data[:, 0]
    # the current into a terminal is minus its source's current
    current = -(data[:, 1::3] + 1j * data[:, 2::3])
    # frequency, width, driven terminal, terminal; Y is terminal by driven terminal
    current = current.reshape(len(freq), len(widths), 2, 2)
    y = current.transpose(1, 0, 3, 2) / np.array(widths)[:, None, None, None]
    omega = 2 * np.pi * freq[None, :, None, None]
    record["freq_hz"] = freq.tolist()
    record[f"g_{label}_s_per_um"] = np.vectorize(significant)(y.real).tolist()
    record[f"c_{label}_ff_per_um"] = np.vectorize(significant)(y.imag / omega * 1e15).tolist()

# symmetric pi figures at 100 um and 3 GHz, for the record
at = network.switch_table_at(record, 100.0, 3e9)
record.update(network.pi_figures(at))
record["corner"] = corner
# the run folder (build/signoff/NAME.sim.switch/...) names the configuration that ran it
configuration = next((part.split(".sim.")[0] for part in folder.resolve().parts
                      if part.endswith(".sim.switch")), None)
if configuration not in CONFIGURATIONS:
    sys.exit(f"switch: can't tell the configuration from the run folder {folder}")
record["made_by"] = (f"signoff sim {CONFIGURATIONS[configuration]} switch --corner {corner} "
                     f"--samples 0")
out = Path("build/design") / f"switch_{corner}.json"
out.parent.mkdir(parents=True, exist_ok=True)
out.write_text(lattice.dump_json(record))
for key in network.SWITCH_KEYS:
    bench.emit(f"switch_{key}", record[key])

# losses at the ends of the grid and at the reference width
for width in (widths[0], 100.0, widths[-1]):
    at = network.switch_table_at(record, width, 3e9)
    bench.emit(f"switch_ron_ohm_um_w{width:g}", -1 / at["g_on"][1, 0])
    bench.emit(f"switch_goff_us_per_um_w{width:g}", at["g_off"][0, 0] * 1e6)
    bench.emit(f"switch_gon_ground_us_per_um_w{width:g}",
               (at["g_on"][0, 0] + at["g_on"][1, 0]) * 1e6)
