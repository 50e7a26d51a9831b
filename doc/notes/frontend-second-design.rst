Front end, second design
========================

The second design narrowed the LNA's NMOS input pair so that its gm/Id stays under the
13.5 row at ss_cold, and searched the rest of the front end again with ss_cold among the
corners.

Design
------

The search was repeated from the first design's result, with the NMOS narrowed to 250 um,
at tt, ss_hot, ss_cold, ff_cold and
ff_hot_lv, with the NMOS width held at or under 262 um and a heavier charge on gm/Id over
13.2: ``python3 design/frontend_search/search.py`` with its defaults (150 evaluations, about
15 minutes on two threads). It ended on these sizes, rounded into ``spice/``:

- LNA: NMOS 260 um with a 170 um cascode, PMOS 400 um with a 200 um cascode, couplers of
  3.7 pF per gate, a 495 ohm load a side, 257 ohm of feedback, a 2.7 pF output MIM and
  0.49 V across the PMOS input device. The replica carries 106 uA, one finger's share of
  5.5 mA.
- Input coil 8.82 nH.
- Interstage input: couplers of 2.5 and 1.25 pF, bias resistors of 516 ohm.
- lat180 from ``python3 -m clupas.lattice size180``: 9.51 nH, 560 fF and 23.1 um switches,
  31 kOhm to VSS.

Results
-------

Front end, from ``signoff sim signoff/clupas.toml frontend --corner C`` and
``design/crossings.toml`` for the crossings:

==============  =========  =========  ========  ===========  ========
Corner          S21 2 GHz  S21 4 GHz  NF max    Sdd11 max    S22
                (dB)       (dB)       (dB)      (dB)         (dB)
==============  =========  =========  ========  ===========  ========
tt              13.83      9.92       5.41      -15.10       -4.97
ss_hot          13.91      10.50      5.88      -10.92       -4.27
ss_cold         16.85      12.96      3.93      -13.76       -4.43
ff_cold         14.03      9.30       4.94      -14.03       -6.02
ff_hot_lv       8.50       4.44       8.19      -13.39       -5.76
ss_hot_plow     10.12      6.16       7.42      -16.27       -5.42
ss_cold_plow    13.12      8.64       5.07      -13.62       -5.63
ff_hot_phigh    12.70      8.90       6.34      -9.47        -4.62
ff_cold_phigh   17.65      13.51      3.80      -13.91       -4.80
==============  =========  =========  ========  ===========  ========

Chain, from ``signoff sim signoff/clupas.toml sparam|noise|stability --corner C``:

==============  ========  ========  ========  ========  ===========
Corner          S21 min   NF max    RL min    mu min    Phase RMS
                (dB)      (dB)      (dB)                (deg)
==============  ========  ========  ========  ========  ===========
tt              5.93      5.55      15.06     1.011     5.04
ss_hot          5.71      6.06      10.92     1.014     5.96
ss_cold         8.54      4.01      13.74     1.014     5.95
ff_cold         5.93      5.02      14.01     1.009     4.29
ff_hot_lv       -0.51     8.51      13.39     1.009     5.40
ss_hot_plow     1.26      7.70      16.24     1.009     5.38
==============  ========  ========  ========  ========  ===========

The LNA's gm/Id was 11.4, 10.4, 12.9 and 12.1 at tt, ss_hot, ss_cold and ff_cold
(``signoff sim signoff/clupas.toml lna --corner C``), and mu of the LNA alone stayed at or
above 1.020 in both modes. The chain drew 25.6 mW at tt and settled in 0.32 us.

What failed
-----------

``size180`` maximises the worst margin, which ff_hot_lv sets by about 5 dB. It bought
0.7 dB there with 23 um switches and a higher impedance, which steepened the fall over the
band at every other corner (4 GHz down by about 1 dB) and raised the chain's noise figure at
ss_hot to 6.06 dB. At that impedance the core bench also left lat180 0.205 dB from the
synthesis at ff_cold, against the 0.2 dB row (``signoff sim signoff/clupas.toml core
--corner ff_cold``). The third design bounds lat180's switches below.
