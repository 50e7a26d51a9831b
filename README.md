# CLUPAS

CLUPAS is a 3-bit receive phase shifter IP for one element of a 2 to 4 GHz phased array, on
SKY130 at 1.8 V. A resistive shunt-feedback cascode LNA leads the chain, so that noise is set
before any loss. Three switched all-pass LC lattices in the Type-II form give 180, 90 and 45
degrees, with a current-reuse interstage amplifier between the 180 degree cell and the 90/45
pair. The chain is fully differential with 100 ohm differential ports, and a mirror network fed
from a 100 uA reference biases both amplifiers.

Every analog block is hand-written SPICE on the PDK's devices (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po). The lattice coils are lumped models with a Q of 12 at 3 GHz,
outside the drawn core. Nothing is drawn yet.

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

RESULTS_TABLE

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFINP, RFINN | input | RF input, 100 ohm differential, AC-coupled inside the LNA |
| RFOUTP, RFOUTN | output | RF output, 100 ohm differential, AC-coupled through 10 pF MIMs |
| B2, B1, B0 | input | phase code, static CMOS levels (180, 90 and 45 degrees) |
| IREF | input | 100 uA reference current into the bias block |
| VDD, VSS | supply | 1.8 V nominal, 1.71 to 1.89 V |

## Getting started

The project needs `ngspice` (45), the SKY130 PDK under `$PDK_ROOT` and `signoff`, the
project's sign-off command. `signoff run` prints a verdict on its last line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Two commands do all the set-up on a fresh machine (a Python 3.11 environment in
`build/venv`, with numpy, scipy, scikit-rf, matplotlib and pytest from PyPI):

```
make chain    # the chain's benches at tt and the results table (build/results.md)
make test     # design benches at every corner, then the tests
```

`.ci/run` runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

Other targets: `make sizes` re-runs the design benches and the lattice synthesis and
regenerates the cores, and `make signoff` runs the whole sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file: `lna`, `lat180_core`, `lat90_core`, `lat45_core`, `isamp`, `bias`, the `coil` model, the lattice wrappers and the chain `clupas` |
| `benches/` | ngspice decks and their post scripts |
| `clupas/` | lattice synthesis (`lattice.py`), core generator (`cores.py`), measurements (`measure.py`) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the synthesis and the measurements, with their inputs in `tests/cases/` |
| `doc/` | the design review table and notes on design failures |
