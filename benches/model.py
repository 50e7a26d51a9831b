import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, ".")
from clupas import bench, lattice, measure, model, network  # noqa: E402

BOLTZMANN, T0, R0 = model.BOLTZMANN, model.T0, model.R0

# SWEEPS
# the blocks on 50 MHz steps, so the band's 41 points of the chain lie on their grid
BLOCK_POINTS, BLOCK_START, BLOCK_STOP = 111, 0.5e9, 6e9
BAND = (2e9, 4e9)

# NOISE SOURCES
# differential source resistance with a shunt capacitor or coil across the amplifier's
# input, so Ys = 1 / R + j w C + 1 / (j w L); each leg's resistor is held at 290 K
SOURCES = (
    {"ohms": 100.0},
    {"ohms": 50.0},
    {"ohms": 200.0},
    {"ohms": 100.0, "farads": 0.5e-12},
    {"ohms": 100.0, "henries": 5e-9},
    {"ohms": 200.0, "farads": 1e-12},
)
FIT_RESIDUAL_MAX = 1e-4  # relative, on F; the form is exact for a linear two-port

DENSITY = {"typ": network.DENSITY_TYPICAL, "high": network.DENSITY_HIGH,
           "low": network.DENSITY_LOW}
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
SWEEP = re.compile(r"^(\s*)ac lin \S+ \S+ \S+\s*$", re.M)
CHAIN_SWEEP = re.compile(r"^\s*sp lin (\d+) (\S+) (\S+)", re.M)


def fail(message):
    sys.exit(f"model: {message}")


# DECKS
def expand(path, cells):
    """Deck lines with the $ROOT includes inlined, leaving out the listed cells' own files,
    which the netlist holds."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            target = Path(match.group(1))
            if not (target.parent == Path("spice") and target.stem in cells):
                lines.extend(expand(target, cells))
            continue
        if "$ROOT" in line:
            fail(f"{path}: can't place '{line.strip()}'")
        lines.append(line)
    return lines


def write_deck(folder, name, title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"CLUPAS model bench, {title}", f".include {header}",
                               f".include {netlist}", *body, ".end", ""]))
    return deck


def without_title_and_end(lines):
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return body


def switch_deck(folder, cells):
    """The switch deck as it stands, swept over the blocks' range."""
    text = "\n".join(without_title_and_end(expand("benches/switch.sp", cells)))
    text, count = SWEEP.subn(rf"\1ac lin {BLOCK_POINTS} {BLOCK_START:g} {BLOCK_STOP:g}", text)
    if count != 1:
        fail(f"benches/switch.sp holds {count} ac sweeps, expected one")
    return write_deck(folder, "switch", "switch alone in both states", text.splitlines())


def chain_deck(folder, cells):
    """The chain's S-parameter deck as it stands, eight codes over the band."""
    body = without_title_and_end(expand("benches/sparam.sp", cells))
    return write_deck(folder, "chain", "chain in eight codes", body)


def chain_freq():
    sweeps = CHAIN_SWEEP.findall(Path("benches/sparam.sp").read_text())
    if len(sweeps) != 1:
        fail(f"benches/sparam.sp holds {len(sweeps)} sp sweeps, expected one")
    points, start, stop = sweeps[0]
    freq = np.linspace(float(start), float(stop), int(points))
    if freq[0] != BAND[0] or freq[-1] != BAND[1]:
        fail(f"benches/sparam.sp sweeps {start} to {stop} Hz, not the band")
    return freq


AMPLIFIERS = {
    # name: instance ports after the four signal pins, and the bias nets it takes
    "lna": "vdd 0 nb_{tag} vcas_{tag} lna",
    "isamp": "vdd 0 nb_{tag} isamp",
}


def source_elements(tag, source):
    """Balun, two 290 K legs and the shunt element in front of pins in_{tag}_p/n."""
    leg = source["ohms"] / 2
    lines = [f"vsrc_{tag} src_{tag} 0 dc 0 ac 1",
             f"esrc_{tag}_p src_{tag}_p 0 src_{tag} 0 0.5",
             f"esrc_{tag}_n src_{tag}_n 0 src_{tag} 0 -0.5",
             f"rsrc_{tag}_p src_{tag}_p in_{tag}_p {leg:g} temp=-10.15",
             f"rsrc_{tag}_n src_{tag}_n in_{tag}_n {leg:g} temp=-10.15"]
    if "farads" in source:
        lines.append(f"csrc_{tag} in_{tag}_p in_{tag}_n {source['farads']:g}")
    if "henries" in source:
        lines.append(f"lsrc_{tag} in_{tag}_p in_{tag}_n {source['henries']:g}")
    return lines


def amplifier_deck(folder):
    """Each amplifier between four 50 ohm ports, and once behind every noise source."""
    sweep = f"lin {BLOCK_POINTS} {BLOCK_START:g} {BLOCK_STOP:g}"
    body = ["vdd vdd 0 {vdd}"]
    control = [".control", f"sp {sweep} 0"]
    port = 0
    for name, tail in AMPLIFIERS.items():
        tag = f"{name}_s"
        body += ["", f"* {name.upper()}, S-PARAMETERS",
                 f"iref_{tag} 0 iref_{tag} 100u",
                 f"xbias_{tag} iref_{tag} vdd 0 nb_{tag} vcas_{tag} bias",
                 f"x{tag} {tag}_inp {tag}_inn {tag}_outp {tag}_outn {tail.format(tag=tag)}"]
        pins = [f"{tag}_inp", f"{tag}_inn", f"{tag}_outp", f"{tag}_outn"]
        for number, pin in enumerate(pins, port + 1):
            body.append(f"v{number} {pin} 0 dc 0 ac 1 portnum={number} z0=50")
        numbers = range(port + 1, port + 5)
        control.append(f"wrdata sparam_{name} " + " ".join(
            f"S_{row}_{column}" for row in numbers for column in numbers))
        port += 4
    control.append("destroy all")

    for name, tail in AMPLIFIERS.items():
        body += ["", f"* {name.upper()}, ONE COPY FOR EACH NOISE SOURCE"]
        for index, source in enumerate(SOURCES):
            tag = f"{name}{index}"
            body += [f"iref_{tag} 0 iref_{tag} 100u",
                     f"xbias_{tag} iref_{tag} vdd 0 nb_{tag} vcas_{tag} bias",
                     *source_elements(tag, source),
                     f"x{tag} in_{tag}_p in_{tag}_n out_{tag}_p out_{tag}_n "
                     f"{tail.format(tag=tag)}",
                     f"rload_{tag}_p out_{tag}_p 0 50 noisy=0",
                     f"rload_{tag}_n out_{tag}_n 0 50 noisy=0"]
            control += [f"noise v(out_{tag}_p,out_{tag}_n) vsrc_{tag} {sweep}",
                        "setplot noise1",
                        f"wrdata noise_{tag} inoise_spectrum",
                        "destroy all"]
    control.append(".endc")
    return write_deck(folder, "amplifiers", "LNA and interstage amplifier alone",
                      body + control)


def run(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if done.returncode != 0 or errors:
        fail(f"{deck.name} failed (exit {done.returncode}): "
             f"{errors[0].strip() if errors else 'see ' + str(log)}")


# BLOCKS
def block_freq(data, name):
    freq = data[:, 0]
    expected = np.linspace(BLOCK_START, BLOCK_STOP, BLOCK_POINTS)
    if freq.shape != expected.shape or not np.allclose(freq, expected, rtol=1e-9, atol=0):
        fail(f"{name} does not hold the {BLOCK_POINTS} frequencies of the blocks' sweep")
    return freq


def source_admittance(source, freq):
    omega = 2 * np.pi * freq
    admittance = np.full(freq.shape, 1 / source["ohms"], dtype=complex)
    if "farads" in source:
        admittance += 1j * omega * source["farads"]
    if "henries" in source:
        admittance += 1 / (1j * omega * source["henries"])
    return admittance


def amplifier(folder, name):
    path = folder / f"sparam_{name}"
    ports = measure.read_ngspice_sparams(path, ports=4)
    freq = block_freq(np.column_stack([ports.f]), path.name)
    differential, _ = measure.mixed_mode(ports)

    admittances, factors = [], []
    for index, source in enumerate(SOURCES):
        data = bench.read_table(f"noise_{name}{index}", columns=2)
        block_freq(data, f"noise_{name}{index}")
        # input-referred noise over the source resistor's own 4 k T0 R is F
        factors.append(data[:, 1] ** 2 / (4 * BOLTZMANN * T0 * source["ohms"]))
        admittances.append(source_admittance(source, freq))
    try:
        found = measure.noise_parameters(np.array(admittances), np.array(factors), R0)
    except measure.MeasureError as error:
        fail(f"{name} noise parameters: {error}")
    if found["residual"] > FIT_RESIDUAL_MAX:
        fail(f"{name} noise parameters leave {found['residual']:.3g} of F unexplained")
    return model.Amplifier(freq=freq, s=differential.s, nfmin_db=found["nfmin_db"],
                           rn_ohm=found["rn_ohm"], gamma_opt=found["gamma_opt"]), found


def corner_record():
    corner = os.environ.get("SIGNOFF_CORNER")
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        fail("SIGNOFF_TEMP is not a temperature")
    if not corner or cap not in DENSITY:
        fail(f"corner {corner!r} with MIM corner {cap!r}")
    return {"corner": corner, "density": DENSITY[cap], "kelvin": kelvin}


def main():
    folder = bench.run_dir()
    record = corner_record()
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        fail("SIGNOFF_NETLIST is not a file")
    cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))

    # SIMULATIONS
    for deck in (switch_deck(folder, cells), amplifier_deck(folder), chain_deck(folder, cells)):
        run(deck)

    # BLOCK FILES
    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    switch = bench.switch_record(folder, bench.switch_widths("benches/switch.sp"))
    block_freq(np.column_stack([switch["freq_hz"]]), "switch tables")
    switch["corner"] = record["corner"]
    switch["made_by"] = (f"signoff sim signoff/clupas.toml model --corner {record['corner']} "
                         "--samples 0")
    (blocks / "switch.json").write_text(lattice.dump_json(switch))
    (blocks / "corner.json").write_text(json.dumps(record, indent=1) + "\n")
    for name in AMPLIFIERS:
        amp, found = amplifier(folder, name)
        model.write_amplifier(blocks / f"{name}.s2p", amp)
        print(f"{name}_noise_fit_residual = {found['residual']:.3g}")
    kept = Path("build/model") / record["corner"]
    if kept.exists():
        shutil.rmtree(kept)
    shutil.copytree(blocks, kept)

    # TRANSISTORS
    differential = [dd for dd, _ in bench.chain_modes("sparam_code")]
    band_freq = chain_freq()
    for code, mode in enumerate(differential):
        if mode.f.shape != band_freq.shape or not np.allclose(mode.f, band_freq, rtol=1e-9,
                                                              atol=0):
            fail(f"sparam_code{code} does not hold the chain's {band_freq.size} frequencies")
    transistor_s21 = bench.stack(differential, 1, 0)
    transistor_phase = measure.phase_rms_deg(transistor_s21)

    # MODEL
    # on the chain's own frequencies, so the two compare point by point
    figures = model.chain(model.load_corner(blocks, freq=band_freq))["figures"]
    model_phase = figures["phase_rms_deg"]
    bench.emit("model_phase_rms_deg", figures["phase_rms_max_deg"])
    bench.emit("chain_phase_rms_deg", transistor_phase.max())
    bench.emit("phase_rms_diff_deg", np.abs(model_phase - transistor_phase).max())
    bench.emit("model_gain_rms_db", figures["gain_rms_max_db"])
    bench.emit("model_s21_min_db", figures["s21_min_db"])
    bench.emit("model_rl_in_min_db", figures["return_loss_min_db"])
    bench.emit("model_nf_max_db", figures["nf_max_db"])
    bench.emit("chain_gain_rms_db", measure.gain_rms_db(transistor_s21).max())
    bench.emit("chain_s21_min_db", measure.s21_min_db(transistor_s21))


if __name__ == "__main__":
    main()
