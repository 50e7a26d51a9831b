Front end, third design
=======================

The third design keeps the second design's amplifiers and bounds lat180's switches at
40 um or wider in ``size180``. It is the design in ``spice/``.

Design
------

========================  =====================================================================
Block                     Sizes
========================  =====================================================================
LNA                       NMOS 260 um under 170 um, PMOS 400 um under 200 um, about 4.8 mA a
                          side, 495 ohm load a side to the common mode, 257 ohm feedback to each
                          pin, 3.7 pF couplers per gate, 2.7 pF output MIMs, 2 kOhm port returns
Input coil                8.82 nH across RFINP and RFINN, Q 12 at 3 GHz, in the chain
lat180                    8.153 nH, 625.5 fF, 40 um switches, 31 kOhm to VSS
Interstage input          2.5 pF and 1.25 pF couplers, 516 ohm bias resistors (output stage as
                          before)
========================  =====================================================================

Results
-------

Front end, from ``signoff sim signoff/clupas.toml frontend --corner C`` and
``signoff sim design/crossings.toml frontend --corner C``:

==============  =========  =========  ========  ===========  ===============
Corner          S21 2 GHz  S21 4 GHz  NF max    Sdd11 max    S22, before
                (dB)       (dB)       (dB)      (dB)         (dB)
==============  =========  =========  ========  ===========  ===============
tt              13.78      11.04      5.17      -13.82       -4.96 (-4.91)
ss_hot          13.95      11.72      5.64      -10.88       -4.26 (-4.21)
ss_cold         16.80      14.04      3.79      -12.87       -4.43 (-4.37)
ff_cold         13.70      10.24      4.73      -13.21       -6.01 (-5.97)
ff_hot_lv       8.35       5.65       7.72      -13.74       -5.76
ss_hot_plow     10.10      7.41       7.00      -14.98       -5.42
ss_cold_plow    12.99      9.72       4.80      -13.39       -5.62
ff_hot_phigh    12.60      10.11      6.05      -9.81        -4.62
ff_cold_phigh   17.40      14.41      3.70      -12.19       -4.80
==============  =========  =========  ========  ===========  ===============

The 180 degree step is exact to 1e-9 deg except at ss_hot (0.067 deg).

Chain, from ``signoff sim signoff/clupas.toml sparam|noise|stability --corner C``
(``design/crossings.toml`` for the crossings):

==============  ========  ========  ========  ========  ===========  ==========
Corner          S21 min   NF max    RL min    mu min    Phase RMS    Gain RMS
                (dB)      (dB)      (dB)                (deg)        (dB)
==============  ========  ========  ========  ========  ===========  ==========
tt              6.76      5.28      13.78     1.011     5.04         0.885
ss_hot          6.86      5.78      10.98     1.014     5.96         1.173
ss_cold         9.62      3.85      12.84     1.014     5.96         1.008
ff_cold         6.08      4.80      13.18     1.009     4.30         0.818
ff_hot_lv       -0.66     8.17      13.74     1.009     5.40         1.074
ss_hot_plow     1.24      7.34      14.95     1.009     5.38         1.047
==============  ========  ========  ========  ========  ===========  ==========

The other three crossings, from the same benches through ``design/crossings.toml``:

==============  ========  ========  ========  ========  ===========  ==========
Crossing        S21 min   NF max    RL min    mu min    Phase RMS    Gain RMS
                (dB)      (dB)      (dB)                (deg)        (dB)
==============  ========  ========  ========  ========  ===========  ==========
ss_cold_plow    4.81      4.91      13.37     1.009     4.54         0.941
ff_hot_phigh    5.61      6.22      9.81      1.014     6.13         1.101
ff_cold_phigh   10.63     3.74      12.16     1.014     6.19         0.883
==============  ========  ========  ========  ========  ===========  ==========

Other figures from the same commands:

- ``sparam_cmload``: the same S21 at all four corners (6.08 dB at worst, ff_cold).
- ``amp_stability``: mu of the LNA alone at least 1.020 (ss_hot, common mode), of the
  interstage amplifier at least 1.022 (ff_cold), at the four corners and both crossings.
- ``startup``: 25.6 mW at tt (17.5 mW LNA, 8.0 mW interstage amplifier), settling in 0.32,
  0.44, 0.38 and 0.22 us at tt, ss_hot, ss_cold and ff_cold.
- ``lna``: gm/Id of the NMOS input pair at most 12.9 (ss_cold), headroom at least 119 mV.
- ``isamp``: headroom at least 91 mV (ss_cold), as before.
- ``core``: each core within 0.55 deg and 0.13 dB of the synthesis.
- ``steps``: 7.71 deg at tt and 8.61 deg at ss_hot.
- ``sparam`` with its 20 mismatch samples at tt: 5.06 deg at worst, S21 from 5.56 to 7.55 dB.

The chain meets the gain, noise figure and input return loss rows at the four corners. The
phase row at ss_hot (5.96 deg) belongs to the pair, and read 6.34 deg on the previous commit.

Against the targets
-------------------

- The front end's gain target (13 dB at 2 GHz, 9 dB at 4 GHz) holds at the four corners
  and at three crossings. At ff_hot_lv it reaches 8.35 and 5.65 dB, and at ss_hot_plow 10.10
  and 7.41 dB, so the chain reads -0.66 and 1.24 dB there.
- The front end's noise figure reaches 5.64 dB at ss_hot against the 5.3 dB target, and 7.7
  and 7.0 dB at the two hot crossings.
- Sdd11 is -10.88 dB at ss_hot against the -11 dB target, and the chain's input return loss
  is 9.81 dB at ff_hot_phigh, where high resistors and low gm raise the LNA's input
  resistance as they do at ss_hot.
- mu of the chain stays at 1.009 at ff_cold and the crossings, as on the previous commit.
  Its minimum is set outside the front end, which moved it by less than 0.001.

Why the hot crossings stay short
--------------------------------

The front end loses 5.4 dB from tt to ff_hot_lv. Three effects add up there, and each
follows a corner that the design cannot trade against another:

- The matched shunt-feedback LNA gives a voltage gain close to R_F / R_s - 1, so its gain
  follows the resistor corner (about 17 % low) and drops about 2 dB. A larger R_F raises the
  input resistance at ss_hot, where resistors are high and gm is low, and the match there
  leaves no room for it.
- The interstage amplifier's gm falls with temperature at a fixed reference current while its
  frozen load resistors fall with the corner, about 2 dB. Its PMOS input device has 46 mV of
  Vds - Vdsat at ff_hot_lv, and a larger current to recover gm would take it into triode.
- lat180's switches carry about a third more on-resistance hot, and the low MIM corner moves
  the cell's resonance.

The noise figure follows the gain. Closing the gap needs gain that does not track the
resistor corner, for example a feedback resistor trimmed against a reference, or a larger
current at hot corners from a bias that tracks temperature. Neither is in the architecture,
so the gap stands in the pending list's crossing row.
