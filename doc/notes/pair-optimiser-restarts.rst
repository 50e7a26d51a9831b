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
(three Nelder-Mead starts of 2500 evaluations, three polish rounds of 2500, then 60 SLSQP
iterations from each of two starts), and nothing depends on time or on a random draw.

The rounding does not make the search immune to noise in the bench output. Of the roughly
20 000 rounded numbers, an estimate gives some tens that would cross a rounding boundary if
every output moved by 1e-9 relative, and the search stays chaotic. What it removes is the
difference between the record and the search, and ngspice on one machine gives the same
output from run to run, which ``make sizes-check`` shows. A change to the benches or the front
end still gives another point, and the pair is then re-polished on purpose.

The following hold it:

- ``test_recorded_inputs_are_the_search_inputs``: the rounded inputs rebuilt from the record
  equal the recorded numbers exactly.
- ``test_search_lands_on_the_same_point_from_perturbed_inputs``: a short search (one start of
  40 evaluations, one polish round of 30 and two SLSQP iterations) from the recorded inputs
  moved by +1e-9 and by -1e-9 ends on the same rounded sizes. A search that short also ends
  on the same point without the rounding (tried once), so the test holds the determinism of
  the flow and the rounding's grid, and the whole-length reproduction is left to the target
  below.
- ``make sizes-check`` (outside CI, on one thread) re-runs the switch and
  front-end benches at every corner and crossing and the whole pair synthesis, writes nothing,
  and fails unless the cells, straps, cases and switch tables equal the committed sizes file.
  On commit 496b466 it passed in about 8 minutes.
