# CLUPAS

CLUPAS is a 3-bit receive phase shifter IP for one element of a 2 to 4 GHz phased array, on
SKY130 at 1.8 V. A resistive shunt-feedback cascode LNA leads the chain, so that noise is set
before any loss. Three switched all-pass LC lattices in the Type-II form give 180, 90 and 45
degrees, with a current-reuse interstage amplifier between the 180 degree cell and the 90/45
pair. The chain is fully differential with 100 ohm differential ports, and a mirror network fed
from a 100 uA reference biases both amplifiers.

Every analog block is hand-written SPICE on the PDK's devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po). The lattice coils are lumped models with a Q of 12 at 3 GHz,
outside the drawn core. The three lattice cores are drawn in Magic on the PDK's device
generators and their extracted netlists (capacitance only) replace the schematics in every
chain bench. The other blocks are still simulated as schematics.

## Block diagram

```
            +-----+   +--------+   +-------+   +-------+   +-------+   10 pF
RFIN_P/N -->| lna |-->| lat180 |-->| isamp |-->| lat90 |-->| lat45 |--||--> RFOUT_P/N
            +-----+   +--------+   +-------+   +-------+   +-------+
               ^          ^            ^           ^           ^
 IREF --> bias +----------|------------+           |           |
 B2 ----------------------+     B1 ----------------+  B0 ------+
```

The code is 4 B2 + 2 B1 + B0, and each set bit advances the output phase by its weight, so
code k is ideally k x 45 degrees ahead of code 0.

## Results

Figures are the worst over 2 to 4 GHz and the eight codes, from a 100 ohm differential
source into a 100 ohm differential load, on the schematic, before the cores were drawn. The
figures with the extracted cores are in `doc/notes/core-layout.rst`; the RMS phase and gain
error rows now miss at ss_hot and ss_cold, and the core bench's rows against the synthesis at
every corner, until the pair is polished against them. They come from
`signoff run signoff/clupas.toml` as `.ci/run` ran it on a clean clone of commit 244d543 (later commits change only documents); the tt
column is the same run's typical corner, which `make chain` reproduces.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| RMS phase error | at most 6 deg | 5.04 deg | 5.96 deg (ss_hot) | met |
| RMS phase error, 20 mismatch samples at tt | at most 6 deg | 5.06 deg | | met |
| RMS gain error | at most 1.2 dB | 0.89 dB | 1.17 dB (ss_hot) | met |
| Noise figure | at most 6.5 dB | 5.28 dB | 5.78 dB (ss_hot) | met |
| S21 | at least 3 dB | 6.76 dB | 6.08 dB (ff_cold) | met |
| Input return loss | at least 10 dB | 13.8 dB | 10.98 dB (ss_hot) | met |
| Supply power at 1.8 V, 27 C | at most 28 mW | 25.6 mW | | met |
| Worst code phase error, 3 GHz transient, tt | at most 11.25 deg | 7.71 deg | | met |
| Worst code phase error, 3 GHz transient | at most 11.25 deg | 7.71 deg | 8.61 deg (ss_hot) | met |
| Rollett K, 0.1 to 12 GHz, worse of both modes | at least 1 | 10.4 | 6.7 (ss_cold) | met |
| mu of the chain, 0.1 to 12 GHz, worse of both modes | at least 1 | 1.011 | 1.009 (ff_cold) | met |
| mu of the LNA alone | at least 1 | 1.024 | 1.020 (ss_hot) | met |
| mu of the interstage amplifier alone | at least 1 | 1.041 | 1.022 (ff_cold) | met |
| Bias and common-mode settling after the supply ramp | at most 2 us | 0.32 us | 0.44 us (ss_hot) | met |
| Model against transistors | at most 1 deg | | | pending (no model yet) |
| Noise figure, stretch | at most 5 dB | 5.28 dB | 5.78 dB (ss_hot) | missed, gates nothing |
| RMS phase error, stretch | at most 3.5 deg | 5.04 deg | 5.96 deg (ss_hot) | missed, gates nothing |

The project adds its own rows in `signoff/clupas.toml`, all met:

| Project row | Limit | Worst corner |
|---|---|---|
| Noise bench on a 6 dB pad, error against 1 + (L - 1) T / T0 | at most 0.01 dB | 0.0002 dB (ss_hot) |
| RMS phase error into a load at 0.9 V common mode | at most 6 deg | 5.96 deg (ss_hot) |
| S21 into a load at 0.9 V common mode | at least 3 dB | 6.08 dB (ff_cold) |
| Interstage amplifier headroom, least Vds - Vdsat | at least 50 mV | 91 mV (ss_cold) |
| LNA input pair gm/Id | at most 13.5 | 12.9 (ss_cold) |
| Each core against the synthesis, phase | at most 1 deg | 0.55 deg (ss_hot) |
| Each core against the synthesis, level | at most 0.2 dB | 0.13 dB (ss_hot) |
| 180 degree step of the front end | at most 0.5 deg | 0.067 deg (ss_hot) |

The front end is a current-reuse shunt-feedback LNA behind an 8.82 nH input coil, lat180 and
the interstage amplifier's input, sized together at every corner and at the crossings
`ff_hot_lv` and `ss_hot_plow` (`design/frontend_search/search.py`, then
`python3 -m clupas.lattice size180`). At the hot, low-supply crossings the chain still misses
the S21 and noise figure rows (-0.66 dB and 8.2 dB at `ff_hot_lv`). The three front-end designs
are recorded in `doc/notes/frontend-first-design.rst`, `frontend-second-design.rst` and
`frontend-third-design.rst`, and the earlier LNA designs in `doc/notes/lna-*.rst`. Everything
not met or not built yet stands in `signoff/pending`, which CI prints.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFINP, RFINN | input | RF input, 100 ohm differential, AC-coupled inside the LNA |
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
make test     # the tests of the synthesis, generators, layout numbers and measurements (pytest)
```

`.ci/run` runs `make test` and `make layout`, then `signoff run` on each configuration in
`signoff/`, and prints `signoff/pending`. `make layout` draws the three cores into
`build/layout/` with their strap estimates (`build/layout/straps.json`), and `make images`
renders `doc/layout_*.png` from them.

`make drawn` fits the drawn cores' parasitics to their extracted netlists and takes the
layout's strap estimates into the sizes file, where the pair's synthesis and the core bench
read them (`doc/notes/pair-on-drawn-cores.rst`).

Other targets: `make sizes` re-runs the design benches and the lattice synthesis and
regenerates the cores (about 18 minutes on one thread), and `make signoff` runs the whole
sign-off. The pair's search is sensitive to its inputs and a re-run can end on a worse point,
so check the chain before keeping new sizes (`doc/notes/pair-optimiser-restarts.rst`).
`python3 design/frontend_search/search.py` searches the front end's sizes over the corners
and `ff_hot_lv` (about 15 minutes on two threads), and prints the point to round into `spice/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: `lna`, `lat180_core`, `lat90_core`, `lat45_core`, `isamp`, `bias`, the `coil` model, the lattice wrappers and the chain `clupas` |
| `benches/` | ngspice decks and their post scripts |
| `clupas/` | lattice synthesis (`lattice.py`), core generator (`cores.py`), layout numbers and strap estimates (`layout.py`), measurements (`measure.py`) |
| `layout/` | the Magic script that draws the lattice cores, and the picture renderer |
| `signoff/` | the locked limits, the chain's configuration, one configuration for each drawn core, and the pending list |
| `design/` | the crossing corners outside CI (`crossings.toml`) and the front-end search, a parametrised copy of the LNA, lat180 and the interstage input with its own decks |
| `tests/` | tests of the synthesis and the measurements, with their inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
