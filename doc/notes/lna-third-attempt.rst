LNA third attempt: current-reuse input stage
============================================

We tried a current-reuse shunt-feedback stage in place of the second cut's NMOS cascode.
It gave about 2 dB more gain at every corner and held Sdd11, but its own noise figure came out
no lower than the second cut's. The second cut therefore stays in ``spice/lna.sp``.

Design tried
------------

On each side an NMOS and a PMOS common-source device share one current, each under its own
cascode, and both gates are driven from the input. The sizes below are per side.

- NMOS input device, w=160 l=0.15 nf=16 (gm/Id 8.7 at tt). NMOS cascode, w=120 nf=12. Its gate
  comes from a local diode reference carrying 40 uA into 6.25 kOhm, as in the interstage amplifier.
- PMOS input device and PMOS cascode, both w=200 l=0.15 nf=20 (gm/Id 4.8 at tt). The cascode
  gate comes from a diode reference on 17 kOhm.
- The PMOS gate is biased through 10 kOhm from a replica. The replica is one finger of the
  input device under one finger of the cascode, fed from NB, so the stack carries 4.85 mA.
- The 126 ohm feedback resistor runs straight from the drain to the NMOS gate and carries
  its DC. The NMOS is therefore self-biased and sets the output common mode at its own Vgs
  (0.88 V). No common-mode loop is needed, and VCAS is left unused.
- A 3.8 pF input MIM drives the NMOS gate, and a 0.5 pF MIM couples the NMOS gate to the
  PMOS gate. There is 874 ohm across the two drains, and 1 pF output MIMs.

The stage drew 18.0 mW at tt. mu stayed above 1.018 from 10 MHz to 12 GHz in both the
differential and the common mode at all four corners (4-port S-parameters of the LNA alone).

Results
-------

These figures come from the LNA design bench, loaded by lat180 (the sizes with 14.3 nH
coils) and the interstage amplifier. For the attempt, the bench's operating-point section
was changed to the new device names. lna_gm_id is taken on the NMOS input device, and the
headroom is the least Vds - Vdsat over the four stacked devices. Gain is 2 Vout/Vs into the
lattice, NF is the LNA's own noise figure and NF loaded also counts the load's noise.

========  ==============================  ==============================
Corner    Second cut                      Current-reuse attempt
          gain / Sdd11 / NF / NF loaded   gain / Sdd11 / NF / NF loaded
========  ==============================  ==============================
tt        1.35 / -11.0 / 6.27 / 6.87      3.35 / -13.2 / 6.25 / 6.54
ss_hot    1.62 / -7.95 / 7.06 / 7.51      3.40 / -8.37 / 6.91 / 7.26
ss_cold   2.83 / -10.2 / 4.92 / 5.27      4.72 / -11.4 / 4.83 / 5.05
ff_cold   0.56 / -9.96 / 5.10 / 6.19      3.15 / -10.0 / 5.15 / 5.78
========  ==============================  ==============================

The attempt's headroom was 99, 14, 40 and 215 mV at tt, ss_hot, ss_cold and ff_cold, against
69, 69, 91 and 78 mV for the second cut. NMOS gm/Id reached 11.6 at ff_cold.

Why it did not beat the second cut
----------------------------------

- Across the band the lattice input falls from about 55 ohm to about 25 ohm a side and turns
  capacitive, so the loop gain of the shunt feedback falls too. The input resistance then
  rises from about 43 ohm at 2 GHz to 74 ohm at 4 GHz at tt. To keep Sdd11 in bounds at
  ss_hot and ff_cold, the feedback resistor has to stay near 125 ohm. Its own noise is then about 0.95 of
  the noise factor, and it multiplies the devices' noise by about (1 + Rs/Rf)^2 = 1.95. These
  two effects use up the extra gm that current reuse provides.
- The PMOS gate capacitance, seen through its coupling MIM, costs more match at 4 GHz than its
  gm saves in noise. The size sweeps kept shrinking the PMOS until it ran at gm/Id near 5, where
  it acts mostly as a current source.
- The input resistance moves with gm and with the resistor corner in the same direction
  (high at ss_hot, low at ff_cold), and the corners use up whatever match margin the band's
  slope leaves.
- A capacitor across the feedback resistor, or a MIM in series with it, did not flatten the
  input resistance. Either one lost 1 to 3 dB of gain.

Failures met
------------

- With the output sitting at the NMOS Vgs, only 0.83 V is left at 1.71 V for the two PMOS.
  At gm/Id near 5 each needs 0.3 to 0.4 V of Vdsat, so the PMOS cascode had 14 mV of margin at
  ss_hot. A wider PMOS adds input capacitance. The better fix is to set the output common mode
  apart from the NMOS gate, for example with the interstage amplifier's common-mode feedback
  to the PMOS gates.
- The first sizing (NMOS 240 um, PMOS 400 um, coupling MIMs of 6 pF and 3 pF) reached only
  -1.2 dB Sdd11 into the earlier lat180 with 33 nH coils. The MIM bottom plates alone put 0.27 pF on the input side.

What the input needs
--------------------

A 2 to 4 GHz match to -11 dB with a real 50 ohm part allows no more than about 0.46 pF of
shunt capacitance a side at 4 GHz. The current-reuse pair with useful gm (NMOS 240 um and
PMOS 400 um) presents 0.55 to 0.6 pF, and about 0.2 pF of that is coupling-MIM bottom plate.
We also ran the stage into a resistive 200 ohm differential stand-in load, with a 9 nH coil
(Q 12) across the input pins (4.5 nH a side), NMOS 320 um and PMOS 400 um at 18.3 mW. It
gave 12.5 dB of gain, a 4.2 dB noise figure and -10 dB Sdd11 at tt. A 4 dB noise figure
therefore needs both an input coil that absorbs the gate capacitance and a lattice that
presents a resistive load near 100 ohm a side. Even then, at this power, the margin is small.
