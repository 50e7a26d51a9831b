Model records
=============

Three records run the model of errors and noise (``clupas/model.py``) on the block files
that the model bench leaves in ``build/model/CORNER`` (``signoff sim signoff/clupas.toml
model --corner CORNER --samples 0``): the LNA and the interstage amplifier as two-ports with
their noise parameters, and the lattice switch in both states, from 0.5 to 6 GHz, with the
lattices from ``clupas/lattice_sizes.json`` on the drawn cores' model and without straps.
The model carries the same pi coils, links and straps as the chain, and held the
transistors' RMS phase error within 0.17 degree at the four CI corners (CI on commit 43745c7).

Each target runs the model bench at tt and ss_hot first (``make model-blocks``), then writes
its figures to ``build/records/`` and its picture to ``doc/``. All three were run on commit
e64ac60, one after another, with the cores drawn (``make layout``).

Coil Q
------

``make coil-q`` sets every coil's Q at 3 GHz, the input coil's and the links' included, from
6 to 30, at tt and ss_hot.

.. image:: record_coil_q.png

.. list-table::
   :header-rows: 1

   * - Q
     - tt phase, gain
     - ss_hot phase, gain
     - Noise figure, tt and ss_hot
     - S21, tt and ss_hot
   * - 6
     - 3.54 deg, 0.48 dB
     - 3.47 deg, 0.57 dB
     - 9.99, 10.55 dB
     - -4.88, -4.42 dB
   * - 10
     - 2.57 deg, 0.41 dB
     - 2.80 deg, 0.52 dB
     - 7.81, 8.48 dB
     - -0.25, 0.01 dB
   * - 12
     - 2.56 deg, 0.41 dB
     - 2.75 deg, 0.52 dB
     - 7.29, 7.99 dB
     - 1.08, 1.25 dB
   * - 14
     - 2.56 deg, 0.41 dB
     - 2.76 deg, 0.53 dB
     - 6.93, 7.64 dB
     - 2.08, 2.17 dB
   * - 20
     - 2.67 deg, 0.43 dB
     - 2.88 deg, 0.54 dB
     - 6.35, 7.05 dB
     - 3.78, 3.37 dB
   * - 30
     - 2.95 deg, 0.45 dB
     - 3.04 deg, 0.56 dB
     - 6.21, 6.77 dB
     - 4.57, 4.15 dB

The phase and gain rows hold from Q 6 to 30 at both corners, with the links absorbing the
coils' capacitance. The noise figure and S21 follow the coils' loss, and S21 reaches 3 dB at
both corners only from about Q 18. The input return loss falls as Q rises (11.0 to 8.2 dB at
tt), because the input coil's loss helps the match.

Sweep
-----

``make sweep`` takes the eight codes from 0.5 to 6 GHz at tt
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
     - 12.9
     - 3.52
     - -24.0
     - -4.3
     - 23.5
   * - 2.0
     - 2.46
     - 0.38
     - 1.08
     - -10.5
     - 7.29
   * - 3.0
     - 1.09
     - 0.39
     - 7.64
     - -10.5
     - 5.34
   * - 4.0
     - 2.20
     - 0.20
     - 2.19
     - -12.7
     - 6.66
   * - 4.5
     - 3.41
     - 1.32
     - -5.57
     - -5.5
     - 8.89
   * - 5.0
     - 9.18
     - 5.07
     - -19.3
     - -3.0
     - 16.1

The phase and gain errors hold over the band, and S21 peaks near 3 GHz and falls to about
1 and 2 dB at the band edges, where the front end's gain is lowest.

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
     - 99.5 %
     - 100 %
     - 0 %
     - 0.5 %
     - 56.0 %
     - 0 %
   * - ss_hot
     - 98.5 %
     - 100 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %

.. image:: record_yield.png

The phase and gain rows hold in nearly every sample. The noise figure, S21 and the input
return loss miss at both corners already without spread (``signoff/pending``), so no sample
meets every row. The yield figures are the model's, with its assumed spreads, and no
transistor-level Monte Carlo of the coils stands behind them.
