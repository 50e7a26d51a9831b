# CLUPAS datasheet

CLUPAS is a 3-bit receive phase shifter for one element of a 2 to 4 GHz phased array, on
SKY130 at 1.8 V. A current-reuse shunt-feedback LNA sets the noise figure, a 180 degree
lattice follows it, an interstage amplifier restores the level, and a 90 and a 45 degree
lattice complete the code. Each lattice is a switched all-pass LC lattice in the Type-II
form, whose switches' own capacitance is absorbed into its arms, so the whole chain is fully
differential with 100 ohm differential ports. Coils in series with the lines between the
interstage amplifier, the 90 and 45 degree lattices and the output absorb the lattice coils'
own capacitance into short artificial lines. A mirror network fed from a 100 uA reference
biases both amplifiers.

The code bits are static pins. CLUPAS has no logic beyond the two control inverters inside
each lattice core, so it has no RTL, no logic testbench and no digital flow.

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

The input coil (6.1 nH across RFINP and RFINN), the twelve lattice coils and the six link
coils (nH in the diagram, each line) are lumped models with a Q of 12 at 3 GHz. Each is the
pi model of a planned metal-5 spiral, with the spiral's capacitance to ground at each end
and across it (Yue and Wong, "Physical modeling of spiral inductors on silicon"). They are
part of the IP's characterisation but are not drawn, and the user places them (see Coils and
Area).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current IREF | | 100 | | uA |
| Frequency | 2 | | 4 | GHz |
| Source and load, differential | | 100 | | ohm |

The RF inputs were characterised with 50 ohm from each pin to ground. Their common mode must
return to ground through a resistance or directly, or be left open: an inductive common-mode
return, such as a balun's centre tap through a choke, makes the chain oscillate in common mode.

The corners of characterisation are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and
MIMs high), ss_cold (ss, 1.71 V, -40 C, resistors and MIMs high) and ff_cold (ff, 1.89 V,
-40 C, resistors and MIMs low).

## Electrical characteristics

Over 2 to 4 GHz and all eight codes, from a 100 ohm differential source into a 100 ohm
differential load. Min and max are taken over the four corners, typ at tt. "Extracted" means
the chain with the three lattice cores extracted from their layout (capacitance only), each
branch's strap R and L in the wrapper, every coil as its pi model, and the amplifiers and
bias as schematics. The figures are from `signoff run signoff/clupas.toml` as `.ci/run` ran
it on a clean clone of commit 43745c7, which ended in `SIGNOFF OPEN`: the gain, noise figure
and input return loss rows miss and stand in `signoff/pending`.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Gain, S21 of the worst code | 0.88 (ff_cold) | 1.10 | 4.58 (ss_cold) | dB | at least 3, missed | extracted |
| RMS phase error over the codes | 2.48 (tt) | 2.48 | 3.15 (ss_cold) | deg | at most 6 | extracted |
| RMS phase error, 20 mismatch samples at tt | 2.47 | | 2.54 | deg | at most 6 | extracted |
| RMS gain error over the codes | | 0.41 | 0.62 (ss_cold) | dB | at most 1.2 | extracted |
| Noise figure, worst code | 5.23 (ss_cold) | 7.24 | 7.92 (ss_hot) | dB | at most 6.5, missed | extracted |
| Input return loss, worst code | 7.98 (ss_hot) | 10.41 | | dB | at least 10, missed | extracted |
| Output return loss, worst code | 5.21 (ss_cold) | 5.61 | | dB | none | extracted |
| Worst code step error at 3 GHz, transient | 1.59 (tt) | 1.59 | 4.76 (ss_cold) | deg | at most 11.25 | extracted |
| Supply power | | 26.8 | | mW | at most 28 | extracted |
| Rollett K, 0.1 to 12 GHz, every code | 9.91 (ss_cold) | 15.7 | | | at least 1 | extracted |
| mu, 0.1 to 12 GHz, every code | 1.0033 (ff_cold) | 1.0033 | | | at least 1 | extracted |
| Bias settling after a 1 us supply ramp, each node within 1 % of VDD | | 0.072 | 0.19 (ss_hot) | us | at most 2 | extracted |
| 180 degree step error of the front end | | 0.065 | 0.075 (ss_hot) | deg | at most 0.5 | extracted |

The stretch figure of an RMS phase error of at most 3.5 degrees is met at every corner, and
the noise figure's stretch of 5 dB is met at none. The chain's mu near 1.003 is set at the
sweep's ends by the passive output's own reflection (1/|S22| there), not by an amplifier.
The amplifiers alone hold mu of at least 1.015 (LNA, ss_hot) and 1.024 (interstage
amplifier, ff_cold) from 0.1 to 12 GHz.

The bias settling row has IREF on from the start of the ramp; a faster supply ramp settles
later.

## Model against the transistors

The model of errors and noise (`clupas/model.py`) cascades the LNA and the interstage
amplifier as their simulated two-ports with noise parameters, the lattices from their sizes
and the simulated switch at the same corner, and the output coupling. The model bench makes
its block data at each corner and holds it against the chain (`doc/notes/model-bench.rst`,
`signoff sim signoff/clupas.toml model --corner C --samples 0`):

| Corner | RMS phase, model / extracted | Greatest difference | RMS gain, model / extracted | S21, model / extracted | NF, model / extracted |
|---|---|---|---|---|---|
| tt | 2.56 / 2.48 deg | 0.090 deg | 0.41 / 0.41 dB | 1.08 / 1.10 dB | 7.29 / 7.24 dB |
| ss_hot | 2.75 / 2.75 deg | 0.171 deg | 0.52 / 0.52 dB | 1.25 / 1.31 dB | 7.99 / 7.92 dB |
| ss_cold | 3.23 / 3.15 deg | 0.151 deg | 0.62 / 0.62 dB | 4.62 / 4.58 dB | 5.28 / 5.23 dB |
| ff_cold | 2.83 / 2.74 deg | 0.097 deg | 0.59 / 0.59 dB | 0.84 / 0.88 dB | 6.62 / 6.53 dB |

The specification holds the model within 1 degree of the transistors at every corner. The
model carries the same pi coils, links and straps as the chain. Figures from the same CI
run on commit 43745c7.

## Typical curves

From `make plots` on commit e64ac60 (the chain's sparam and noise benches, extracted cores with their straps, pi coils and links):

![S21 and relative phase of the eight codes at tt](datasheet_states.png)

![RMS phase and gain error at the four corners](datasheet_errors.png)

![Input match and noise figure at the four corners](datasheet_match_noise.png)

From the model (`doc/records.rst`, commit e64ac60): the eight codes from 0.5 to 6 GHz at tt,
the rows against coil Q at tt and ss_hot, and 200 spread samples at each of tt and ss_hot.

![Eight codes from 0.5 to 6 GHz, model](record_sweep.png)

![Rows against coil Q, model](record_coil_q.png)

![RMS phase and gain error of 200 spread samples, model](record_yield.png)

| Record | Result (model) |
|---|---|
| Coil Q | the phase and gain rows hold from Q 6 to 30 at tt and ss_hot; S21 reaches 3 dB only from about Q 18 |
| 0.5 to 6 GHz | RMS phase error at most 2.5 degrees from 2 to 4 GHz; S21 of the worst code 1.1 dB at 2 GHz, 7.6 dB at 3 GHz and 2.2 dB at 4 GHz |
| Yield | phase row 99.5 % at tt and 98.5 % at ss_hot, gain row 100 %; every row 0 %, because the noise figure, S21 and the input return loss miss already |

## Coils

Every coil is a lumped pi model of a planned square spiral on metal 5 at 2 um spacing. The
trace is widened in steps until the spiral's own skin-effect resistance gives Q 12 at 3 GHz,
and the series R is then set for exactly Q 12. lat45's series coils reach no Q 12 on
metal 5 and take the widest trace listed, so their Q of 12 is optimistic. Each position's
values, generated by `python3 -m clupas.coils` from `clupas/lattice_sizes.json`:

| Position | L | Spiral | R | Q at 3 GHz, series | Q at 3 GHz, one end grounded | C to ground, each end | C across | Self-resonance, one end grounded | Area with keep-out |
|---|---|---|---|---|---|---|---|---|---|
| input coil | 6.100 nH | 4 turns, 16 um, 306 um | 9.58 ohm | 12 | 5.2 | 191 fF | 70 fF | 3.99 GHz | 0.119 mm2 |
| lat180 arms | 3.370 nH | 3 turns, 23 um, 309 um | 5.29 ohm | 12 | 7.5 | 206 fF | 108 fF | 4.89 GHz | 0.122 mm2 |
| lat90 series arms | 2.560 nH | 3 turns, 26 um, 286 um | 4.02 ohm | 12 | 8.3 | 201 fF | 139 fF | 5.40 GHz | 0.106 mm2 |
| lat90 cross arms | 9.657 nH | 5 turns, 14 um, 324 um | 15.17 ohm | 12 | 0.2 | 218 fF | 67 fF | 3.04 GHz | 0.132 mm2 |
| lat45 series arms | 1.230 nH | 2 turns, 30 um, 258 um, Q 12 not reached by metal 5 | 1.93 ohm | 12 | 10.6 | 148 fF | 123 fF | 8.71 GHz | 0.089 mm2 |
| lat45 cross arms | 7.393 nH | 5 turns, 16 um, 302 um | 11.61 ohm | 12 | 2.3 | 217 fF | 87 fF | 3.36 GHz | 0.117 mm2 |
| in link, each line | 2.128 nH | 3 turns, 30 um, 284 um | 3.34 ohm | 12 | 8.3 | 216 fF | 184 fF | 5.45 GHz | 0.105 mm2 |
| mid link, each line | 2.214 nH | 3 turns, 26 um, 267 um | 3.48 ohm | 12 | 8.9 | 183 fF | 139 fF | 5.97 GHz | 0.094 mm2 |
| out link, each line | 1.744 nH | 2 turns, 30 um, 312 um | 2.74 ohm | 12 | 9.7 | 189 fF | 123 fF | 6.82 GHz | 0.124 mm2 |

Each link's inductance is the whole series inductance of its line between the two blocks,
leads included. The phase and gain rows hold with all three links 10 % low to 12 % high
together (model, `doc/notes/pair-links-built.rst`), so the spirals must be drawn for the
values above less the leads. 0.49 nH of wiring added on top of every link breaks the phase row.

## Area

| Part | Area | Source |
|---|---|---|
| lat180_core | 9317 um2 | signoff, `signoff/lat180_core.toml` |
| lat90_core | 12919 um2 | signoff, `signoff/lat90_core.toml` |
| lat45_core | 15673 um2 | signoff, `signoff/lat45_core.toml` |
| Nineteen coils | about 2.14 mm2 | estimate, the planned spirals above with 20 um of keep-out on every side |

The cores' areas are from the CI run on commit 43745c7. The LNA, the interstage amplifier, the
bias block and the output coupling are not drawn, and no area is given for them.

![lat180 core](layout_lat180_core.png) ![lat90 core](layout_lat90_core.png) ![lat45 core](layout_lat45_core.png)

## Application notes

- The coils are part of the characterisation, with their capacitances as tabled. A coil
  with more capacitance than its planned spiral moves every row.
- Each lattice branch's strap R and L sits in the wrapper at its MIM-side pin, from the
  layout's own estimate (partial self-inductance, no mutual terms). With every strap's
  inductance 1.5 times the estimate the model reads 3.02 to 3.50 degrees at the CI corners.
- The chain misses the gain (S21 0.88 dB at ff_cold), noise figure (7.92 dB at ss_hot) and
  input return loss (7.98 dB at ss_hot) rows with the pi coils. The front end's three
  designs with them are in `doc/notes/frontend-pi-coils-*-design.rst`.
- At corners outside CI, where process, supply, temperature and the passives do not move
  together, see `doc/crossings.rst`.
- Into a load with a reflection of 0.2 the RMS phase error passes 6 degrees at ss_cold at
  some load phases, while the RMS gain error stays below 1 dB.
- RFOUTP and RFOUTN are AC-coupled, so the next stage may be biased (0.9 V common mode was
  simulated). The lattices and every switch node sit at 0 V DC through their own return
  resistors.
