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
- in lat180, whose arms must be equal, a dead-end run on each series arm at the height of the
  cross run of its half;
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
     - 27771 um2
     - 180 degree step error, at most 0.5 deg
     - 0.166 deg (ss_hot)
   * - lat90
     - 23391 um2
     - output common mode over differential output, at most 0.01
     - 0.00022 (ss_hot)
   * - lat45
     - 38478 um2
     - output common mode over differential output, at most 0.01
     - 0.00025 (ss_cold)

The lat180 step error is close to the 0.18 degree floor that the core bench shows with a
1 kOhm bit source on the schematic (``pair-into-real-source.rst``), so little of it is the
layout's. The same script drew all three cores from a copy of the sizes file with other widths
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

The chain with the extracted cores, against the schematic with its wire-load estimates
(``signoff sim signoff/clupas.toml sparam --corner CORNER``):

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
reason. Stability (mu 1.008 at ff_cold), start-up (0.92 us at ss_cold), the 3 GHz steps bench
(6.78 deg at tt) and the front end's 180 degree step (0.035 deg at most) still hold with the
extracted cores (``signoff sim signoff/clupas.toml BENCH --corner CORNER``).

Straps
------

Capacitance-only extraction misses the straps' resistance and inductance.
``python3 -m clupas.layout straps`` estimates them from the pieces that the script records as
it draws: sheet resistance at typical (metal1 and metal2 0.125, metal3 and metal4
0.047 ohm/sq) and each piece's partial self-inductance as a lone strip, with mutual terms
left out. The A port lead from the pad to the switch row is common to both arms and is given
apart. The figures come from ``make layout`` and land in ``build/layout/straps.json``.

.. list-table::
   :header-rows: 1

   * - Core
     - Series arm
     - Cross arm
     - A port lead
   * - lat180
     - 1.07 ohm, 0.049 nH
     - 1.43 ohm, 0.059 nH
     - 0.37 ohm, 0.025 nH
   * - lat90
     - 0.44 ohm, 0.021 nH
     - 1.33 ohm, 0.059 nH
     - 0.37 ohm, 0.025 nH
   * - lat45
     - 1.01 ohm, 0.053 nH
     - 1.84 ohm, 0.101 nH
     - 0.37 ohm, 0.025 nH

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

- lat180's cross arms first carried about 7 fF more to ground than its series arms (36.8 and
  35.7 fF against 28.9 fF on the inner nodes), besides 5.8 fF between the two cross arms at
  their crossing. The front end's 180 degree step (``signoff sim signoff/clupas.toml frontend
  --corner CORNER``) read 0.049 deg at worst. A dead-end run on each series arm, of a length
  given as a fraction of the cross run, was scanned at 0, 0.3, 0.4, 0.6 and 0.7 over the four
  corners, at 0.5 and 1 at tt and ss_cold, and at 2 at tt. The worst step over the corners was least at
  0.3 (0.035 deg), and twice the cross run gave 0.109 deg at tt, so the run is 0.3 of the
  cross run. The core bench's own step
  figure sits near its 0.18 degree floor and did not show these changes.

The cores leave empty space under the MIM rows beside the switches, which a later revision can
take back.

Planted fault
-------------

``tests/faults/missing_mim_square.patch`` drops the first Cx square of the N half's row. LVS
on lat90 catches it (``xcx_n1 is cap_mim_m3_1 area=1679.7 in the schematic and area=839.84 in
the layout``), which ``signoff run signoff/lat90_core.toml`` shows under faults.
