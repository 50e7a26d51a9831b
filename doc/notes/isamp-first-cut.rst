Interstage amplifier first cut
==============================

Three failures were met while sizing ``spice/isamp.sp`` with its design bench
(``benches/isamp.sp``) and a four-port stability deck at each corner.

Low output resistance
---------------------

Cascodes as wide as the input devices and a 10 pF output MIM left the differential output
resistance at 87 ohm at 3 GHz, against 190 ohm of load resistance. The drain and bottom-plate
capacitance shunted the load. The cascodes were made narrower and the output MIM 6 pF, which
gave 168 ohm at tt.

Negative common-mode input resistance
-------------------------------------

With 4 pF on the NMOS gates and 7.3 pF on the PMOS gates, the common-mode input resistance
went to about -140 ohm below 35 MHz (mu of the common mode -1 there, 0.998 at 0.1 GHz). The
common-mode loop drives the PMOS gates against the signal on the NMOS gates, which gives a
negative conductance near w^2 Cn R (Cn - Cp gmN / gmP). The NMOS coupling MIM was made twice
the PMOS one (10 pF and 5 pF), and mu of the common mode stays above 1 down to 1 MHz at every
corner.

Replica out of step with the stack
----------------------------------

The replica's cascode was first sized apart from the main cascode's current density, and the
stack's current moved by about 3 % against the replica's. Scaling the replica cascode to the
same density fixed it.
