Pair with links, second design
==============================

The first design with links (``pair-links-first-design.rst``) met the targets but lost
them with one link 5 % off. For the second design the search also judged every link
10 % low and 10 % high, alone, at CI's four corners, as terms weighted like the crossings.
It is a model design only.

The run was ``python3 -m clupas.pair --search-links in mid out --link-tolerance 0.1
--evaluations 2000``, on the first design's sizes file with its own straps and starting
from it alone (``--start``), at commit 1349c1c: 2000 simplex evaluations and two polish
rounds of 2000, 6001 in all. The spread links took their capacitances from their own
inductance there, so a spiral 10 % off could change its turns in the search.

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
     - 2.477
     - 3564.7
     - 9.900
     - 731.5
     - 83.5
     - 175.7
   * - lat45
     - 1.232
     - 6814.1
     - 8.013
     - 262.0
     - 342.6
     - 224.1
   * - links in, mid, out
     - 2.212, 2.213, 0.880
     -
     -
     -
     -
     -

Model figures with the straps of the first design's layout, then with 1.5 times their
inductance (``python3 -m clupas.pair --judge``):

.. list-table::
   :header-rows: 1

   * - Case
     - Straps
     - Straps, L x 1.5
     - Pair loss (dB)
     - Steps (deg)
   * - tt
     - 3.88, 0.84
     - 3.95, 0.81
     - 6.15
     - 6.77
   * - ss_hot
     - 4.64, 0.98
     - 4.67, 0.95
     - 6.60
     - 8.42
   * - ss_cold
     - 3.73, 0.87
     - 3.75, 0.88
     - 6.27
     - 5.55
   * - ff_cold
     - 3.61, 0.78
     - 3.73, 0.74
     - 6.28
     - 7.74
   * - ff_hot_lv
     - 6.37, 0.90
     - 6.38, 0.86
     - 6.79
     - 8.81
   * - ss_hot_plow
     - 6.72, 1.06
     - 6.71, 1.03
     - 6.75
     - 9.45
   * - ss_cold_plow
     - 4.81, 0.95
     - 4.85, 0.92
     - 6.54
     - 8.64
   * - ff_hot_phigh
     - 3.73, 0.69
     - 3.88, 0.70
     - 5.97
     - 6.64
   * - ff_cold_phigh
     - 4.25, 0.92
     - 4.43, 0.94
     - 5.59
     - 3.62

CI's corners keep their targets, but two crossings rose above 6 degrees, and the links'
spread barely improved: one link 5 % off with its spiral kept still gives 5.71 degrees and
1.27 dB at ss_hot. A weight of 0.3 on the spread let the search trade it against the
crossings, and the spirals' turns changing with the spread made that term jump. The third
design holds the spread to the corners' targets and keeps each spiral's capacitance.
