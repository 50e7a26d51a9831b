Crossings
=========

CI judges the chain at tt, ss_hot, ss_cold and ff_cold. The specification's ranges also allow
corners where process, supply, temperature and the passives do not move together. Five of
them are kept in ``design/crossings.toml``, outside ``signoff/``, so that CI does not run them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and MIMs
   * - ff_hot_lv
     - ff
     - 1.71
     - 85
     - low
   * - ss_hot_plow
     - ss
     - 1.71
     - 85
     - low
   * - ss_cold_plow
     - ss
     - 1.71
     - -40
     - low
   * - ff_hot_phigh
     - ff
     - 1.89
     - 85
     - high
   * - ff_cold_phigh
     - ff
     - 1.89
     - -40
     - high

``make crossings`` runs each block's shortest bench once at the four CI corners and at the
five crossings (amp_stability, lna, isamp, frontend, switch, core, startup, sparam, noise and
steps, without mismatch samples), four benches side by side, each over its corners in turn,
and writes ``build/crossings.md`` from the tables that signoff printed. A bench that can't
run, or a row left unmeasured, fails the target. ``python3 -m clupas.crossings`` turns that
file into the table below. The switch bench has no rows and ran at every corner. Stretch rows
are left out.

Results
-------

Made by ``make crossings`` on commit cfb94ad, with the three lattice cores drawn and
extracted with their straps in the wrappers, every coil as its pi model, the pair with links
(``doc/notes/pair-links-built.rst``) and the third front-end design with the pi coils
(``doc/notes/frontend-pi-coils-third-design.rst``). The target took 34 min with four
jobs, beside a CI run for its first 12 min; the steps bench, the last to start, set it. Each figure is signoff's worst value at that corner, and
"missed" is signoff's own verdict.

.. csv-table::
   :header-rows: 1

   "Bench", "Row", "Limit", "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh"
   "amp_stability", "mu of the LNA alone, 0.1 to 12 GHz", "at least 1", "1.019", "1.015", "1.016", "1.027", "1.028", "1.025", "1.025", "1.02", "1.018"
   "amp_stability", "mu of the interstage amplifier alone, 0.1 to 12 GHz", "at least 1", "1.042", "1.06", "1.057", "1.024", "1.03", "1.029", "1.029", "1.062", "1.052"
   "lna", "gm/Id of the LNA input pair, at most where nfet_01v8 at L = 0.15 um keeps fT near 16 GHz", "at most 13.5", "11.09", "10.1", "12.5", "11.81", "9.186", "9.861", "12.26", "9.143", "12.08"
   "isamp", "Least Vds - Vdsat over the interstage amplifier's stack and bias devices", "at least 50 mV", "107.3", "122.1", "91.33", "99.93", "46.29 (missed)", "44.12 (missed)", "80.72", "81.8", "171.2"
   "frontend", "The 180 degree step of the front end, from the LNA input to the interstage output", "at most 0.5 deg", "0.0653", "0.07461", "0.06653", "0.05632", "0.06798", "0.06566", "0.05816", "0.07347", "0.06355"
   "core", "Each simulated core against the synthesis, S21 phase, both states, 2 to 4 GHz", "at most 1 deg", "0.5344", "0.528", "0.547", "0.5154", "0.5352", "0.7002", "0.559", "0.5287", "0.5095"
   "core", "Each simulated core against the synthesis, S21 level, both states, 2 to 4 GHz", "at most 0.2 dB", "0.03962", "0.1029", "0.03336", "0.06435", "0.07751", "0.1191", "0.05732", "0.09754", "0.09567"
   "startup", "Supply power at 1.8 V and 27 C", "at most 28 mW", "26.82", "25.9", "23.9", "28.32 (missed)", "25.75", "25.9", "23.88", "30.09 (missed)", "28.26 (missed)"
   "startup", "Bias and common-mode settling to 1 % after the supply ramp", "at most 2 us", "0.07247", "0.1857", "0.1347", "0.04502", "0.05109", "0.04798", "0.04235", "0.1174", "0.1096"
   "sparam", "RMS phase error over the eight states", "at most 6 deg", "2.481", "2.749", "3.147", "2.741", "4.284", "4.857", "3.201", "3.857", "4.614"
   "sparam", "RMS gain error over the eight states", "at most 1.2 dB", "0.4053", "0.524", "0.6167", "0.5858", "0.8148", "0.8531", "0.7563", "0.6134", "0.7899"
   "sparam", "S21", "at least 3 dB", "1.101 (missed)", "1.315 (missed)", "4.584", "0.8786 (missed)", "-6.065 (missed)", "-4.329 (missed)", "-0.6363 (missed)", "0.02981 (missed)", "5.785"
   "sparam", "Input return loss", "at least 10 dB", "10.41", "7.976 (missed)", "9.14 (missed)", "10.16", "10.82", "11.07", "10.62", "7.579 (missed)", "9.211 (missed)"
   "noise", "Noise figure", "at most 6.5 dB", "7.241 (missed)", "7.922 (missed)", "5.228", "6.528 (missed)", "11.41 (missed)", "10.33 (missed)", "6.931 (missed)", "8.461 (missed)", "4.957"
   "steps", "Worst code phase error in the transient at 3 GHz, typical corner", "at most 11.25 deg", "1.586", "1.893", "4.765", "3.267", "3.987", "4.024", "3.626", "2.723", "6.358"
   "steps", "Worst code phase error in the transient at 3 GHz", "at most 11.25 deg", "1.586", "1.893", "4.765", "3.267", "3.987", "4.024", "3.626", "2.723", "6.358"

Every bench ran at every corner. Where a row misses:

- S21 and the noise figure miss at every corner but ss_cold, worst at the two hot, low-supply
  crossings with resistors low (-6.07 dB and 11.41 dB at ff_hot_lv, -4.33 dB and 10.33 dB at
  ss_hot_plow). They are the front end's rows, which miss at CI's corners too
  (``signoff/pending``). Every stage's gm R falls at the hot low-resistor crossings at once.
- The input return loss misses at ss_hot, ss_cold, ff_hot_phigh and ff_cold_phigh, where the
  resistors and MIMs are high, as in CI.
- The interstage amplifier's headroom falls to 46 mV at ff_hot_lv and 44 mV at ss_hot_plow
  against 50 mV. The load resistors drop less there, so the stack has less room.
- The supply power row and the typical-corner transient row hold at tt only, and CI judges
  them there (26.8 mW, 1.59 degrees). ``signoff sim`` prints them at every corner, so the
  table does too. At 1.89 V the chain draws up to 30.1 mW (ff_hot_phigh), which no row limits.
- The RMS phase and gain errors hold at every crossing (4.86 degrees and 0.85 dB at worst,
  ss_hot_plow), and so do the 3 GHz steps (6.36 degrees at worst, ff_cold_phigh) and the core
  bench against the synthesis.

No crossing is in CI. Its misses stand in ``signoff/pending`` under ``corner_crossings``.
