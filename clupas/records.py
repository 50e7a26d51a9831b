import argparse
import copy
import csv
import dataclasses
import sys
import tomllib
from pathlib import Path

import numpy as np

from clupas import model

BLOCKS = Path("build/model")  # one folder a corner, as the model bench leaves them
OUT = Path("build/records")
BAND = (2e9, 4e9)

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "clupas.limits.toml"
# binding rows of the specification and the model's figure for each
FIGURES = {
    "phase_rms": "phase_rms_max_deg",
    "gain_rms": "gain_rms_max_db",
    "noise_figure": "nf_max_db",
    "gain": "s21_min_db",
    "input_return_loss": "return_loss_min_db",
}


def read_limits(path=LIMITS):
    """(bound, sense) of each row in FIGURES, from the specification's limits."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"records: can't read the rows of {path} ({error!r})") from None
    limits = {}
    for spec in specs:
        if spec.get("name") in FIGURES:
            sense = "max" if "max" in spec else "min"
            limits[spec["name"]] = (float(spec[sense]), sense)
    missing = set(FIGURES) - set(limits)
    if missing:
        raise SystemExit(f"records: {path} has no row {sorted(missing)}")
    return limits


ROWS = {row: (figure, *read_limits()[row]) for row, figure in FIGURES.items()}

# COIL Q
COIL_Q = np.arange(6.0, 30.5, 2.0)

# SWEEP
SWEEP = np.linspace(0.5e9, 6e9, 111)

# YIELD
# Spread assumed for the components, one sigma. MIM density and coil Q move with the die;
# each arm's coil and MIM, and each amplifier's gain, move alone.
SEED = 1
SAMPLES = 200
SPREAD = {
    "mim_density": 0.037,  # the kit's 11 % corners as three sigma
    "mim_local": 0.005,  # each arm's MIM
    "coil_inductance": 0.02,  # each arm's coils
    "coil_q": 0.10,
    "switch_ron": 0.05,
    "amplifier_gain_db": 0.3,  # each amplifier
}
# At an extreme corner the kit's own devices already sit at the corner's values, so only the
# coils, which the kit does not cover, and each arm's MIM still spread.
DIE_SPREAD = ("mim_density", "switch_ron", "amplifier_gain_db")


# BLOCKS
def load(corner, freq=None):
    folder = BLOCKS / corner
    if not folder.is_dir():
        raise SystemExit(f"records: {folder} is missing, run signoff sim signoff/clupas.toml "
                         f"model --corner {corner} --samples 0 first")
    return model.load_corner(folder, freq=freq)


def in_band(corner):
    freq = np.asarray(corner.freq)
    band = freq[(freq >= BAND[0] - 1) & (freq <= BAND[1] + 1)]
    if band.size < 2:
        raise SystemExit(f"records: {corner.name} holds no frequencies in 2 to 4 GHz")
    return dataclasses.replace(corner, freq=band)


def verdicts(figures):
    passed = {}
    for row, (figure, bound, sense) in ROWS.items():
        value = figures[figure]
        passed[row] = value <= bound if sense == "max" else value >= bound
    return passed


# RECORDS
def coil_q(corners):
    rows = []
    for name in corners:
        corner = in_band(load(name))
        for q in COIL_Q:
            figures = model.chain(dataclasses.replace(corner, coil_q=float(q)))["figures"]
            rows.append({"corner": name, "coil_q": float(q),
                         **{row: figures[figure] for row, (figure, _, _) in ROWS.items()}})
    return rows


def sweep(name):
    corner = load(name)
    freq = np.asarray(corner.freq)
    if freq[0] > SWEEP[0] + 1 or freq[-1] < SWEEP[-1] - 1:
        raise SystemExit(f"records: {name}'s block files span {freq[0] / 1e9:.2f} to "
                         f"{freq[-1] / 1e9:.2f} GHz, not 0.5 to 6 GHz")
    result = model.chain(dataclasses.replace(corner, freq=SWEEP))
    rows = []
    for index, f in enumerate(SWEEP):
        row = {"freq_ghz": f / 1e9,
               "phase_rms_deg": result["figures"]["phase_rms_deg"][index],
               "gain_rms_db": result["figures"]["gain_rms_db"][index]}
        for code in range(model.CODES):
            s = result["s"][code, index]
            row[f"s21_db_code{code}"] = 20 * np.log10(abs(s[1, 0]))
            row[f"phase_deg_code{code}"] = np.degrees(np.angle(s[1, 0]))
            row[f"s11_db_code{code}"] = 20 * np.log10(abs(s[0, 0]))
            row[f"nf_db_code{code}"] = result["nf_db"][code, index]
        rows.append(row)
    return rows


def spread_of(name):
    if name == "tt":
        return dict(SPREAD)
    return {key: 0.0 if key in DIE_SPREAD else value for key, value in SPREAD.items()}


def spread_corner(corner, rng, spread=None):
    """One sample of the corner with every component drawn from its spread."""
    spread = SPREAD if spread is None else spread
    sizes = copy.deepcopy(corner.sizes)
    for cell in model.CELLS:
        record = sizes["cells"][cell]
        for key in ("lx_nh", "ly_nh"):
            record[key] *= 1 + spread["coil_inductance"] * rng.standard_normal()
        for key in ("cx_ff", "cy_ff"):
            record[key] *= 1 + spread["mim_local"] * rng.standard_normal()
    gains = spread["amplifier_gain_db"] * rng.standard_normal(2)
    lna, isamp = (dataclasses.replace(amplifier, s=scaled_gain(amplifier.s, gain))
                  for amplifier, gain in ((corner.lna, gains[0]), (corner.isamp, gains[1])))
    return dataclasses.replace(
        corner, sizes=sizes, lna=lna, isamp=isamp,
        density_scale=1 + spread["mim_density"] * rng.standard_normal(),
        coil_q=corner.coil_q * (1 + spread["coil_q"] * rng.standard_normal()),
        ron_scale=1 + spread["switch_ron"] * rng.standard_normal())


def scaled_gain(s, gain_db):
    s = np.array(s, copy=True)
    s[:, 1, 0] *= 10 ** (gain_db / 20)
    return s


def yield_record(corners, samples=SAMPLES, seed=SEED):
    rng = np.random.default_rng(seed)
    rows = []
    for name in corners:
        corner = in_band(load(name))
        spread = spread_of(name)
        for sample in range(samples):
            figures = model.chain(spread_corner(corner, rng, spread))["figures"]
            rows.append({"corner": name, "sample": sample,
                         **{row: figures[figure] for row, (figure, _, _) in ROWS.items()}})
    return rows


def yields(rows):
    table = {}
    for name in dict.fromkeys(row["corner"] for row in rows):
        chosen = [row for row in rows if row["corner"] == name]
        table[name] = {}
        for row_name, (_, bound, sense) in ROWS.items():
            values = np.array([row[row_name] for row in chosen])
            passed = values <= bound if sense == "max" else values >= bound
            table[name][row_name] = float(passed.mean())
        every = [all(verdicts({figure: row[row_name] for row_name, (figure, _, _)
                               in ROWS.items()}).values()) for row in chosen]
        table[name]["all"] = float(np.mean(every))
    return table


# OUTPUT
def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    print(f"wrote {path}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save(figure, path, run):
    figure.text(0.99, 0.01, f"model, {run}", ha="right", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def plot_coil_q(rows, path, run):
    plot = pyplot()
    figure, axes = plot.subplots(1, 4, figsize=(11, 2.8))
    for axis, (row, (_, bound, _)) in zip(axes, ROWS.items()):
        if row == "input_return_loss":
            continue
        for name in dict.fromkeys(r["corner"] for r in rows):
            chosen = [r for r in rows if r["corner"] == name]
            axis.plot([r["coil_q"] for r in chosen], [r[row] for r in chosen], label=name)
        axis.axhline(bound, color="k", ls="--", lw=0.8)
        axis.axvline(12, color="0.7", lw=0.6)
        axis.set(xlabel="Coil Q at 3 GHz", title=row.replace("_", " "))
    axes[0].legend(fontsize=7)
    save(figure, path, run)


def plot_sweep(rows, path, run):
    plot = pyplot()
    freq = np.array([row["freq_ghz"] for row in rows])
    figure, axes = plot.subplots(1, 3, figsize=(11, 2.8))
    for code in range(model.CODES):
        axes[0].plot(freq, [row[f"s21_db_code{code}"] for row in rows], lw=0.8)
        axes[2].plot(freq, [row[f"nf_db_code{code}"] for row in rows], lw=0.8)
    axes[1].plot(freq, [row["phase_rms_deg"] for row in rows], label="RMS phase (deg)")
    axes[1].plot(freq, [row["gain_rms_db"] * 5 for row in rows], label="RMS gain (dB x 5)")
    for axis in axes:
        axis.axvspan(2, 4, color="0.92", zorder=0)
    axes[0].set(xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="eight codes")
    axes[1].set(xlabel="Frequency (GHz)", ylim=(0, 30), title="errors")
    axes[2].set(xlabel="Frequency (GHz)", ylabel="Noise figure (dB)", ylim=(0, 20))
    axes[1].legend(fontsize=7)
    save(figure, path, run)


def plot_yield(rows, path, run):
    plot = pyplot()
    figure, axes = plot.subplots(1, 2, figsize=(8, 2.8))
    for name in dict.fromkeys(r["corner"] for r in rows):
        chosen = [r for r in rows if r["corner"] == name]
        axes[0].hist([r["phase_rms"] for r in chosen], bins=30, histtype="step", label=name)
        axes[1].hist([r["gain_rms"] for r in chosen], bins=30, histtype="step", label=name)
    axes[0].axvline(ROWS["phase_rms"][1], color="k", ls="--", lw=0.8)
    axes[1].axvline(ROWS["gain_rms"][1], color="k", ls="--", lw=0.8)
    axes[0].set(xlabel="RMS phase error (deg)", ylabel="samples")
    axes[1].set(xlabel="RMS gain error (dB)")
    axes[0].legend(fontsize=7)
    save(figure, path, run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.records")
    parser.add_argument("record", choices=("coil-q", "sweep", "yield"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--run", required=True, help="the commit that made the block files")
    parser.add_argument("--png", default="doc", help="folder for the picture")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    png = Path(arguments.png)

    if arguments.record == "coil-q":
        rows = coil_q(arguments.corners)
        write_csv(OUT / "coil_q.csv", rows)
        plot_coil_q(rows, png / "record_coil_q.png", arguments.run)
        for row in rows:
            print(f"{row['corner']:8} Q {row['coil_q']:4.0f}: " + ", ".join(
                f"{name} {row[name]:.3f}" for name in ROWS))
    elif arguments.record == "sweep":
        rows = sweep(arguments.corners[0])
        write_csv(OUT / f"sweep_{arguments.corners[0]}.csv", rows)
        plot_sweep(rows, png / "record_sweep.png", arguments.run)
        band = [row for row in rows if 2 <= row["freq_ghz"] <= 4]
        print(f"in 2 to 4 GHz: phase_rms up to {max(r['phase_rms_deg'] for r in band):.2f} deg, "
              f"gain_rms up to {max(r['gain_rms_db'] for r in band):.2f} dB")
    else:
        rows = yield_record(arguments.corners)
        write_csv(OUT / "yield.csv", rows)
        plot_yield(rows, png / "record_yield.png", arguments.run)
        for name, table in yields(rows).items():
            print(f"{name}: " + ", ".join(f"{row} {value:.1%}" for row, value in table.items())
                  + f" of {SAMPLES} samples, seed {SEED}")


if __name__ == "__main__":
    main()
