import sys

sys.path.insert(0, ".")
from clupas import bench, measure

modes = bench.chain_modes("sparam_code")
differential = [dd for dd, _ in modes]
s21 = bench.stack(differential, 1, 0)
s11 = bench.stack(differential, 0, 0)
s22 = bench.stack(differential, 1, 1)

# per-code Touchstone, kept in the run folder
folder = bench.run_dir()
for code, network in enumerate(differential):
    network.write_touchstone(str(folder / f"chain_code{code}"))

bench.emit("phase_rms_deg", measure.phase_rms_deg(s21).max())
bench.emit("gain_rms_db", measure.gain_rms_db(s21).max())
bench.emit("s21_min_db", measure.s21_min_db(s21))
bench.emit("rl_in_min_db", measure.return_loss_min_db(s11))
bench.emit("rl_out_min_db", measure.return_loss_min_db(s22))
