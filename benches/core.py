import os
import sys

import numpy as np

sys.path.insert(0, ".")
from clupas import bench, lattice, measure, network  # noqa: E402

CELLS = {"lat180": lattice.R0_180, "lat90": network.R0_PAIR, "lat45": network.R0_PAIR}

# one cell's own deck names it, core.sp runs all three
if sys.argv[1:]:
    unknown = set(sys.argv[1:]) - set(CELLS)
    if unknown:
        sys.exit(f"core: unknown cells {sorted(unknown)}")
    CELLS = {cell: CELLS[cell] for cell in sys.argv[1:]}

folder = bench.run_dir()
corner = os.environ.get("SIGNOFF_CORNER")
if corner not in lattice.CORNER_DENSITY:
    sys.exit(f"core: unknown corner {corner!r}")
data, sizes = lattice.read_sizes()
# the switch as the synthesis recorded it, since benches share no results
if corner not in data.get("switches", {}):
    sys.exit(f"core: the sizes record holds no switch figures for {corner}")
switch = lattice.switch_from_record(data["switches"][corner])
density = lattice.CORNER_DENSITY[corner]
drawn = lattice.read_drawn(data)
straps = lattice.read_straps(data, cells=tuple(CELLS))

gain_worst = phase_worst = reflection_worst = 0.0
conversion_worst = None
through = {}
for cell, r0 in CELLS.items():
    fingerprint = lattice.cell_fingerprint(data["cells"][cell])
    for state in (network.STATE_A, network.STATE_B):
        differential = measure.read_ngspice_sparams(folder / f"core_{cell}_b{state}", ports=2,
                                                    z0=r0)
        differential.name = f"core_{cell}_b{state}"
        differential.comments = f"{cell} state {state} at {corner}, sizes {fingerprint}"
        differential.write_touchstone(str(folder / differential.name), skrf_comment=False)

        # model of the same drawn cell at the same corner, with the straps its wrapper carries
        model = network.lattice_network(sizes[cell], state, differential.f, switch, density, r0,
                                        straps=straps[cell], drawn=drawn)
        simulated = differential.s
        through[cell, state] = simulated[:, 1, 0]
        gain = np.abs(20 * np.log10(np.abs(simulated[:, 1, 0] / model[:, 1, 0])))
        phase = np.abs(measure.wrap_deg(np.angle(simulated[:, 1, 0] / model[:, 1, 0], deg=True)))
        reflection = np.abs(simulated[:, 0, 0] - model[:, 0, 0])
        bench.emit(f"{cell}_b{state}_s21_err_db", gain.max())
        bench.emit(f"{cell}_b{state}_phase_err_deg", phase.max())
        bench.emit(f"{cell}_b{state}_s11_err", reflection.max())
        bench.emit(f"{cell}_b{state}_s21_min_db",
                   20 * np.log10(np.abs(simulated[:, 1, 0])).min())
        # P and N halves mirror each other, so the output's common mode shows any asymmetry
        if (folder / f"core_{cell}_cm_b{state}").is_file():
            table = bench.read_table(f"core_{cell}_cm_b{state}", columns=6)
            common = np.hypot(table[:, 1], table[:, 2])
            output = np.hypot(table[:, 4], table[:, 5])
            bench.emit(f"{cell}_b{state}_mode_conversion", (common / output).max())
            conversion_worst = max(conversion_worst or 0.0, (common / output).max())
        gain_worst = max(gain_worst, gain.max())
        phase_worst = max(phase_worst, phase.max())
        reflection_worst = max(reflection_worst, reflection.max())

# lat180 is exact by symmetry, so its step shows any asymmetry
if "lat180" in CELLS:
    step = measure.wrap_deg(np.angle(through["lat180", 1] / through["lat180", 0], deg=True) - 180)
    bench.emit("lat180_step_err_deg", np.abs(step).max())
if conversion_worst is not None:
    bench.emit("core_mode_conversion_max", conversion_worst)
bench.emit("core_s21_err_max_db", gain_worst)
bench.emit("core_phase_err_max_deg", phase_worst)
bench.emit("core_s11_err_max", reflection_worst)
