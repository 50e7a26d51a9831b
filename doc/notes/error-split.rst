Error split of the chain at CI's corners
========================================

The model (``clupas/model.py``) can take each cause of the chain's error out alone, so that
the RMS phase error, RMS gain error, S21 and input return loss can be traced to their
causes at every CI corner. Each knob of ``model.Corner`` acts on the cells it names and
leaves the others as they are:

.. list-table::
   :header-rows: 1

   * - Cause
     - Knob
     - Taken out as
   * - the pair as a whole
     - ``ideal_cells``
     - lossless coils without capacitance, ideal switches, exact MIMs at typical, no wire
       loads, DC return or straps
   * - coil Q
     - ``lossless_coil_cells``
     - coils of infinite Q, their capacitances kept
   * - coil capacitance
     - ``bare_coil_cells``
     - coils without their pi capacitances
   * - switches
     - ``ideal_switch_cells``
     - a short when on and an open when off, in the schematic's core (wire loads and MIM
       bottom plates kept, the drawn core's parasitics gone)
   * - MIM corner
     - ``typical_mim_cells``
     - MIMs at 2.000 fF/um2 whatever the corner's density
   * - straps
     - ``unstrapped_cells``
     - no strap in series with the MIMs
   * - interstage output
     - ``matched_isamp_output``
     - isamp's S22 set to zero, so the pair is fed from 100 ohm
   * - lat180
     - ``ideal_cells`` with lat180
     - as the pair as a whole
   * - input coil
     - ``ideal_input_coil``
     - a lossless 8.82 nH without capacitance

The straps are read from each cell's own ``straps`` record in the sizes file and, for a
cell that has none, from the file's older ``straps`` record. Today's cell records hold the
layout's estimates (``build/layout/straps.json`` of ``make layout``) of each branch's series
R and L, and the model puts them in series with the branch's MIM at full weight.
``strap_inductance_scale`` multiplies every strap inductance, for the joins and crossover
that the re-pinned cores will add outside the core.

The split is ``python3 -m clupas.split`` (``make split``). It runs on the block files that
the model bench leaves in ``build/model/CORNER``, which ``make model-blocks`` now makes at
all four CI corners, and writes ``build/records/split.csv``. It takes about one second.

Split of the pair signed off before the pi coils
------------------------------------------------

The pair of ``pair-with-finger-switches.rst`` with the pi coils of every position, on block
files made at commit 59a0ec7 with the cores drawn by ``make layout``, split at commit
a1d531c. Each row except the first is the full model with one cause taken out. Each cell
gives the RMS phase error (degrees) and the RMS gain error (dB), worst over 2 to 4 GHz.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - full model, straps at full weight
     - 24.70, 2.75
     - 25.22, 2.73
     - 26.06, 2.79
     - 23.81, 2.68
   * - without the pair's parasitics (pair ideal)
     - 17.78, 2.41
     - 18.29, 2.64
     - 18.19, 2.58
     - 17.08, 2.09
   * - without the pair's coil Q
     - 27.00, 3.56
     - 27.36, 3.59
     - 28.24, 3.64
     - 26.19, 3.42
   * - without the pair's coil capacitance
     - 7.03, 0.99
     - 6.82, 1.16
     - 6.20, 1.04
     - 6.57, 1.07
   * - without the pair's switches
     - 18.99, 2.18
     - 19.98, 2.21
     - 19.89, 2.18
     - 17.98, 2.11
   * - without the pair's MIM corner
     - 24.70, 2.75
     - 24.76, 2.89
     - 25.56, 2.94
     - 24.44, 2.55
   * - without the pair's straps
     - 24.99, 2.84
     - 25.54, 2.83
     - 26.38, 2.89
     - 24.07, 2.77
   * - without the interstage output
     - 18.47, 1.93
     - 19.10, 1.97
     - 19.65, 1.92
     - 17.64, 1.92
   * - without lat180's parasitics
     - 24.73, 2.75
     - 25.25, 2.73
     - 26.09, 2.79
     - 23.83, 2.68
   * - without the input coil's parasitics
     - 24.70, 2.75
     - 25.22, 2.73
     - 26.06, 2.79
     - 23.81, 2.68
   * - straps with 1.5 times their L
     - 24.70, 2.71
     - 25.22, 2.69
     - 26.06, 2.75
     - 23.81, 2.64
   * - every cause out
     - 12.60, 1.30
     - 12.60, 1.32
     - 12.60, 1.31
     - 12.60, 1.29

S21 (dB, least over the band and codes) and input return loss (dB, least):

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - full model, straps at full weight
     - -9.76, 4.09
     - -10.46, 2.83
     - -7.13, 3.38
     - -9.06, 6.43
   * - without the pair's coil capacitance
     - -2.02, 4.09
     - -2.95, 2.83
     - 0.45, 3.38
     - -1.17, 6.43
   * - without the pair's switches
     - -5.14, 4.09
     - -5.30, 2.83
     - -2.26, 3.38
     - -5.05, 6.43
   * - without the interstage output
     - -6.78, 4.09
     - -7.42, 2.83
     - -3.96, 3.38
     - -6.23, 6.43
   * - without lat180's parasitics
     - 0.63, 6.89
     - 1.30, 6.80
     - 3.40, 6.71
     - 0.23, 7.03
   * - without the input coil's parasitics
     - -8.72, 5.46
     - -9.18, 3.75
     - -5.98, 4.46
     - -8.30, 8.88

What the split shows:

- The pair's coil capacitance sets the errors. Without it the chain reads 6.2 to 7.0
  degrees and 1.0 to 1.2 dB, close to where the pair was signed off. lat90's coils alone
  take tt from 24.7 to 9.4 degrees when removed, lat45's alone to 21.0 degrees, so the
  coupling between the cells counts for more than either cell.
- The interstage output is the second cause (6 degrees, 0.8 dB at every corner). Its
  source impedance is 220 - j150 ohm at 2 GHz and 128 - j154 ohm at 4 GHz differential
  (|S22| 0.55 at 100 ohm), so every reflection of the pair's input comes back.
- Taking the pair's switches or the whole pair out makes it better but not good, because
  the sizes were chosen to absorb the parasitics that are then removed. The pair's own
  design with every cause out reads 12.6 degrees for the same reason.
- Coil Q and the straps help the errors a little. Loss damps the resonances that the
  capacitance brings near the band, and the straps' inductance was in the previous search
  at a tenth. Strap inductance 1.5 times the estimate moves nothing by more than 0.05 dB.
- S21 and the input return loss belong to the front end: lat180's parasitics cost 10 to
  11.8 dB of S21 and 0.6 to 4 dB of return loss, and the input coil's 0.8 to 1.3 dB and 0.9
  to 2.5 dB. The pair's coil capacitance costs 7.5 to 7.9 dB of S21 through its loss.
- The MIM corner moves the phase error by 0.5 to 0.6 degrees at the slow and fast
  corners, little against the rest.

Split of the third links design
-------------------------------

The same split of ``pair-links-third-design.rst`` (``python3 -m clupas.split --sizes`` on its
sizes file, commit a279426), RMS phase error and RMS gain error:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - full model, straps at full weight
     - 3.48, 0.81
     - 4.57, 0.95
     - 3.69, 0.89
     - 3.25, 0.86
   * - without the pair's coil Q
     - 5.14, 1.07
     - 6.41, 1.25
     - 5.47, 1.12
     - 4.03, 0.89
   * - without the pair's coil capacitance
     - 11.35, 1.58
     - 11.65, 1.22
     - 12.53, 1.31
     - 11.39, 1.81
   * - without the pair's switches
     - 8.93, 1.16
     - 10.48, 1.43
     - 10.32, 1.41
     - 8.34, 0.90
   * - without the pair's MIM corner
     - 3.48, 0.81
     - 5.09, 1.08
     - 4.13, 0.96
     - 3.31, 0.73
   * - without the pair's straps
     - 3.31, 0.87
     - 4.46, 1.02
     - 3.65, 0.89
     - 2.84, 0.90
   * - without the interstage output
     - 12.38, 2.01
     - 13.67, 2.11
     - 12.64, 2.20
     - 11.15, 1.89
   * - without lat180's parasitics
     - 3.48, 0.80
     - 4.51, 0.93
     - 3.63, 0.88
     - 3.26, 0.86
   * - straps with 1.5 times their L
     - 3.62, 0.78
     - 4.59, 0.92
     - 3.71, 0.91
     - 3.36, 0.82

Once the pair has been searched with a cause, taking that cause out no longer shows what it
costs but how much the design leans on it, so this table reads as a sensitivity. The
design absorbs the coils' capacitance, the switches and the coils' loss, and it leans
hardest on the interstage output's own reflection: fed from 100 ohm it reads 11 to
14 degrees. Any change of the interstage output stage therefore needs the pair searched
again with its new S22, and the lower load resistors of ``pair-topology-proposal.rst`` were
judged, not searched.
