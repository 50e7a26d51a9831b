import os
import sys
from pathlib import Path

sys.path.insert(0, ".")
from clupas import bench, lattice, network  # noqa: E402

DECK = Path("benches/switch.sp")
CONFIGURATIONS = {"clupas": "signoff/clupas.toml", "crossings": "design/crossings.toml"}

folder = bench.run_dir()
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    sys.exit("switch: SIGNOFF_CORNER is not set")
widths = bench.switch_widths(DECK)
record = bench.switch_record(folder, widths)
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
