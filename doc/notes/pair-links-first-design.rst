Pair with links, first design
=============================

The first design of the topology that ``pair-topology-proposal.rst`` proposes: a pi coil in
each line between the interstage amplifier and lat90 (``in``), between lat90 and lat45
(``mid``) and between lat45 and the output MIMs (``out``). It is a model design only, and
nothing of it is built.

The run was ``python3 -m clupas.pair --search-links in mid out`` at commit 4ade820, the
search of ``pair-with-pi-coils.rst`` with the three links' inductances as three more
variables (0.8 to 6 nH, starting at 2.0, 2.5 and 1.0 nH). It took the same four starts and
18004 evaluations. The best start was the pair signed off before the pi coils (cost 1.16
after 3000 evaluations, against 1.47 to 1.57 from the design equations). The run used the
straps of that pair's layout. The layout of the new sizes, drawn by the Magic script on a
copy of the sizes file, gives lat90 0.637 ohm and 26.9 pH (series) and 1.104 ohm and
50.6 pH (cross), lat45 0.823 ohm and 42.8 pH and 1.657 ohm and 86.5 pH, and the figures
below are judged with them (``python3 -m clupas.pair --judge``).

.. list-table::
   :header-rows: 1

   * - Cell or link
     - lx (nH)
     - cx (fF)
     - ly (nH)
     - cy (fF)
     - Series switch (um)
     - Cross switch (um)
   * - lat90
     - 2.528
     - 3582.0
     - 9.602
     - 718.6
     - 87.9
     - 209.3
   * - lat45
     - 1.246
     - 6536.8
     - 8.029
     - 268.4
     - 361.1
     - 180.0
   * - links in, mid, out
     - 2.213, 2.213, 0.821
     -
     -
     -
     -
     -

Model figures (RMS phase error in degrees, RMS gain error in dB), with the straps, then
with 1.5 times their inductance:

.. list-table::
   :header-rows: 1

   * - Case
     - Straps
     - Straps, L x 1.5
     - Pair loss (dB)
     - Steps (deg)
   * - tt
     - 3.52, 0.86
     - 3.53, 0.83
     - 5.81
     - 6.61
   * - ss_hot
     - 4.64, 1.03
     - 4.65, 1.01
     - 6.23
     - 9.14
   * - ss_cold
     - 3.89, 0.91
     - 3.89, 0.89
     - 5.90
     - 6.41
   * - ff_cold
     - 2.82, 0.75
     - 2.94, 0.70
     - 6.27
     - 5.91
   * - ff_hot_lv
     - 5.27, 0.91
     - 5.29, 0.87
     - 6.89
     - 8.29
   * - ss_hot_plow
     - 5.57, 1.05
     - 5.57, 1.03
     - 6.80
     - 8.84
   * - ss_cold_plow
     - 3.84, 0.92
     - 3.88, 0.90
     - 6.56
     - 7.07
   * - ff_hot_phigh
     - 3.83, 0.74
     - 3.82, 0.72
     - 5.91
     - 7.36
   * - ff_cold_phigh
     - 4.45, 0.86
     - 4.62, 0.88
     - 5.33
     - 3.85

The targets of 5.5 degrees and 1.1 dB hold at every CI corner, and the crossings stay
within 6 degrees and 1.2 dB. The design is sensitive to its links, though. With one link's
inductance 5 % off and its spiral's capacitance kept, the worst case at ss_hot is
5.57 degrees (``mid`` 5 % high) and 1.36 dB (``in`` 5 % low), and at 10 % it is
6.56 degrees and 1.68 dB. A spiral's inductance and its leads can't be held that closely,
so the links' spread became part of the search (``pair-links-second-design.rst``).
