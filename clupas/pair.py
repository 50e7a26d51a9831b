import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy import optimize

from clupas import coils, lattice, measure, model, records
from clupas.lattice import (
    CORNERS, CROSSINGS, SIZES, STEP_TONE, WIDTH_MAX, WIDTH_MIN, cell_record, denormalise, design_equations,
    dump_json, from_units, rounded, start_record)
from clupas.network import (
    R0_PAIR, STATE_A, STATE_B, abcd_from_y, cascade, coupling_abcd, differential_y,
    lattice_admittance, s_from_abcd)

# CASES
# CI's corners are held to the targets, and the crossings that the specification's ranges
# allow are weighted terms against the limits
BLOCKS = records.BLOCKS

# TARGETS
PHASE_TARGET = 5.5  # deg, every CI corner
GAIN_TARGET = 1.1  # dB
CROSSING_PHASE = 6.0
CROSSING_GAIN = 1.2
CROSSING_WEIGHT = 0.3
STEP_BUDGET = 10.3  # deg, worst code against code 0 at the steps bench's tone
LOSS_TARGET = 7.0  # dB, the pair's worst state in place, every CI corner
LOSS_PENALTY = 0.5  # per dB beyond it
SHARPNESS = 60.0  # of the smooth maximum, per unit of ratio
# every link off together, as leads or an error of the spiral estimate would make it, each
# with the leads' capacitance to ground at each end (21 fF per 0.12 nH of wiring), against
# the limits at CI's corners
COMMON_SHIFTS = (-0.05, 0.10)
LEAD_FF_PER_NH = 175.0
COMMON_PHASE = 6.0
COMMON_GAIN = 1.2
COMMON_WEIGHT = 0.5
# the chain's output match, which has no row, costs a little below its aim at CI's corners
RL_OUT_TARGET = 10.0  # dB
RL_OUT_PENALTY = 0.02  # per dB short of it
LOAD_REFLECTION = 0.2  # of the 100 ohm load, at eight phases, recorded only
LOAD_PHASES = 8

# SEARCH
COIL_MAX = 20e-9
LINK_MIN = 0.8  # nH, the smallest spiral that fits a 30 um trace
LINK_MAX = 6.0
LINK_START = {"in": 2.0, "mid": 2.5, "out": 1.0}  # nH
# each searched link's coil off by this much, alone and with its spiral kept, at CI's
# corners, held to the corners' targets
LINK_TOLERANCE = 0.05
ELEMENTS = ("lx", "ly", "cx", "cy", "w_series", "w_cross")
CELLS = ("lat90", "lat45")
START_EVALUATIONS = 3000  # each start
POLISH_EVALUATIONS = 3000  # each polish round, from the best end
POLISH_ROUNDS = 2
POLISH_STEP = 0.05  # log units
THETA = {"lat90": 90, "lat45": 45}
# the pair signed off before the coils carried their capacitance, a fixed start
SEED_PAIR = (
    {"lx_nh": 2.602, "ly_nh": 8.907, "cx_ff": 3394.7, "cy_ff": 640.9, "cd_ff": 0.0,
     "w_series_um": 112.4, "w_cross_um": 35.5},
    {"lx_nh": 1.136, "ly_nh": 8.497, "cx_ff": 7910.9, "cy_ff": 209.2, "cd_ff": 0.0,
     "w_series_um": 362.4, "w_cross_um": 577.1},
)


# CASE DATA
@dataclasses.dataclass
class Case:
    name: str
    corner: model.Corner  # in band, straps set
    front_end: list  # ABCD of input coil, LNA, lat180 and isamp, by B2
    weight: str  # "corner" or "crossing"
    switch: dict = None  # on the band's grid
    drawn: dict = None
    straps: dict = None  # by cell
    links: dict = None  # ABCD by place

    def __post_init__(self):
        corner = self.corner
        freq = np.asarray(corner.freq)
        self.switch = model.scaled_switch(corner.switch, corner.ron_scale, freq)
        if model.lattice_kind(corner) == "drawn":
            self.drawn = lattice.read_drawn(corner.sizes)
        self.straps = {cell: model.scaled_straps(strap, corner.strap_inductance_scale)
                       for cell, strap in model.cell_straps(corner.sizes, CELLS).items()}
        self.links = {place: [abcd for abcd, _ in blocks]
                      for place, blocks in model.link_blocks(corner, freq).items()}


def front_end_abcd(corner):
    """Input coil, LNA, lat180 in each state and isamp, cascaded as the model does."""
    freq = np.asarray(corner.freq)
    first = [model.input_coil_block(corner, freq)[0]] if corner.input_coil else []
    lna = model.amplifier_block(corner.lna, freq, corner.amplifier_gain_db)[0]
    isamp = model.isamp_block(corner, freq)[0]
    cell = model.lattice_blocks(corner, freq)["lat180"]
    out = []
    for bit2 in (0, 1):
        abcd = lna @ cell[bit2][0] @ isamp
        out.append(first[0] @ abcd if first else abcd)
    return out


def load_case(name, sizes, blocks=BLOCKS, **knobs):
    folder = Path(blocks) / name
    if not folder.is_dir():
        raise SystemExit(f"pair: {folder} is missing, run the model bench at {name} first")
    corner = records.in_band(model.load_corner(folder))
    corner = dataclasses.replace(corner, sizes=sizes, straps=True, **knobs)
    return Case(name, corner, front_end_abcd(corner),
                "corner" if name in CORNERS else "crossing")


def load_cases(sizes, names=CORNERS + CROSSINGS, blocks=BLOCKS, **knobs):
    return [load_case(name, sizes, blocks, **knobs) for name in names]


# PAIR AND CHAIN
def cell_abcd(case, cell, sizes):
    """ABCD of one cell in states A and B, as the model builds it."""
    corner = case.corner
    return [abcd_from_y(differential_y(lattice_admittance(
        sizes, state, np.asarray(corner.freq), case.switch,
        corner.density * corner.density_scale, straps=case.straps[cell], drawn=case.drawn,
        coil_q=corner.coil_q))) for state in (STATE_A, STATE_B)]


def chain_s(case, sizes90, sizes45, links=None):
    """S of the eight codes between 100 ohm ports, without noise, with links if given in
    place of the case's own."""
    freq = np.asarray(case.corner.freq)
    if links is not None:
        # a value may be (nH, nH of the drawn spiral)
        links = {place: [abcd for abcd, _ in blocks] for place, blocks in model.link_blocks(
            case.corner, freq, tuple((place, *np.atleast_1d(value))
                                     for place, value in links.items())).items()}
    links = case.links if links is None else links
    cell90 = cell_abcd(case, "lat90", sizes90)
    cell45 = cell_abcd(case, "lat45", sizes45)
    coupling = coupling_abcd(freq, case.corner.density * case.corner.density_scale)
    s = np.empty((model.CODES, freq.size, 2, 2), dtype=complex)
    for code in range(model.CODES):
        bit2, bit1, bit0 = code >> 2 & 1, code >> 1 & 1, code & 1
        pair = cascade(*links["in"], cell90[bit1], *links["mid"], cell45[bit0], *links["out"],
                       coupling)
        s[code] = s_from_abcd(case.front_end[bit2] @ pair, R0_PAIR)
    return s


def loaded_errors(s, reflection=LOAD_REFLECTION, phases=LOAD_PHASES):
    """Worst RMS phase and gain error into a load of the given reflection at each phase.

    The load's own factor (1 + reflection) is the same in every code, so only
    1 / (1 - S22 reflection) moves the errors."""
    phase, gain = 0.0, 0.0
    for index in range(phases):
        gamma = reflection * np.exp(2j * math.pi * index / phases)
        s21 = s[..., 1, 0] / (1 - s[..., 1, 1] * gamma)
        phase = max(phase, float(measure.phase_rms_deg(s21).max()))
        gain = max(gain, float(measure.gain_rms_db(s21).max()))
    return phase, gain


def case_figures(case, s):
    freq = np.asarray(case.corner.freq)
    s21 = s[..., 1, 0]
    front = np.array([s_from_abcd(case.front_end[code >> 2 & 1], R0_PAIR)[:, 1, 0]
                      for code in range(model.CODES)])
    tone = int(np.argmin(np.abs(freq - STEP_TONE)))
    return {
        "phase_rms_deg": float(measure.phase_rms_deg(s21).max()),
        "gain_rms_db": float(measure.gain_rms_db(s21).max()),
        "s21_min_db": float(measure.s21_min_db(s21)),
        "rl_in_min_db": float(measure.return_loss_min_db(s[..., 0, 0])),
        "rl_out_min_db": float(measure.return_loss_min_db(s[..., 1, 1])),
        "pair_loss_db": float(np.max(-20 * np.log10(np.abs(s21 / front)))),
        "step_err_deg": float(np.max(np.abs(measure.code_errors_deg(s21)[:, tone]))),
        **dict(zip(("load_phase_rms_deg", "load_gain_rms_db"), loaded_errors(s))),
    }


def evaluate(cases, sizes90, sizes45, links=None):
    return {case.name: case_figures(case, chain_s(case, sizes90, sizes45, links))
            for case in cases}


# OBJECTIVE
def ratios(results, cases):
    primary, crossing, loss = [], [], []
    for case in cases:
        figures = results[case.name]
        if case.weight == "corner":
            primary += [figures["phase_rms_deg"] / PHASE_TARGET,
                        figures["gain_rms_db"] / GAIN_TARGET,
                        figures["step_err_deg"] / STEP_BUDGET]
            loss.append(figures["pair_loss_db"])
        elif case.weight == "crossing":
            crossing += [figures["phase_rms_deg"] / CROSSING_PHASE,
                         figures["gain_rms_db"] / CROSSING_GAIN]
    return np.array(primary), np.array(crossing), np.array(loss)


def common_ratios(results, cases):
    return np.array([value for case in cases if case.weight == "common" for value in (
        results[case.name]["phase_rms_deg"] / COMMON_PHASE,
        results[case.name]["gain_rms_db"] / COMMON_GAIN)])


def output_shortfall(results, cases):
    """dB by which the worst CI corner's output return loss falls short of its aim."""
    found = [results[case.name]["rl_out_min_db"] for case in cases
             if case.weight == "corner" and "rl_out_min_db" in results[case.name]]
    return max(RL_OUT_TARGET - min(found), 0.0) if found else 0.0


def smooth_max(values):
    worst = values.max()
    return float(worst + np.log(np.sum(np.exp(SHARPNESS * (values - worst)))) / SHARPNESS)


def objective(results, cases):
    """Smooth worst ratio of CI's corners, the crossings' at their weight, and the loss."""
    primary, crossing, loss = ratios(results, cases)
    cost = smooth_max(primary) + LOSS_PENALTY * max(loss.max() - LOSS_TARGET, 0.0)
    if crossing.size:
        cost += CROSSING_WEIGHT * smooth_max(crossing)
    common = common_ratios(results, cases)
    if common.size:
        cost += COMMON_WEIGHT * smooth_max(common)
    return cost + RL_OUT_PENALTY * output_shortfall(results, cases)


def worst(results, cases):
    primary, crossing, loss = ratios(results, cases)
    common = common_ratios(results, cases)
    return {"corners": float(primary.max()),
            "crossings": float(crossing.max()) if crossing.size else None,
            "common_shifts": float(common.max()) if common.size else None,
            "rl_out_short_db": output_shortfall(results, cases),
            "pair_loss_db": float(loss.max())}


# SEARCH
class Problem:
    """The pair's sizes in log space, without CD, which the drawn cores do not carry."""

    def __init__(self, cases, r0_90=R0_PAIR, link_places=(), link_tolerance=0.0,
                 common_shifts=()):
        self.cases = cases
        self.r0_90 = r0_90  # lat90's impedance for its starts and bounds
        self.link_places = tuple(link_places)
        self.link_tolerance = link_tolerance
        self.spreads = [(place, factor) for place in self.link_places
                        for factor in (1 - link_tolerance, 1 + link_tolerance)
                        if link_tolerance > 0]
        self.common_shifts = tuple(common_shifts) if self.link_places else ()
        corners = [case for case in cases if case.weight == "corner"]
        self.judged = list(cases) + [
            SimpleNamespace(name=spread_name(case.name, place, factor), weight="corner")
            for case in corners for place, factor in self.spreads] + [
            SimpleNamespace(name=shift_name(case.name, shift), weight="common")
            for case in corners for shift in self.common_shifts]
        lower, upper = [], []
        for cell in CELLS:
            nominal = denormalise(design_equations(THETA[cell]), self.impedance(cell))
            for name in ELEMENTS[:4]:
                unit = 1e9 if name.startswith("l") else 1e15
                most = min(nominal[name] * 4, COIL_MAX) if name.startswith("l") else \
                    nominal[name] * 4
                lower.append(math.log(nominal[name] * unit / 4))
                upper.append(math.log(most * unit))
            lower += [math.log(WIDTH_MIN)] * 2
            upper += [math.log(WIDTH_MAX)] * 2
        lower += [math.log(LINK_MIN)] * len(self.link_places)
        upper += [math.log(LINK_MAX)] * len(self.link_places)
        self.lower, self.upper = np.array(lower), np.array(upper)
        self.evaluations = 0

    def impedance(self, cell):
        return self.r0_90 if cell == "lat90" else R0_PAIR

    def pack(self, sizes90, sizes45, links=None):
        x = []
        for sizes in (sizes90, sizes45):
            x += [math.log(sizes[name] * (1e9 if name.startswith("l") else 1e15))
                  for name in ELEMENTS[:4]]
            x += [math.log(sizes["w_series"]), math.log(sizes["w_cross"])]
        x += [math.log((links or LINK_START)[place]) for place in self.link_places]
        return np.clip(np.array(x), self.lower, self.upper)

    def links_of(self, x):
        """The searched links by place in nH, or None where the cases keep their own."""
        if not self.link_places:
            return None
        x = np.clip(x, self.lower, self.upper)
        return {place: math.exp(value) for place, value in zip(self.link_places, x[12:])}

    def unpack(self, x):
        x = np.clip(x, self.lower, self.upper)
        cells = []
        for part in (x[:6], x[6:12]):
            sizes = {name: math.exp(value) * (1e-9 if name.startswith("l") else 1e-15)
                     for name, value in zip(ELEMENTS[:4], part[:4])}
            sizes.update(cd=0.0, w_series=math.exp(part[4]), w_cross=math.exp(part[5]))
            cells.append(sizes)
        return cells

    def results(self, x):
        cells, links = self.unpack(x), self.links_of(x)
        results = evaluate(self.cases, *cells, links)
        corners = [case for case in self.cases if case.weight == "corner"]
        for place, factor in self.spreads:
            spread = evaluate(corners, *cells,
                              {**links, place: (links[place] * factor, links[place])})
            results.update({spread_name(name, place, factor): figures
                            for name, figures in spread.items()})
        for shift in self.common_shifts:
            moved = evaluate(corners, *cells, shifted_links(links, shift))
            results.update({shift_name(name, shift): figures for name, figures in moved.items()})
        return results

    def cost(self, x):
        self.evaluations += 1
        # a point outside the box costs its distance, so the simplex comes back
        outside = float(np.sum(np.maximum(self.lower - x, 0) + np.maximum(x - self.upper, 0)))
        return objective(self.results(x), self.judged) + 10 * outside


def rounded_link(value):
    """The link in nH to three decimals, on the same planned spiral as the searched value.

    The spiral's trace steps where a narrower one reaches Q 12, and its capacitance steps
    with it, so plain rounding can land on the other spiral."""
    def geometry(inductance_nh):
        pi = coils.pi_model(inductance_nh * 1e-9)
        return pi["turns"], pi["trace_um"]

    nearest = round(value, 3)
    for candidate in (nearest, nearest + 0.001, nearest - 0.001):
        if geometry(candidate) == geometry(value):
            return round(candidate, 3)
    return nearest


def spread_name(name, place, factor):
    return f"{name}, {place} link x{factor:g}"


def shift_name(name, shift):
    return f"{name}, links {shift:+.0%}"


def shifted_links(links, shift):
    """Every link off by shift with its spiral kept, and the capacitance to ground of leads
    as long as the change at each end."""
    return {place: (value * (1 + shift), value, LEAD_FF_PER_NH * abs(shift) * value)
            for place, value in links.items()}


def equation_start(problem, scale=1.0, widths=(300.0, 60.0)):
    cells = []
    for cell in CELLS:
        sizes = denormalise(design_equations(THETA[cell]), problem.impedance(cell))
        sizes["ly"] = min(sizes["ly"] * scale, 0.95 * COIL_MAX)
        sizes["cy"] /= scale
        sizes.update(cd=0.0, w_series=widths[0], w_cross=widths[1])
        cells.append(sizes)
    return cells


def starts(problem):
    """Fixed starts: the seed pair, and the design equations with three cross arms."""
    points = [("seed", problem.pack(*(from_units(record) for record in SEED_PAIR)))]
    for scale in (0.6, 0.8, 1.0):
        points.append((f"equations, cross arms x{scale:g}",
                       problem.pack(*equation_start(problem, scale))))
    return points


def simplex_run(problem, x, evaluations, step=None):
    options = {"maxfev": evaluations, "maxiter": evaluations, "xatol": 1e-6, "fatol": 1e-8,
               "adaptive": True}
    if step is not None:
        options["initial_simplex"] = np.vstack([x] + [x + step * row for row in np.eye(x.size)])
    return optimize.minimize(problem.cost, x, method="Nelder-Mead", options=options)


def search(problem, start_evaluations=START_EVALUATIONS, polish_rounds=POLISH_ROUNDS,
           polish_evaluations=POLISH_EVALUATIONS, log=print, first=None, points=None):
    ends = []
    for name, x in (starts(problem)[:first] if points is None else points):
        result = simplex_run(problem, x, start_evaluations)
        log(f"start {name}: cost {problem.cost(x):.4f}, after {result.nfev} evaluations "
            f"{result.fun:.4f}")
        ends.append({"start": name, "cost": float(result.fun), "x": result.x})
    best = min(ends, key=lambda end: end["cost"])
    x, cost = best["x"], best["cost"]
    for index in range(polish_rounds):
        result = simplex_run(problem, x, polish_evaluations, POLISH_STEP)
        log(f"polish {index + 1}: {result.fun:.4f} after {result.nfev} evaluations")
        if result.fun < cost:
            x, cost = result.x, float(result.fun)
    links = problem.links_of(x)
    if links is not None:
        links = {place: rounded_link(value) for place, value in links.items()}
    return [rounded(sizes) for sizes in problem.unpack(x)], links, [
        {"start": end["start"], "cost": round(end["cost"], 4)} for end in ends]


# RECORD
def report(results, cases, stream=sys.stdout):
    width = max([15] + [len(case.name) + 1 for case in cases])
    print(f"{'case':{width}}{'phase deg':>10}{'gain dB':>9}{'S21 dB':>8}{'RL dB':>7}"
          f"{'RL out':>8}{'pair loss':>10}{'step deg':>9}{'loaded deg':>11}{'loaded dB':>10}",
          file=stream)
    for case in cases:
        figures = results[case.name]
        print(f"{case.name:{width}}{figures['phase_rms_deg']:10.2f}"
              f"{figures['gain_rms_db']:9.3f}{figures['s21_min_db']:8.2f}"
              f"{figures['rl_in_min_db']:7.2f}{figures['rl_out_min_db']:8.2f}"
              f"{figures['pair_loss_db']:10.2f}{figures['step_err_deg']:9.2f}"
              f"{figures['load_phase_rms_deg']:11.2f}{figures['load_gain_rms_db']:10.3f}",
              file=stream)


def pair_record(data, sizes90, sizes45, links, cases, command, evaluations, ends,
                link_tolerance=0.0, common_shifts=()):
    results = evaluate(cases, sizes90, sizes45, links)
    corner = cases[0].corner
    data["made_by"]["lat90, lat45"] = command
    if links is not None:
        data["links"] = {place: {"l_nh": value} for place, value in links.items()}
    for cell, sizes in zip(CELLS, (sizes90, sizes45)):
        straps = data["cells"][cell].get("straps")
        data["cells"][cell] = cell_record(sizes)
        if straps is not None:
            data["cells"][cell]["straps"] = straps
    data["pair"] = {
        "objective": round(objective(results, cases), 4),
        "worst_ratio": worst(results, cases),
        "evaluations": evaluations,
        "starts": ends,
        "fixed_links_nh": [list(link) for link in corner.links or ()],
        "isamp_shunt_ohm": corner.isamp_shunt_ohm if math.isfinite(corner.isamp_shunt_ohm)
        else None,
        "targets": {"phase_deg": PHASE_TARGET, "gain_db": GAIN_TARGET,
                    "crossing_phase_deg": CROSSING_PHASE, "crossing_gain_db": CROSSING_GAIN,
                    "crossing_weight": CROSSING_WEIGHT, "step_deg": STEP_BUDGET,
                    "pair_loss_db": LOSS_TARGET},
        "strap_inductance_scale": corner.strap_inductance_scale,
        # the cells' straps follow their layout, so the search's own are kept for the check
        "straps": {cell: model.cell_straps(corner.sizes, (cell,))[cell] for cell in CELLS},
        "link_tolerance": link_tolerance,
        "common_shifts": list(common_shifts),
        "lead_ff_per_nh": LEAD_FF_PER_NH,
        "common_weight": COMMON_WEIGHT,
        "rl_out_target_db": RL_OUT_TARGET,
        "rl_out_penalty": RL_OUT_PENALTY,
        "blocks": "build/model/CORNER from signoff sim signoff/clupas.toml model (CI corners) "
                  "and design/crossings.toml model (crossings)",
        "cases": {name: {key: round(value, 4) for key, value in figures.items()}
                  for name, figures in results.items()},
    }
    return data


def searched_straps(data):
    """The sizes file with each pair cell's straps as its search used them, where recorded."""
    used = data.get("pair", {}).get("straps")
    if not used:
        return data
    data = json.loads(json.dumps(data))
    for cell, straps in used.items():
        data["cells"][cell]["straps"] = straps
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m clupas.pair")
    parser.add_argument("--sizes", default=SIZES.as_posix(), help="sizes file, updated in place")
    parser.add_argument("--blocks", default=BLOCKS.as_posix(),
                        help="folder of the model bench's block files, one folder a corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS + CROSSINGS))
    parser.add_argument("--evaluations", type=int, default=START_EVALUATIONS,
                        help="simplex evaluations for each start and each polish round")
    parser.add_argument("--strap-inductance-scale", type=float, default=1.0)
    parser.add_argument("--link", nargs=2, action="append", default=[], metavar=("PLACE", "NH"),
                        help="a fixed pi coil in each line at in, mid or out of the pair, in "
                             "place of the sizes file's links")
    parser.add_argument("--search-links", nargs="+", default=[], choices=model.LINK_PLACES,
                        metavar="PLACE", help="places of links whose coils the search sizes")
    parser.add_argument("--isamp-shunt", type=float, default=math.inf, metavar="OHM",
                        help="differential resistor across the interstage output")
    parser.add_argument("--link-tolerance", type=float, default=0.0,
                        help=f"judge each searched link off by this fraction too, at CI's "
                             f"corners and against their targets ({LINK_TOLERANCE:g} in the "
                             f"design)")
    parser.add_argument("--common-shifts", type=float, nargs="+", default=[],
                        metavar="FRACTION",
                        help="judge every searched link off together by each fraction too, "
                             "with its leads' capacitance, at CI's corners against the limits "
                             f"at weight {COMMON_WEIGHT:g} ({' '.join(f'{shift:g}' for shift in COMMON_SHIFTS)} in "
                             "the design)")
    parser.add_argument("--leads", type=float, nargs="+", default=[], metavar="NH",
                        help="with --judge, judge CI's corners with each length of wiring added to "
                             "every link, spiral kept, with its capacitance at each end")
    parser.add_argument("--start", metavar="SIZES",
                        help="start from this sizes file's pair and links alone, in place of "
                             "the fixed starts")
    parser.add_argument("--r0-90", type=float, default=R0_PAIR,
                        help="lat90's impedance for the equation starts, differential")
    parser.add_argument("--judge", action="store_true",
                        help="print the sizes file's pair at every case and write nothing")
    parser.add_argument("--out", help="write the record here instead of the sizes file")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, and fail unless the search gives the sizes file's "
                             "pair again")
    arguments = parser.parse_args(argv)
    if arguments.evaluations < 1:
        parser.error("--evaluations must be positive")

    data = start_record(arguments.sizes)
    if arguments.check:
        data = searched_straps(data)
    links = tuple((place, float(nh)) for place, nh in arguments.link) or None
    if arguments.search_links and links is None:
        links = ()
    cases = load_cases(data, arguments.corners, arguments.blocks,
                       strap_inductance_scale=arguments.strap_inductance_scale, links=links,
                       isamp_shunt_ohm=arguments.isamp_shunt)
    committed = [from_units(data["cells"][cell]) for cell in CELLS]
    problem = Problem(cases, arguments.r0_90, arguments.search_links, arguments.link_tolerance,
                      arguments.common_shifts)
    if arguments.judge:
        sized = {place: record["l_nh"] for place, record in data.get("links", {}).items()}
        results = problem.results(problem.pack(*committed, sized))
        report(results, problem.judged)
        print(f"objective {objective(results, problem.judged):.4f}, "
              f"worst {worst(results, problem.judged)}")
        corners = [case for case in cases if case.weight == "corner"]
        for extra in arguments.leads:
            led = evaluate(corners, *committed, {
                place: (value + extra, value, LEAD_FF_PER_NH * extra)
                for place, value in sized.items()})
            print(f"\nevery link with {extra:g} nH of wiring added and "
                  f"{LEAD_FF_PER_NH * extra:.0f} fF at each end")
            report(led, corners)
        return

    points = None
    if arguments.start:
        begun = start_record(arguments.start)
        points = [(arguments.start, problem.pack(
            *(from_units(begun["cells"][cell]) for cell in CELLS),
            {place: record["l_nh"] for place, record in begun.get("links", {}).items()}))]
    (sizes90, sizes45), links, ends = search(problem, arguments.evaluations, POLISH_ROUNDS,
                                             arguments.evaluations, points=points)
    # where the record goes does not change it
    kept = [word for index, word in enumerate(argv)
            if word != "--out" and (index == 0 or argv[index - 1] != "--out")]
    command = "python3 -m clupas.pair " + " ".join(kept)
    if arguments.check:
        found = [cell_record(sizes) for sizes in (sizes90, sizes45)]
        kept_cells = [{name: data["cells"][cell][name] for name in found[0]} for cell in CELLS]
        if found != kept_cells:
            raise SystemExit(f"pair: the search gives {found}, not {arguments.sizes}'s pair")
        print(f"pair: the search gives {arguments.sizes}'s pair again")
        return
    data = pair_record(data, sizes90, sizes45, links, cases, command, problem.evaluations, ends,
                       arguments.link_tolerance, arguments.common_shifts)
    Path(arguments.out or arguments.sizes).write_text(dump_json(data))
    results = evaluate(cases, sizes90, sizes45, links)
    for cell, sizes in zip(CELLS, (sizes90, sizes45)):
        print(f"{cell}: " + json.dumps(cell_record(sizes)))
    if links is not None:
        print(f"links (nH): {links}")
    report(results, cases)
    print(f"objective {objective(results, cases):.4f} after {problem.evaluations} evaluations")


if __name__ == "__main__":
    main()
