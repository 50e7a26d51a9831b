Pair over every corner and crossing, with straps
================================================

The pair is now synthesised against eleven cases: tt, the four MIM and switch crossings, ss_cold
and the five crossing corners of ``design/crossings.toml`` (ff_hot_lv, ss_hot_plow and
ss_cold_plow with MIMs low, ff_hot_phigh and ff_cold_phigh with MIMs high). Each case takes the
switch tables and the front end's output reflection simulated at its own corner. Every case is
judged twice, with the estimated straps and without them, because the schematic and the
extracted cores carry none while the silicon does.

Straps
------

Each arm's strap sits in series with its MIM branch (switch, MIM). Its resistance and
inductance are read from ``straps`` in ``clupas/lattice_sizes.json`` by cell and arm kind, so
figures from the drawn geometry can replace them without touching the code. The first values
are estimates for one met4 strap from the port to the MIM array, at 47 mohm per square plus
about 0.05 ohm of via arrays, with the inductance of a flat strip of that length and width
(Grover's formula).

.. list-table::
   :header-rows: 1

   * - Arm
     - Strap
     - R (ohm)
     - L (nH)
   * - lat90 series (3.2 pF)
     - 55 by 15 um
     - 0.22
     - 0.028
   * - lat45 series (7 pF)
     - 80 by 15 um
     - 0.30
     - 0.046
   * - cross arms, both cells
     - 40 by 10 um
     - 0.24
     - 0.020

On the five-case pair these straps moved the RMS phase error by up to 1.1 degrees
(cap_high_slow 5.99 to 6.90 degrees, ff_hot_phigh 6.06 to 7.03), more than the 0.65 degrees
that the review estimated for 0.05 nH per branch, because lat45's series branch is also the
largest. ``test_estimated_straps_move_pair_error`` holds that the recorded straps move the
recorded pair by more than 0.2 degrees, and the known-answer tests hold the strap arithmetic.

Search
------

The first stage is the Nelder-Mead search from the design equations, as before, on the five
MIM and switch crossings without straps. A second stage minimises, by SLSQP on the epigraph,
the worst error ratio of CI's four corners without straps plus half the worst ratio of all
22 judgements, with the worst state's loss at tt held to 7.0 dB at 2 GHz and 4.05 dB at 4 GHz.
CI's corners are held to 5.6 degrees and 1.12 dB rather than to the 5.0 degree and 1.05 dB
budget, because they bind the chain's rows and the budget is out of reach (below). The
refinement starts twice, from the first stage's end and from the five-case pair, which is kept
in the code as a fixed start, and the better end is taken.

Results
-------

From ``python3 -m clupas.lattice pair`` (``python3 -m clupas.lattice report`` prints them).
Loss is the worst state's at 2 and 4 GHz.

.. list-table::
   :header-rows: 1

   * - Case
     - Phase, straps (deg)
     - Gain, straps (dB)
     - Phase, none (deg)
     - Gain, none (dB)
     - Loss, none (dB)
   * - tt
     - 5.27
     - 0.797
     - 4.78
     - 0.811
     - 7.06, 4.06
   * - cap_high_slow
     - 6.36
     - 1.139
     - 5.58
     - 1.148
     - 6.93, 4.76
   * - cap_low_fast
     - 4.42
     - 1.030
     - 4.40
     - 1.164
     - 8.11, 3.46
   * - cap_high_fast
     - 6.10
     - 0.752
     - 6.29
     - 0.761
     - 5.53, 3.66
   * - cap_low_slow
     - 6.48
     - 1.080
     - 6.36
     - 1.201
     - 9.09, 4.59
   * - ss_cold
     - 5.60
     - 0.935
     - 5.80
     - 0.945
     - 6.16, 4.49
   * - ff_hot_lv
     - 6.07
     - 1.159
     - 5.39
     - 1.281
     - 9.38, 3.85
   * - ss_hot_plow
     - 5.97
     - 1.137
     - 5.32
     - 1.257
     - 9.13, 4.48
   * - ss_cold_plow
     - 4.65
     - 1.107
     - 4.40
     - 1.238
     - 8.54, 4.13
   * - ff_hot_phigh
     - 6.35
     - 1.144
     - 5.53
     - 1.153
     - 6.96, 4.18
   * - ff_cold_phigh
     - 5.83
     - 0.814
     - 6.04
     - 0.824
     - 5.60, 3.85

The chain on the regenerated cores (``signoff sim signoff/clupas.toml sparam --corner C``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase (deg)
     - Gain (dB)
     - S21 (dB)
     - Synthesis without straps
     - Chain less synthesis (deg)
   * - tt
     - 4.74
     - 0.811
     - -3.81
     - 4.78, 0.811
     - -0.04
   * - ss_hot
     - 5.70
     - 1.127
     - -4.45
     - 5.58, 1.148
     - +0.12
   * - ss_cold
     - 5.77
     - 0.939
     - -1.07
     - 5.80, 0.945
     - -0.03
   * - ff_cold
     - 4.47
     - 1.160
     - -2.79
     - 4.40, 1.164
     - +0.07

The chain and the synthesis now agree within 0.12 degrees at every CI corner, and within
0.27 degrees at the crossings (``make crossings``, ``doc/crossings.rst``): 5.41 against 5.39
degrees at ff_hot_lv, 5.24 against 5.32 at ss_hot_plow, 4.38 against 4.40 at ss_cold_plow,
5.26 against 5.53 at ff_hot_phigh and 6.18 against 6.04 at ff_cold_phigh. Before, the chain
read 6.34 degrees at ss_hot against 5.99 from the synthesis, and it missed the phase row
there, because the cores had been regenerated since the pair was chosen.

20 mismatch samples at tt read 4.45 to 4.88 degrees
(``signoff sim signoff/clupas.toml sparam --corner tt --samples 20``). Run the same way at the
other corners, which the row does not ask for, they read at most 5.98 degrees at ss_hot and
6.04 degrees at ss_cold (one sample of 20 over 6 degrees).

Other rows on the new cores (``signoff sim signoff/clupas.toml BENCH --corner C``): the steps
bench's worst code error is 8.50 degrees at tt, 10.24 at ss_hot, 6.96 at ss_cold and 6.87 at
ff_cold (11.25 degrees), the chain's mu is at least 1.0089 (ff_cold), the core bench holds the
synthesis to 0.88 degrees and 0.12 dB (ss_hot), and the phase row into a load biased at 0.9 V
reads as the phase row.

Out of reach
------------

The budget of 5.0 degrees and 1.05 dB at every case is not met. The worst figures are
6.48 degrees (cap_low_slow with straps) and 1.28 dB (ff_hot_lv without straps).
``test_chosen_sizes_hold_at_mim_corners`` stays a listed miss. What was tried:

- Nelder-Mead from the equations over all 22 judgements (three starts of 2500 evaluations):
  cost 1.40, about 7 degrees at the worst case.
- SLSQP over all 22 judgements against the budget alone, from the five-case pair: worst
  ratio 1.30 after 60 iterations (6.5 degrees and 1.37 dB), and from the equations 11.6
  degrees after 150 iterations.
- CI's four corners alone, without straps: their own floor is near 5.7 degrees and 1.19 dB
  at cap_high_slow, so the budget is out of reach even there.
- Raising the loss held at tt from 7.0 to 7.1 dB lowered no gain error (1.216 dB at
  cap_high_slow after 60 iterations).
- The refinement from the first stage's end alone (CI's gain held at 1.15 dB, and again at
  1.12 dB) ends with 1.22 to 1.24 dB at cap_high_slow or cap_low_fast without straps, and
  the chain would miss its gain row. From the five-case pair it reaches the figures above.

The gain error at the MIM extremes trades against the worst state's loss, and the MIM spread
of 11 % each way against fixed coils sets it near 1.15 to 1.25 dB with this source. The pair's
worst-state loss at tt rose from 7.01 to 7.06 dB at 2 GHz and from 4.02 to 4.06 dB at 4 GHz,
slightly past the 7.0 and 4.05 dB that the refinement holds, where its last iteration ended.
