Pair on the per-finger switch model
===================================

Once the switch bench simulated each switch one device a finger
(``switch-characterisation.rst``), the drawn model followed every extracted core to within
1 degree, and the model's figures for the committed pair came within 0.1 degree and 0.02 dB
of the chain's at the four CI corners (5.92 deg and 1.36 dB at ss_hot against the chain's
5.97 deg and 1.35 dB). The search could then be trusted where the earlier attempts could
not, so the pair was synthesised again against the drawn model with the layout's straps.

Changes to the search
---------------------

- The steps bench's figure is in the cost. Each case now reports the worst code's step
  against code 0 at 3 GHz, with no mean taken off, as ``benches/steps.py`` measures it. At
  CI's corners, without straps, it is held to 10.3 degrees (``STEP_BUDGET``), because the
  chain read 0.3 to 0.55 degrees below the model there.
- The pair's coils are held to 20 nH (``COIL_MAX``), as lat180's are. The first search
  without that bound put 51 nH on lat90's cross arms, which no drawn coil of Q 12 would give
  near the band.
- ``EVERY_WEIGHT`` went from 0.5 to 0.1. It weighs the worst ratio of every case, straps and
  crossings included, beside the worst of CI's corners without straps. At 0.5 the search
  held the strapped cases better, but left CI's corners at 5.94 degrees and 1.19 dB at
  ss_hot in the model, too close to the rows to survive the extraction.

Each run is ``python3 -m clupas.lattice pair --drawn`` (one start, fixed counts, about
4 to 5 minutes). The search is repeatable on one machine, but the BLAS thread count changes
its last digits: a run with one thread ended at 1.1825 and a run with the default threads at
1.1884, on points a fraction of a percent apart.

Result
------

Sizes (nH, fF, um):

.. list-table::
   :header-rows: 1

   * - Cell
     - lx
     - cx
     - ly
     - cy
     - Series switch
     - Cross switch
   * - lat90 before
     - 2.452
     - 3076.9
     - 7.602
     - 615.6
     - 202.0
     - 26.8
   * - lat90
     - 2.602
     - 3394.7
     - 8.907
     - 640.9
     - 112.4
     - 35.5
   * - lat45 before
     - 1.116
     - 7406.5
     - 11.028
     - 205.8
     - 335.6
     - 347.2
   * - lat45
     - 1.136
     - 7910.9
     - 8.497
     - 209.2
     - 362.4
     - 577.1

The model, without straps, and the chain with the cores drawn and extracted
(``signoff sim signoff/clupas.toml sparam|steps --corner C --samples 0``, steps at ss_hot only):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model phase, gain, steps
     - Chain phase, gain
     - Chain S21
   * - tt
     - 5.48 deg, 0.92 dB, 7.3 deg
     - 5.51 deg, 0.91 dB
     - 6.01 dB
   * - ss_hot
     - 5.63 deg, 1.12 dB, 10.3 deg
     - 5.90 deg, 1.13 dB, steps 9.91 deg
     - 5.83 dB
   * - ss_cold
     - 5.59 deg, 1.12 dB, 6.7 deg
     - 5.54 deg, 1.10 dB
     - 8.69 dB
   * - ff_cold
     - 4.49 deg, 0.99 dB, 5.1 deg
     - 4.49 deg, 0.96 dB
     - 6.07 dB

The gain row is met at every CI corner with the extracted cores, for the first time, and
the phase, steps and S21 rows with it. The noise figure read 6.05 dB at ss_hot and mu
1.006 at ff_cold (``noise`` and ``stability`` benches). The phase row keeps only 0.10 degree
at ss_hot, where the chain reads 0.27 degree above the model, which is more than at the other
corners. The worst state's loss at tt is 6.6 dB in the model (6.5 dB before), so S21 barely
moved.

What stays open
---------------

- With the layout's strap estimates, which the extraction does not carry, the model gives
  7.1 to 7.5 degrees at CI's corners (the committed pair before gave 6.4 to 7.7). The straps
  of lat45's large series MIM set this, and only a layout with shorter straps or a smaller
  series MIM will move it.
- At the crossings the model reads up to 6.97 degrees and 1.24 dB (ff_hot_lv) and up to
  15.2 degrees of steps error (cap_low_slow, MIMs low at ss_hot). No crossing is a CI
  corner, and the steps bench is not among the crossing benches.
- lat180 keeps the sizes it was given with the one-device switch model. Sized again on the
  per-finger model (``python3 -m clupas.lattice size180``), it would move to 8.876 nH and
  662 fF and raise the front end's worst margin (ff_hot_lv, MIMs low) from -5.16 to
  -4.40 dB. It was kept, because the front end's match and noise were verified around the
  drawn lat180, and ``size180 --keep`` records its figures on the new switch tables.

Failures found on the way
-------------------------

- ``clupas/lattice.py`` defined ``CROSSINGS`` twice. The second one, the two crossings that
  lat180's objective takes, shadowed the pair's five, so the pair's record kept switch
  tables for two crossings only and every test that reads the recorded cases failed. Fix:
  lat180's list is ``CROSSINGS_180``.
- The LNA and interstage two-ports in ``tests/cases`` dated from before the LNA's feedback
  resistor went from 257 to 232 ohm, so ``test_lat180_front_end_at_tt`` agreed with the
  record only because the record was as old. Fix: both files copied again from
  ``build/design`` (``amp_stability`` at tt), and lat180's figures recorded on them with
  ``size180 --keep``.
- The cell Touchstones in ``tests/cases`` came from the schematic cores, which now differ
  from the per-finger switch model. Fix: they are the core bench's output on the extracted
  cores, and the test holds them against the drawn model, as the core bench does.
