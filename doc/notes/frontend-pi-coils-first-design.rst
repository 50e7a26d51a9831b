Front end with the pi coils, first design
=========================================

The first design with the pi coils keeps the topology of the third design (one differential
input coil, the four-coil lat180, the current-reuse amplifiers) and searches its sizes again
with every coil carrying its spiral's loss and capacitance. It is commit f71c38c.

Design
------

The front-end search now gives the input coil and lat180's coils their pi models
(``clupas.coils.pi_model``: R for Q 12 at 3 GHz, the spiral's capacitance to ground at each
end and across). It ran from the third design with lat180 at 4.15 nH, 1.09 pF and 75 um,
which ``python3 -m clupas.size180`` had found best between the third design's amplifiers:
``python3 design/frontend_search/search.py --corners tt,ss_hot,ss_cold,ff_cold
--evaluations 300`` (about 12 minutes on two threads). Its best point, rounded into
``spice/``:

========================  =====================================================================
Block                     Sizes (third design in parentheses)
========================  =====================================================================
LNA                       devices, currents, couplers and cascode references as before, 1.1
                          kOhm load a side (495 ohm), 243 ohm feedback (232 ohm), 1.39 pF
                          output MIMs (2.7 pF)
Input coil                8.03 nH, 5 turns of 14 um (8.82 nH)
lat180                    3.607 nH, 1100.9 fF, 64.4 um switches (8.153 nH, 625.5 fF, 40 um)
Interstage input          2.93 pF and 1.47 pF couplers, 1.11 kOhm bias resistors (2.5 and
                          1.25 pF, 516 ohm)
========================  =====================================================================

``python3 -m clupas.size180`` between these amplifiers ends on 4.7 nH and 0.83 pF, whose
front end is 3 dB lower at 4 GHz with the same match, so lat180 keeps the search's values
and ``python3 -m clupas.size180 --keep`` records their figures.

Results
-------

From ``signoff sim signoff/clupas.toml BENCH --corner C --samples 0`` on commit f71c38c,
with the extracted lat180 core:

========  =========  =========  ======  ========  ========  =======  ======  ======  =======
Corner    Front end  Front end  Front   Front     Chain     Chain    Chain   Chain   180 deg
          S21 2 GHz  S21 4 GHz  end NF  end Sdd11 S21 min   RL min   NF max  mu min  step
          (dB)       (dB)       (dB)    (dB)      (dB)      (dB)     (dB)            (deg)
========  =========  =========  ======  ========  ========  =======  ======  ======  =======
tt        9.16       8.13       6.22    -5.96     -3.75     5.97     6.53    1.0029  0.154
ss_hot    8.84       7.88       6.94    -3.86     -4.53     3.86     7.33    1.0034  0.137
ss_cold   12.17      10.74      4.68    -4.81     -1.31     4.82     4.88    1.0031  0.152
ff_cold   9.59       8.08       5.55    -8.78     -3.17     8.76     5.78    1.0025  0.155
========  =========  =========  ======  ========  ========  =======  ======  ======  =======

Other figures from the same commands:

- ``amp_stability``: mu of the LNA at least 1.035 (ss_hot), of the interstage amplifier at
  least 1.030 (ff_cold), from 1 MHz in both modes.
- ``lna``: gm/Id of the NMOS pair at most 12.9 (ss_cold), headroom at least 119 mV.
- ``startup``: 25.6 mW at tt, settling in 0.72 us at tt and 0.24 us at ff_cold. At ss_hot
  and ss_cold the bench gives no figure, because the LNA's drains still move in the last
  0.5 us, so the start-up and power rows are not measured there. The drains oscillate in
  common mode, as found on the second design (``frontend-pi-coils-second-design.rst``).
- The chain's RMS phase error (24 to 26 deg) belongs to the pair, which is not yet designed
  with the pi coils.

Against the targets
-------------------

The design misses the front end's gain (13 and 9 dB), noise figure (5.3 dB) and Sdd11
(-11 dB) at every corner, and the chain misses the locked gain, input return loss and, at
tt and ss_hot, noise figure rows.

The input match is set by the LNA's load, not by the input coil. With an ideal input coil
(no capacitance) and this lat180, Sdd11 is still -6.8 dB at tt in the search deck, and with
ideal coils everywhere the same amplifiers reach -14.6 dB. A shunt-feedback LNA's input
admittance is close to (1 + gm Z_L) / (R_F + Z_L), so it follows its load. lat180's coils put
about 390 fF from each port node to ground, which the lattice cannot absorb at a useful
impedance level. By Bartlett's bisection a shunt capacitance C_p across both ports adds C_p
to each arm, and a Type-II arm pair with C_p is flattest at the geometric mean of its two arm
resonances, with an impedance level of about 1 / (w_a C_p (r - 1)), where w_a is the
inductive arm's resonance and r the ratio of the two resonances. For an octave this is about
35 ohm differential with 0.28 pF per arm, against the 200 ohm that the amplifiers need, so
the LNA's load swings over the band and the match and the gain swing with it. The
topology change that follows is in ``frontend-topology-proposal.rst``.
