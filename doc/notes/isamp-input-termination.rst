Interstage amplifier input termination
======================================

The interstage amplifier biases its gates through 200 ohm resistors, one from the NMOS
replica (``xrbias_p/n``) and one from the common-mode node (``xrfb_p/n``) on each side. Together
they terminate lat180 in about 215 ohm differential. We tried raising all four to 2 kOhm
(res_high_po, w = 1.41 um, l = 7.47 um) so that the LNA sees a higher load, and re-ran the
synthesis. The change was not kept, and ``spice/isamp.sp``, the sizes file and the cores are
as they were.

Interstage amplifier alone
--------------------------

The DC operating point does not move, because the resistors carry no current. Figures from
``signoff sim signoff/clupas.toml isamp --corner C`` and ``... amp_stability --corner C``:

========  =========  ==============  ===============  ===========  ============
Corner    Headroom   Rin at 3 GHz    S21, Cin tuned   isamp mu     isamp mu
          (mV)       (ohm, diff.)    (dB)             200 ohm      2 kOhm
========  =========  ==============  ===============  ===========  ============
tt        107        215 / 1574      5.74 / 10.32     1.033        1.059
ss_hot    122        242 / 1598      5.86 / 9.97      1.051        1.080
ss_cold   91         235 / 1616      7.47 / 11.73     1.045        1.075
ff_cold   100        188 / 1566      6.44 / 11.62     1.018        1.038
========  =========  ==============  ===============  ===========  ============

A four-port sweep from 1 MHz to 12 GHz kept mu above 1 in both modes and the common-mode
input resistance positive at every corner, so the larger resistors do not bring back the
negative common-mode conductance of the first cut.

Synthesis
---------

``make sizes`` re-sized lat180 to 16.79 nH and 3111.8 fF with 66.4 um switches (from 14.29 nH,
2737.3 fF and 72.6 um). The front end's worst S21 rose by only about 0.4 dB, from 0.22 to
0.60 dB at tt and from 0.10 to 0.38 dB at ss_hot. The size180 objective holds the input match
at tt to 11 dB, and a higher load lowers the shunt-feedback LNA's input resistance, so most
of the LNA's extra gain is given back to keep the match. A 1 kOhm trial gave the same
picture (0.56 dB at tt).

The pair search then ended at a worse point (6.11 degrees and 1.22 dB at the worst case), and
the core bench missed ``synthesis_phase`` at ss_hot (1.05 degrees). One polish,
``python3 -m clupas.lattice pair --start recorded --evaluations 3000``, brought the pair to
5.78 degrees and 1.14 dB, and the core bench then met its rows at every corner.

Chain
-----

Figures from ``signoff sim signoff/clupas.toml sparam|noise|stability --corner C`` and
``steps --corner tt``, before and after the change (after means the polished pair):

========  =============  ============  =============  =============  =============  =============
Corner    Phase RMS      Gain RMS      S21 min        RL in min      NF max         mu min
          (deg)          (dB)          (dB)           (dB)           (dB)
========  =============  ============  =============  =============  =============  =============
tt        5.03 / 4.43    0.89 / 0.80   -3.78 / -3.79  11.02 / 11.05  10.77 / 10.30  1.011 / 1.010
ss_hot    5.83 / 5.81    1.17 / 1.06   -4.53 / -5.07  7.95 / 7.77    11.78 / 11.39  1.014 / 1.012
ss_cold   5.97 / 5.28    1.01 / 0.95   -1.04 / -1.08  10.20 / 9.99   8.07 / 7.71    1.014 / 1.012
ff_cold   4.29 / 4.60    0.81 / 1.15   -2.77 / -2.52  9.96 / 9.01    9.52 / 8.89    1.009 / 1.008
========  =============  ============  =============  =============  =============  =============

The steps bench gave 7.69 degrees before and 6.87 degrees after at tt.

With the new lat180 and the old pair, before the pair was re-sized, S21 was -3.39 dB at tt
and -4.23 dB at ss_hot and NF 10.24 and 11.38 dB, but the input return loss at ss_cold was
already 9.99 dB.

Decision
--------

The change was not adopted, for two reasons:

- The input return loss at ss_cold fell from 10.20 to 9.987 dB. It is set by lat180 and the
  amplifiers, not by the pair, because size180 holds the match at tt only.
- With the polished pair, the worst-state S21 is no better at tt and 0.54 dB worse at ss_hot.
  The pair buys its lower phase and gain error with more loss, which cancels the 0.4 dB that
  the front end gained.

Noise figure fell by about 0.4 to 0.5 dB at every corner. We do not plan to take the change
up again without a size180 objective that holds the match at ss_cold as well. Either way NF stays far
from the 6.5 dB row, because the front end's worst gain into the pair is still under 1 dB
at tt.
