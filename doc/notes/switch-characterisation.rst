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

One device for all fingers
--------------------------

The bench then drew each width as one nfet_01v8 with ``nf`` fingers, as the schematic cores
do, while Magic extracts the drawn cores as one device a finger. The two are not alike in
the kit's model. Its BSIM4 cards set ``rbodymod = 1``, which gives every instance one body
resistor network of fixed values, so an instance of 67 fingers puts all of their junction
capacitance through one network, where 67 separate fingers have 67 networks in parallel.
At tt and 3 GHz a 336 um switch read 263 uS of off-state conductance as one device and
17.6 uS as 67 one-finger devices, while its on-state figures agreed within 8 % (an ``.ac``
deck of both forms beside each other). The synthesis had therefore carried about 15 times
the real off-state loss of lat45's wide switches, and lat45's extracted core lost 0.2 to
0.4 dB less than the model and lagged it by up to 3.2 degrees.

Fix: the bench simulates each width as the extraction gives it, one device a finger with
the junctions that Magic gives each finger (``clupas.cores.finger_junctions``: half of each
0.33 um inner strip, and the whole of a 0.31 um outer strip), and half of the fingers turned
round, as drawn. The drawn model's junction term then fits to zero, and the core bench
(``signoff sim signoff/clupas.toml core --corner C --samples 0``) holds the committed cores
against the synthesis at the four corners as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - lat180
     - lat90
     - lat45
   * - tt
     - 0.87 deg
     - 0.13 deg
     - 0.09 deg
   * - ss_hot
     - 0.81 deg
     - 0.14 deg
     - 0.42 deg
   * - ss_cold
     - 0.84 deg
     - 0.13 deg
     - 0.10 deg
   * - ff_cold
     - 0.97 deg
     - 0.30 deg
     - 0.14 deg

The worst level error of any core is 0.05, 0.05, 0.04 and 0.11 dB at the four corners. lat45 went from 2.21 to 0.09 degrees at tt. The
rest of lat180's error is its series dummy crossover, which the drawn model leaves to its
fitted ground terms. The schematic cores keep one device a switch, because LVS compares
them with the layout and the chain simulates the extracted cores.
