Lattice core layout
===================

The three lattice cores are drawn by one Magic script, ``layout/lattice_core.tcl``, on the
kit's device generators. ``python3 -m clupas.layout script CELL`` writes the few numbers it
needs (fingers, finger width, MIM squares and side, resistor lengths) into
``build/layout/CELL_core.tcl`` with the same arithmetic as ``clupas/cores.py``, so the drawing
and the netlist come from the one sizes file. ``make layout`` draws all three and writes
``build/layout/CELL_core/CELL_core.gds``.

Floor plan
----------

The P half lies left of the axis and the N half is its mirror image, every device of the N
half flipped. From the bottom edge up:

- the VSS rail (metal2), the control inverters and the gate and DC return resistors on the
  axis, with their tap rings joined in local interconnect;
- the switch row, each switch in its own tap ring tied to the rail, the cross switch next to
  the axis and the series switch under its own Cx squares;
- the crossover channel, where each cross arm climbs a neck at its switch's inner end, runs
  across the axis on metal1 and metal2 at its own height and climbs into the Cy squares of the
  other half, so the two cross wires have the same length, the same vias and one crossing;
- in lat180, whose arms must be equal, a second channel above the first with a dead-end run
  and riser on each series arm (see "Equal arms in lat180");
- one MIM row, from the axis out: Cy of the other half's cross arm, the Cx squares, and a
  dummy square at the row end with both plates on VSS;
- the top-plate bus (metal4) with the B pad.

Drains are strapped on metal2 and metal3 over the lower half of each switch, sources over the
upper half. The A pad sits on the bottom edge at the width-weighted centre of the two
switches, the B pad on the top edge at the capacitance-weighted centre of the squares it
feeds. AP, AN, BP and BN are labelled on metal5, B on metal1, VDD on metal3 and VSS on metal2.

A CD MIM across a switch is not drawn, and the script stops on a sizes file that asks for one.
It also stops on fingers under 4 um, which leave no room for the two buses.

Results
-------

Each core passes the kit's KLayout deck and Magic's full rules with no error, matches its
schematic in LVS, and meets its own row (``signoff run signoff/CELL_core.toml``).

.. list-table::
   :header-rows: 1

   * - Core
     - Area
     - Row
     - Worst over the four corners
   * - lat180
     - 13173 um2
     - 180 degree step error, at most 0.5 deg
     - 0.118 deg (ff_cold)
   * - lat90
     - 22302 um2
     - output common mode over differential output, at most 0.01
     - 0.0077 (ss_hot)
   * - lat45
     - 37078 um2
     - output common mode over differential output, at most 0.01
     - 0.0065 (ss_hot)

On the schematic the core bench gives a lat180 step error of 0 to 0.10 deg over the corners
(``signoff sim signoff/lat180_core.toml core --corner CORNER --schematic``), so the layout adds
at most about 0.12 deg. The same script drew all three cores from a copy of the sizes file with other widths
and MIM values (lat90 with three Cx squares, lat45 with a 4-finger cross switch), and all
three passed DRC, LVS and their rows there too.

Extraction
----------

Magic's extraction puts 84 aF/um2 of metal4 to metal3 overlap in parallel with every MIM
square, on top of the kit's MIM model. One 28.98 um square extracts as the device plus
73.8 fF between its plates, 4.3 % of its value, although the capm plate lies between the two
metals. The chain and every core row see this extra capacitance. The other larger terms are
the drain and source buses over each switch (48 fF from AP to inner_sp in lat90, 72 fF in
lat45) and the bottom plates, which extract at about 1 % of the MIM against the 3 % that the
schematic estimated.

The chain with the first extracted cores, against the schematic with its wire-load estimates
(``signoff sim signoff/clupas.toml sparam --corner CORNER`` on commit 7987de8, with the first
LNA and the pair tuned before the drawing). The README holds the figures of the present chain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Extracted, tt
     - Extracted, ss_hot
     - Extracted, ss_cold
     - Extracted, ff_cold
   * - RMS phase error (deg)
     - 5.03
     - 5.53
     - 6.39
     - 6.20
     - 4.95
   * - RMS gain error (dB)
     - 0.89
     - 1.10
     - 1.43
     - 1.24
     - 0.74
   * - S21 (dB)
     - -3.78
     - -3.18
     - -3.84
     - -0.43
     - -2.14
   * - Input return loss (dB)
     - 11.02
     - 11.04
     - 7.90
     - 10.10
     - 9.99

The pair was tuned on the schematic's estimates, so the phase and gain error rows now miss at
the slow corners and stand in ``signoff/pending`` until the pair is polished against the
extracted cores. The synthesis rows of the core bench miss by 3.6 to 4.6 degrees for the same
reason. Stability (mu 1.008 at ff_cold), start-up (0.92 us at ss_cold) and the 3 GHz steps bench
(6.78 deg at tt) still hold with the extracted cores
(``signoff sim signoff/clupas.toml BENCH --corner CORNER``). The front end's 180 degree step is
given under "Equal arms in lat180".

Straps
------

Capacitance-only extraction misses the straps' resistance and inductance.
``python3 -m clupas.layout straps`` estimates them from the pieces that the script records as
it draws: sheet resistance at typical (metal1 and metal2 0.125, metal3 and metal4
0.047 ohm/sq) and each piece's partial self-inductance as a lone strip, with mutual terms
left out. The A port feed from the pad to the switch row is common to both arms and is given
apart. The figures come from ``make layout`` and land in ``build/layout/straps.json``.

.. list-table::
   :header-rows: 1

   * - Core
     - Series arm
     - Cross arm
     - A port feed
   * - lat180
     - 0.61 ohm, 0.026 nH
     - 0.91 ohm, 0.039 nH
     - 0.37 ohm, 0.025 nH
   * - lat90
     - 0.41 ohm, 0.020 nH
     - 1.27 ohm, 0.056 nH
     - 0.37 ohm, 0.025 nH
   * - lat45
     - 1.05 ohm, 0.052 nH
     - 1.83 ohm, 0.099 nH
     - 0.37 ohm, 0.025 nH

lat180's second channel makes both of its arms' risers 12 um longer. Its series dummy carries
no current and is not counted.

Equal arms in lat180
--------------------

lat180 is exact only while its series and cross arms are equal as drawn, parasitics included.
When series and cross swap (inner_sp with inner_cp, inner_sn with inner_cn, BP with BN), every
extracted capacitance must map onto one of the same value.

The cross arms' crossover gave each cross inner node 4 to 5 fF more to VSS than a series node,
and 5.8 fF between the two cross nodes against nothing between the two series nodes. The
earlier fix, a dead-end run beside each series riser at 0.3 of the cross run's length, left the
front end's 180 degree step at 0.86 deg once the core was re-sized.

lat180 now has a second channel above the cross arms', 12 um taller than the plain floor plan.
Each series arm runs from its riser across the axis on metal2 and ends in a dead riser between
the axis and the cross risers. The N run lies below the P run and the N dead riser climbs across
the P run, as the cp riser climbs across the cn run. The four runs lie in the order cp, cn, sn,
sp from the bottom, which the swap maps onto itself, and each series run passes under the cross
riser of the other half, so the sp to cn and sn to cp couplings stay alike. Two trims set the
rest:

- The series runs are 39 um long against the cross runs' 31 um, so they are drawn on metal2
  alone, with metal1 only under the last 2.5 um below the dead riser.
- The series runs face each other over 11 um only, against 24 um for the cross runs, so the P
  dead riser reaches 1.7 um down over the N run to bring the series coupling up.

Extracted capacitance by net pair, in fF (``make layout``, then
``signoff extract signoff/clupas.toml lat180_core`` and the sum of
``build/extracted/lat180_core.spice`` by net pair):

.. list-table::
   :header-rows: 1

   * - Net pair
     - Dead-end run
     - Second channel
   * - inner_sp to VSS
     - 12.81
     - 18.41
   * - inner_cp to VSS
     - 16.87
     - 17.97
   * - inner_sn to VSS
     - 12.92
     - 17.73
   * - inner_cn to VSS
     - 17.90
     - 17.77
   * - inner_sp to inner_sn
     - 0
     - 5.23
   * - inner_cp to inner_cn
     - 5.78
     - 5.31
   * - inner_sp to inner_cn
     - 0
     - 4.09
   * - inner_sn to inner_cp
     - 0
     - 3.78

The front end's 180 degree step with the extracted lat180, in degrees
(``signoff sim signoff/clupas.toml frontend --corner CORNER --samples 0``, and ``--schematic``
for the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Dead-end run
     - Second channel
   * - tt
     - 0.000
     - 0.856
     - 0.088
   * - ss_hot
     - 0.066
     - 0.861
     - 0.125
   * - ss_cold
     - 0.000
     - 0.830
     - 0.086
   * - ff_cold
     - 0.000
     - 0.729
     - 0.094

Over 20 mismatch samples at tt the step reads 0.075 to 0.107 deg
(``signoff sim signoff/clupas.toml frontend --corner tt``). What is left over the schematic
comes mostly from terms the crossover does not touch. The gate nets carry 4.98 fF to VSS on
the series switches against 3.57 to 3.66 fF on the cross switches, and each MIM's extra
top-to-bottom plate capacitance is 29.4 to 29.6 fF on Cx against 28.9 fF on Cy.

Trials on the way, each at tt unless stated (same commands):

- Metal1 under the whole series run and dead risers up to the MIM row gave 22.4 and 21.1 fF
  to VSS on the series nodes and 4.4 fF between them, and a step of 0.22 deg.
- Metal1 under the last 20 um of the series run, without the P riser reaching down, gave
  20.1 and 19.0 fF and 4.2 fF, and 0.087 deg. The series nodes were still 2 fF heavy.
- Both dead risers across the whole of the other run gave 7.3 fF between the series nodes and
  0.37 deg.
- Dead risers 20 um above the runs took about 1 fF to VSS off the cross nodes, whose Cy plates
  stand beside them, and gave 0.37 deg.
- Metal1 under the last 5 um and the P riser 1.4 um over the N run gave 18.70 and 17.97 fF and
  5.10 fF, and 0.090 deg. With no metal1 and 1.7 um over the N run, inner_sn fell 0.72 fF under
  inner_cn (17.13 against 17.85 fF), and the step read 0.099 deg. The kept drawing lies between
  the two.

A straight-line fit over these trials moves the step by about 0.08 deg for each femtofarad that
both series nodes carry to VSS over the cross nodes, and by about 0.09 deg for each femtofarad
of series coupling over the cross coupling, both in the same direction.

Trials on the way
-----------------

- With 3 um cross wires on metal2 alone, lat180's cross arms had 2.1 ohm of strap against the
  series arms' 1.1 ohm. Wires of 5 um with metal1 under the metal2 run took the cross arm to
  1.4 ohm, at about 5 fF more to ground on each cross arm.
- With the B pad between the Cy and Cx squares, lat45's series arm read 1.37 ohm and
  0.090 nH, because its five squares sat 79 um from the pad on average. The pad now sits at the
  capacitance-weighted centre, which gave 1.01 ohm and 0.053 nH.
- ``magic::gencell`` leaves a stray copy of a device when it places a second device of the
  same size, and Magic loads a top cell left by an earlier run and draws over it. The script
  makes each device once with ``magic::gencell_makecell``, places it with ``getcell``, and
  deletes the old top cell first.

The cores leave empty space under the MIM rows beside the switches, which a later revision can
take back.

Planted fault
-------------

``tests/faults/missing_mim_square.patch`` drops the first Cx square of the N half's row. LVS
on lat90 catches it (``xcx_n1 is cap_mim_m3_1 area=1679.7 in the schematic and area=839.84 in
the layout``), which ``signoff run signoff/lat90_core.toml`` shows under faults.
