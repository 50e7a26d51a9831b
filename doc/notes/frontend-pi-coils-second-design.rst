Front end with the pi coils, second design
==========================================

The second design keeps the first design's topology and puts the input match ahead of the
gain. The first design showed that the match can be bought only with gain and noise (a
feedback resistor of 170 ohm instead of 243 ohm took Sdd11 at tt from -6.0 to -9.6 dB and
the gain at 2 GHz from 9.1 to 7.4 dB in the search deck). It is commit c4bb871.

Design
------

The front-end search ran from the first design with lower targets, closer to the locked
rows than to the front end's budget: 11 and 8 dB of gain at 2 and 4 GHz, 5.8 dB of noise
figure and -10.8 dB of Sdd11, with the LNA's current allowed up to 5.9 mA a side to use the
power target (``python3 design/frontend_search/search.py --corners tt,ss_hot,ss_cold,ff_cold
--evaluations 300``, with those constants, about 12 minutes on two threads). Its best point,
rounded into ``spice/``:

========================  =====================================================================
Block                     Sizes (first design in parentheses)
========================  =====================================================================
LNA                       5.9 mA a side (5.5 mA), 3.39 pF couplers per gate (3.7 pF), 1.16 kOhm
                          load a side (1.1 kOhm), 182 ohm feedback (243 ohm), 2.22 pF output
                          MIMs (1.39 pF), 0.55 V across the PMOS input device (0.49 V)
Input coil                6.1 nH, 4 turns of 16 um (8.03 nH)
lat180                    3.37 nH, 1133.1 fF, 82 um switches (3.607 nH, 1100.9 fF, 64.4 um)
Interstage input          3.06 pF and 1.53 pF couplers, 983 ohm bias resistors (2.93 and 1.47
                          pF, 1.11 kOhm)
========================  =====================================================================

Results
-------

From ``signoff sim signoff/clupas.toml BENCH --corner C --samples 0`` on commit c4bb871, with
the extracted lat180 core:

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

Other figures from the same commands:

- ``amp_stability``: mu of the LNA at least 1.015 (ss_hot), of the interstage amplifier at
  least 1.029 (ff_cold), from 1 MHz in both modes.
- ``lna``: gm/Id of the NMOS pair at most 12.5 (ss_cold), headroom at least 104 mV.
- ``startup``: 26.8 mW at tt, settling in 0.33 us at tt and 0.24 us at ff_cold. At ss_hot
  and ss_cold the chain oscillates in common mode at about 18.6 MHz, 0.7 V peak to peak on
  the LNA's drains, so the bench gives no figure there.

The chain's input return loss row is met at tt and ff_cold and missed at ss_hot and ss_cold.
The front end loses about 1 dB of gain against the first design at tt and 0.5 dB of noise
figure, and still misses every front-end target at ss_hot.

The oscillation
---------------

The common-mode pole of the LNA's load is its half resistance against the load centre's
MIM. With 1.16 kOhm loads and 15 pF it sits at 18 MHz, where the interstage amplifier's
input has negative common-mode resistance and lat180's coils pass the common mode between
the two. Setting each block's load back (the LNA's loads at 495 ohm, or the interstage bias
resistors at 516 ohm) located it in the LNA: the first stops the oscillation and the second
does not. The first design has the same loads and the same failure at the slow corners.
The amplifiers' own mu (1.015 at worst) and the chain's K and mu at its ports do not show
it, because the loop closes inside the chain, so only the start-up bench finds it.
