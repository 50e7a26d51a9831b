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
             8.82 nH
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

The input coil (8.82 nH across RFINP and RFINN) and the twelve lattice coils are lumped models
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
from `signoff run signoff/clupas.toml` as `.ci/run` ran it on a clean clone of commit 10aae0d.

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
