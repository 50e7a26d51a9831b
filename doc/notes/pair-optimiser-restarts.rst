Pair optimiser lands on other points
====================================

``make sizes`` re-runs the whole synthesis from the design benches. A re-run with switch tables
that differed from the recorded ones by about 1e-9 relative gave lat180 exactly as before, but
the pair's min-max search ended at another point: 6.23 degrees and 1.23 dB at the worst
crossing against 6.15 degrees and 1.21 dB for the recorded sizes, and in the chain
(``signoff sim signoff/clupas.toml sparam --corner C``) 6.34 degrees at ss_hot and 6.05 degrees
at ss_cold against 5.83 and 5.97 degrees. A polish from the recorded sizes
(``python3 -m clupas.lattice pair --start recorded --evaluations 3000``) lowered the
synthesis's worst gain error to 1.17 dB but took the chain to 6.44 degrees at ss_hot, where the
chain and the synthesis differ by about 0.4 degrees.

The committed cores therefore keep the recorded pair. The record now also holds the ss_cold
switch tables, which the core bench reads at that corner. Two causes stay open: the search's
sensitivity to its inputs, which needs more starts or a global stage, and the 0.4 degree gap
between the chain and the synthesis at ss_hot, which points at the interstage output as it
is loaded by the lattices rather than by 100 ohm.

Fix
---

The search's inputs were never what the record held. The source reflection was searched at
full precision and recorded to six digits, and the switch tables came straight from the bench.
Now every input is rounded before the search, each switch table and each source reflection on
one decade grid six digits below its largest entry (``quantised`` in ``clupas/lattice.py``),
and the record holds exactly the rounded values. The evaluation counts are fixed constants
(three Nelder-Mead starts of 2500 evaluations, three polish rounds of 2500, then 120 SLSQP
iterations), and nothing depends on time or on a random draw.

Bench output that moves by 1e-9 relative stays on the same grid point unless it sits within
1e-9 of a rounding boundary, which is rare but not impossible. The search itself stays
chaotic, so a change to the benches or the front end that moves an input past its sixth digit
still gives another point, and the pair is then re-polished on purpose.

The following hold it:

- ``test_recorded_inputs_are_the_search_inputs``: the rounded inputs rebuilt from the record
  equal the recorded numbers exactly.
- ``test_search_lands_on_the_same_point_from_perturbed_inputs``: a short search (one start of
  40 evaluations, one polish round of 30 and two SLSQP iterations) from the recorded inputs
  moved by +1e-9 and by -1e-9 ends on the same rounded sizes.
- ``make sizes-check`` (outside CI, about 25 minutes on one thread) re-runs the switch and
  front-end benches at every corner and crossing and the whole pair synthesis, writes nothing,
  and fails unless the cells, straps, cases and switch tables equal the committed sizes file.
