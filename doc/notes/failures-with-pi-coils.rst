Failures met while redesigning with the pi coils
================================================

Each failure below was met while the passive networks were redesigned with the coils' own
capacitance and the straps, with its cause and its fix.

- **Coils that reach Q 12 carry about 200 fF per end.** With Yue and Wong's skin-effect
  resistance a 10 um metal-5 trace gives an 8.5 nH spiral Q 9.6 at 3 GHz, not the 13.5 of its
  DC resistance. Widening the trace until Q 12 is reached puts 180 to 220 fF to ground at each
  end of every coil from 2 to 10 nH, and a small coil (1.2 nH) reaches no Q 12 on metal 5 at
  all. The first chain with these coils read 25 degrees, -10 dB of S21 and 4 dB of input
  return loss at tt. Fix: the pair was searched again and given links
  (``pair-links-built.rst``). The front end still misses (``frontend-pi-coils-*-design.rst``).
- **The front end oscillated in common mode.** The first two front-end designs with the pi
  coils oscillated near 18.6 MHz at ss_hot and ss_cold, 0.7 V peak to peak on the LNA drains.
  Only the startup bench saw it, because the chain's K and mu and the amplifier benches start
  at 0.1 GHz. Fix: 5 pF in place of 15 pF at the LNA load's centre
  (``frontend-pi-coils-third-design.rst``).
- **The lat180 sizing dropped records it did not own.** ``size180`` rewrote the pair's
  switch tables with its own, and ``size180 --keep`` rewrote lat180's record without its
  straps, after which the wrapper generator and the model stopped. Fix: it keeps both.
- **A link rounded onto another spiral.** The planned spiral changes from a 30 um to a 26 um
  trace at 2.2131 nH, and its capacitance to ground from 221 to 183 fF. The search ended just
  above the step, and rounding to 2.213 nH took the wider spiral and raised the search's cost
  from 1.35 to 2.10. Fix: the search rounds each link onto the spiral it ended on.
- **A switch-node return on 2.85 um poly broke DRC and LVS.** lat45's series node (14 pF then)
  wanted 0.71 kOhm, shorter than 2 um on 1.41 um poly. The script's resistor pads do not fit a
  2.85 um body (metal1 spacing and an open resistor end in lat45_core). Fix: the return is held
  at 2 um on 1.41 um poly, so that node settles a little slower than 10 ns.
- **Benches run side by side collided.** Two runs of the same bench share signoff's run folder,
  and ``make model-blocks`` redraws the layout, so a crossing bench run beside it read a
  half-written GDS. Fix: the same bench never runs twice at once, and ``make crossings``
  runs different benches side by side, each over its corners in turn.
