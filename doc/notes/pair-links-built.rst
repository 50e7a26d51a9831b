Pair with links, as built
=========================

The pair now has a pi coil in series with each line at three places, and the interstage
amplifier's load resistors are 127 ohm instead of 170 ohm, as the pair topology proposal
put it forward. The review of the pair's topology raised findings T1 to T7, and the build
answers those that bear on the pair (T3, T6 and T7) and reports T1 and T2 as they come out.

.. list-table::
   :header-rows: 1

   * - Place
     - Subcircuit
     - Between
     - Coil, each line, leads included
     - Planned spiral (metal 5)
     - C to ground each end, C across
     - Self-resonance, one end grounded
   * - ``in``
     - ``link_in``
     - isamp's OUTP/OUTN and lat90's AP/AN
     - 2.128 nH
     - 3 turns, 30 um trace, 284 um across
     - 216.0 fF, 184.5 fF
     - 5.45 GHz
   * - ``mid``
     - ``link_mid``
     - lat90's BP/BN and lat45's AP/AN
     - 2.214 nH
     - 3 turns, 26 um trace, 267 um across
     - 182.8 fF, 138.6 fF
     - 5.97 GHz
   * - ``out``
     - ``link_out``
     - lat45's BP/BN and the output MIMs
     - 1.744 nH
     - 2 turns, 30 um trace, 312 um across
     - 189.3 fF, 123.0 fF
     - 6.82 GHz

``python3 -m clupas.cores`` writes ``spice/pair_links.sp`` from the sizes file's ``links``
record with the same pi model as every other coil (Q 12 at 3 GHz), ``spice/clupas.sp``
places the three subcircuits, and ``benches/chain.inc`` includes the file, so every chain
bench and the model bench simulate them. The model reads the same record. The chain keeps
its node names ``isa_p``, ``pair_p`` and ``out_p`` for the interstage output, lat90's B
nodes and the output MIMs.

The interstage load resistors (``xrload_p``, ``xrload_n``) are kit res_high_po of 5.73 um
by 0.96 um, 127.2 ohm at typical. The interstage output is then 156 - j118 ohm differential
at 3 GHz at tt (168 - j159 ohm with 170 ohm). The input side of the amplifier is unchanged.

Sizes
-----

Sizes in nH, fF and um, commit 5b4a10c:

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
     - 2.560
     - 4137.8
     - 9.657
     - 734.8
     - 79.4
     - 215.5
   * - lat45
     - 1.230
     - 6364.8
     - 7.393
     - 262.0
     - 598.2
     - 171.0

The layout of these sizes (``make layout``) gives lat90's series and cross straps 0.710 ohm
and 35.9 pH, 1.169 ohm and 58.6 pH, and lat45's 0.953 ohm and 43.1 pH, 1.925 ohm and
96.2 pH. The sizes file holds them, and the figures below are judged with them. lat45's
series switch sits at the search's 600 um bound.

The search
----------

The search judges the pair on the model's block files with the simulated 127 ohm
interstage amplifier in place of the model's shunt. Beside CI's corners, the crossings and
each link 5 % low and high alone, two terms are new:

- Every link off together by -5 % and +10 %, with its spiral kept and the leads'
  capacitance of 175 fF per nH of change at each end of each line (21 fF per 0.12 nH),
  held to the 6 degree and 1.2 dB limits at CI's corners at a weight of 0.5. These cases
  stand for the leads between the blocks and for an error of the spiral estimate, which
  move all three links together (T3).
- The chain's output return loss costs 0.02 per dB below 10 dB at the worst CI corner (T6).
  It has no row, so the weight is kept small against the phase and gain terms.

The run was ``python3 -m clupas.pair --search-links in mid out --link-tolerance 0.05
--common-shifts -0.05 0.10 --start clupas/lattice_sizes.json --evaluations 2000`` at commit
76c582d, starting from the fourth links design alone, on one thread. It took 6001
evaluations (one start and two polish rounds of 2000 each), and the cost fell from 1.914 to
1.331. The block files came from ``make model-blocks`` and from the crossings' model
benches as ``make pair-inputs`` runs them, on the same commit.

The search ended with the ``mid`` link just above 2.213 nH. At 2.2131 nH the planned spiral
changes from a 30 um to a 26 um trace, because the narrower trace then reaches Q 12, and
its capacitance to ground drops from 221 fF to 183 fF. Rounded to 2.213 nH the link took
the wider spiral, and the cost rose to 2.10. The sizes file therefore holds 2.214 nH, which
is the spiral that the search found (cost 1.345 judged with the layout's straps above). A
link's spiral, not its inductance alone, is what the design needs, and the search now
rounds each link to three decimals on the spiral that it ended on.

Links and leads
---------------

The inductance of each link in the table is the whole series inductance of each line
between the two blocks, leads included. The spiral is drawn for that value less its
leads. Judged with every link off together, spiral kept and the leads' capacitance added
(``python3 -m clupas.pair --judge --search-links in mid out --common-shifts -0.10 -0.075
-0.05 -0.025 0.025 0.05 0.075 0.10 0.125 0.15 0.20``, commit cae3e18), the phase and gain
rows hold at every CI corner from 10 % low to 12 % high, and within the same window the
targets of 5.5 degrees and 1.1 dB hold too:

.. list-table::
   :header-rows: 1

   * - Link
     - Designed (nH)
     - Window, rows and targets held (nH)
   * - ``in``
     - 2.128
     - 1.915 to 2.383
   * - ``mid``
     - 2.214
     - 1.993 to 2.480
   * - ``out``
     - 1.744
     - 1.570 to 1.953

At 15 % high the phase error reads 6.02 degrees at tt and 6.69 degrees at ff_cold, and at
20 % high 8.7 to 10.5 degrees. 10 % low was the end of the sweep (at most 4.86 degrees and
0.81 dB). Leads that are not counted in the links add to them. With 0.245 nH of wiring and
43 fF at each end added to every line of the three links, CI's corners read 3.14 to 4.37
degrees and 0.49 to 0.71 dB, within the targets. With 0.49 nH and 86 fF they read 11.7 to
13.2 degrees, far past the row (``python3 -m clupas.pair --judge --leads 0.12 0.245 0.49``,
commit cae3e18). So the upper half of the 0.24 to 0.49 nH of wiring that the architecture
budgets must come out of the spirals.

Figures in the model
--------------------

``python3 -m clupas.pair --judge --search-links in mid out --link-tolerance 0.05
--common-shifts -0.05 0.10`` at commit cae3e18, RMS phase error in degrees and RMS gain
error in dB:

.. list-table::
   :header-rows: 1

   * - Case
     - Phase, gain
     - One link 5 % off, worst
     - Links -5 %, +10 % together, worst
     - Output RL (dB)
     - Into a 0.2 reflection, worst
     - Pair loss (dB)
   * - tt
     - 3.04, 0.435
     - 3.06, 0.486
     - 3.35, 0.483
     - 5.70
     - 5.06, 0.732
     - 6.14
   * - ss_hot
     - 3.13, 0.559
     - 3.19, 0.682
     - 3.39, 0.621
     - 5.44
     - 5.31, 0.886
     - 6.10
   * - ss_cold
     - 3.27, 0.631
     - 3.45, 0.701
     - 3.56, 0.700
     - 5.31
     - 5.78, 0.967
     - 5.81
   * - ff_cold
     - 2.81, 0.659
     - 3.37, 0.685
     - 3.51, 0.688
     - 6.14
     - 4.70, 0.786
     - 6.64
   * - ff_hot_lv
     - 5.06, 0.840
     -
     -
     - 6.27
     - 6.36, 0.965
     - 7.37
   * - ss_hot_plow
     - 5.53, 0.867
     -
     -
     - 5.68
     - 6.75, 0.991
     - 7.32
   * - ss_cold_plow
     - 3.90, 0.792
     -
     -
     - 5.72
     - 5.02, 0.916
     - 7.00
   * - ff_hot_phigh
     - 3.33, 0.637
     -
     -
     - 5.55
     - 6.35, 0.951
     - 5.89
   * - ff_cold_phigh
     - 4.23, 0.788
     -
     -
     - 5.40
     - 7.08, 1.107
     - 5.40

In the two middle columns the phase and the gain are each the worst over their cases, not
always of the same case. With each strap's inductance 1.5 times the estimate
(``python3 -m clupas.pair --judge --strap-inductance-scale 1.5``) CI's corners read 3.02 to
3.50 degrees and 0.44 to 0.65 dB. Into a 100 ohm load with a reflection of 0.2 at eight
phases the gain error stays below 1 dB at CI's corners, where T6 found 1.21 to 1.34 dB for
the fourth links design, and the phase error reaches 5.78 degrees at ss_cold. Every crossing stays within 6 degrees and 1.2 dB.

Figures on transistors
----------------------

``signoff sim signoff/clupas.toml BENCH --corner C --samples 0`` at commit 5b4a10c, one
bench and corner at a time, with the cores drawn by ``make layout``. The core and
amp_stability benches ran at commit 2b7d94c, whose cores and amplifiers are those of
5b4a10c (only the ``mid`` link differs).

.. list-table::
   :header-rows: 1

   * - Row (limit, target)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RMS phase error (6 deg, 5.5 deg)
     - 2.44
     - 2.82
     - 3.00
     - 2.87
   * - RMS gain error (1.2 dB, 1.1 dB)
     - 0.41
     - 0.50
     - 0.61
     - 0.65
   * - S21 (at least 3 dB)
     - 1.38
     - 1.60
     - 4.68
     - 1.14
   * - Input return loss (at least 10 dB)
     - 10.44
     - 7.72
     - 9.16
     - 10.18
   * - Output return loss (no row)
     - 5.71
     - 5.39
     - 5.39
     - 6.08
   * - Noise figure (at most 6.5 dB)
     - 7.15
     - 7.85
     - 5.17
     - 6.44
   * - Steps at 3 GHz (11.25 deg)
     - 2.69
     - 2.90
     - 5.55
     - 2.26
   * - Chain K, 0.1 to 12 GHz (at least 1)
     - 12.65
     - 9.58
     - 8.06
     - 17.58
   * - Chain mu, 0.1 to 12 GHz (at least 1)
     - 1.0033
     - 1.0033
     - 1.0033
     - 1.0033
   * - LNA mu, both modes (at least 1)
     - 1.019
     - 1.015
     - 1.016
     - 1.027
   * - Interstage mu, both modes (at least 1)
     - 1.042
     - 1.061
     - 1.057
     - 1.024
   * - Model agreement (1 deg)
     - 0.075
     - 0.076
     - 0.065
     - 0.048
   * - synthesis_phase, every core (1 deg)
     - 0.976
     - 0.979
     - 0.997
     - 0.982
   * - synthesis_gain, every core (0.2 dB)
     - 0.059
     - 0.116
     - 0.030
     - 0.118
   * - Start-up settling (2 us)
     - 0.40
     - 0.53
     - 0.46
     - 0.28
   * - Supply power (28 mW)
     - 26.82
     - 25.90
     - 23.90
     - 28.32

The pair's rows are met at every CI corner with the targets, 2.5 degrees and 0.45 dB to
spare. Start-up settles within 2 us at every corner. The supply power is 28.32 mW at
ff_cold against the 28 mW row, as before the change, because the load resistors carry only
the difference between the NMOS and PMOS currents. The model reads 2.50 to 3.05 degrees against the chain's 2.44 to 3.00 degrees. The
worst core against the synthesis is lat180 in every corner; lat90 and lat45 stay within
0.18 degree and 0.116 dB. The interstage amplifier's common-mode mu at ff_cold is 1.024 on
its own bench (0.1 to 12 GHz), above the 1 row and the 1.02 target (T7).

S21, input match and noise figure
---------------------------------

S21, the input return loss and the noise figure are the front end's (T1, T2). S21 misses
its 3 dB row at tt, ss_hot and ff_cold (1.14 to 1.60 dB), the input return loss its 10 dB
row at ss_hot and ss_cold, and the noise figure its 6.5 dB row at tt and ss_hot (7.15 and
7.85 dB). The lower loads cost the front end about 0.6 dB of gain into 100 ohm at tt
(``python3 -m clupas.size180 --keep`` on the new amplifiers, 7.31 dB against 7.93 dB at
2 GHz), and the pair's worst-state loss in place is 5.81 to 6.64 dB at CI's corners. The
pair was not traded for S21 beyond the proposal.

Not run
-------

- The chain's benches at the crossings on transistors, and any bench with mismatch samples.
- The review's load case on transistors. The loaded errors above are the model's.
- A second search from other starts. The search polished the fourth links design only.
