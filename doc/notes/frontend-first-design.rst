Front end, first design
=======================

The first front end sized as one network replaced the LNA's NMOS cascode with a current-reuse
stage, put one differential input coil in front of it, cut the interstage amplifier's input
capacitance and re-sized lat180 between the new amplifiers at every corner and two crossings.

Design
------

- LNA (``spice/lna.sp``). On each side an NMOS (310 um) and a PMOS (380 um) common-source
  device share one current of about 4.8 mA, each under its own cascode. The NMOS gates rest
  on a one-finger replica, and the PMOS gates take the output common mode through 10 kOhm, so
  the output sits one PMOS Vsg below VDD and both PMOS keep their headroom at 1.71 V. The
  load is 402 ohm a side to the common-mode node. It carries no DC, so its value sets only the
  gain. The 248 ohm shunt feedback runs from each drain to its own pin. The couplers are 3.6 pF
  per gate and 2.7 pF at the output.
- Input coil. 8.76 nH across the pins, from the lumped coil model, in ``spice/clupas.sp`` and
  in the benches that drive the LNA alone (``amp_stability``, ``lna``, ``frontend``).
- Interstage input (``spice/isamp.sp``). Couplers of 2.7 and 1.36 pF instead of 10 and 5 pF
  (bottom plates 122 fF a side instead of 451 fF), and bias resistors of 416 ohm instead of
  200 ohm, which terminate lat180 in about 560 ohm differential in parallel with 0.38 pF. The
  output stage is unchanged.
- lat180. 7.63 nH, 722 fF and 44.3 um switches from ``python3 -m clupas.lattice size180``,
  whose objective is now the worst margin of the front end's gain over a target that falls
  from 13 dB at 2 GHz to 9 dB at 4 GHz, at every frequency, at the four corners and at
  ``ff_hot_lv`` and ``ss_hot_plow``, each with all three MIM densities, with the input match
  held to 11 dB in every case. Its DC return is 28 kOhm, near 200 ns with 7.2 pF of couplers
  on each side of its node.

The LNA, the couplers, the coil, the isamp termination and a first lat180 came from a
Nelder-Mead search over a parametrised copy of the front end (an earlier state of
``design/frontend_search/search.py``), simulated at tt, ss_hot, ff_cold and ff_hot_lv for 220
evaluations. It allowed NMOS widths up to 400 um and charged gm/Id only over 13.0, with the
weights and targets that the script holds now (gain short of 12 dB at 2 GHz and 8 dB at
4 GHz, noise figure over 5.5 dB, Sdd11 over -11.5 dB, headroom, 26 mW). lat180 was then
re-sized by ``size180`` from the new amplifiers' two-ports, and the rounded sizes were
written into ``spice/``.

Two changes came from the benches:

- With 5 kOhm at the LNA's output pins, as in the second cut, the common mode of the LNA alone
  reached mu = 0.995 near 0.1 GHz (``signoff sim signoff/clupas.toml amp_stability --corner
  tt``). 2 kOhm gives 1.025. A larger common-mode MIM (15 pF) alone did not help and stays.
- At ss_hot the 180 degree step of the front end read 0.41 deg from exact, against 1e-9 deg
  at the other corners (``frontend_b2_exact``). The cause was the bench. The noise copy's
  lat180 shared the bit net, behind one 1 kOhm resistor, with the copy under test, so RF from
  one cell's switch gates reached the other's through the control inverters. Each cell in the
  front-end and core benches now has its own bit resistor. The figures below were run before
  that change, which moves only the step and the cores' agreement with the synthesis.

Results
-------

Front end, from ``signoff sim signoff/clupas.toml frontend --corner C`` (crossings from
``design/crossings.toml``). S21 is into 100 ohm, NF is the front end's own.

==============  =========  =========  ========  ===========  ==============
Corner          S21 2 GHz  S21 4 GHz  NF max    Sdd11 max    S22 (frozen)
                (dB)       (dB)       (dB)      (dB)         (dB)
==============  =========  =========  ========  ===========  ==============
tt              13.13      10.97      5.27      -13.70       -4.95 (-4.91)
ss_hot          13.27      11.64      5.74      -10.84       -4.26 (-4.21)
ss_cold         16.16      13.99      3.86      -12.53       -4.42 (-4.37)
ff_cold         13.13      10.22      4.80      -13.31       -6.00 (-5.97)
ff_hot_lv       7.76       5.56       7.84      -12.89       -5.75
ss_hot_plow     9.54       7.33       7.12      -14.99       -5.41
ss_cold_plow    12.44      9.68       4.89      -13.77       -5.61
ff_hot_phigh    11.94      10.08      6.13      -9.71        -4.61
ff_cold_phigh   16.74      14.39      3.75      -11.92       -4.79
==============  =========  =========  ========  ===========  ==============

The interstage output reflection in brackets is the previous front end's. The complex
reflection moved by at most 0.004 at every corner.

Chain, from ``signoff sim signoff/clupas.toml sparam|noise|stability --corner C`` and
``design/crossings.toml`` for the crossings:

==============  ========  ========  ========  ========  ===========  ==========
Corner          S21 min   NF max    RL min    mu min    Phase RMS    Gain RMS
                (dB)      (dB)      (dB)                (deg)        (dB)
==============  ========  ========  ========  ========  ===========  ==========
tt              6.11      5.38      13.68     1.011     5.04         0.886
ss_hot          6.25      5.88      10.97     1.014     6.14         1.137
ss_cold         9.57      3.92      12.51     1.014     5.96         1.009
ff_cold         5.51      4.87      13.29     1.009     4.30         0.817
ff_hot_lv       -1.25     8.38      12.88     1.009     5.40         1.074
ss_hot_plow     0.67      7.51      14.96     1.009     5.37         1.047
==============  ========  ========  ========  ========  ===========  ==========

The amplifiers alone (``amp_stability``) kept mu at or above 1.021 for the LNA and 1.020 for
the interstage amplifier, in both modes, at all six. The start-up bench gave 25.5 mW and
0.31 us at tt and 0.38 us at ss_cold. The interstage headroom is unchanged (91 mV at ss_cold).
The phase row at ss_hot was already 6.34 deg on the previous commit with the present pair, so
the pair's synthesis, not the front end, sets it.

What failed
-----------

The LNA's NMOS ran at gm/Id 13.9 at ss_cold against the 13.5 row (``signoff sim
signoff/clupas.toml lna --corner ss_cold``), because the search did not simulate ss_cold.
The second design narrows the NMOS.

At the crossings the chain misses both rows. The front end loses 5.4 dB from tt to ff_hot_lv.
About 2 dB of it is the LNA, whose matched gain is close to R_F / R_s - 1 and so follows the
feedback resistor down at the low resistor corner. About 2 dB is the interstage amplifier,
whose gm falls with temperature while its frozen load resistors fall with the corner, and
whose PMOS input device has only 46 mV of Vds - Vdsat there. The rest is lat180's switches
and coils.
