Pair with links, third design
=============================

The third design with links holds each link 5 % low and 5 % high, alone and with its
spiral's capacitance kept, to the same 5.5 degree and 1.1 dB targets as CI's corners
themselves. It is a model design only.

The run was ``python3 -m clupas.pair --search-links in mid out --link-tolerance 0.05
--evaluations 2000`` at commit 9244e8b, on the first links design's sizes file with its own
straps and starting from it alone: 6001 evaluations, about 17 minutes. Each evaluation
judges 33 cases (CI's four corners, six link spreads at each, and the five crossings).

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
     - 2.438
     - 3599.2
     - 9.434
     - 732.6
     - 86.4
     - 194.5
   * - lat45
     - 1.240
     - 6549.1
     - 8.013
     - 262.8
     - 313.5
     - 225.9
   * - links in, mid, out
     - 2.213, 2.213, 0.856
     -
     -
     -
     -
     -

Model figures (``python3 -m clupas.pair --judge``, straps of the first links design's
layout), RMS phase error in degrees and RMS gain error in dB:

.. list-table::
   :header-rows: 1

   * - Case
     - Straps
     - Straps, L x 1.5
     - One link 5 % off, worst
     - Pair loss (dB)
     - Steps (deg)
   * - tt
     - 3.48, 0.81
     - 3.62, 0.78
     - 4.42, 1.03
     - 6.05
     - 6.22
   * - ss_hot
     - 4.57, 0.95
     - 4.59, 0.92
     - 5.61, 1.24
     - 6.49
     - 7.82
   * - ss_cold
     - 3.69, 0.89
     - 3.71, 0.91
     - 4.64, 1.11
     - 6.16
     - 4.97
   * - ff_cold
     - 3.25, 0.86
     - 3.36, 0.82
     - 3.35, 0.89
     - 6.46
     - 7.19
   * - ff_hot_lv
     - 5.82, 1.00
     - 5.83, 0.96
     -
     - 7.01
     - 8.23
   * - ss_hot_plow
     - 6.12, 1.03
     - 6.11, 1.00
     -
     - 6.91
     - 8.96
   * - ss_cold_plow
     - 4.31, 0.94
     - 4.34, 0.89
     -
     - 6.72
     - 8.11
   * - ff_hot_phigh
     - 3.70, 0.72
     - 3.85, 0.74
     -
     - 5.99
     - 6.00
   * - ff_cold_phigh
     - 4.49, 0.95
     - 4.66, 0.97
     -
     - 5.49
     - 3.03

CI's corners meet the targets with 0.9 degree and 0.15 dB to spare, and the straps'
inductance at 1.5 times moves nothing by more than 0.15 degree. The spread of the links
still breaks the targets at ss_hot (5.61 degrees with ``mid`` 5 % high, 1.24 dB with ``in``
5 % low) and ss_hot_plow reads 6.12 degrees. The simplex could not trade this away with the
pair's own sizes: the spread terms ended near 1.1 of their targets in all three designs.

The interstage output is the lever that can. A resistor of 1000 ohm across the interstage
output in the model (``isamp_shunt_ohm``, the same as taking each 170 ohm load resistor to
about 127 ohm) brings the worst link spread at CI's corners to 3.57 degrees and 0.97 dB,
with the nominal figures at 3.10 to 3.45 degrees and 0.70 to 0.95 dB, and costs 0.8 to
1.5 dB of S21. Those figures were judged with this design's sizes, not searched with the
shunt, which the fourth design does (``pair-links-fourth-design.rst``).
