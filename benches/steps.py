import sys

sys.path.insert(0, ".")
from clupas import bench, measure

TONE_HZ = 3e9
DWELL = 60e-9
FIT_START = 50e-9  # after each code edge, once the gates have settled

data = bench.read_table("steps_out", columns=2)
time, out = data[:, 0], data[:, 1]

phases = [
    measure.tone_phase_deg(time, out, TONE_HZ, code * DWELL + FIT_START, (code + 1) * DWELL)
    for code in bench.CODES
]
errors = measure.code_phase_errors_deg(phases)
for code, error in enumerate(errors):
    bench.emit(f"code{code}_err_deg", error)
bench.emit("code_phase_err_max_deg", measure.code_phase_err_max_deg(phases))
