Front end with the pi coils, third design
=========================================

The third design is the second with 5 pF at the LNA load's centre instead of 15 pF, which
moves the load's common-mode pole from 18 MHz to about 55 MHz and stops the chain's
common-mode oscillation at the slow corners. It is commit 6d1eeb8, and it is the design in
``spice/``. The differential figures do not move, since the load's centre is a virtual
ground for the differential signal.

Results
-------

From ``signoff sim signoff/clupas.toml BENCH --corner C --samples 0`` on commit 6d1eeb8,
with the extracted lat180 core:

========  =========  =========  ======  ========  ========  =======  ======  ======  =======
Corner    Front end  Front end  Front   Front     Chain     Chain    Chain   Chain   180 deg
          S21 2 GHz  S21 4 GHz  end NF  end Sdd11 S21 min   RL min   NF max  mu min  step
          (dB)       (dB)       (dB)    (dB)      (dB)      (dB)     (dB)            (deg)
========  =========  =========  ======  ========  ========  =======  ======  ======  =======
tt        8.03       8.11       6.70    -10.45    -3.78     10.45    7.01    1.0029  0.144
ss_hot    7.86       8.32       7.38    -7.76     -4.14     7.76     7.78    1.0034  0.182
ss_cold   11.06      10.86      4.94    -9.17     -1.19     9.17     5.11    1.0031  0.141
ff_cold   8.35       7.67       6.01    -10.20    -3.58     10.18    6.25    1.0025  0.165
========  =========  =========  ======  ========  ========  =======  ======  ======  =======

=========  ========  ========  ==========  ========  ========  ==========  ===========
Corner     LNA mu    isamp mu  LNA         LNA       isamp     Settling    Supply
           (both     (both     headroom    gm/Id     headroom  (us)        power
           modes)    modes)    (mV)                  (mV)                  (mW)
=========  ========  ========  ==========  ========  ========  ==========  ===========
tt         1.019     1.050     174         11.1      107       0.34        26.8
ss_hot     1.015     1.074     131         10.1      122       0.46        25.9
ss_cold    1.016     1.068     104         12.5      91        0.39        23.9
ff_cold    1.027     1.029     175         11.8      100       0.24        28.3
=========  ========  ========  ==========  ========  ========  ==========  ===========

The supply power row is judged at tt only (26.8 mW against 28 mW, and the 27 mW target).
The lat180 core against the synthesis (``core``) reads at most 0.996 deg and 0.116 dB at the
four corners once the drawn model is fitted again to the new core
(``python3 -m clupas.lattice drawn``, as ``make drawn`` runs it), against 1.0 deg and 0.2 dB.
Before that fit it read 1.025 deg at tt. The planted crossed-feedback fault, rebuilt on the
new resistor lines, takes the LNA's mu to -0.35 at tt and -0.22 at ss_hot.

Against the targets and the locked rows
---------------------------------------

- Front end: gain 7.9 to 11.1 dB at 2 GHz against 13 dB, noise figure up to 7.4 dB against
  5.3 dB and Sdd11 up to -7.8 dB against -11 dB. No target is met at every CI corner.
- Chain: the input return loss row is met at tt and ff_cold and missed at ss_hot (7.76 dB)
  and ss_cold (9.17 dB). The noise figure row is missed at tt (7.01 dB) and ss_hot (7.78
  dB). The gain row (-4.1 to -1.2 dB) and the error rows (24 to 26 deg, 2.8 dB) carry the
  pair, which is not yet designed with the pi coils, so they do not judge the front end.
- Stability, start-up, headroom, gm/Id, power at tt and the 180 degree step are met.

Why the rows stay missed
------------------------

Three recorded designs with the pi coils miss the front end's rows, so the work stops here
with the topology change of ``frontend-topology-proposal.rst`` waiting for review. The three
designs lie on one trade: the first has 1 dB more gain at 2 GHz and 0.5 dB less noise figure
than the third, and 1.4 to 4.5 dB less return loss. The LNA's input follows its load through the shunt
feedback, and with the pi coils lat180 cannot give the LNA a flat load at a useful
impedance (first design, end). The match then costs feedback resistance, and so gain and
noise figure, and the power is already at its target. In the search deck, the proposed
topology gives the same amplifiers 1.5 dB more gain at 4 GHz and Sdd11 of -10.6 dB at ss_hot
and -12.0 dB at tt, but still about 3 dB too little gain at 2 GHz and 1 to 1.5 dB too much
noise figure, so it is not expected to meet the budget alone either.
