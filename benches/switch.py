import json
import os
import re
import sys
from pathlib import Path

KEYS = ("ron_ohm_um", "cds_ff_per_um", "cterm_on_ff_per_um", "cterm_off_ff_per_um")

log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
if not log.is_file():
    sys.exit(f"switch: no run log at {log}")
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    sys.exit("switch: SIGNOFF_CORNER is not set")

figures = {}
for key in KEYS:
    match = re.search(rf"^switch_{key} = (\S+)$", log.read_text(), re.M)
    if not match:
        sys.exit(f"switch: switch_{key} missing from the run log")
    figures[key] = float(match.group(1))

# the synthesis reads these per corner
figures["corner"] = corner
figures["made_by"] = f"signoff sim signoff/clupas.toml switch --corner {corner}"
out = Path("build/design") / f"switch_{corner}.json"
out.parent.mkdir(parents=True, exist_ok=True)
out.write_text(json.dumps(figures, indent=1) + "\n")
print(f"switch_json = 1")
