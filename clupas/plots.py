import argparse
import sys
from pathlib import Path

import numpy as np

from clupas import measure
from clupas.lattice import CORNERS
from clupas.model import BOLTZMANN, T0
from clupas.records import ROWS

RUNS = Path("build/plots")  # one folder a corner, as make plots copies the benches' output
SOURCE_OHM = 100.0


# RUN FOLDERS
def run_folder(corner):
    folder = RUNS / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing, run make plots")
    return folder


def chain_sparams(corner):
    """Differential S of the eight codes, as the sparam bench wrote them."""
    folder = run_folder(corner)
    networks = [measure.read_touchstone(folder / f"chain_code{code}.s2p", ports=2)
                for code in range(8)]
    freq = networks[0].f
    for network in networks[1:]:
        if not np.array_equal(network.f, freq):
            raise SystemExit(f"plots: the codes of {folder} differ in frequency")
    return freq, np.array([network.s for network in networks])


def chain_noise(corner):
    """Noise figure of the eight codes, from the noise bench's input-referred noise."""
    folder = run_folder(corner)
    figures = []
    for code in range(8):
        path = folder / f"noise_code{code}"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"plots: can't read {path} ({error})") from None
        if data.shape[1] != 2 or len(data) < 2:
            raise SystemExit(f"plots: {path} has shape {data.shape}")
        source = np.full(len(data), 4 * BOLTZMANN * T0 * SOURCE_OHM)
        figures.append(measure.noise_figure_db(data[:, 1] ** 2, source))
    return data[:, 0], np.array(figures)


# FIGURES
def states_figure(pyplot, freq, s):
    figure, (level, phase) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    s21 = s[:, :, 1, 0]
    # half a step below zero, so that code 0 does not flicker between 0 and 360
    relative = (np.degrees(np.angle(s21 / s21[0])) + 22.5) % 360 - 22.5
    for code in range(8):
        level.plot(freq / 1e9, 20 * np.log10(np.abs(s21[code])), label=f"code {code}")
        phase.plot(freq / 1e9, relative[code])
        phase.axhline(45 * code, color="0.8", lw=0.6, zorder=0)
    level.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)", title="S21 of each code, tt")
    phase.set(xlabel="Frequency (GHz)", ylabel="Phase from code 0 (deg)",
              title="Relative phase, tt", yticks=range(0, 360, 45))
    level.legend(fontsize=6, ncol=2)
    return figure


def errors_figure(pyplot, runs):
    figure, (phase, gain) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for corner, (freq, s) in runs.items():
        s21 = s[:, :, 1, 0]
        phase.plot(freq / 1e9, measure.phase_rms_deg(s21), label=corner)
        gain.plot(freq / 1e9, measure.gain_rms_db(s21), label=corner)
    phase.axhline(ROWS["phase_rms"][1], color="k", ls="--", lw=0.8)
    gain.axhline(ROWS["gain_rms"][1], color="k", ls="--", lw=0.8)
    phase.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", ylim=(0, 8))
    gain.set(xlabel="Frequency (GHz)", ylabel="RMS gain error (dB)", ylim=(0, 1.6))
    phase.legend(fontsize=7)
    return figure


def match_noise_figure(pyplot, runs, noise):
    figure, (match, nf) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for corner, (freq, s) in runs.items():
        worst = np.max(20 * np.log10(np.abs(s[:, :, 0, 0])), axis=0)
        match.plot(freq / 1e9, worst, label=corner)
    for corner, (freq, figures) in noise.items():
        nf.plot(freq / 1e9, figures.max(axis=0), label=corner)
    match.axhline(-ROWS["input_return_loss"][1], color="k", ls="--", lw=0.8)
    nf.axhline(ROWS["noise_figure"][1], color="k", ls="--", lw=0.8)
    match.set(xlabel="Frequency (GHz)", ylabel="S11, worst code (dB)")
    nf.set(xlabel="Frequency (GHz)", ylabel="Noise figure, worst code (dB)")
    match.legend(fontsize=7)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clupas.plots")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--run", required=True,
                        help="the commit or run that made the bench output, for the captions")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    runs = {corner: chain_sparams(corner) for corner in CORNERS}
    noise = {corner: chain_noise(corner) for corner in CORNERS}
    out = Path(arguments.out)
    figures = {
        "datasheet_states.png": states_figure(pyplot, *runs["tt"]),
        "datasheet_errors.png": errors_figure(pyplot, runs),
        "datasheet_match_noise.png": match_noise_figure(pyplot, runs, noise),
    }
    for name, figure in figures.items():
        figure.text(0.99, 0.01, f"extracted cores, {arguments.run}", ha="right", fontsize=6,
                    color="0.4")
        figure.tight_layout()
        figure.savefig(out / name, dpi=90)
        pyplot.close(figure)
        print(f"wrote {out / name}")


if __name__ == "__main__":
    main()
