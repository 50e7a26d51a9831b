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
