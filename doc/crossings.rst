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
five crossings (amp_stability, lna, isamp, frontend, switch, core, startup, sparam and noise,
without mismatch samples) and writes ``build/crossings.md`` from the tables that signoff
printed. A bench that can't run, or a row left unmeasured, fails the target. The switch bench
has no rows and ran at every corner. Stretch rows are left out below.

Results
-------

Made by ``make crossings`` on commit 4a44919, with the three lattice cores drawn and extracted
(``make layout`` first), the amplifiers and the bias as schematics, the current-reuse front
end (``doc/notes/frontend-third-design.rst``, feedback resistor of
``doc/notes/frontend-match-with-extracted-lat180.rst``) and the pair of
``doc/notes/pair-with-finger-switches.rst``. The steps bench joined the crossing benches with
that pair. The target took 37 min 20 s on one thread, beside two other jobs. Each figure is
signoff's worst value at that corner, and "missed" is signoff's own verdict.
The switch bench has no rows and ran at every corner.

.. csv-table::
   :header-rows: 1

   "Bench", "Row", "Limit", "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh"
   "amp_stability", "mu of the LNA alone, 0.1 to 12 GHz", "at least 1", "1.021", "1.017", "1.018", "1.03", "1.031", "1.028", "1.028", "1.021", "1.02"
   "amp_stability", "mu of the interstage amplifier alone, 0.1 to 12 GHz", "at least 1", "1.041", "1.061", "1.058", "1.022", "1.026", "1.026", "1.027", "1.061", "1.051"
   "lna", "gm/Id of the LNA input pair, at most where nfet_01v8 at L = 0.15 um keeps fT near 16 GHz", "at most 13.5", "11.4", "10.39", "12.88", "12.13", "9.435", "10.15", "12.64", "9.386", "12.41"
   "isamp", "Least Vds - Vdsat over the interstage amplifier's stack and bias devices", "at least 50 mV", "107.3", "122.1", "91.33", "99.93", "46.29 (missed)", "44.12 (missed)", "80.72", "81.8", "171.2"
   "frontend", "The 180 degree step of the front end, from the LNA input to the interstage output", "at most 0.5 deg", "0.08773", "0.1246", "0.08644", "0.09442", "0.09362", "0.09325", "0.09277", "0.08644", "0.08136"
   "core", "Each simulated core against the synthesis, S21 phase, both states, 2 to 4 GHz", "at most 1 deg", "0.8911", "0.8555", "0.8334", "0.9672", "1.016 (missed)", "0.9997", "1.029 (missed)", "0.9108", "0.8478"
   "core", "Each simulated core against the synthesis, S21 level, both states, 2 to 4 GHz", "at most 0.2 dB", "0.05949", "0.05443", "0.03777", "0.1052", "0.1252", "0.06618", "0.069", "0.1012", "0.08301"
   "startup", "Supply power at 1.8 V and 27 C", "at most 28 mW", "25.6", "24.73", "22.84", "27.05", "24.61", "24.73", "22.82", "28.75 (missed)", "27"
   "startup", "Bias and common-mode settling to 1 % after the supply ramp", "at most 2 us", "0.3212", "0.4412", "0.3842", "0.2231", "0.2358", "0.2144", "0.1834", "0.498", "0.4443"
   "sparam", "RMS phase error over the eight states", "at most 6 deg", "5.507", "5.896", "5.541", "4.485", "6.843 (missed)", "6.351 (missed)", "4.779", "6.186 (missed)", "5.638"
   "sparam", "RMS gain error over the eight states", "at most 1.2 dB", "0.9145", "1.13", "1.105", "0.9569", "1.226 (missed)", "1.185", "1.113", "1.096", "0.8901"
   "sparam", "S21", "at least 3 dB", "6.014", "5.83", "8.685", "6.072", "-0.099 (missed)", "1.515 (missed)", "4.345", "5.322", "10.13"
   "sparam", "Input return loss", "at least 10 dB", "14.21", "11.09", "13.91", "13.17", "14.37", "15.41", "13.06", "10.13", "13.06"
   "noise", "Noise figure", "at most 6.5 dB", "5.581", "6.051", "4.055", "5.122", "8.462 (missed)", "7.644 (missed)", "5.234", "6.533 (missed)", "3.943"
   "steps", "Worst code phase error in the transient at 3 GHz", "at most 11.25 deg", "7.288", "9.912", "6.613", "5.057", "9.225", "13.25 (missed)", "10.27", "4.524", "4.363"

Every bench ran at every corner. Where a row misses:

- S21 and the noise figure miss at the two hot, low-supply crossings with resistors low
  (-0.10 dB and 8.46 dB at ff_hot_lv, 1.51 dB and 7.64 dB at ss_hot_plow). Every stage's
  gm R falls there at once. The LNA's matched gain is close to R_F / R_s - 1 and follows the
  resistor corner down, the interstage amplifier's gm falls hot while its frozen load
  resistors fall too, and lat180 loses a little more. Three front-end designs are recorded in
  ``doc/notes/frontend-*-design.rst``.
- The interstage amplifier's headroom falls to 46 mV at ff_hot_lv and 44 mV at ss_hot_plow
  against 50 mV. The load resistors drop less there, so the stack has less room. Its output
  stage is frozen while the pair is tuned into it.
- The RMS phase error reads 6.84, 6.35 and 6.19 degrees at ff_hot_lv, ss_hot_plow and
  ff_hot_phigh, and the RMS gain error 1.23 dB at ff_hot_lv. The pair's search weighs the
  crossings at a tenth of CI's corners (``doc/notes/pair-with-finger-switches.rst``), and the
  two hot crossings with MIMs low move the pair's resonances the other way from ss_hot.
- The steps bench reads 13.25 degrees at ss_hot_plow against 11.25. With MIMs low and the
  switches slow, every code's step from code 0 leans the same way, which the RMS rows take
  off and the steps row does not.
- The noise figure reads 6.53 dB at ff_hot_phigh, just over the 6.5 dB limit.
- The supply power row holds at 1.8 V and 27 C only. At ff and 1.89 V the chain draws
  28.75 mW, which no row limits.
- The core bench reads 1.02 and 1.03 degrees at ff_hot_lv and ss_cold_plow, in lat180, whose
  series dummy crossover the drawn model leaves to its fitted ground terms.

No crossing is in CI. Its misses stand in ``signoff/pending`` under ``corner_crossings``.

The 180 degree step of the front end with 20 mismatch samples (``frontend_b2_exact_mismatch``)
reads 0.075 to 0.107 degrees at tt in CI.
