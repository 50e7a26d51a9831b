Front-end topology proposal: lat180's coils at its ports, and a series input coil
================================================================================

We propose two changes to the front end's topology, to be reviewed before they are built:

- lat180 keeps its drawn core (four switch and MIM branches) and replaces its four arm coils
  by two differential coils, one across AP and AN and one across BP and BN. Two kit
  resistors return BP and BN to VSS.
- A series coil is placed in each input line, between RFINP (RFINN) and the LNA's pin, with
  the differential input coil kept across the LNA's pins.

Why
---

With the pi coils, the front end of the first design (``frontend-pi-coils-first-design.rst``)
misses its gain, noise and match targets at every CI corner, and sizing alone does not close
the gap. Two causes were found in the front-end search deck:

- lat180's four coils put about 390 fF from each port node to ground. By Bartlett's
  bisection this capacitance adds to both arms, so the inductive arm resonates near the band
  and the LNA's load swings over it. The shunt-feedback LNA's input admittance follows its
  load, so its match and gain swing with it.
- A single shunt resonator at the input holds 11 dB of return loss over 2 to 4 GHz only up
  to about 0.47 pF differential, and the LNA's input with the coil's own capacitance is about
  0.5 pF.

A symmetric lattice is fixed by its even-mode and odd-mode impedances. A coil of L across
both ports adds L in parallel to each arm, so the lattice with its coils at the ports is the
same Type-II lattice in the differential mode, with arms of L in parallel with the switch and
MIM, as the design equations have them. Its arms stay equal, so state B is state A with its
output crossed and the cell stays exact by symmetry. It needs two coils instead of four, so
each port node carries one coil end (about 200 fF) instead of two. The series input coils
with the LNA's input capacitance form a low-pass section behind the shunt resonator, which
widens the match as a second matching element does.

Figures
-------

The front-end search deck (``design/frontend_search/frontend.sp`` with the coils moved, lat180
as a schematic, five frequencies from 2 to 4 GHz) was searched with the same targets as the
first design, from its sizes with lat180 at 4 nH and 1.2 pF, for 300 evaluations at the four
CI corners. The best point has the LNA, interstage amplifier and power of the first design
within a few percent, port coils of 4.17 nH (4 turns of 20 um, 198 fF to ground at each end and 109 fF
across), 845 fF MIMs, 68 um switches, an 8.33 nH input coil across the LNA's pins and
1.71 nH in each input line (2 turns of 30 um, 187 fF and 123 fF). The search was
``design/frontend_search/search.py`` on a copy of its deck with the coils moved and one more
variable for the series coil. The copy is not kept in the project, because the change is not
built:

========  =========  =========  ======  ========  ==========  ==========
Corner    Front end  Front end  Front   Front     LNA         Interstage
          S21 2 GHz  S21 4 GHz  end NF  end Sdd11 headroom    headroom
          (dB)       (dB)       (dB)    (dB)      (mV)        (mV)
========  =========  =========  ======  ========  ==========  ==========
tt        10.17      9.52       6.25    -11.96    169         107
ss_hot    10.45      9.85       6.79    -10.60    135         120
ss_cold   13.62      12.51      4.74    -11.69    119         145
ff_cold   9.84       8.77       5.78    -11.73    169         101
========  =========  =========  ======  ========  ==========  ==========

Against the same deck's figures of the first design (tt: 9.11 and 8.05 dB, -6.04 dB, 6.21
dB; ss_hot: 8.89 and 7.94 dB, -4.10 dB, 6.90 dB), the match improves by 6 dB at every
corner and the gain at 4 GHz by about 1.5 dB. Each change alone, at tt: the port coils,
searched in the same way, gave 10.0 and 10.4 dB with Sdd11 of -7.7 dB, and 1.5 nH series
coils added to the first design gave 8.8 and 8.3 dB with -9.2 dB.

The proposal does not reach the front end's budget either. Its gain is about 3 dB short of
13 dB at 2 GHz and its noise figure 1 to 1.5 dB over 5.3 dB at tt and ss_hot. The power
stays at 25.5 mW (both amplifiers' currents unchanged), so the chain's gain row would sit
near 3 dB at 2 GHz, where the pair's worst state loses 7 dB.

Headroom, stability and parasitics
----------------------------------

- Headroom and power do not change, since neither change touches a DC path of the
  amplifiers. The search deck gives at least 119 mV on the LNA's stack and 101 mV on the
  interstage amplifier's at the CI corners (table above).
- The series coils add 1.7 nH to each input line in common mode as well, against the 0 to
  1 uH of common-mode source inductance that the start-up bench already applies. The LNA's
  own two-port is unchanged, and a passive lossy network at a port keeps a two-port
  unconditionally stable if it was, so the amplifiers' mu rows should hold. The chain's and
  amplifiers' stability benches must still be run on the built circuit, from 1 MHz in both
  modes, and they were not run for this note.
- At ss_hot, the worst corner for the match, each RFIN pin carries the series coil's
  capacitance to ground (187 fF for the 1.71 nH spiral) ahead of the coil. The port-capacitance record (R25) has to be run again with it.
- Each port coil of lat180 carries its spiral's 190 to 200 fF at each end and 100 fF or more
  across, all of it in the figures above. The drawn core is unchanged except for the two
  return resistors at BP and BN, which the layout script must place beside the existing
  ones, sized for a time constant near 200 ns with the interstage couplers on the node.

What building it touches
------------------------

- ``clupas/network.py`` (lattice_admittance) and the model must stamp lat180's coils at its
  ports, with a sizes flag, so that the synthesis, the model and the core bench agree.
- ``clupas/cores.py`` writes the wrapper with the port coils and the input coils as a
  four-terminal ``input_coil``. Every bench and ``spice/clupas.sp`` place the input coil in
  series with the lines instead of across them, and ``tests/test_lattice.py`` checks that.
- The layout script adds the two return resistors to lat180's core.
