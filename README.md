# CLUPAS

CLUPAS is a 3-bit receive phase shifter IP for one element of a 2 to 4 GHz phased array, on
SKY130 at 1.8 V. A resistive shunt-feedback cascode LNA with current reuse leads the chain, so that
noise is set before any loss. Three switched all-pass LC lattices in the Type-II form give 180, 90 and 45
degrees, with a current-reuse interstage amplifier between the 180 degree cell and the 90/45
pair. The chain is fully differential with 100 ohm differential ports, and a mirror network fed
from a 100 uA reference biases both amplifiers.

Every analog block is hand-written SPICE on the PDK's devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po). The coils are lumped models with a Q of 12 at 3 GHz, outside the
drawn core, each the pi model of a planned metal-5 spiral with its capacitance to ground and
across. Coils in series with the lines between the interstage amplifier, lat90, lat45 and the
output absorb the lattice coils' capacitance into short artificial lines. The three lattice
cores are drawn in Magic on the PDK's device generators, with both ends of every switch
branch pinned, and their extracted netlists (capacitance only) replace the schematics in
every chain bench, while each branch's strap R and L stands in its wrapper. The other blocks
are still simulated as schematics.

## Block diagram

```
             6.1 nH                                       in          mid          out
RFIN_P/N --+--+-----+   +--------+   +-------+   +------+ +-------+ +------+ +-------+ +---+  10 pF
           )  | lna |-->| lat180 |-->| isamp |-->| 2.13 |-| lat90 |-| 2.21 |-| lat45 |-|1.74|--||--> RFOUT_P/N
           +--+-----+   +--------+   +-------+   +------+ +-------+ +------+ +-------+ +---+
                 ^          ^            ^                    ^                   ^
 IREF --> bias --+----------|------------+                    |                   |
 B2 ------------------------+                  B1 ------------+       B0 ---------+
```
The code is 4 B2 + 2 B1 + B0, and each set bit advances the output phase by its weight, so
code k is ideally k x 45 degrees ahead of code 0.

## Results

Figures are the worst over 2 to 4 GHz and the eight codes, from a 100 ohm differential source
into a 100 ohm differential load, at the four corners (tt, ss_hot, ss_cold, ff_cold). The three
lattice cores are simulated from their drawn layouts (Magic extraction, capacitance only) with
their straps, and every coil as its pi model. The LNA, the interstage amplifier and the bias
are simulated as schematics with estimated wire loads, so signoff marks each chain row "on
the schematic". Every figure comes from `signoff run signoff/clupas.toml` as `.ci/run` ran it
on a clean clone of commit 43745c7, which ended in `SIGNOFF OPEN`: the gain, noise figure and
input return loss rows miss, and stand in `signoff/pending` with their records. The drawn
cores' own configurations ended in `SIGNOFF PASS`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| RMS phase error | at most 6 deg | 2.48 deg | 3.15 deg (ss_cold) | met |
| RMS phase error, 20 mismatch samples at tt | at most 6 deg | 2.54 deg (worst sample) | | met |
| RMS gain error | at most 1.2 dB | 0.41 dB | 0.62 dB (ss_cold) | met |
| Noise figure | at most 6.5 dB | 7.24 dB | 7.92 dB (ss_hot) | missed, pending |
| S21 | at least 3 dB | 1.10 dB | 0.88 dB (ff_cold) | missed, pending |
| Input return loss | at least 10 dB | 10.41 dB | 7.98 dB (ss_hot) | missed, pending |
| Supply power at 1.8 V, 27 C | at most 28 mW | 26.8 mW | | met |
| Worst code phase error, 3 GHz transient, tt | at most 11.25 deg | 1.59 deg | | met |
| Worst code phase error, 3 GHz transient | at most 11.25 deg | 1.59 deg | 4.76 deg (ss_cold) | met |
| Rollett K, 0.1 to 12 GHz, worse of both modes | at least 1 | 15.7 | 9.91 (ss_cold) | met |
| mu of the chain, 0.1 to 12 GHz, worse of both modes | at least 1 | 1.0033 | 1.0033 (ff_cold) | met |
| mu of the LNA alone | at least 1 | 1.019 | 1.015 (ss_hot) | met |
| mu of the interstage amplifier alone | at least 1 | 1.042 | 1.024 (ff_cold) | met |
| Bias and common-mode settling after a 1 us supply ramp, each node within 1 % of VDD | at most 2 us | 0.072 us | 0.19 us (ss_hot) | met |
| Model against transistors, greatest RMS phase difference | at most 1 deg | 0.090 deg | 0.171 deg (ss_hot) | met |
| Noise figure, stretch | at most 5 dB | 7.24 dB | 7.92 dB (ss_hot) | missed, gates nothing |
| RMS phase error, stretch | at most 3.5 deg | 2.48 deg | 3.15 deg (ss_cold) | met, gates nothing |

The settling row has IREF on from the start of the ramp; a faster supply ramp settles later.

The model row holds the model (`clupas/model.py`), built from the block simulations that
its own bench (`benches/model.py`) makes at each corner, against the chain's transistors.
The datasheet (`doc/datasheet.md`) gives the electrical characteristics with their sources,
the typical curves, the model's records and the area.

The project adds its own rows in `signoff/clupas.toml`:

| Project row | Limit | Worst corner | Status |
|---|---|---|---|
| Noise bench on a 6 dB pad, error against 1 + (L - 1) T / T0 | at most 0.01 dB | 0.0002 dB (ss_hot) | met |
| RMS phase error into a load at 0.9 V common mode | at most 6 deg | 3.15 deg (ss_cold) | met |
| S21 into a load at 0.9 V common mode | at least 3 dB | 0.88 dB (ff_cold) | missed, pending |
| Interstage amplifier headroom, least Vds - Vdsat | at least 50 mV | 91 mV (ss_cold) | met |
| LNA input pair gm/Id | at most 13.5 | 12.5 (ss_cold) | met |
| Each drawn core against the synthesis, phase | at most 1 deg | 0.55 deg (ss_cold) | met |
| Each drawn core against the synthesis, level | at most 0.2 dB | 0.10 dB (ss_hot) | met |
| 180 degree step of the front end, extracted lat180 | at most 0.5 deg | 0.075 deg (ss_hot) | met |
| The same, 20 mismatch samples at tt | at most 0.5 deg | 0.076 deg | met |

`signoff run` also applies three planted faults, each a slip a designer could make, and
each must turn a met row into a failing one: the LNA's feedback resistors crossed
(`tests/faults/lna_crossed_feedback.patch`, caught by the LNA's mu), the interstage
amplifier's output coupling MIMs drawn at a tenth of their length
(`isamp_short_coupling.patch`, caught by the RMS phase error, and moving the model's figures
with it) and a missing MIM square in lat90's layout (`missing_mim_square.patch`, caught by
LVS in `signoff/lat90_core.toml`).

Each drawn core has its own configuration with one row on the core alone, and passes the
PDK's KLayout DRC deck, Magic's full rules and LVS in the same run:

| Core | Area | Row | Worst corner |
|---|---|---|---|
| lat180_core | 9317 um2 | 180 degree step between its states, into 200 ohm, at most 0.5 deg | 0.069 deg (ss_cold) |
| lat90_core | 12919 um2 | output common mode over differential output, at most 0.01 | 0.00002 (ss_hot) |
| lat45_core | 15673 um2 | output common mode over differential output, at most 0.01 | 0.0000005 (ff_cold) |

The coils are lumped models and are not drawn. The datasheet states each position's coil
(L, spiral, Q, capacitances, self-resonance and area).

The pair (lat90 and lat45 with the three links) is searched in the model with the coils'
capacitance and the straps at full weight, min-max over the CI corners with the crossings,
each link 5 % off and all links off together as weighted terms (`python3 -m clupas.pair`,
`doc/notes/pair-links-built.rst`). The error split that led there is
`doc/notes/error-split.rst` (`make split`), and the change of topology was reviewed
(`doc/design_review.rst`, T1 to T7). The front end is a current-reuse shunt-feedback LNA
behind a 6.1 nH input coil, lat180 and the interstage amplifier's input, sized together at
the four corners with every coil as its spiral's pi model (`design/frontend_search/search.py`,
then `python3 -m clupas.size180 --keep`). With the pi coils it misses its gain, noise and
match targets in all three designs recorded (`doc/notes/frontend-pi-coils-first-design.rst`
and the two notes after it), so the chain misses S21, the noise figure and the input return
loss. Its reviewed topology proposal (`doc/notes/frontend-topology-proposal.rst`) is not
built. The crossings outside CI are in `doc/crossings.rst`. `signoff/pending`, which CI
prints, holds these misses with their figures and records.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFINP, RFINN | input | RF input, 100 ohm differential, AC-coupled inside the LNA; common mode to ground through a resistance or directly, or left open, since an inductive return (a choke) makes the chain oscillate in common mode |
| RFOUTP, RFOUTN | output | RF output, 100 ohm differential, AC-coupled through 10 pF MIMs |
| B2, B1, B0 | input | phase code, static CMOS levels (180, 90 and 45 degrees) |
| IREF | input | 100 uA reference current into the bias block |
| VDD, VSS | supply | 1.8 V nominal, 1.71 to 1.89 V |

## Getting started

The project needs `ngspice` (45), `magic`, `klayout` and `netgen`, the SKY130 PDK under
`$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff run` prints a verdict on its last line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine (a Python 3.11 environment in
`build/venv`, with numpy, scipy, scikit-rf, matplotlib and pytest from PyPI):

```
make chain    # the chain's benches at tt and the results table (build/results.md)
make test     # the tests of the synthesis, model, generators, layout numbers and measurements (pytest)
```

`.ci/run` runs `make test` and `make chain` (which draws the cores first), then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. `make layout` draws the three cores into
`build/layout/` and fails if the straps the script records differ from
`clupas.layout.planned_straps` by more than 1 %, and `make images` renders `doc/layout_*.png`
from them. `python3 -m clupas.layout record` writes the planned straps of the current sizes
into each cell's record in the sizes file, from where the wrappers, the synthesis and the model
take them (`doc/notes/core-layout.rst`).

`make drawn` fits the drawn cores' parasitics to their extracted netlists
(`python3 -m clupas.drawn`) into the sizes file, where the pair's synthesis and the core bench
read them (`doc/notes/pair-on-drawn-cores.rst`).

Other targets: `make sizes` re-runs the design benches and the lattice synthesis and
regenerates the cores (about 18 minutes on one thread), and `make signoff` runs the whole
sign-off. The pair's search is sensitive to its inputs and a re-run can end on a worse point,
so check the chain before keeping new sizes (`doc/notes/pair-optimiser-restarts.rst`).
`make sizes-check` re-runs the pair's synthesis from fresh bench output and compares it with
the committed sizes. `make crossings` runs each block's shortest bench at the four corners and
the five crossings of `design/crossings.toml`, four benches side by side, and writes
`build/crossings.md` (34 minutes with four jobs on commit cfb94ad, set by the steps bench, recorded in `doc/crossings.rst`, whose table
`python3 -m clupas.crossings` makes from it). `python3 design/pair_polish/polish.py` scales
lat90's arm values against the chain's own sparam bench on the extracted cores
(`doc/notes/pair-chain-polish.rst`).
`python3 design/frontend_search/search.py` searches the front end's sizes over the corners
and `ff_hot_lv` (about 15 minutes on two threads), and prints the point to round into `spice/`.

`make split` splits the chain's errors into their causes in the model at the four corners
(`doc/notes/error-split.rst`).

The model's records run the model bench at tt and ss_hot, then the model
(`doc/records.rst`, about a minute each): `make coil-q` (the rows against coil Q from 6 to
30), `make sweep` (the eight codes from 0.5 to 6 GHz at tt) and `make yield` (200 samples of
component spread at each corner, seed 1). `make plots` runs the chain's sparam and noise
benches at the four corners and draws the datasheet's curves (`doc/datasheet_*.png`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: `lna`, `lat180_core`, `lat90_core`, `lat45_core`, `isamp`, `bias`, the `coil` pi model, the generated input coil, lattice wrappers and pair links, and the chain `clupas` |
| `benches/` | ngspice decks and their post scripts, and the model's command bench (`model.py`) |
| `clupas/` | two-port and lattice network arithmetic (`network.py`), lattice equations and shared synthesis arithmetic (`lattice.py`), lat180 sizing (`size180.py`), the pair's search (`pair.py`), the drawn cores' parasitic fit (`drawn.py`), model of errors and noise (`model.py`), its error split (`split.py`) and records (`records.py`), core generator (`cores.py`), layout numbers and strap estimates (`layout.py`), the coils' pi models (`coils.py`), the crossing table (`crossings.py`), measurements (`measure.py`), datasheet curves (`plots.py`) |
| `layout/` | the Magic script that draws the lattice cores, and the picture renderer |
| `signoff/` | the locked limits, the chain's configuration, one configuration for each drawn core, and the pending list |
| `design/` | the crossing corners outside CI (`crossings.toml`), the front-end search (a parametrised copy of the LNA, lat180 and the interstage input with its own decks) and the chain-level polish of lat90 |
| `tests/` | tests of the synthesis, the model, its records and the measurements, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossing table, the model's records, notes on each design tried and each failure, and the pictures |
