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
     - 0.824 nH
     - 2 turns, 30 um trace, 212 um across
     - 114 fF, 123 fF
   * - isamp load
     - drain_p/drain_n and ocm
     - 127 ohm in place of 170 ohm
     - kit res_high_po
     -

The lattices keep their Type-II form and their sizes change to those of
``pair-links-fourth-design.rst``. The coils are pi models with Q 12 at 3 GHz like every other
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
two cells' coils put 762 fF on each side of the joint, and 2.213 nH against it is
sqrt(L / C) = 54 ohm per side with a cut-off of 7.8 GHz. At the input the coil does the same
with the interstage output's capacitance (its source impedance is 168 - j159 ohm
differential at 3 GHz) and lat90's A nodes, and at the output with lat45's B nodes and the
output MIMs' bottom plates. The lower load resistors bring the interstage output towards
100 ohm, which damps what is left of the reflection between the pair and its source.

Figures in the model
--------------------

All figures are the model's, on the block files that ``make model-blocks`` and
``make pair-inputs`` made (amplifiers and switch as at commit 59a0ec7), with each cell's
straps at full weight (the layout's estimates for the first links design), over 2 to
4 GHz and the eight codes. The load resistors are taken as a 1000 ohm resistor across the
interstage output (``isamp_shunt_ohm``). The pair was searched with it
(``pair-links-fourth-design.rst``), and ``python3 -m clupas.pair --judge --isamp-shunt 1000``
on its sizes file gives the figures, at commit c77b42c.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase (deg), gain (dB)
     - Straps L x 1.5
     - One link 5 % off, worst
     - S21 (dB)
     - Pair loss in place (dB)
   * - tt
     - 2.76, 0.63
     - 2.93, 0.61
     - 2.81, 0.81
     - -4.63
     - 5.98
   * - ss_hot
     - 3.12, 0.77
     - 3.09, 0.74
     - 3.69, 1.00
     - -5.26
     - 6.42
   * - ss_cold
     - 3.13, 0.68
     - 3.31, 0.70
     - 3.30, 0.86
     - -1.91
     - 6.06
   * - ff_cold
     - 2.39, 0.68
     - 2.54, 0.63
     - 2.99, 0.71
     - -4.47
     - 6.35

At the crossings the same design reads 2.99 to 5.30 degrees and 0.57 to 0.88 dB, within
the 6 degree and 1.2 dB limits (worst ss_hot_plow). Against the targets of 5.5 degrees and
1.1 dB at CI's corners this leaves at least 1.8 degrees and 0.10 dB with a link 5 % off,
and 2.4 degrees and 0.33 dB with the links as designed. The steps figure (worst code
against code 0 at 3 GHz, no mean removed) is at most 5.71 degrees against the 11.25 degree
row.

S21 and the input return loss stay the front end's: with today's front end S21 is -5.3 to
-1.9 dB and the return loss 2.8 to 6.4 dB. The lower loads cost 0.73 to 1.10 dB of S21
against the same sizes without them, and the pair's worst-state loss in place stays below
the 7 dB budget at every CI corner (5.98 to 6.42 dB, against 7.32 to 7.94 dB for
``pair-with-pi-coils.rst``). The noise figure rises by 0.16 dB at tt and 0.15 dB at ss_hot
(9.66 and 10.67 dB, both the front end's).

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
  core (3.09 degrees, 0.74 dB);
- each link's inductance 5 % off with its spiral kept, which covers about 0.1 nH of wiring
  on the ``in`` and ``mid`` coils (3.69 degrees, 1.00 dB), and 10 % off (4.42 degrees,
  1.27 dB, over the gain limit);
- every link 0.25 nH longer, for the leads of ``design_review.rst`` R35 (5.48 degrees,
  0.70 dB, and 6.50 degrees at ff_cold);
- the lattice coils 2 % off together (3.14 degrees, 0.89 dB), and coil Q 10 (2.93 degrees,
  0.76 dB).

The leads between the blocks become part of the links: the datasheet must state each
link's inductance including its leads, and the 5 % that the rows hold with.

What would change when built
----------------------------

- ``clupas/lattice_sizes.json``: the pair of ``pair-links-fourth-design.rst`` and a
  ``links`` record (``in``, ``mid``, ``out``, each ``l_nh``), which the model already reads.
- ``clupas/cores.py`` writes a ``pair_links.sp`` of three two-coil subcircuits from the
  same pi model, ``spice/clupas.sp`` places them, and ``benches/chain.inc`` includes it.
- ``spice/isamp.sp``: the two load resistors, from 1.71 um to about 0.96 um long; the
  interstage amplifier is then simulated again at every corner, and the pair polished once
  more with its new S22 in place of the shunt in the model, because the design leans on
  the interstage output's reflection (``error-split.rst``).
- The front end keeps the isamp's input side, and only the output stage moves.

Open points
-----------

- The proposal stands on the model alone. The model held the chain's RMS phase error within
  0.32 degree at every CI corner on the pair of ``pair-with-pi-coils.rst``.
- The links add six spirals of about 290 um outside the IP.
- The straps of the re-pinned cores will move with the sizes, and the search should then
  take them from ``clupas.layout.planned_straps`` for every point it judges.
