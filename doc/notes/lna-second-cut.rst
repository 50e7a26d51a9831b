LNA second cut
==============

The second LNA takes its gate DC from a replica instead of the output. The feedback resistor
is split in two 80 ohm halves with a 1.8 pF MIM between them, the gates are biased from a
one-finger replica through 10 kOhm, the load is 157 ohm a side and the pair runs at 4.8 mA a
side. The design bench (``benches/lna.sp``, loaded by lat180 and the interstage amplifier)
gave at tt 2.7 dB of gain, a 6.3 dB noise figure from the LNA's own devices and -12.2 dB
Sdd11, with mu above 1 in both modes at every corner. Sdd11 reached -8.4 dB at ss_hot and
-9.8 dB at ff_cold.

Failures met on the way:

- The input device left saturation at ss_hot with the cascode gate 0.2 V above the output.
  Vgs of the cascode with body effect and DIBL is about 0.86 V, and the load resistors read
  17 % high at ss_hot. The load now drops 0.75 V at tt and VCAS sits about 0.6 V above the
  output.
- The replica set the tail about 60 mV low, because DIBL at L = 0.15 um moves Vgs between
  the replica's 0.8 V and the input device's 0.25 V of Vds. The replica's resistor was sized
  for the offset.
- The bottom plate of a feedback MIM placed at the gate added 0.15 pF there and spoiled the
  match. The feedback MIM now sits between the two resistor halves.
- mu fell to 0.995 near 0.2 GHz, where the AC-coupled LNA is nearly lossless. 10 kOhm and
  5 kOhm resistors from the input and output pins to VSS fixed it, at 0.02 dB of noise
  figure.

Still open: the noise figure is set by the input devices. Their in-circuit drain noise is
about 1.75 times 4kT gm at 3 GHz (1.6 of the noise factor) and the matched feedback resistor
adds about 0.55, so even an ideal match at 5 mA a side gives about 4 dB. The chain's 6.5 dB
row and the plan's 3 dB LNA need a different input stage (current reuse, which gives about
twice the gm per milliampere, or a coil that absorbs the gate capacitance so that a larger
feedback resistor still matches). The rows stand in ``signoff/pending``.
