import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clupas import measure
from clupas.lattice import (
    SIZES, check_switch, from_units, read_drawn, read_straps, switch_from_record)
from clupas.network import (
    AN, AP, BN, BP, COIL_Q, DENSITY_TYPICAL, IDEAL_SWITCH, R0_PAIR, STATE_A, STATE_B,
    abcd_from_s, abcd_from_y, coil_shunt_admittance, coupling_abcd, differential_y,
    lattice_admittance, s_from_abcd, stamp_coil, stamper, switch_on_grid, y_from_abcd)

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K
R0 = R0_PAIR  # differential, at both ports and between blocks
# the committed sizes, found beside this module so that an import from any folder works
INPUT_COIL = json.loads((Path(__file__).parent / SIZES.name).read_text())[
    "input_coil"]["l_nh"] * 1e-9  # spice/input_coil.sp
CELLS = ("lat180", "lat90", "lat45")  # set by B2, B1 and B0
CODES = 8


# BLOCK DATA
def interpolated(freq, grid, values):
    """Linear in frequency, real and imaginary parts apart."""
    if np.iscomplexobj(values):
        return interpolated(freq, grid, values.real) + 1j * interpolated(freq, grid, values.imag)
    return np.interp(freq, grid, values)


@dataclass
class Amplifier:
    freq: np.ndarray  # Hz
    s: np.ndarray  # (nfreq, 2, 2), differential at R0
    nfmin_db: np.ndarray
    rn_ohm: np.ndarray
    gamma_opt: np.ndarray  # at R0

    def __post_init__(self):
        self.freq = np.asarray(self.freq, dtype=float)
        self.s = np.asarray(self.s, dtype=complex)
        self.nfmin_db = np.asarray(self.nfmin_db, dtype=float)
        self.rn_ohm = np.asarray(self.rn_ohm, dtype=float)
        self.gamma_opt = np.asarray(self.gamma_opt, dtype=complex)
        count = self.freq.size
        if self.freq.ndim != 1 or count < 1 or np.any(np.diff(self.freq) <= 0) \
                or not np.all(self.freq > 0):
            raise ValueError("frequencies must be positive and rise")
        if self.s.shape != (count, 2, 2):
            raise ValueError(f"S has shape {self.s.shape}, expected ({count}, 2, 2)")
        for name in ("nfmin_db", "rn_ohm", "gamma_opt"):
            if getattr(self, name).shape != (count,):
                raise ValueError(f"{name} has shape {getattr(self, name).shape}, expected "
                                 f"({count},)")
        for name in ("freq", "s", "nfmin_db", "rn_ohm", "gamma_opt"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} holds NaN or infinity")
        if np.any(self.nfmin_db < 0) or np.any(self.rn_ohm < 0) \
                or np.any(np.abs(self.gamma_opt) >= 1):
            raise ValueError("noise parameters out of range (NFmin below 0 dB, Rn below 0 or "
                             "|Gamma_opt| of 1 or more)")

    def at(self, freq):
        """The amplifier interpolated onto freq, which it must cover."""
        freq = np.asarray(freq, dtype=float)
        if freq[0] < self.freq[0] * (1 - 1e-9) or freq[-1] > self.freq[-1] * (1 + 1e-9):
            raise ValueError(f"amplifier data run from {self.freq[0]:g} to {self.freq[-1]:g} "
                             f"Hz, short of {freq[0]:g} to {freq[-1]:g} Hz")
        s = np.stack([np.stack([interpolated(freq, self.freq, self.s[:, row, column])
                                for column in (0, 1)], -1) for row in (0, 1)], -2)
        return Amplifier(freq, s, *(interpolated(freq, self.freq, values) for values in (
            self.nfmin_db, self.rn_ohm, self.gamma_opt)))


@dataclass
class Corner:
    freq: np.ndarray  # Hz
    lna: Amplifier
    isamp: Amplifier
    switch: dict  # as benches/switch.py writes it
    density: float  # fF/um2
    kelvin: float
    sizes: dict  # the sizes file
    coil_q: float = COIL_Q  # at 3 GHz, every coil
    coil_scale: float = 1.0  # every coil's inductance
    density_scale: float = 1.0
    ron_scale: float = 1.0  # divides the switches' on-state conductance
    amplifier_gain_db: float = 0.0  # added to both amplifiers' S21
    straps: bool = False
    strap_inductance_scale: float = 1.0
    input_coil: bool = True  # off where the LNA's S-parameters already hold it
    output_coupling: bool = True
    ideal_lattices: bool = False  # lossless coils, exact MIMs, no wire loads or DC return
    name: str = ""

    # causes of error, each taken out of the named cells alone
    ideal_cells: tuple = ()  # as ideal_lattices
    lossless_coil_cells: tuple = ()  # coils of infinite Q, capacitances kept
    bare_coil_cells: tuple = ()  # coils without their pi capacitances
    ideal_switch_cells: tuple = ()  # a short when on, open when off, no drawn core around them
    typical_mim_cells: tuple = ()  # MIMs at the typical density whatever the corner
    unstrapped_cells: tuple = ()  # no straps even where straps is set
    ideal_input_coil: bool = False  # lossless, without its capacitances
    matched_isamp_output: bool = False  # isamp's S22 taken as zero, a 100 ohm source

    # pair topology
    links: tuple = None  # (place, nH) pairs in place of the sizes file's links
    isamp_shunt_ohm: float = math.inf  # differential, across the isamp's output


# NOISE CORRELATION MATRICES
# Each block's noise is a voltage source in series and a current source in shunt at its
# input, with the correlation matrix C = [[<v v*>, <v i*>], [<i v*>, <i i*>]] in the chain
# form of Hillbrand and Russer, "An Efficient Method for Computer Aided Noise Analysis of
# Linear Amplifier Networks" (IEEE Transactions on Circuits and Systems, 1976). Densities
# are 2 k T per ohm there, half the one-sided densities that ngspice reports.
def hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def passive_noise(y, kelvin):
    """Twiss's theorem, C_Y = k T (Y + Y^H), moved to chain form by C_A = T C_Y T^H."""
    c_y = BOLTZMANN * kelvin * (y + hermitian(y))
    abcd = abcd_from_y(y)
    t = np.zeros_like(abcd)
    t[..., 0, 1] = abcd[..., 0, 1]
    t[..., 1, 0] = 1
    t[..., 1, 1] = abcd[..., 1, 1]
    return t @ c_y @ hermitian(t)


def shunt_noise(y, kelvin):
    """A shunt admittance across the input: a noise current of 2 k T Re y alone."""
    c = np.zeros(np.shape(y) + (2, 2), dtype=complex)
    c[..., 1, 1] = 2 * BOLTZMANN * kelvin * np.real(y)
    return c


def amplifier_noise(amplifier):
    """C_A = 2 k T0 [[Rn, (Fmin - 1)/2 - Rn Yopt*], [(Fmin - 1)/2 - Rn Yopt, Rn |Yopt|^2]]."""
    f_min = 10 ** (amplifier.nfmin_db / 10)
    rn = amplifier.rn_ohm
    y_opt = (1 - amplifier.gamma_opt) / (1 + amplifier.gamma_opt) / R0
    c = np.empty(rn.shape + (2, 2), dtype=complex)
    c[..., 0, 0] = rn
    c[..., 0, 1] = (f_min - 1) / 2 - rn * np.conj(y_opt)
    c[..., 1, 0] = (f_min - 1) / 2 - rn * y_opt
    c[..., 1, 1] = rn * np.abs(y_opt) ** 2
    return 2 * BOLTZMANN * T0 * c


def cascade_blocks(blocks):
    """ABCD and noise of (abcd, noise) blocks from input to output: C = C1 + A1 C2 A1^H."""
    abcd, noise = blocks[0]
    for next_abcd, next_noise in blocks[1:]:
        noise = noise + abcd @ next_noise @ hermitian(abcd)
        abcd = abcd @ next_abcd
    return abcd, noise


def noise_figure_db(noise, source_ohm=R0):
    """F = 1 + z^H C z / (2 k T0 Re Zs) with z = [1, Zs*], the source at T0."""
    z = np.array([1.0, np.conj(source_ohm)])
    excess = np.real(np.einsum("i,...ij,j->...", np.conj(z), noise, z))
    source = 4 * BOLTZMANN * T0 * np.real(source_ohm)
    return measure.noise_figure_db(source + 2 * excess, np.full(excess.shape, source))


# BLOCKS
def amplifier_block(amplifier, freq, gain_db=0.0, matched_output=False):
    amplifier = amplifier.at(freq)
    s = amplifier.s.copy()
    s[:, 1, 0] *= 10 ** (gain_db / 20)
    if matched_output:
        s[:, 1, 1] = 0
    return abcd_from_s(s, R0), amplifier_noise(amplifier)


def input_coil_block(corner, freq):
    ideal = corner.ideal_input_coil
    y = coil_shunt_admittance(INPUT_COIL * corner.coil_scale, freq,
                              q=math.inf if ideal else corner.coil_q, capacitance=not ideal)
    abcd = np.zeros(freq.shape + (2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = y
    return abcd, shunt_noise(y, corner.kelvin)


def isamp_block(corner, freq):
    abcd, noise = amplifier_block(corner.isamp, freq, corner.amplifier_gain_db,
                                  corner.matched_isamp_output)
    if math.isfinite(corner.isamp_shunt_ohm):
        y = np.full(freq.shape, 1 / corner.isamp_shunt_ohm, dtype=complex)
        shunt = np.zeros(freq.shape + (2, 2), dtype=complex)
        shunt[:, 0, 0] = shunt[:, 1, 1] = 1
        shunt[:, 1, 0] = y
        abcd, noise = cascade_blocks([(abcd, noise), (shunt, shunt_noise(y, corner.kelvin))])
    return abcd, noise


LINK_PLACES = ("in", "mid", "out")  # isamp to lat90, lat90 to lat45, lat45 to the output MIMs


def link_block(corner, freq, inductance_nh, drawn_nh=None, lead_ff=0.0):
    """A pi coil in each line, as the lattices' coils are modelled, with the capacitances of
    the spiral drawn for drawn_nh where given, and lead_ff more to ground at each end."""
    y = np.zeros((freq.size, 4, 4), dtype=complex)
    stamp = stamper(y)
    drawn_as = drawn_nh * 1e-9 if drawn_nh else None
    wiring = 2j * math.pi * freq * lead_ff * 1e-15
    for a, b in ((AP, BP), (AN, BN)):
        stamp_coil(stamp, a, b, inductance_nh * 1e-9, freq, q=corner.coil_q, drawn_as=drawn_as)
        stamp(a, None, wiring)
        stamp(b, None, wiring)
    y = differential_y(y)
    return abcd_from_y(y), passive_noise(y, corner.kelvin)


def sized_links(sizes):
    """(place, nH) of the sizes file's links, a pi coil in each line at a place of the pair."""
    return tuple((place, float(record["l_nh"])) for place, record in sizes.get("links", {}).items())


def link_blocks(corner, freq, links=None):
    blocks = {place: [] for place in LINK_PLACES}
    if links is None:
        links = sized_links(corner.sizes) if corner.links is None else corner.links
    for place, inductance_nh, *spiral in links:
        if place not in blocks:
            raise ValueError(f"a link goes {LINK_PLACES}, not {place!r}")
        blocks[place].append(link_block(corner, freq, inductance_nh, *spiral))
    return blocks


def coupling_block(corner, freq):
    abcd = coupling_abcd(freq, corner.density * corner.density_scale)
    return abcd, passive_noise(y_from_abcd(abcd), corner.kelvin)


def scaled_switch(switch, ron_scale, freq):
    # the tables would be held beyond their ends, which no simulation backs
    if "freq_hz" in switch:
        table = np.asarray(switch["freq_hz"], dtype=float)
        if freq[0] < table[0] * (1 - 1e-9) or freq[-1] > table[-1] * (1 + 1e-9):
            raise ValueError(f"switch tables run from {table[0]:g} to {table[-1]:g} Hz, short "
                             f"of {freq[0]:g} to {freq[-1]:g} Hz")
    switch = dict(switch, ron_ohm_um=switch["ron_ohm_um"] * ron_scale)
    if "g_on_s_per_um" in switch:
        switch["g_on_s_per_um"] = np.asarray(switch["g_on_s_per_um"], dtype=float) / ron_scale
    return switch_on_grid(switch, freq)


def lattice_kind(corner):
    if corner.ideal_lattices:
        return "ideal"
    return "drawn" if "drawn" in corner.sizes else "schematic"


def cell_straps(data, cells=CELLS, where="sizes file"):
    """Each cell's strap record, from its own "straps" key."""
    return read_straps(data, where, cells)


def scaled_straps(straps, inductance_scale):
    return {kind: dict(strap, l_nh=strap["l_nh"] * inductance_scale)
            for kind, strap in straps.items()}


def lattice_blocks(corner, freq):
    """Each cell's (abcd, noise) in states A and B."""
    kind = lattice_kind(corner)
    drawn = read_drawn(corner.sizes) if kind == "drawn" else None
    straps = dict.fromkeys(CELLS)
    if corner.straps:
        straps = {cell: scaled_straps(strap, corner.strap_inductance_scale)
                  for cell, strap in cell_straps(corner.sizes).items()}
    switch = scaled_switch(corner.switch, corner.ron_scale, freq)
    density = corner.density * corner.density_scale
    blocks = {}
    for cell in CELLS:
        sizes = from_units(corner.sizes["cells"][cell])
        sizes["lx"] *= corner.coil_scale
        sizes["ly"] *= corner.coil_scale
        ideal = kind == "ideal" or cell in corner.ideal_cells
        ideal_switch = cell in corner.ideal_switch_cells or cell in corner.ideal_cells
        options = {
            "parasitics": not ideal,
            "straps": None if ideal or cell in corner.unstrapped_cells else straps[cell],
            # the drawn model needs the simulated switch, so an ideal one sits in the schematic
            "drawn": None if ideal or ideal_switch else drawn,
            "coil_q": math.inf if cell in corner.lossless_coil_cells else corner.coil_q,
            "coil_capacitance": cell not in corner.bare_coil_cells,
        }
        cell_switch = IDEAL_SWITCH if ideal_switch else switch
        cell_density = DENSITY_TYPICAL if cell in corner.typical_mim_cells else density
        blocks[cell] = []
        for state in (STATE_A, STATE_B):
            y = differential_y(lattice_admittance(sizes, state, freq, cell_switch, cell_density,
                                                  **options))
            blocks[cell].append((abcd_from_y(y), passive_noise(y, corner.kelvin)))
    return blocks


# CHAIN
def chain(corner):
    """S-parameters, noise figure and figures of the eight codes between 100 ohm ports."""
    freq = np.asarray(corner.freq, dtype=float)
    if freq.ndim != 1 or freq.size < 1 or np.any(np.diff(freq) <= 0):
        raise ValueError("the corner's frequencies must rise")
    lna = amplifier_block(corner.lna, freq, corner.amplifier_gain_db)
    isamp = isamp_block(corner, freq)
    cells = lattice_blocks(corner, freq)
    links = link_blocks(corner, freq)
    first = [input_coil_block(corner, freq)] if corner.input_coil else []
    last = [coupling_block(corner, freq)] if corner.output_coupling else []

    s = np.empty((CODES, freq.size, 2, 2), dtype=complex)
    nf_db = np.empty((CODES, freq.size))
    for code in range(CODES):
        bit2, bit1, bit0 = code >> 2 & 1, code >> 1 & 1, code & 1
        blocks = first + [lna, cells["lat180"][bit2], isamp] + links["in"] + [
            cells["lat90"][bit1]] + links["mid"] + [cells["lat45"][bit0]] + links["out"] + last
        abcd, noise = cascade_blocks(blocks)
        s[code] = s_from_abcd(abcd, R0)
        nf_db[code] = noise_figure_db(noise)
    return {"freq": freq, "s": s, "nf_db": nf_db, "figures": chain_figures(s, nf_db),
            "lattices": lattice_kind(corner)}


def chain_figures(s, nf_db):
    s21, s11 = s[..., 1, 0], s[..., 0, 0]
    phase = measure.phase_rms_deg(s21)
    gain = measure.gain_rms_db(s21)
    _, nf_max = measure.worst({f"code{code}": nf_db[code].max() for code in range(CODES)}, max)
    return {
        "phase_rms_deg": phase,
        "gain_rms_db": gain,
        "phase_rms_max_deg": float(phase.max()),
        "gain_rms_max_db": float(gain.max()),
        "s21_min_db": measure.s21_min_db(s21),
        "return_loss_min_db": measure.return_loss_min_db(s11),
        "nf_max_db": nf_max,
    }


# AMPLIFIER FILES
# Touchstone version 1: S11 S21 S12 S22 a row, then the noise block, whose first frequency
# is not above the last of the S-parameters.
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


def parse_amplifier(text):
    unit, form, reference = 1e9, "ma", 50.0  # the format's defaults
    option = None
    s_rows, noise_rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise ValueError(f"line {number} is a second option line")
            option = line[1:].lower().split()
            tokens = iter(option)
            for token in tokens:
                if token in UNITS:
                    unit = UNITS[token]
                elif token in FORMATS:
                    form = token
                elif token == "r":
                    reference = float(next(tokens, "nan"))
                elif token != "s":
                    raise ValueError(f"option {token!r} is not S-parameters in Hz, RI, MA "
                                     "or DB with R")
            continue
        if option is None:
            raise ValueError(f"line {number} comes before the option line")
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"line {number} is not a row of numbers") from None
        if len(values) == 9 and not noise_rows:
            s_rows.append(values)
        elif len(values) == 5 and s_rows:
            noise_rows.append(values)
        else:
            raise ValueError(f"line {number} has {len(values)} numbers, expected 9 (S) or "
                             "5 (noise)")
    if not s_rows:
        raise ValueError("no S-parameters")
    if not noise_rows:
        raise ValueError("no noise block")
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError(f"reference resistance {reference} is not positive")

    s_data, noise_data = np.array(s_rows), np.array(noise_rows)
    freq, noise_freq = s_data[:, 0] * unit, noise_data[:, 0] * unit
    for name, values in (("S-parameter", freq), ("noise", noise_freq)):
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} frequencies do not rise")
    if noise_freq[0] > freq[-1]:
        raise ValueError("the noise block starts above the last S-parameter frequency")
    if noise_freq[0] > freq[0] * (1 + 1e-9) or noise_freq[-1] < freq[-1] * (1 - 1e-9):
        raise ValueError("the noise block does not cover the S-parameters' frequencies")

    first, second = s_data[:, 1::2], s_data[:, 2::2]
    if form == "ri":
        pairs = first + 1j * second
    else:
        magnitude = first if form == "ma" else 10 ** (first / 20)
        pairs = magnitude * np.exp(1j * np.radians(second))
    s = pairs[:, [0, 2, 1, 3]].reshape(-1, 2, 2)
    gamma = noise_data[:, 2] * np.exp(1j * np.radians(noise_data[:, 3]))
    rn = noise_data[:, 4] * reference
    if reference != R0:
        s = s_from_abcd(abcd_from_s(s, reference), R0)
        z_opt = reference * (1 + gamma) / (1 - gamma)
        gamma = (z_opt - R0) / (z_opt + R0)
    return Amplifier(freq, s, *(interpolated(freq, noise_freq, values)
                                for values in (noise_data[:, 1], rn, gamma)))


def read_amplifier(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"model: {path} is missing")
    try:
        return parse_amplifier(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SystemExit(f"model: {path} is garbled ({error})") from None


def write_amplifier(path, amplifier):
    lines = ["! differential two-port with its noise parameters", "# HZ S RI R 100",
             "! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, s in zip(amplifier.freq, amplifier.s):
        numbers = [f] + [part for value in (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
                         for part in (value.real, value.imag)]
        lines.append(" ".join(repr(float(number)) for number in numbers))
    lines.append("! freq NFmin_dB |Gamma_opt| angle_deg Rn/100")
    for f, nfmin, gamma, rn in zip(amplifier.freq, amplifier.nfmin_db, amplifier.gamma_opt,
                                   amplifier.rn_ohm):
        numbers = (f, nfmin, abs(gamma), math.degrees(np.angle(gamma)), rn / R0)
        lines.append(" ".join(repr(float(number)) for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


# CORNER FOLDER
def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"model: {path} is missing")
    try:
        return json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise SystemExit(f"model: {path} is garbled ({error})") from None


def read_switch(path):
    try:
        switch = switch_from_record(read_json(path))
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"model: {path} is garbled ({error!r})") from None
    check_switch(switch, f"model: {path}")
    return switch


def read_sizes(path):
    data = read_json(path)
    try:
        for cell in CELLS:
            from_units(data["cells"][cell])
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"model: {path} holds no usable {CELLS} ({error!r})") from None
    if "drawn" in data:
        read_drawn(data, Path(path).as_posix())
    return data


def load_corner(folder, sizes_path=SIZES, freq=None):
    """The corner's blocks from a folder of lna.s2p, isamp.s2p, switch.json and corner.json.

    The chain is taken at the LNA file's frequencies unless freq is given.
    """
    folder = Path(folder)
    path = folder / "corner.json"
    setting = read_json(path)
    try:
        name = str(setting["corner"])
        density, kelvin = float(setting["density"]), float(setting["kelvin"])
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"model: {path} is garbled ({error!r})") from None
    if not (math.isfinite(density) and density > 0 and math.isfinite(kelvin) and kelvin > 0):
        raise SystemExit(f"model: {path} holds density {density} and kelvin {kelvin}")
    lna = read_amplifier(folder / "lna.s2p")
    isamp = read_amplifier(folder / "isamp.s2p")
    # the chain's lattice wrappers carry each branch's straps
    return Corner(freq=lna.freq if freq is None else np.asarray(freq, dtype=float), lna=lna,
                  isamp=isamp, switch=read_switch(folder / "switch.json"), density=density,
                  kelvin=kelvin, sizes=read_sizes(sizes_path), name=name, straps=True)
