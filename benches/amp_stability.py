import os
import sys
from pathlib import Path

sys.path.insert(0, ".")
from clupas import bench, measure

folder = bench.run_dir()
corner = os.environ.get("SIGNOFF_CORNER")
if not corner:
    sys.exit("amp_stability: SIGNOFF_CORNER is not set")
for amplifier in ("lna", "isamp"):
    network = measure.read_ngspice_sparams(folder / f"amp_{amplifier}", ports=4)
    dd, cc = measure.mixed_mode(network)
    mu_dd = measure.mu(dd.s).min()
    mu_cc = measure.mu(cc.s).min()
    bench.emit(f"{amplifier}_mu_min_dd", mu_dd)
    bench.emit(f"{amplifier}_mu_min_cc", mu_cc)
    bench.emit(f"{amplifier}_mu_min", min(mu_dd, mu_cc))

# differential two-ports over the band, read by the 180 degree cell's synthesis
out = Path("build/design")
out.mkdir(parents=True, exist_ok=True)
for amplifier in ("lna", "isamp"):
    network = measure.read_ngspice_sparams(folder / f"band_{amplifier}", ports=4)
    dd, _ = measure.mixed_mode(network)
    dd.comments = f"made by signoff sim signoff/clupas.toml amp_stability --corner {corner}"
    dd.write_touchstone(str(out / f"{amplifier}_{corner}"))
