Pair against the drawn cores
============================

The synthesis carried the schematic's estimates (3 % of each MIM as bottom plate, 10 fF on
each port), while the chain simulates the extracted cores. The core bench held each extracted
core against the synthesis 3.6 to 4.6 degrees apart. We now give the synthesis a model of the
drawn cores fitted to their extraction, and tried to polish the pair against it.

Drawn model
-----------

``python3 -m clupas.drawn`` (at the time of this note ``python3 -m clupas.lattice drawn``)
reads the extracted netlists of the three cores (from
``signoff extract signoff/clupas.toml CELL_core``) and fits each capacitance that the model
carries as a linear term in what the sizes set: the MIM squares' area and perimeter, the switch
width and the arm kind. The fit goes into the sizes file under ``drawn``. ``make drawn`` runs
the whole step. ``lattice_admittance`` takes the record as ``drawn`` and then builds the drawn
core instead of the schematic's estimates. The core bench uses the same function. At the time
of this note the layout's strap estimates (then ``build/layout/straps.json``) went into the
same record, with the A feed as a node of its own; the straps now sit in each cell's record
(``doc/notes/core-layout.rst``).

Fitted over the cores of commit d99d43d:

.. list-table::
   :header-rows: 1

   * - Term
     - Between
     - Fit
     - Largest residual (fF)
   * - plate
     - MIM port and inner node
     - 0.0902 fF/um2 of area, 0.0160 fF/um of perimeter
     - 1.16
   * - bus
     - switch port and inner node
     - 0.202 fF/um of width, 0.39 fF
     - 0.12
   * - inner
     - inner node and ground
     - 0.0180 fF/um2, 0.0060 fF/um, 6.4 fF (series) or 12.0 fF (cross)
     - 1.12
   * - gate
     - gate and ground, half on each switch terminal
     - 0.0306 fF/um, 5.7 fF (series) or 2.5 fF (cross)
     - 1.52
   * - port_a
     - A port and ground
     - 15.1 fF
     - 1.52
   * - port_b
     - B port and ground
     - 0.0055 fF/um2 of the squares on the port, 3.5 fF
     - 1.43
   * - crossing
     - the two cross arms' inner nodes
     - 5.77 fF
     - 0.03
   * - junction
     - each switch terminal and ground
     - 0.0294 fF/um
     - 1.00

The plate term is the metal4 to metal3 overlap that Magic puts beside every MIM square, 4.6 %
of a 27.6 um square. The bottom plates extract at about 0.9 % of the MIM.

The junction term was found on the way. Magic splits every switch into one device per finger,
and their drain and source areas add up to 10 to 15 % more than the schematic's ``AD`` and
``AS``. A one-finger ``.ac`` run of nfet_01v8 at tt gave 1.35 fF/um2 of area and
0.0024 fF/um of ``PD`` at 0 V (the model takes the gate edge off the perimeter), and the fit
converts the difference with those two figures. Capacitances that the model leaves out are
at most 10.2 fF (the A port to the gate of lat45's series switch), because they lie beside the
switch's own gate capacitances.

``test_drawn_calibration_known_answer`` fits two small hand-written netlists whose
capacitances follow known terms, and ``test_missing_or_garbled_extraction_fails`` holds the
failures.

Core bench
----------

``signoff sim signoff/clupas.toml core --corner C --samples 0`` on the committed pair, worst
phase and level against the synthesis with the drawn model:

.. list-table::
   :header-rows: 1

   * - Corner
     - lat180
     - lat90
     - lat45
   * - tt
     - 0.45 deg, 0.04 dB
     - 0.20 deg, 0.12 dB
     - 2.21 deg, 0.36 dB
   * - ss_hot
     - 0.51 deg, 0.07 dB
     - 0.32 deg, 0.19 dB
     - 2.95 deg, 0.41 dB
   * - ss_cold
     - 0.58 deg, 0.05 dB
     - 0.35 deg, 0.14 dB
     - 2.71 deg, 0.39 dB
   * - ff_cold
     - 0.18 deg, 0.06 dB
     - 0.40 deg, 0.14 dB
     - 1.29 deg, 0.36 dB

lat180 and lat90 now hold the rows (1 deg, 0.2 dB) at every corner. lat45 does not. Its
simulated S21 lags the model by a phase that grows with frequency and loses 0.2 to 0.4 dB
less. Both of its switches are wide (336 and 347 um). What was tried on the tt and ff_cold
runs, with no fit of both phase and level:

- the switch symmetrised, since half of the extracted fingers have their drain on the inner
  node, which moved the figures by under 0.3 degrees;
- the switch tables taken at 20 um and scaled, as for one-finger devices, which made the level
  worse;
- scans of every term, of each size and of the switch tables. More terminal capacitance fixes
  the phase and worsens the level, and only less off-state conductance (``g_off``) brings the
  level in.

The level points at the switch's off-state loss in the wide single-instance device of the
switch bench, which the per-finger extracted devices do not show. The switch bench lies
outside this work, so the cause stays open.

Committed pair on the extracted cores
-------------------------------------

The chain on the committed pair and its extracted cores
(``signoff sim signoff/clupas.toml sparam --corner C --samples 0``, the same for
``sparam_cmload``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - Gain (dB)
     - S21 (dB)
   * - tt
     - 4.95
     - 1.04
     - -3.28
   * - ss_hot
     - 5.97
     - 1.37
     - -3.99
   * - ss_cold
     - 5.84
     - 1.18
     - -0.53
   * - ff_cold
     - 4.98
     - 0.90
     - -2.21

The phase row and the phase row into a biased load are met at every CI corner, with
0.03 degrees to spare at ss_hot. The gain row misses at ss_hot. The 3 GHz steps bench reads
10.78 degrees at ss_hot (11.25), and 20 mismatch samples at tt read 4.94 to 4.96 degrees
(``signoff sim signoff/clupas.toml sparam --corner tt``).

Drawn polish
------------

``python3 -m clupas.lattice pair --drawn`` runs the pair's search with the drawn model and the
layout's straps, from one start with CD held at zero, because the layout draws no CD. Run once
(about 6 minutes), it gave:

.. list-table::
   :header-rows: 1

   * - Case
     - Synthesis, no straps
     - Synthesis, layout straps
     - Chain with extracted cores
   * - tt
     - 4.82 deg, 0.764 dB
     - 5.96 deg, 0.855 dB
     - 4.85 deg, 0.831 dB, S21 -3.63 dB
   * - cap_high_slow (ss_hot)
     - 5.15 deg, 1.055 dB
     - 6.48 deg, 1.144 dB
     - 6.21 deg, 1.163 dB, S21 -4.10 dB
   * - ss_cold
     - 5.28 deg, 0.973 dB
     - 6.31 deg, 1.068 dB
     - 5.27 deg, 1.050 dB, S21 -0.55 dB
   * - cap_low_fast (ff_cold)
     - 4.80 deg, 1.054 dB
     - 5.74 deg, 1.068 dB
     - 5.07 deg, 1.044 dB, S21 -2.71 dB

The crossings reached 4.59 to 6.68 degrees and 0.95 to 1.06 dB without straps, and the
worst state's loss at tt fell to 5.84 dB. The cores passed DRC and LVS
(``signoff run signoff/lat90_core.toml`` and the lat45 one), and the chain
(``signoff sim signoff/clupas.toml BENCH --corner C``) read 4.83 to 4.86 degrees over
20 mismatch samples at tt and mu 1.0091 at ff_cold. But the 3 GHz steps bench read
13.17 degrees at ss_hot (8.78 at tt) against 11.25, a row that the committed pair meets, and
the phase row 6.21 degrees at ss_hot, 1.06 degrees above the synthesis, which is lat45's gap
in the core bench. The core bench on these cores read 0.83, 1.60, 1.30 and 0.80 degrees and
0.28, 0.39, 0.31 and 0.23 dB at tt, ss_hot, ss_cold and ff_cold.

The pair was therefore not kept, and the committed pair stays the one synthesised on the
schematic's estimates. Two things must come first:

- the lat45 gap in the core bench, so that the search sees what the chain sees;
- the steps bench's figure in the search, because its error is taken against code 0 with no
  mean removed, which the RMS rows do not charge. On the extracted cores the committed pair
  reads 10.78 degrees at ss_hot (code 7) and the drawn pair 13.17 degrees (code 3).

The layout's straps are larger than the hand estimates (lat45's series arm 1.05 ohm and
0.052 nH against 0.30 ohm and 0.046 nH, and a common A feed of 0.37 ohm and 0.025 nH). They
move the drawn pair's RMS phase error by 1.0 to 1.5 degrees, so lat45's series strap matters
as much as the review estimated.

Reproduction
------------

``python3 -m clupas.lattice pair --check``, run after ``make layout`` and ``make pair-inputs``,
failed on the committed pair in the cells and the cases, while the switch tables matched.
After ``make layout`` the front-end bench simulates lat180's extracted core, so the source
reflection that the search reads is likely no longer the recorded one. This was not checked
further, and ``make sizes-check`` should be run without the layout to tell.

Refit after lat180's dummy crossover
------------------------------------

The series dummy crossover drawn into lat180 later added capacitance that the first fit did
not see, and lat180 then read 1.05 degrees against the model at tt (``signoff sim
signoff/clupas.toml core --corner tt --samples 0``). ``make drawn`` was run again on the
present extraction, and the drawn model's DC return now takes each core's own resistor
(31 kOhm in lat180) where it had taken 20 kOhm for every core. lat180 then reads 0.91 to
0.99 degrees over the four corners, close to the row, and lat90 at most 0.40 degrees. The
model carries the crossing coupling of the cross arms only, and lat180's series crossover
is left to the fitted ground terms. lat45 still misses, as above.

Cause of lat45's gap
--------------------

The gap came from the switch bench, which simulated each switch as one device of many
fingers, while the extraction gives one device a finger, and the kit's model gives each
instance one body resistor network. ``switch-characterisation.rst`` has the figures and the
fix, and ``pair-with-finger-switches.rst`` the pair synthesised on the corrected model.
