Input match with the extracted lat180
=====================================

Once the drawn cores replaced the schematics in the chain, the input return loss at ss_hot fell
from 10.98 dB to 9.62 dB, at the top of the band. The match's deepest point moved down from
about 3.5 GHz to about 3.2 GHz, and Sdd11 at 4 GHz read -9.6 dB in every code. The extracted
lat180 carries a little more capacitance than the schematic's estimates (the extra plate
capacitance that Magic gives each MIM square and the buses over the switches), so the LNA's
load turns more capacitive at 4 GHz and its input resistance rises there, most at ss_hot where
the feedback resistors read high.

We tried a smaller input coil first. 8.0 and 7.5 nH in place of 8.82 nH gave 9.92 and
9.80 dB at ss_hot and cost up to 2.2 dB of margin at tt and ss_cold, so the coil stays.

Fix: the LNA's feedback resistor is lowered from 257 to 232 ohm a side (res_high_po, l from
3.25 to 2.8 um). Figures from ``signoff sim signoff/clupas.toml sparam|noise --corner C
--samples 0`` with the extracted cores, before the pair was polished against them:

========  ==========================  ==========================  =====================
Corner    Return loss (dB)            S21 min (dB)                NF max (dB)
          257 ohm / 232 ohm           257 ohm / 232 ohm           232 ohm
========  ==========================  ==========================  =====================
tt        13.74 / 13.93               7.26 / 6.64                 5.57
ss_hot    9.62 / 11.35                7.15 / 6.59                 6.04
ss_cold   12.11 / 13.67               9.87 / 9.27                 4.05
ff_cold   13.68 / 12.95               6.76 / 6.27                 5.10
========  ==========================  ==========================  =====================

The LNA alone keeps mu at or above 1.017 in both modes (``amp_stability``), and the chain's
mu at ff_cold reads 1.008 (``stability``). The planted crossed-feedback fault was rebuilt on the
new resistor lines.
