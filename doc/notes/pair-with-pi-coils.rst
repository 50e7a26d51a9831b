Pair searched again with the pi coils
=====================================

With every coil a pi model of its planned spiral, the pair of
``pair-with-finger-switches.rst`` reads about 25 degrees and 2.8 dB at CI's corners, and
``error-split.rst`` puts almost all of it on the pair's coil capacitance and on the
interstage output. We searched the pair again in the present topology, with the coils'
capacitance and the straps at full weight.

The search
----------

``python3 -m clupas.pair`` (``clupas/pair.py``) judges a pair exactly as the model does: the
front end of the model's block files (input coil, LNA, lat180 in both states, isamp) at
each corner, then lat90, lat45 and the output MIMs on the drawn model with each cell's
straps. It minimises, over 2 to 4 GHz and the eight codes:

- the smooth worst ratio over CI's four corners of the RMS phase error to 5.5 degrees, the
  RMS gain error to 1.1 dB and the steps figure (worst code against code 0 at 3 GHz) to
  10.3 degrees;
- plus 0.3 times the smooth worst ratio over the five crossings of the phase error to
  6 degrees and the gain error to 1.2 dB;
- plus 0.5 per dB of the pair's worst-state loss in place beyond 7 dB at CI's corners.

It starts from the pair signed off before the pi coils and from the design equations with
three cross-arm scales, runs 3000 simplex evaluations from each, and polishes the best end
twice with 3000 more. Counts, never time, end it, and numpy runs on one thread. The 18004
evaluations take about 13 minutes, and ``python3 -m clupas.pair --check`` at commit c77b42c
gave the same pair again from the straps that the record keeps. The switch widths are held to 20 to 600 um and every
coil to 20 nH. The block files come from the model bench at CI's corners
(``make model-blocks``) and at the crossings (``make pair-inputs``).

The run (commit faf442a) used the straps that ``make layout`` estimated for the previous
sizes. The layout of the new sizes gives larger ones (lat45's series strap 1.194 ohm and
0.128 nH, from 0.056 nH), which the sizes file now holds. Judged with them the figures
move by at most 0.15 degree and 0.05 dB, because the search chose narrow switches whose
on-resistance damps the branch.

Result
------

Sizes (nH, fF, um), commit fe6d139:

.. list-table::
   :header-rows: 1

   * - Cell
     - lx
     - cx
     - ly
     - cy
     - Series switch
     - Cross switch
   * - lat90
     - 2.241
     - 10431.6
     - 8.124
     - 884.1
     - 76.1
     - 33.3
   * - lat45
     - 1.577
     - 14089.7
     - 8.753
     - 377.3
     - 20.1
     - 28.3

RMS phase error (degrees) and RMS gain error (dB). The model with straps is
``python3 -m clupas.pair --judge``. The chain and the model bench ran on the cores drawn by
``make layout`` at fe6d139 (``signoff sim signoff/clupas.toml sparam|noise|model --corner C
--samples 0``), without straps, which the extracted cores do not carry yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, straps
     - Model bench, no straps
     - Chain
     - Chain S21, RL, NF (dB)
     - Model agreement
   * - tt
     - 8.20, 1.39
     - 8.10, 1.51
     - 8.09, 1.49
     - -6.00, 4.08, 9.78
     - 0.12 deg
   * - ss_hot
     - 8.20, 1.62
     - 8.29, 1.56
     - 8.27, 1.57
     - -6.19, 2.82, 10.82
     - 0.11 deg
   * - ss_cold
     - 8.33, 1.57
     - 8.54, 1.54
     - 8.55, 1.53
     - -3.32, 3.37, 7.23
     - 0.13 deg
   * - ff_cold
     - 8.45, 1.53
     - 8.50, 1.71
     - 8.76, 1.71
     - -5.72, 6.42, 8.64
     - 0.32 deg

At the crossings the model with straps reads 7.9 to 11.3 degrees and 1.2 to 1.6 dB. The
steps bench (``signoff sim signoff/clupas.toml steps --corner C --samples 0``) read 9.64,
12.35, 7.09 and 6.55 degrees at tt, ss_hot, ss_cold and ff_cold against its 11.25 degree
row, where the model gave 10.07, 12.79, 7.74 and 7.90.

The pair misses the 5.5 degree and 1.1 dB targets by about 3 degrees and 0.5 dB at every
CI corner, so the present topology is not enough. The other starts ended higher (3.25 to
3.86 against 2.87 for the signed-off pair's start), and the polish moved the best end from
2.87 to 2.55. ``pair-topology-proposal.rst`` proposes the change. S21, the input return loss
and the noise figure are the front end's (``error-split.rst``). The model holds the chain's
RMS phase error within 0.32 degree at every CI corner with the new sizes.
