import sys

sys.path.insert(0, ".")
from clupas import bench, measure

modes = bench.chain_modes("stability_code")

# the worse of the differential and the common mode, over every code
k_by_mode = {"dd": [], "cc": []}
mu_by_mode = {"dd": [], "cc": []}
for dd, cc in modes:
    for name, network in (("dd", dd), ("cc", cc)):
        k_by_mode[name].append(measure.rollett_k(network.s).min())
        mu_by_mode[name].append(measure.mu(network.s).min())

for name in ("dd", "cc"):
    bench.emit(f"k_min_{name}", min(k_by_mode[name]))
    bench.emit(f"mu_min_{name}", min(mu_by_mode[name]))
bench.emit("k_min", min(min(k_by_mode["dd"]), min(k_by_mode["cc"])))
bench.emit("mu_min", min(min(mu_by_mode["dd"]), min(mu_by_mode["cc"])))
