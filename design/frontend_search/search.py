import argparse
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from clupas import coils

HERE = Path("design/frontend_search")
OUT = Path("build/frontend_search")
CONFIG = HERE / "search.toml"
BENCHES = ("search_a", "search_b")  # two simulations at once
CI_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# name, start, low, high
VARIABLES = (
    ("wn", 250, 80, 262), ("wp", 380, 80, 700), ("iside", 5.5e-3, 3e-3, 5.5e-3),
    ("cn", 3.58, 0.8, 6), ("rf", 248, 100, 900), ("rl", 804, 150, 3000),
    ("cout", 2.74, 1, 10), ("lcoil", 8.76e-9, 2e-9, 20e-9), ("lind", 7.63e-9, 2e-9, 20e-9),
    ("cap", 0.722, 0.2, 6), ("wsw", 44.3, 20, 300), ("icn", 2.71, 0.8, 10),
    ("rb", 416, 100, 3000), ("rcasp", 0.5, 0.3, 0.55),
)

# TARGETS
GAIN_2G = 13.5  # dB, front end into 100 ohm
GAIN_4G = 9.5
NOISE_MAX = 5.2  # dB
SDD11_MAX = -11.5  # dB
HEADROOM_MIN = 55.0  # mV, LNA stack
ISAMP_HEADROOM_MIN = 60.0  # mV, interstage stack, CI corners only
GM_ID_MAX = 13.2
POWER_MAX = 26.0  # mW, both amplifiers at tt
CROSSING_WEIGHT = 0.5


def circuits(values):
    lna = dict(wn=round(values["wn"], 1), wnc=round(0.67 * values["wn"], 1),
               wp=round(values["wp"], 1), wpc=round(0.5 * values["wp"], 1),
               iside=f"{values['iside'] * 1e3:.4f}m", cn=round(values["cn"], 3),
               cp=round(values["cn"], 3), rf=round(values["rf"], 1), rl=round(values["rl"], 1),
               cf=2, cout=round(values["cout"], 3), rgp="10k", rcasn=0.3,
               rcasp=round(values["rcasp"], 3))
    lattice = dict(lind=f"{values['lind'] * 1e9:.3f}n", cap=round(values["cap"], 3),
                   wsw=round(values["wsw"], 1), rgnd="20k")
    lattice.update(pi_parameters(values["lind"], "ind"))
    isamp = dict(cn=round(values["icn"], 3), cp=round(values["icn"] / 2, 3),
                 rb=round(values["rb"], 1), ki=1.0)
    return lna, lattice, isamp, pi_parameters(values["lcoil"], "coil")


def pi_parameters(inductance, suffix):
    # the coil as the chain has it, with its spiral's capacitance
    pi = coils.pi_model(round(inductance * 1e12) * 1e-12)
    return {f"l{suffix}": f"{pi['l_h'] * 1e9:.3f}n", f"r{suffix}": round(pi["r_ohm"], 3),
            f"cs{suffix}": f"{pi['c_across_f'] * 1e15:.1f}f",
            f"cg{suffix}": f"{pi['c_ground_f'] * 1e15:.1f}f"}


def simulate(bench, corner, parts):
    lna, lattice, isamp, coil = parts
    text = (HERE / "frontend.sp").read_text()
    for key, part in (("%LNA%", lna), ("%LAT%", lattice), ("%ISA%", isamp)):
        text = text.replace(key, " ".join(f"{name}={value}" for name, value in part.items()))
    coil = " ".join(f"{name}={value}" for name, value in coil.items())
    (OUT / f"{bench}.sp").write_text(text.replace("%COIL%", coil))
    run = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner],
                         capture_output=True, text=True)
    line = re.search(rf"^{bench} {corner}: (.*)$", run.stdout, re.M)
    if not line or "=" not in line.group(1):
        raise SystemExit(f"search: {bench} at {corner} failed\n{run.stdout[-800:]}{run.stderr[-800:]}")
    return {name: float(value) for name, value in
            (item.split("=") for item in line.group(1).split(", "))}


def evaluate(corners, parts):
    # corners in rounds of two, each round on its own decks
    results = {}
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        for start in range(0, len(corners), len(BENCHES)):
            batch = corners[start:start + len(BENCHES)]
            jobs = [pool.submit(simulate, bench, corner, parts)
                    for bench, corner in zip(BENCHES, batch)]
            results.update({corner: job.result() for corner, job in zip(batch, jobs)})
    return results


def relu(value):
    return max(value, 0.0)


def cost_of(results):
    penalty = 0.0
    for corner, r in results.items():
        weight = 1.0 if corner in CI_CORNERS else CROSSING_WEIGHT
        penalty += weight * (relu(GAIN_2G - r["g2"]) + relu(GAIN_4G - r["g4"]))
        penalty += weight * 1.5 * relu(r["nfmax"] - NOISE_MAX)
        penalty += weight * 1.5 * relu(r["s11max"] - SDD11_MAX)
        penalty += 0.05 * relu(HEADROOM_MIN - r["hmin"])
        if corner in CI_CORNERS:
            penalty += 0.05 * relu(ISAMP_HEADROOM_MIN - r["himin"])
        penalty += 3 * relu(r["gmidn"] - GM_ID_MAX)
    # power at tt, or scaled from ss_hot's supply when tt is not simulated
    typical = results.get("tt") or {key: results["ss_hot"][key] * 1.8 / 1.71
                                    for key in ("lna_mw", "isa_mw")}
    penalty += relu(typical["lna_mw"] + typical["isa_mw"] - POWER_MAX)
    worst_gain = min(min(r["g2"] - GAIN_2G, r["g4"] - GAIN_4G) for r in results.values())
    worst_noise = max(r["nfmax"] for r in results.values()) - NOISE_MAX
    worst_match = max(r["s11max"] for r in results.values()) - SDD11_MAX
    return penalty - 0.05 * (worst_gain - worst_noise - worst_match)


def main():
    parser = argparse.ArgumentParser(prog="python3 design/frontend_search/search.py")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold,ff_hot_lv")
    parser.add_argument("--start", help="JSON of starting values, default the table's")
    parser.add_argument("--evaluations", type=int, default=150)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    start = json.loads(arguments.start) if arguments.start else {}
    OUT.mkdir(parents=True, exist_ok=True)
    log = (OUT / "search.log").open("w")

    def unpack(x):
        return {name: min(max(math.exp(value), low), high)
                for (name, _, low, high), value in zip(VARIABLES, x)}

    def cost(x):
        values = unpack(x)
        results = evaluate(corners, circuits(values))
        value = cost_of(results)
        log.write(json.dumps({"cost": value, "values": values, "results": results}) + "\n")
        log.flush()
        return value

    # a fixed simplex of 25 % steps and a fixed count, so a re-run lands on the same point
    x0 = np.array([math.log(start.get(name, first)) for name, first, _, _ in VARIABLES])
    simplex = [x0] + [x0 + 0.25 * row for row in np.eye(len(x0))]
    result = optimize.minimize(cost, x0, method="Nelder-Mead",
                               options={"maxfev": arguments.evaluations,
                                        "initial_simplex": np.array(simplex),
                                        "adaptive": True, "xatol": 0, "fatol": 0})
    print(json.dumps({"cost": result.fun, "values": unpack(result.x)}))


if __name__ == "__main__":
    main()
