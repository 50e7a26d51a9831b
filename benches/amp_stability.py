import sys

sys.path.insert(0, ".")
from clupas import bench, measure

folder = bench.run_dir()
for amplifier in ("lna", "isamp"):
    network = measure.read_ngspice_sparams(folder / f"amp_{amplifier}", ports=4)
    dd, cc = measure.mixed_mode(network)
    mu_dd = measure.mu(dd.s).min()
    mu_cc = measure.mu(cc.s).min()
    bench.emit(f"{amplifier}_mu_min_dd", mu_dd)
    bench.emit(f"{amplifier}_mu_min_cc", mu_cc)
    bench.emit(f"{amplifier}_mu_min", min(mu_dd, mu_cc))
