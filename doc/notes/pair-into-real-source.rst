Pair into the real front end
============================

The pair was first tuned into an assumed 100 ohm source. The real interstage output reflects
(|Sdd22| about 0.57, 168 ohm of load resistance behind the cascodes and 6 pF couplers), and
with it the chain read 11.8 degrees RMS phase error, 1.9 dB RMS gain error and 27.6 degrees of
worst code error in the steps bench at tt.

Fix: the front end bench (``benches/frontend.sp``) writes the interstage output reflection
at each corner, and the pair is tuned into it. The chain then read 5.03 degrees and 0.89 dB
at tt (the synthesis predicted 4.98 degrees and 0.89 dB) and 7.7 degrees in the steps bench.
The real source costs margin at the passive-against-transistor crossings, where the synthesis
reaches 6.15 degrees (cap high with fast switches) and 1.21 dB (cap high with slow switches).
That test stands as a listed miss.

Two more failures were met on the way:

- lat180 sized for least loss between 200 ohm ports came out at 2.96 times the equation
  values (33 nH coils), because its cost saw neither the LNA's output nor the interstage
  amplifier's 0.59 pF input. It is now sized between the amplifiers' simulated two-ports for
  the largest worst-case front-end S21 with the chain's input return loss held, which gave
  14.3 nH coils. That response falls about 5.5 dB from 2 to 4 GHz. Flattening it cost 0.6 dB
  of worst-case S21, so the gain was kept.
- The lattices alone can't bring the chain's S21 to 3 dB. The LNA and the interstage
  amplifier connected directly give only 1.8 to 3.1 dB at tt, and the pair loses about 7 dB.
  About 7 dB more amplifier gain is needed, and the row stands in ``signoff/pending``.

Seen in ngspice 45 on the way: ``.sp`` slows steeply past eight ports (three points took
0.8 s with 8 ports, 4.6 s with 9 and over 30 s with 10), so every bench keeps to eight. A
lone lat180 in the core bench steps 0.18 degrees off 180 with 1 kOhm on its bit pin and is
exact with the pin driven directly, and the figure moves with gmin. The cause was not found,
and it sets a floor of about 0.4 degrees on the core bench.
