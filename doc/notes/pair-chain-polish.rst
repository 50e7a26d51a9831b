Pair polished against the chain with the extracted cores
========================================================

With the three cores drawn and extracted, the chain's RMS gain error at ss_hot reads 1.35 dB
against 1.2 dB, while the pair of ``pair-every-corner-and-straps.rst`` gave 1.13 dB there on
the schematic. The codes split by B1. At ss_hot and 2.8 GHz the codes with lat90 in state B
sit about 1.2 dB above the mean and those in state A about 1.2 dB below, so lat90's two
states differ in loss by about 2.5 dB in mid-band. Its cross-arm resonance (6.2 nH with
641 fF) sits near 2.5 GHz, and the extraction's extra plate and bus capacitance with the MIM
high corner pull it further into the band. The search against the drawn cores' model
(``pair-on-drawn-cores.rst``) met the row but missed the phase and steps rows at ss_hot,
because that model does not yet follow lat45's extraction.

So we searched on the chain itself. ``design/pair_polish/polish.py`` scales lat90's four
arm values (lx, ly, cx, cy) in the sizes file, regenerates and draws the cores, runs the chain's
own sparam bench with the extracted cores and charges the worst of phase / 6 deg and
gain / 1.2 dB. Nelder-Mead, fixed starting simplex, fixed evaluation count.

First search
------------

Judged at ss_hot and ss_cold only, 40 evaluations, starting steps of 6 %. The best point
(lx 1.030, ly 1.016, cx 0.773, cy 0.835 times the committed values) scored 0.947, with
5.69 deg and 1.03 dB at ss_hot and 5.68 deg and 1.00 dB at ss_cold. It broke the other
corners (``signoff sim signoff/clupas.toml sparam|steps --corner C --samples 0``):

========  ===========  ==========  ========
Corner    Phase (deg)  Gain (dB)   S21 (dB)
========  ===========  ==========  ========
tt        5.96         1.11        5.41
ss_hot    5.69         1.03        6.23
ss_cold   5.68         1.00        8.92
ff_cold   7.78         2.24        2.98
========  ===========  ==========  ========

The 3 GHz steps bench read 12.0 deg at ss_hot against 11.25 deg. The smaller cx and cy move
lat90's resonances up, which helps the MIM-high corners and ruins ff_cold, where the MIMs
are low.

Second search
-------------

Judged at all four corners, 24 evaluations, starting steps of 3 %. The best point (lx 1.038,
ly 1.036, cx 0.961, cy 0.947) scored 1.032:

========  ===========  ==========  ========
Corner    Phase (deg)  Gain (dB)   S21 (dB)
========  ===========  ==========  ========
tt        5.22         0.91        6.38
ss_hot    6.16         1.23        6.30
ss_cold   6.19         1.04        9.06
ff_cold   5.33         0.88        6.33
========  ===========  ==========  ========

Gain error at ss_hot came within 0.03 dB of the row, but the phase error then missed at both
slow corners. No point of the 24 met both rows at every corner.

Outcome
-------

Neither point is kept, and the committed pair stays. The RMS gain error row stands in
``signoff/pending`` with 1.35 dB at ss_hot. This is the third recorded attempt at that row with
the extracted cores, after the synthesis over every corner and crossing
(``pair-every-corner-and-straps.rst``) and the search against the drawn model
(``pair-on-drawn-cores.rst``). The analysis points at the pair's MIM-corner spread, which on
the schematic already left the synthesis at 1.15 to 1.25 dB at the MIM extremes, with about
0.2 dB more from the extracted capacitance. The means still open are a drawn model that
follows lat45 (a switch characterised finger by finger, as the extraction gives it), so that
the synthesis can search all arms of both cells with every corner, and a search that also
charges the steps bench.
