Switch characterisation
=======================

The synthesis carries each lattice switch as its on-resistance, drain-source capacitance and
both terminal capacitances per state, from the switch bench at each corner. Two faults in that
bench showed up when the core bench (``benches/core.sp``) held the synthesis against the
simulated cores.

One terminal driven
-------------------

The first switch bench drove only the drain and took the switch as symmetric. The nfet_01v8
model is not reciprocal even at 0 V between drain and source, so the on-state capacitance to
ground read 0.887 fF/um against 0.59 fF/um with both terminals driven. The cores then
disagreed with the synthesis by 3.7 degrees and 0.32 dB.

Fix: the bench drives each terminal in turn and records the full two-by-two admittance of the
switch in each state. With those matrices the first cores agreed to 0.48 degrees and
0.11 dB.

One width for all
-----------------

A 582 um switch did not behave like 5.8 copies of the 100 um one. Per um its off-state loss
was 4 times higher, its on-state loss to ground 2.7 times higher and its capacitances 5 %
lower. Once the optimiser chose a 582 um cross switch for lat45 the disagreement came back
(2.0 degrees and 0.49 dB).

Fix: the bench characterises a grid of widths drawn as the cores draw them, and the
synthesis interpolates in width.

Centre frequency
----------------

The first synthesis took the centre as 2.83 GHz. The geometric centre of 2 to 4 GHz is
2.828 GHz (the square root of 8), which reproduces the equation pair's 113.7 degree step at
2.0 GHz exactly and is now used throughout.
