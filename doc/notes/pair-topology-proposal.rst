Pair topology proposal: coils between the cells
===============================================

We propose to place a coil in series with each line at three places of the pair, and to
lower the interstage amplifier's load resistors:

.. list-table::
   :header-rows: 1

   * - Place
     - Between
     - Coil, each line
     - Planned spiral (metal 5)
     - Capacitance to ground each end, across
   * - ``in``
     - isamp's OUTP/OUTN and lat90's AP/AN
     - 2.213 nH
     - 3 turns, 30 um trace, 289 um across
     - 221 fF, 185 fF
   * - ``mid``
     - lat90's BP/BN and lat45's AP/AN
     - 2.213 nH
     - 3 turns, 30 um trace, 289 um across
     - 221 fF, 185 fF
   * - ``out``
     - lat45's BP/BN and the output MIMs
     - 0.856 nH
     - 2 turns, 30 um trace, 216 um across
     - 117 fF, 123 fF
   * - isamp load
     - drain_p/drain_n and ocm
     - 127 ohm in place of 170 ohm
     - kit res_high_po
     -

The lattices keep their Type-II form and their sizes change to those of
``pair-links-third-design.rst``. The coils are pi models with Q 12 at 3 GHz like every other
coil, and like them they stay outside the IP. The ``out`` coil, like lat45's series coil,
reaches Q 12 only in the model.

Why
---

A Type-II lattice is constant-resistance in both states, so the coils' capacitance to
ground at the lattice nodes costs match and S21 alike in every code. But it also breaks the
constant resistance that the next and previous cell see, so the cells' mismatches
combine, code by code, into phase and gain error. ``error-split.rst`` shows this: without
the pair's coil capacitance the chain reads 6.2 to 7.0 degrees, with it 24 to 26 degrees,
and neither cell's capacitance alone accounts for it. The search in the present topology
(``pair-with-pi-coils.rst``) ended at 8.2 to 8.5 degrees and 1.4 to 1.6 dB at CI's corners.

The coils absorb the node capacitances into an artificial line. Between lat90 and lat45 the
two cells' coils put 786 fF on each side of the joint, and 2.213 nH against it is
sqrt(L / C) = 53 ohm per side with a cut-off of 7.6 GHz. At the input the coil does the same
with the interstage output's capacitance (its source impedance is 168 - j159 ohm
differential at 3 GHz) and lat90's A nodes, and at the output with lat45's B nodes and the
output MIMs' bottom plates. The lower load resistors bring the interstage output towards
100 ohm, which damps what is left of the reflection between the pair and its source.

Figures in the model
--------------------

All figures are the model's, on the block files that ``make model-blocks`` and
``make pair-inputs`` made (amplifiers and switch as at commit 59a0ec7), with each cell's straps at full weight (the layout's estimates for
the first links design), over 2 to 4 GHz and the eight codes. The load resistors are taken
as a 1000 ohm resistor across the interstage output (``isamp_shunt_ohm``). Commands:
``python3 -m clupas.pair --judge`` on the sizes of ``pair-links-third-design.rst`` and
``model.chain`` with ``isamp_shunt_ohm=1000``, at commit 9244e8b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase (deg), gain (dB)
     - Straps L x 1.5
     - One link 5 % off, worst
     - S21 (dB)
     - Pair loss in place (dB)
   * - tt
     - 3.42, 0.70
     - 3.56, 0.68
     - 3.44, 0.77
     - -5.32
     - 6.68
   * - ss_hot
     - 3.45, 0.73
     - 3.57, 0.71
     - 3.51, 0.87
     - -5.53
     - 6.69
   * - ss_cold
     - 3.27, 0.84
     - 3.43, 0.85
     - 3.41, 0.92
     - -2.44
     - 6.58
   * - ff_cold
     - 3.10, 0.95
     - 3.24, 0.90
     - 3.57, 0.97
     - -5.31
     - 6.78

At the crossings the same design reads 3.6 to 5.95 degrees and 0.67 to 1.12 dB, within
the 6 degree and 1.2 dB limits (worst ss_hot_plow, 5.95 degrees, and ff_hot_lv, 1.12 dB).
Against the targets of 5.5 degrees and 1.1 dB at CI's corners this leaves at least
1.9 degrees and 0.13 dB with a link 5 % off. Without the lower load resistors the
design reads 3.25 to 4.57 degrees and 0.81 to 0.95 dB, but a link 5 % off takes ss_hot to
5.61 degrees and 1.24 dB.

S21 and the input return loss stay the front end's: with today's front end S21 is -5.5 to
-2.4 dB and the return loss 2.8 to 6.4 dB. The lower loads cost 0.8 to 1.5 dB of S21
against the design without them, and the links save 0.9 to 1.5 dB of the pair's loss
against ``pair-with-pi-coils.rst``. The pair's worst-state loss in place stays below the
7 dB budget at every CI corner. The noise figure moves by 0.1 dB or less at tt and ss_hot
(9.58 dB at tt against 9.50 dB today, both the front end's).

Headroom
--------

Nothing changes at DC. The coils pass DC, so every lattice node keeps its return to VSS
through the cells' ground resistors, and the output MIMs still keep a biased load off the
lattice. The interstage load resistors carry only the difference between its NMOS and PMOS
currents, because the common-mode loop sets ocm, so 127 ohm moves the drains' DC level by
millivolts.

Stability
---------

The interstage amplifier alone has mu of at least 1.52 from 0.5 to 6 GHz at every CI
corner in its block files, so no passive load can make it oscillate there, and the coils are
passive. The model's chain with the proposal has mu of at least 1.08 (both port
orientations) from 0.5 to 6 GHz at every CI corner. The stability bench (0.1 to 12 GHz) and
the amplifier bench from 1 MHz must be run once it is built. The ``in`` and ``mid`` coils
resonate on their own near 5.3 GHz with one end grounded, and the ``out`` coil near 11 GHz,
outside the band but inside the stability sweep.

Parasitics at the worst corner
------------------------------

ss_hot, the worst corner for phase, was judged with:

- the coils' own capacitances, which the figures above carry;
- each strap's inductance 1.5 times the estimate, for the joins and crossover outside the
  core (3.57 degrees, 0.71 dB);
- each link's inductance 5 % off with its spiral kept, which covers about 0.1 nH of lead
  on the ``in`` and ``mid`` coils (3.51 degrees, 0.87 dB);
- without the lower load resistors, the links at 0.25 nH more each, for the leads of
  ``design_review.rst`` R35, moved ss_hot from 4.64 to 4.78 degrees and 1.04 to 0.83 dB on
  the first links design.

The leads between the blocks become part of the links: the datasheet must state each
link's inductance including its leads, and the tolerance that the rows hold with.

What would change when built
----------------------------

- ``clupas/lattice_sizes.json``: the pair of ``pair-links-third-design.rst`` and a
  ``links`` record (``in``, ``mid``, ``out``, each ``l_nh``), which the model already reads.
- ``clupas/cores.py`` writes a ``pair_links.sp`` of three two-coil subcircuits from the
  same pi model, ``spice/clupas.sp`` places them, and ``benches/chain.inc`` includes it.
- ``spice/isamp.sp``: the two load resistors, from 1.71 um to about 0.96 um long; the
  interstage amplifier is then simulated again at every corner, and the pair searched once
  more with its new S22 in place of the shunt in the model.
- The front end keeps the isamp's input side, and only the output stage moves.

Open points
-----------

- The proposal stands on the model alone. The model held the chain's RMS phase error within
  0.32 degree at every CI corner on the pair of ``pair-with-pi-coils.rst``.
- The links add six spirals of about 290 um outside the IP.
- The straps of the re-pinned cores will move with the sizes, and the search should then
  take them from ``clupas.layout.planned_straps`` for every point it judges.
