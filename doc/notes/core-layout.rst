Lattice core layout
===================

The three lattice cores are drawn by one Magic script, ``layout/lattice_core.tcl``, on the
kit's device generators. ``python3 -m clupas.layout script CELL`` writes the numbers it needs
(fingers, finger width, MIM squares and side, resistor widths and lengths, the floor plan's
gaps and the planned joins) into ``build/layout/CELL_core.tcl`` with the same arithmetic as
``clupas/cores.py``, so the drawing and the netlist come from the one sizes file. ``make layout``
draws all three and writes ``build/layout/CELL_core/CELL_core.gds``.

Each core holds four switch branches whose two ends are both pins. The core does not join
branches into lattice nodes. The wrapper (``spice/CELL.sp``) does that, with each branch's
strap in series at its MIM-side pin, so the resistance and inductance of the metal, which the
capacitance-only extraction can't carry, are simulated wherever the chain is.

.. list-table::
   :header-rows: 1

   * - Branch
     - Switch-side pin
     - MIM-side pin
     - Lattice nodes in the wrapper
   * - series P
     - SAP
     - SBP
     - AP to BP
   * - series N
     - SAN
     - SBN
     - AN to BN
   * - cross P
     - CAP
     - CBN
     - AP to BN
   * - cross N
     - CAN
     - CBP
     - AN to BP

The switch-side pins sit on their lattice node directly. Each MIM-side pin reaches its node
through ``rstrap_ARM`` and ``lstrap_ARM`` (``ARM`` is sp, sn, cp or cn), with the branch kind's
strap from the cell's record in the sizes file.

Floor plan
----------

The P half lies left of the axis and the N half is its mirror image, every device of the N
half flipped. The axis holds the two control inverters and, on each side, the lattice node's
DC return. Each half then has two columns, the cross branch next to the axis and the series
branch outside it. A column is, from the axis out:

- a slot with the switch node's return and the switch's gate resistor, their rings joined in
  local interconnect and tapped to the rail;
- the switch, with the MIM row above it reaching down over the switch's source half, so the
  source bus on metal3 merges into the MIM bottom plate and the inner strap is a via stack and
  that one sheet;
- a dummy square of the row's size with both plates on VSS, so that every branch's row has the
  same neighbours (in lat180 the series and cross columns are exactly alike).

From the bottom edge up, the rows are the VSS rail (metal2), the two bit lines (metal2, bit_s
below bit_n, under every column), the switch row and the MIM row. The A pin of each branch is a
metal5 sheet over its switch from the bottom edge to the drain bus, with via3 on the drain bus
and via4 below the switch. The B pin is a metal5 sheet over the row's top plates up to the top
edge. Magic refuses a via4 over the generator's MIM contact, so each top plate has a metal4
tongue past its top edge with a row of via4 on it. Every switch and resistor sits in its own
tap ring tied to the one VSS rail. SAP, SBP, SAN, SBN, CAP, CBN, CAN and CBP are labelled on
metal5, B on metal1, VDD on metal3 and VSS on metal2.

The gate resistors sit beside their own switch, so each gate net is a join bar and a short
jog, alike in both kinds. The bit lines carry the inverters' outputs, whose impedance is low,
so their length along the core costs nothing at RF. bit_s leaves its inverter sideways and
drops past bit_n on metal3.

A CD MIM across a switch is not drawn, and the script stops on a sizes file that asks for one.
It also stops on fingers under 4 um, which leave no room for the two buses.

.. list-table::
   :header-rows: 1

   * - Core
     - Size (um)
     - Area (um2)
     - Area before
   * - lat180
     - see the picture
     - 9317
     - 13173
   * - lat90
     - see the picture
     - 12919
     - 22302
   * - lat45
     - see the picture
     - 15673
     - 37078

The areas are signoff's figures for the cores of the pair with links
(``signoff run signoff/CELL_core.toml``), whose sizes differ from those the floor plan was
first drawn for. lat45's Cx squares in one row make it the longest core, about twice a coil's width. Two rows
of squares around a split switch would halve that and shorten the series strap's spreading
(see below), which a later revision can take up.

Returns to VSS
--------------

Every switch node (the node between a switch and its MIM) returns to VSS through a
res_high_po resistor. ``clupas.network.switch_node_res`` sets it for a time constant of 10 ns
with the switch off, against the MIM and the off switch's capacitance on the node (0.75 fF/um
of switch, the architecture's switch figures), and ``clupas.cores.switch_node_res`` draws it in
the narrowest generator that gives at least 2 um of poly. Where even 1.41 um poly would need
a shorter body, the body is held at 2 um and the node settles a little slower. The values lie far above the
branches' impedance, so the loss they add is small, and the drawn model carries them.

.. list-table::
   :header-rows: 1

   * - Core
     - Series node
     - Cross node
   * - lat180
     - 15.2 kOhm (0.66 pF), w 0.35 l 14.3
     - 15.2 kOhm (0.66 pF), w 0.35 l 14.3
   * - lat90
     - 2.88 kOhm (3.48 pF), w 0.69 l 5.0
     - 15.0 kOhm (0.67 pF), w 0.35 l 14.1
   * - lat45
     - 1.22 kOhm (8.18 pF), w 1.41 l 4.1
     - 15.6 kOhm (0.64 pF), w 0.35 l 14.7

Each lattice node keeps one DC return of the cell's ground resistance (31 kOhm in lat180,
20 kOhm in lat90 and lat45) on the cross branch's pin, CAP or CAN. The wrapper joins CAP to SAP
with no strap between them, so this is the circuit the lattice had, and it takes half the poly
of a return of twice the value on each pin (lat180's would be 66 um long each). The return on
one pin is no asymmetry in lat180, whose two pins on a node are one net in the wrapper.

The steps bench now reports the switch nodes' voltage, each averaged over three tone periods
from 50 ns after every code edge (``signoff sim signoff/clupas.toml steps --corner tt
--samples 0`` on commit 2ae3b30). The largest is 12.8 mV, on lat45's cross nodes and lat90's
series nodes just after their switch turns on, when each follows its lattice node's 200 ns
recovery. lat45's cross nodes read -8.3 mV 50 ns after their switch turns off. lat180's read
0.4 mV at most. Without the returns, lat45's cross node sat at -0.11 V 3 us after a code
change at ss_hot. The steps row reads 7.69 deg at tt.

Straps
------

Each branch kind's strap runs from lattice node to lattice node: the join to the node at the A
pin, what the core draws between its pins, the join at the B pin and, for the cross branches,
the crossover. ``clupas.layout.strap_estimates`` turns each piece into a series R (sheet
resistance at typical, metal3 and metal4 0.047, metal5 0.029 ohm/sq) and a partial
self-inductance as a lone strip (Grover), with mutual terms and the return path left out, so L
is an upper estimate. A spread, where a pin feeds many fingers or squares, counts as a strip of
the mean distance. The drawn pieces are the A pin's rise to the drain bus and its spread to the
fingers, the inner plate's spread from the fingers to the squares, the B pin's spread over the
squares and its rise from the squares to the top edge.

The joins lie outside the core and are planned, not drawn, on these assumptions:

- Every join is a 10 um metal5 strip, a coil's trace.
- Along the A edge a bar joins SAP and CAP (SAN and CAN), and the lattice node sits on it at
  the centroid of the two branches' MIM area, so the large MIM gets the short join. Each A join
  is a 5 um stub into the bar and the run along it.
- Above the B edge, BP joins SBP to the other half's CBP and BN joins SBN to CBN, in two
  channels 15 um apart. Each bar changes channels at the axis, where the two cross, and its node
  sits at the centroid of MIM area along it. Each B join is its riser and its run. A cross join
  rises 5 um and takes the crossover, one 15 um jog on metal4 under the other bar. A series join
  rises 20 um on metal5, except in lat180, whose series joins take the same jog, so its two
  kinds are equal by construction.
- The coils, about 280 um across, land on the nodes. Their leads are the user's.

The script records every piece it drew and planned in ``build/layout/CELL_core/CELL_core.straps``.
``clupas.layout.planned_straps(cell, record)`` computes the same pieces from the sizes alone with
the script's floor-plan arithmetic, for sizes that have never been drawn, and ``make layout``
fails if the two differ by more than 1 % on any value. ``python3 -m clupas.layout record`` writes
the planned straps of the current sizes into each cell's record as
``"straps": {"series": {"r_ohm", "l_nh"}, "cross": {...}}``, and ``python3 -m clupas.cores``
writes them into the wrappers.

Strap of each branch kind, and w^2 L C at 4 GHz with C the branch's MIM, for the sizes of
the pair with links (``make layout`` and its strap record on the commit that merged that pair,
the part in the core being every piece but the joins and the crossover). w^2 L C is an aim of
the layout and gates nothing.

.. list-table::
   :header-rows: 1

   * - Branch
     - R (ohm)
     - L (pH)
     - Of L, in the core
     - w^2 L C
     - Of it, in the core
   * - lat180 series and cross
     - 0.394
     - 59.7
     - 7.5
     - 0.043
     - 0.005
   * - lat90 series
     - 0.255
     - 37.2
     - 16.4
     - 0.097
     - 0.043
   * - lat90 cross
     - 0.704
     - 140.2
     - 9.1
     - 0.065
     - 0.004
   * - lat45 series
     - 0.263
     - 45.7
     - 34.7
     - 0.184
     - 0.140
   * - lat45 cross
     - 0.838
     - 175.7
     - 12.5
     - 0.029
     - 0.002

The cross joins are long, because each cross node sits near the series pin of the large MIM,
but their MIMs are small. lat45's series branch misses the aim of 0.03 in the core by far:
34.7 of its 45.7 pH lie in the core, mostly the inner plate's spread from the fingers to the
squares in one row and the B pin's spread over them. The core before the pins were split had
56 pH in the same branch without any join.

Results
-------

Each core passes the kit's KLayout deck and Magic's full rules with no error, matches its
schematic in LVS, and meets its own row (``signoff run signoff/CELL_core.toml`` on commit
2ae3b30, SIGNOFF PASS for all three).

.. list-table::
   :header-rows: 1

   * - Core
     - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Worst before
   * - lat180
     - 180 degree step error, at most 0.5 deg
     - 0.056
     - 0.021
     - 0.056
     - 0.052
     - 0.118
   * - lat90
     - output common mode over differential output, at most 0.01
     - 0.00010
     - 0.0016
     - 0.00011
     - 0.00006
     - 0.0077
   * - lat45
     - output common mode over differential output, at most 0.01
     - 0.0035
     - 0.00002
     - 0.00001
     - 0.00001
     - 0.0065

With no crossover in the core, lat180's series and cross nodes extract alike. By net pair
(``build/extracted/lat180_core.spice`` after ``make drawn``), in fF:

.. list-table::
   :header-rows: 1

   * - Series pair
     - fF
     - Cross pair
     - fF
   * - SBP to inner_sp (plate)
     - 31.33
     - CBN to inner_cp
     - 31.33
   * - SAP to inner_sp (bus)
     - 8.55
     - CAP to inner_cp
     - 8.79
   * - inner_sp to VSS
     - 10.05
     - inner_cp to VSS
     - 9.84
   * - SBP to VSS
     - 7.17
     - CBN to VSS
     - 7.17

The cross bus carries 0.24 fF more, most likely from the DC return's connection along the
foot of the cross switch's drain bus.

Drawn model
-----------

``make drawn`` extracts the three cores and fits the drawn model
(``python3 -m clupas.drawn``, commit 600bc0a). A lattice node's capacitance to ground is the
sum over its two pins. The A pins now lie over the switches, so that term grows with the
switch width on the node: 0.0182 fF/um and 6.93 fF, largest residual 0.11 fF (a constant
left 10 fF). The cross branches' switch nodes share no capacitance, so the crossing term is
zero. The drawn model also carries the switch node returns. Before it did, the core bench's
gain row read 0.21 dB at ff_cold and ss_hot against 0.2.

The chain at tt with these cores and their straps in the wrappers, against commit a364caa
(``signoff sim signoff/clupas.toml BENCH --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - a364caa
     - 2ae3b30
   * - RMS phase error (deg)
     - 5.51
     - 6.42
   * - RMS gain error (dB)
     - 0.914
     - 0.904
   * - S21 (dB)
     - 6.01
     - 6.02
   * - Input return loss (dB)
     - 14.20
     - 13.92
   * - Core bench against the synthesis, phase (deg)
     - 0.89
     - 0.24
   * - Core bench against the synthesis, gain (dB)
     - 0.059
     - 0.011
   * - Model against the chain, RMS phase (deg)
     - 0.055
     - 0.115

The RMS phase error moves by the straps now in the chain, and the pair, sized for straps at a
tenth of their weight, misses the 6 degree row at tt. On the core bench at the other corners
the synthesis rows read 0.96, 0.39 and 0.28 deg and 0.045, 0.021 and 0.056 dB (ss_hot,
ss_cold, ff_cold).

Trials on the way
-----------------

- With the gate resistors on the axis, the series gate line ran under the cross column to
  its switch, and gate_sp carried 9.6 fF to VSS against gate_cp's 3.8 fF. lat180's step read
  0.42 deg at ss_hot. The gate resistors in each column's slot took it to 0.056 deg.
- The DC return's connection first ran along the whole height of the cross switch's drain bus,
  0.6 um below the inner plate, and added 0.6 fF between CAP and inner_cp. Running it along the
  bus's foot left 0.24 fF.
- A via4 field over the generator's MIM contact breaks Magic's rule on contacts overlapping
  across cells, hence the tongue past each top plate.

Planted fault
-------------

``tests/faults/missing_mim_square.patch`` draws the N half's series MIM row from its second
square on. LVS on lat90 catches it (``xcx_n1 is cap_mim_m3_1 area=1679.7 in the schematic and
area=839.84 in the layout``), which ``signoff run signoff/lat90_core.toml`` shows under faults.
