LNA first cut short of gain and noise
=====================================

The first LNA followed the plan: a differential nfet_01v8 cascode at gm/Id near 11 with
4.2 mA a side, resistor loads, and a shunt feedback resistor that also carries the gate's DC
from the output. Loaded by lat180 and a stand-in for the interstage input, it gave 2.9 dB of
gain and a 7.4 dB noise figure at tt (8.2 dB at ss_hot), against 11 dB and 3 dB planned
(``signoff sim`` of the LNA design bench at each corner).

Causes found in load and bias sweeps of that bench:

- The feedback resistor puts the gate's DC on the output, so the output sits at Vgs plus the
  tail voltage (1.2 V at tt). The load can drop only about 0.6 V, which caps it near 140 ohm.
- The first lat180 presented about 106 ohm differential, so the LNA saw about 38 ohm a side.
  The feedback resistor that matches the input was then 120 ohm, and its noise was the
  largest term after the input devices.

Smaller failures on the way:

- A 10 pF input MIM put 300 fF of bottom plate on the input pin and took Sdd11 to -10.9 dB.
  A 4.6 pF MIM restored -13 dB.
- A tail sized at exactly 4 uA/um carried 3.97 mA a side instead of 4.2 mA, because it runs
  at 0.33 V against the diode's 0.74 V. It was widened by 6 %.

Fix: the second LNA takes its gate DC apart from the output (see ``spice/lna.sp``), so the
output can sit lower and the load resistor can grow, and the 180 degree cell's impedance is
chosen from the LNA's gain and noise against its load.
