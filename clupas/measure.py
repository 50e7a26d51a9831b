import math
from pathlib import Path

import numpy as np
import skrf

CODES = 8
STEP_DEG = 45.0


class MeasureError(ValueError):
    """Missing, empty, garbled or inconsistent measurement input."""


# INPUT CHECKS

def _finite(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def _per_code(name, values, codes=None):
    array = _finite(name, values, complex)
    if array.ndim != 2:
        raise MeasureError(f"{name}: expected shape (codes, frequencies), got {array.shape}")
    if codes is not None and array.shape[0] != codes:
        raise MeasureError(f"{name}: expected {codes} codes, got {array.shape[0]}")
    return array


def _magnitude_db(name, values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: zero magnitude, so its level is undefined")
    return 20 * np.log10(magnitude)


def _check_frequencies(name, f):
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and strictly increasing")


def wrap_deg(angle):
    """Wrap degrees to (-180, 180]."""
    angle = np.asarray(angle, dtype=float)
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


# FILES

def read_touchstone(path, ports=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from None

    if ports is not None and network.nports != ports:
        raise MeasureError(f"{path}: {network.nports} ports, expected {ports}")
    _finite(f"{path}: S-parameters", network.s, complex)
    _check_frequencies(str(path), network.f)

    # scikit-rf drops rows out of order without a word, so count them here
    if network.nports <= 2:
        rows = [line for line in path.read_text(errors="replace").splitlines()
                if line.split("!")[0].strip() and not line.lstrip().startswith(("#", "["))]
        if len(rows) != len(network.f):
            raise MeasureError(f"{path}: {len(rows)} data rows but {len(network.f)} "
                               "frequencies read, so rows are repeated or out of order")
    return network


def read_ngspice_sparams(path, ports, z0=50.0):
    """Read `wrdata S_1_1 S_1_2 ... S_p_p` from an ngspice .sp run.

    ngspice writes each complex vector as its own (frequency, real, imag)
    triple, so a row has 3 p^2 columns. With `set wr_singlescale` the
    frequency is written once, giving 1 + 2 p^2 columns; both are accepted.
    A `set wr_vecnames` header line is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if int(ports) != ports or ports < 1 or not z0 > 0:
        raise MeasureError(f"bad port count {ports} or z0 {z0}")
    count = ports * ports

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or (number == 1 and fields[0] == "frequency"):
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(fields) not in (3 * count, 1 + 2 * count):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {3 * count} "
                f"or {1 + 2 * count} for {ports} ports")
        if len(fields) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: column count changes")
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = _finite(str(path), rows)

    if data.shape[1] == 3 * count:
        scales = data[:, 0::3]
        if not np.allclose(scales, scales[:, :1], rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: frequency columns differ between vectors")
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        values = data[:, 1::2] + 1j * data[:, 2::2]
    f = data[:, 0]
    _check_frequencies(str(path), f)

    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=frequency, s=values.reshape(len(f), ports, ports), z0=z0)


# MIXED MODE

def mixed_mode(network4, pairs=((0, 1), (2, 3))):
    """Differential (reference 2 z0) and common-mode (z0 / 2) two-ports.

    pairs gives the (P, N) port indices of the input, then of the output.
    """
    if network4.nports != 4:
        raise MeasureError(f"mixed_mode needs a 4-port, got {network4.nports} ports")
    order = [port for pair in pairs for port in pair]
    if sorted(order) != [0, 1, 2, 3]:
        raise MeasureError(f"pairs {pairs} must name each of ports 0 to 3 once")
    z0 = np.asarray(network4.z0)
    if not np.allclose(z0, z0.flat[0], rtol=1e-12, atol=0) or abs(z0.flat[0].imag) > 0:
        raise MeasureError("mixed_mode needs one real reference impedance on every port")
    z0 = z0.flat[0].real

    # rows: d1 d2 c1 c2; columns: P1 N1 P2 N2
    transform = np.array([[1, -1, 0, 0],
                          [0, 0, 1, -1],
                          [1, 1, 0, 0],
                          [0, 0, 1, 1]]) / math.sqrt(2)
    s = _finite("network S", network4.s, complex)[:, order][:, :, order]
    modal = transform @ s @ transform.T

    dd = skrf.Network(frequency=network4.frequency, s=modal[:, :2, :2], z0=2 * z0, name="dd")
    cc = skrf.Network(frequency=network4.frequency, s=modal[:, 2:, 2:], z0=z0 / 2, name="cc")
    return dd, cc


# PHASE AND GAIN ERROR OVER THE CODES

def code_errors_deg(s21):
    """Phase of each code against code 0 less k x 45 degrees, shape (8, nfreq)."""
    s21 = _per_code("s21", s21, CODES)
    _magnitude_db("s21", s21)
    steps = STEP_DEG * np.arange(CODES)[:, None]
    return wrap_deg(np.angle(s21 / s21[0], deg=True) - steps)


def phase_rms_deg(s21):
    """RMS phase error over the eight codes, per frequency.

    The mean is taken of the errors as wrapped to (-180, 180]. That is exact
    while they stay well inside +-180 degrees, as they do for a working
    shifter. Errors near +-180 degrees can only read high, never low.
    """
    errors = code_errors_deg(s21)
    return np.sqrt(np.mean((errors - errors.mean(axis=0)) ** 2, axis=0))


def gain_rms_db(s21):
    """RMS gain error over the eight codes, per frequency."""
    gain = _magnitude_db("s21", _per_code("s21", s21, CODES))
    return np.sqrt(np.mean((gain - gain.mean(axis=0)) ** 2, axis=0))


def s21_min_db(s21):
    return float(np.min(_magnitude_db("s21", _per_code("s21", s21))))


def return_loss_min_db(s11):
    magnitude = np.abs(_per_code("s11", s11))
    with np.errstate(divide="ignore"):
        return float(np.min(-20 * np.log10(magnitude)))


# STABILITY

def _two_port(s):
    s = _finite("s", s, complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError(f"s: expected shape (nfreq, 2, 2), got {s.shape}")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollett_k(s):
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    if np.any(np.isnan(k)):
        raise MeasureError("rollett_k: undefined")
    return k


def mu(s):
    """Edwards-Sinsky mu, looking into port 1."""
    s11, s12, s21, s22 = _two_port(s)
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        value = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    if np.any(np.isnan(value)):
        raise MeasureError("mu: undefined")
    return value


# WORST CASE

def worst(values, key=max):
    """Pick the worst of {name: figure}, returning (name, figure)."""
    if key not in (max, min):
        raise MeasureError("worst: key must be max or min")
    if not values:
        raise MeasureError("worst: no figures")
    try:
        figures = {name: float(figure) for name, figure in values.items()}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"worst: figure not a number ({error})") from None
    if any(math.isnan(figure) for figure in figures.values()):
        raise MeasureError("worst: NaN figure")
    name = key(figures, key=figures.get)
    return name, figures[name]


# NOISE

def noise_figure_db(total_psd, source_psd):
    """Noise figure from output noise PSDs, total and due to the source alone.

    The ratio is the noise factor only if the source resistor is at 290 K and
    the load is noiseless, whatever the temperature of the circuit.
    """
    total = _finite("total_psd", total_psd)
    source = _finite("source_psd", source_psd)
    if total.shape != source.shape:
        raise MeasureError(f"noise PSDs differ in shape: {total.shape} and {source.shape}")
    if np.any(source <= 0):
        raise MeasureError("source_psd must be positive")

    factor = total / source
    if np.any(factor < 1 - 1e-9):
        raise MeasureError("total noise below the source's own, so the inputs are inconsistent")
    return 10 * np.log10(factor)


def noise_parameters(source_admittance, noise_factor, r0=100.0):
    """NFmin (dB), Rn (ohm) and Gamma_opt at r0 from noise factors at several sources.

    Both inputs have shape (sources, frequencies). With y = r0 Ys = g + j b,
    F g = A + B g + C (g^2 + b^2) + D b holds exactly for a linear noisy
    two-port, so the four coefficients follow by linear least squares at each
    frequency (R. Q. Lane, "The determination of device noise parameters").
    Then Rn = C r0, b_opt = -D / 2C, g_opt^2 = A / C - b_opt^2 and
    Fmin = B + 2 C g_opt. Also returned: the largest residual of F over all
    sources, relative to F.
    """
    admittance = _finite("source_admittance", source_admittance, complex)
    factor = _finite("noise_factor", noise_factor)
    if admittance.ndim != 2 or admittance.shape != factor.shape:
        raise MeasureError(f"source admittances {admittance.shape} and noise factors "
                           f"{factor.shape} must share one (sources, frequencies) shape")
    if admittance.shape[0] < 4:
        raise MeasureError(f"{admittance.shape[0]} sources, at least 4 are needed")
    if not r0 > 0:
        raise MeasureError(f"bad reference {r0}")
    if np.any(admittance.real <= 0):
        raise MeasureError("every source needs a positive conductance")
    if np.any(factor < 1 - 1e-9):
        raise MeasureError("noise factor below 1")

    y = admittance * r0
    g, b = y.real, y.imag
    count = y.shape[1]
    nfmin_db = np.empty(count)
    rn_ohm = np.empty(count)
    gamma_opt = np.empty(count, dtype=complex)
    residual = 0.0
    for column in range(count):
        basis = np.column_stack([np.ones_like(g[:, column]), g[:, column],
                                 g[:, column] ** 2 + b[:, column] ** 2, b[:, column]])
        if np.linalg.matrix_rank(basis, tol=1e-9 * np.abs(basis).max()) < 4:
            raise MeasureError(f"frequency {column}: the sources do not separate the four "
                               "noise parameters")
        coefficients = np.linalg.lstsq(basis, factor[:, column] * g[:, column], rcond=None)[0]
        a, slope, c, d = coefficients
        if not c > 0:
            raise MeasureError(f"frequency {column}: noise resistance {c * r0:.4g} ohm")
        b_opt = -d / (2 * c)
        g_squared = a / c - b_opt ** 2
        # an input with no current noise of its own sits on g_opt = 0, where rounding may
        # leave g_squared a hair below zero
        if g_squared < -1e-9 * max(1.0, abs(a / c)):
            raise MeasureError(f"frequency {column}: no real optimum conductance "
                               f"(g_opt^2 = {g_squared:.4g})")
        g_opt = math.sqrt(max(g_squared, 0.0))
        fmin = slope + 2 * c * g_opt
        if fmin < 1 - 1e-6:
            raise MeasureError(f"frequency {column}: Fmin {fmin:.6g} below 1")
        fitted = (basis @ coefficients) / g[:, column]
        residual = max(residual, float(np.max(np.abs(fitted / factor[:, column] - 1))))
        y_opt = g_opt + 1j * b_opt
        nfmin_db[column] = 10 * math.log10(max(fmin, 1.0))
        rn_ohm[column] = c * r0
        gamma_opt[column] = (1 - y_opt) / (1 + y_opt)
    return {"nfmin_db": nfmin_db, "rn_ohm": rn_ohm, "gamma_opt": gamma_opt,
            "residual": residual}


def noise_factor(source_admittance, nfmin_db, rn_ohm, gamma_opt, r0=100.0):
    """F = Fmin + (Rn / Gs) |Ys - Yopt|^2, broadcast over the inputs."""
    admittance = np.asarray(source_admittance, dtype=complex)
    gamma = np.asarray(gamma_opt, dtype=complex)
    y_opt = (1 - gamma) / (1 + gamma) / r0
    return (10 ** (np.asarray(nfmin_db) / 10)
            + np.asarray(rn_ohm) / admittance.real * np.abs(admittance - y_opt) ** 2)


# TRANSIENT PHASE

def tone_phase_deg(t, v, freq_hz, t_start, t_stop):
    """Phase in degrees of a tone fitted as v = A cos(2 pi f t + phase) + c.

    Time is absolute, so fits in different windows compare directly.
    """
    t = _finite("t", t)
    v = _finite("v", v)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"t and v must be 1-D of equal length, got {t.shape} and {v.shape}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("t must not decrease")
    if not freq_hz > 0 or not t_stop > t_start:
        raise MeasureError("need freq_hz > 0 and t_stop > t_start")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")
    periods = (t_stop - t_start) * freq_hz
    if periods < 3:
        raise MeasureError(f"window holds {periods:.2f} periods, at least 3 are needed")

    # uniform grid, 50 points a period
    grid = np.linspace(t_start, t_stop, int(math.ceil(periods * 50)) + 1)
    samples = np.interp(grid, t, v)
    angle = 2 * math.pi * freq_hz * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    fit = np.linalg.lstsq(basis, samples, rcond=None)[0]
    a, b = fit[0], fit[1]

    amplitude = math.hypot(a, b)
    residual = np.sqrt(np.mean((samples - basis @ fit) ** 2))
    if not amplitude > residual:
        raise MeasureError(f"no tone at {freq_hz:g} Hz (amplitude {amplitude:.3g}, "
                           f"residual {residual:.3g})")
    return math.degrees(math.atan2(-b, a))


def code_phase_errors_deg(phases):
    """Phase of each code against code 0 less k x 45 degrees."""
    phases = _finite("phases", phases)
    if phases.shape != (CODES,):
        raise MeasureError(f"phases: expected {CODES} values, got shape {phases.shape}")
    return wrap_deg(phases - phases[0] - STEP_DEG * np.arange(CODES))


def code_phase_err_max_deg(phases):
    return float(np.max(np.abs(code_phase_errors_deg(phases))))
