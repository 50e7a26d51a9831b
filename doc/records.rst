Model records
=============

Three records run the model of errors and noise (``clupas/model.py``) on the block files
that the model bench leaves in ``build/model/CORNER`` (``signoff sim signoff/clupas.toml
model --corner CORNER --samples 0``): the LNA and the interstage amplifier as two-ports with
their noise parameters, and the lattice switch in both states, from 0.5 to 6 GHz, with the
lattices from ``clupas/lattice_sizes.json`` on the drawn cores' model and without straps.
The model held the transistors' RMS phase error within 0.26 degree at the four CI corners
(``doc/notes/model-bench.rst``). It reads 0.26 degree low at ss_hot, so its figures there
are slightly optimistic.

Each target runs the model bench at tt and ss_hot first (``make model-blocks``), then writes
its figures to ``build/records/`` and its picture to ``doc/``. All three were run on commit
3290b9b, one after another on one thread, with the cores drawn (``make layout``).

Coil Q
------

``make coil-q`` (57 s) sets every coil's Q at 3 GHz, the input coil's included, from 6 to 30,
at tt and ss_hot.

.. image:: record_coil_q.png

.. list-table::
   :header-rows: 1

   * - Q
     - tt phase, gain
     - ss_hot phase, gain
     - Noise figure, tt and ss_hot
     - S21, tt and ss_hot
   * - 6
     - 6.98 deg, 0.74 dB
     - 6.97 deg, 1.01 dB
     - 6.68, 7.12 dB
     - 2.58, 2.85 dB
   * - 10
     - 5.79 deg, 0.87 dB
     - 5.88 deg, 1.09 dB
     - 5.65, 6.12 dB
     - 5.83, 5.76 dB
   * - 12
     - 5.48 deg, 0.92 dB
     - 5.64 deg, 1.12 dB
     - 5.59, 6.06 dB
     - 6.07, 5.99 dB
   * - 14
     - 5.26 deg, 0.96 dB
     - 5.96 deg, 1.14 dB
     - 5.55, 6.01 dB
     - 6.23, 6.15 dB
   * - 20
     - 4.87 deg, 1.04 dB
     - 6.54 deg, 1.21 dB
     - 5.47, 5.93 dB
     - 6.52, 6.45 dB
   * - 30
     - 5.03 deg, 1.11 dB
     - 7.03 deg, 1.28 dB
     - 5.42, 5.86 dB
     - 6.74, 6.67 dB

The pair is tuned for Q 12, where the coils' loss flattens the arms' resonances. At Q 8 the
phase row misses at both corners, and at Q 6 the noise figure and S21 miss too. Above Q 14
the phase row misses at ss_hot, from Q 20 the gain row too, and at Q 30 the input return loss
reads 9.99 dB there, because the sharper resonances that the MIM-high corner pulls into the
band are no longer damped. Coils from Q 10 to 14 keep every row at both corners, so the
coils' Q is as much a design value as their inductance.

Sweep
-----

``make sweep`` (60 s) takes the eight codes from 0.5 to 6 GHz at tt
(``build/records/sweep_tt.csv``).

.. image:: record_sweep.png

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - RMS phase (deg)
     - RMS gain (dB)
     - Least S21 (dB)
     - Worst S11 (dB)
     - Worst noise figure (dB)
   * - 1.5
     - 14.1
     - 3.20
     - -12.6
     - -9.9
     - 12.9
   * - 2.0
     - 5.48
     - 0.92
     - 6.76
     - -15.1
     - 5.39
   * - 3.0
     - 2.65
     - 0.81
     - 8.85
     - -14.4
     - 4.95
   * - 4.0
     - 4.41
     - 0.92
     - 6.07
     - -18.0
     - 5.59
   * - 4.5
     - 9.19
     - 1.66
     - 2.90
     - -9.2
     - 6.11
   * - 5.0
     - 16.4
     - 1.98
     - -0.44
     - -5.4
     - 6.86

The band is held from 2 to 4 GHz only. Below 2 GHz the input coil and the coupling MIMs
roll the gain off and the match goes, and above 4 GHz the lattices' steps leave their
design values, so S21 falls under 3 dB at 4.5 GHz and the phase error doubles.

Yield
-----

``make yield`` (66 s) draws 200 samples at tt and 200 at ss_hot with seed 1. Each sample
spreads the components by the assumed one-sigma values below, and the yield of a row is the
share of samples that meets it.

.. list-table::
   :header-rows: 1

   * - Component
     - Spread, one sigma
     - Per
   * - MIM density
     - 3.7 % (the kit's 11 % corners as three sigma)
     - die, at tt only
   * - Each arm's MIM
     - 0.5 %
     - arm
   * - Each arm's coils
     - 2 %
     - arm
   * - Coil Q
     - 10 %
     - die
   * - Switch on-resistance
     - 5 %
     - die, at tt only
   * - Amplifier gain
     - 0.3 dB
     - amplifier, at tt only

At ss_hot the kit's own devices already sit at the corner, so only the coils and each arm's
MIM spread there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase row
     - Gain row
     - Noise figure
     - S21
     - Input return loss
     - Every row
   * - tt
     - 95.0 %
     - 99.5 %
     - 100 %
     - 100 %
     - 100 %
     - 94.5 %
   * - ss_hot
     - 58.0 %
     - 99.0 %
     - 100 %
     - 100 %
     - 100 %
     - 57.5 %

.. image:: record_yield.png

The phase row sets the yield. At ss_hot the chain sits 0.10 degree under its 6 degree limit
(5.90 degrees in CI) and the model 0.36 degree under it, so almost half of the samples pass
over. The coils' spread moves each lattice's resonances apart, which the pair's search has no
margin for at the MIM-high corner. The yield figures are the model's, with its assumed
spreads, and no transistor-level Monte Carlo of the coils stands behind them.
