# CLUPAS datasheet

CLUPAS is a 3-bit receive phase shifter for one element of a 2 to 4 GHz phased array, on
SKY130 at 1.8 V. A current-reuse shunt-feedback LNA sets the noise figure, a 180 degree
lattice follows it, an interstage amplifier restores the level, and a 90 and a 45 degree
lattice complete the code. Each lattice is a switched all-pass LC lattice in the Type-II
form, whose switches' own capacitance is absorbed into its arms, so the whole chain is fully
differential with 100 ohm differential ports. A mirror network fed from a 100 uA reference
biases both amplifiers.

The code bits are static pins. CLUPAS has no logic beyond the two control inverters inside
each lattice core, so it has no RTL, no logic testbench and no digital flow.

## Block diagram

```
             6.1 nH
RFIN_P/N --+--+-----+   +--------+   +-------+   +-------+   +-------+   10 pF
           )  | lna |-->| lat180 |-->| isamp |-->| lat90 |-->| lat45 |--||--> RFOUT_P/N
           +--+-----+   +--------+   +-------+   +-------+   +-------+
                 ^          ^            ^           ^           ^
 IREF --> bias --+----------|------------+           |           |
 B2 ------------------------+     B1 ----------------+  B0 ------+
```

Code k = 4 B2 + 2 B1 + B0 advances the output phase by k x 45 degrees from code 0.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFINP, RFINN | input | RF input, 100 ohm differential, AC-coupled inside the LNA |
| RFOUTP, RFOUTN | output | RF output, 100 ohm differential, AC-coupled through 10 pF MIMs |
| B2, B1, B0 | input | phase code, static CMOS levels (180, 90 and 45 degrees) |
| IREF | input | 100 uA reference current into the bias block |
| VDD | supply | 1.8 V nominal |
| VSS | ground | substrate and signal ground |

The input coil (6.1 nH across RFINP and RFINN) and the twelve lattice coils are lumped models
with a Q of 12 at 3 GHz. They are part of the IP's characterisation but are not drawn, and
the user places them (see Area).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current IREF | | 100 | | uA |
| Frequency | 2 | | 4 | GHz |
| Source and load, differential | | 100 | | ohm |

The corners of characterisation are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and
MIMs high), ss_cold (ss, 1.71 V, -40 C, resistors and MIMs high) and ff_cold (ff, 1.89 V,
-40 C, resistors and MIMs low).

## Electrical characteristics

Over 2 to 4 GHz and all eight codes, from a 100 ohm differential source into a 100 ohm
differential load. Min and max are taken over the four corners, typ at tt. The source column
says where each figure comes from: "extracted" means the chain with the three lattice cores
extracted from their layout (capacitance only) and the amplifiers and bias as schematics,
from `signoff run signoff/clupas.toml` as `.ci/run` ran it on a clean clone of commit 9b69ece, which ended in
`SIGNOFF PASS`.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Gain, S21 of the worst code | 5.83 (ss_hot) | 6.01 | 8.69 (ss_cold) | dB | at least 3 | extracted |
| RMS phase error over the codes | 4.49 (ff_cold) | 5.51 | 5.90 (ss_hot) | deg | at most 6 | extracted |
| RMS phase error, 20 mismatch samples at tt | 5.49 | | 5.52 | deg | at most 6 | extracted |
| RMS gain error over the codes | | 0.91 | 1.13 (ss_hot) | dB | at most 1.2 | extracted |
| Noise figure, worst code | 4.06 (ss_cold) | 5.58 | 6.05 (ss_hot) | dB | at most 6.5 | extracted |
| Input return loss, worst code | 11.09 (ss_hot) | 14.2 | | dB | at least 10 | extracted |
| Worst code step error at 3 GHz, transient | 5.06 (ff_cold) | 7.29 | 9.91 (ss_hot) | deg | at most 11.25 | extracted |
| Supply power | | 25.6 | | mW | at most 28 | extracted |
| Rollett K, 0.1 to 12 GHz, every code | 6.80 (ss_cold) | 10.5 | | | at least 1 | extracted |
| mu, 0.1 to 12 GHz, every code | 1.006 (ff_cold) | 1.007 | | | at least 1 | extracted |
| Bias settling after a supply ramp, to 1 % | | 0.32 | 0.44 (ss_hot) | us | at most 2 | extracted |
| 180 degree step error of the front end | | 0.088 | 0.125 (ss_hot) | deg | at most 0.5 | extracted |

The stretch figures of the specification, a noise figure of at most 5 dB and an RMS phase
error of at most 3.5 degrees, are not met at any corner.

## Model against the transistors

The model of errors and noise (`clupas/model.py`) cascades the LNA and the interstage
amplifier as their simulated two-ports with noise parameters, the lattices from their sizes
and the simulated switch at the same corner, and the output coupling. The model bench makes
its block data at each corner and holds it against the chain (`doc/notes/model-bench.rst`,
`signoff sim signoff/clupas.toml model --corner C --samples 0`):

| Corner | RMS phase, model / extracted | Greatest difference | RMS gain, model / extracted | S21, model / extracted | NF, model / extracted |
|---|---|---|---|---|---|
| tt | 5.48 / 5.51 deg | 0.055 deg | 0.92 / 0.91 dB | 6.07 / 6.01 dB | 5.59 / 5.58 dB |
| ss_hot | 5.64 / 5.90 deg | 0.259 deg | 1.12 / 1.13 dB | 5.99 / 5.83 dB | 6.05 / 6.05 dB |
| ss_cold | 5.60 / 5.54 deg | 0.056 deg | 1.12 / 1.10 dB | 8.75 / 8.69 dB | 4.07 / 4.06 dB |
| ff_cold | 4.50 / 4.49 deg | 0.070 deg | 0.99 / 0.96 dB | 6.07 / 6.07 dB | 5.15 / 5.12 dB |

The specification holds the model within 1 degree of the transistors at every corner. The
CI run on commit 9b69ece read 0.055, 0.259, 0.056 and 0.070 degrees.

## Typical curves

From `make plots` on commit d1cac7b (the chain's sparam and noise benches, extracted cores):

![S21 and relative phase of the eight codes at tt](datasheet_states.png)

![RMS phase and gain error at the four corners](datasheet_errors.png)

![Input match and noise figure at the four corners](datasheet_match_noise.png)

From the model (`doc/records.rst`, commit 3290b9b): the eight codes from 0.5 to 6 GHz at tt,
the rows against coil Q at tt and ss_hot, and 200 spread samples at each of tt and ss_hot.

![Eight codes from 0.5 to 6 GHz, model](record_sweep.png)

![Rows against coil Q, model](record_coil_q.png)

![RMS phase and gain error of 200 spread samples, model](record_yield.png)

| Record | Result (model) |
|---|---|
| Coil Q | every row met from Q 10 to 14 at tt and ss_hot; the pair is tuned for Q 12 |
| 0.5 to 6 GHz | S21 of the worst code at least 3 dB from 1.85 to 4.45 GHz |
| Yield, every row | 94.5 % at tt, 57.5 % at ss_hot, set by the phase row |

## Area

| Part | Area | Source |
|---|---|---|
| lat180_core | 13173 um2 | signoff, `signoff/lat180_core.toml` |
| lat90_core | 23429 um2 | signoff, `signoff/lat90_core.toml` |
| lat45_core | 38484 um2 | signoff, `signoff/lat45_core.toml` |
| Thirteen coils | about 0.84 mm2 | estimate, square spirals by the modified Wheeler expression (`clupas/coils.py`) |

The cores' areas are from the CI run on commit 9b69ece. The coil estimate takes each coil as
a hollow square spiral of 10 um turns at 2 um spacing with 20 um of keep-out on every side
(input coil 0.081 mm2, lat180's four coils 0.076 mm2 each, lat90's 0.041 and 0.082 mm2, lat45's
0.026 and 0.079 mm2). It does not check their Q of 12. The LNA, the interstage amplifier, the
bias block and the output coupling are not drawn, and no area is given for them.

![lat180 core](layout_lat180_core.png) ![lat90 core](layout_lat90_core.png) ![lat45 core](layout_lat45_core.png)

## Application notes

- The coils are part of the characterisation. Their Q must stay between 10 and 14 at 3 GHz;
  a better coil is not better here (see the coil-Q record).
- The extracted cores carry no strap resistance or inductance. With the layout's strap
  estimates the model puts the RMS phase error at 7.1 to 7.5 degrees at the CI corners, above
  the 6 degree row. lat45's series strap sets this (`doc/notes/pair-with-finger-switches.rst`).
- The phase row keeps 0.10 degree at ss_hot and mu keeps 0.006 at ff_cold.
- At corners outside CI, where process, supply, temperature and the passives do not move
  together, S21, the noise figure, the RMS phase and gain errors and the 3 GHz steps miss
  (`doc/crossings.rst`). The worst is ff at 1.71 V and 85 C with resistors and MIMs low, where
  S21 reads -0.10 dB and the noise figure 8.46 dB.
- RFOUTP and RFOUTN are AC-coupled, so the next stage may be biased (0.9 V common mode was
  simulated). The lattices sit at 0 V DC through their own return resistors.
