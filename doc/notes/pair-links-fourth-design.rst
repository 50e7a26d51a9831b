Pair with links, fourth design
==============================

The third design with links (``pair-links-third-design.rst``) met the targets at CI's
corners but not with a link 5 % off, and a lower load on the interstage output fixed that
when judged. The fourth design searches the pair with that load in place. It is a model
design only, and the one that ``pair-topology-proposal.rst`` proposes.

The run was ``python3 -m clupas.pair --search-links in mid out --link-tolerance 0.05
--isamp-shunt 1000 --evaluations 2000`` at commit a279426, on the first links design's
sizes file with its own straps and starting from the third design alone: 6001
evaluations. The 1000 ohm resistor across the interstage output stands in the model for
load resistors of 127 ohm in place of 170 ohm.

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
     - 2.567
     - 3849.4
     - 9.710
     - 789.2
     - 67.1
     - 226.6
   * - lat45
     - 1.255
     - 6537.2
     - 8.014
     - 272.1
     - 357.1
     - 147.7
   * - links in, mid, out
     - 2.213, 2.213, 0.824
     -
     -
     -
     -
     -

Model figures (``python3 -m clupas.pair --judge --isamp-shunt 1000``, straps of the first
links design's layout), RMS phase error in degrees and RMS gain error in dB:

.. list-table::
   :header-rows: 1

   * - Case
     - Straps
     - Straps, L x 1.5
     - One link 5 % off, worst
     - S21 (dB)
     - Pair loss (dB)
     - Steps (deg)
   * - tt
     - 2.76, 0.63
     - 2.93, 0.61
     - 2.81, 0.81
     - -4.63
     - 5.98
     - 3.48
   * - ss_hot
     - 3.12, 0.77
     - 3.09, 0.74
     - 3.69, 1.00
     - -5.26
     - 6.42
     - 5.71
   * - ss_cold
     - 3.13, 0.68
     - 3.31, 0.70
     - 3.30, 0.86
     - -1.91
     - 6.06
     - 2.86
   * - ff_cold
     - 2.39, 0.68
     - 2.54, 0.63
     - 2.99, 0.71
     - -4.47
     - 6.35
     - 4.49
   * - ff_hot_lv
     - 4.92, 0.88
     - 4.94, 0.84
     -
     - -10.33
     - 7.11
     - 5.85
   * - ss_hot_plow
     - 5.30, 0.88
     - 5.30, 0.85
     -
     - -8.99
     - 6.98
     - 6.62
   * - ss_cold_plow
     - 3.46, 0.77
     - 3.52, 0.73
     -
     - -5.50
     - 6.67
     - 5.78
   * - ff_hot_phigh
     - 2.99, 0.57
     - 3.17, 0.58
     -
     - -6.39
     - 6.18
     - 3.80
   * - ff_cold_phigh
     - 4.38, 0.78
     - 4.54, 0.80
     -
     - -0.72
     - 5.63
     - 5.99

Every CI corner meets the targets with a link 5 % off, with at least 1.8 degrees and
0.10 dB to spare, and every crossing stays within 6 degrees and 1.2 dB. Without the load
change the same sizes read 2.64 to 4.87 degrees and 0.65 to 1.07 dB, and the load costs
0.73 to 1.10 dB of S21. Other checks at CI's corners:

- each link 10 % off: up to 4.42 degrees and 1.27 dB (ss_hot, ``in`` 10 % low);
- every link 0.25 nH longer, as leads would make it: up to 6.50 degrees (ff_cold), so the
  leads must be counted in each link's inductance;
- the lattice coils 2 % off together: up to 3.14 degrees and 0.89 dB;
- coil Q 10 in place of 12: up to 3.04 degrees and 0.76 dB.
