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

Made by ``make crossings`` on commit e81e1b9, with the three lattice cores drawn and extracted
(``make layout`` first), the amplifiers and the bias as schematics, the current-reuse front
end (``doc/notes/frontend-third-design.rst``, feedback resistor of
``doc/notes/frontend-match-with-extracted-lat180.rst``) and the pair of
``doc/notes/pair-every-corner-and-straps.rst``. The target took 9 min 29 s on one thread.
Each figure is signoff's worst value at that corner, and "missed" is signoff's own verdict.
The switch bench has no rows and ran at every corner.

.. csv-table::
   :header-rows: 1

   "Bench", "Row", "Limit", "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh"
   "amp_stability", "mu of the LNA alone, 0.1 to 12 GHz", "at least 1", "1.021", "1.017", "1.018", "1.03", "1.031", "1.028", "1.028", "1.021", "1.02"
   "amp_stability", "mu of the interstage amplifier alone, 0.1 to 12 GHz", "at least 1", "1.041", "1.061", "1.058", "1.022", "1.026", "1.026", "1.027", "1.061", "1.051"
   "lna", "gm/Id of the LNA input pair, at most where nfet_01v8 at L = 0.15 um keeps fT near 16 GHz", "at most 13.5", "11.4", "10.39", "12.88", "12.13", "9.435", "10.15", "12.64", "9.386", "12.41"
   "isamp", "Least Vds - Vdsat over the interstage amplifier's stack and bias devices", "at least 50 mV", "107.3", "122.1", "91.33", "99.93", "46.29 (missed)", "44.12 (missed)", "80.72", "81.8", "171.2"
   "frontend", "The 180 degree step of the front end, from the LNA input to the interstage output", "at most 0.5 deg", "0.08773", "0.1246", "0.08644", "0.09442", "0.09362", "0.09325", "0.09277", "0.08644", "0.08136"
   "core", "Each simulated core against the synthesis, S21 phase, both states, 2 to 4 GHz", "at most 1 deg", "2.214 (missed)", "3.165 (missed)", "2.708 (missed)", "1.288 (missed)", "1.956 (missed)", "3.158 (missed)", "2.848 (missed)", "1.852 (missed)", "1.288 (missed)"
   "core", "Each simulated core against the synthesis, S21 level, both states, 2 to 4 GHz", "at most 0.2 dB", "0.3571 (missed)", "0.4146 (missed)", "0.3883 (missed)", "0.3551 (missed)", "0.457 (missed)", "0.4728 (missed)", "0.4437 (missed)", "0.4143 (missed)", "0.3162 (missed)"
   "startup", "Supply power at 1.8 V and 27 C", "at most 28 mW", "25.6", "24.73", "22.84", "27.05", "24.61", "24.73", "22.82", "28.75 (missed)", "27"
   "startup", "Bias and common-mode settling to 1 % after the supply ramp", "at most 2 us", "0.3165", "0.4353", "0.3828", "0.214", "0.2381", "0.2151", "0.1793", "0.4905", "0.4448"
   "sparam", "RMS phase error over the eight states", "at most 6 deg", "4.953", "5.97", "5.845", "5.002", "5.883", "5.747", "4.597", "6.021 (missed)", "6.378 (missed)"
   "sparam", "RMS gain error over the eight states", "at most 1.2 dB", "1.032", "1.352 (missed)", "1.175", "0.9", "1.058", "1.042", "0.991", "1.303 (missed)", "0.9852"
   "sparam", "S21", "at least 3 dB", "6.521", "6.479", "9.136", "6.338", "-0.419 (missed)", "1.558 (missed)", "4.799", "5.572", "10.24"
   "sparam", "Input return loss", "at least 10 dB", "14.2", "11.07", "13.9", "13.17", "14.37", "15.41", "13.06", "10.12", "13.06"
   "noise", "Noise figure", "at most 6.5 dB", "5.596", "6.063", "4.062", "5.124", "8.499 (missed)", "7.673 (missed)", "5.246", "6.556 (missed)", "3.945"

Every bench ran at every corner. Where a row misses:

- S21 and the noise figure miss at the two hot, low-supply crossings with resistors low
  (-0.42 dB and 8.50 dB at ff_hot_lv, 1.56 dB and 7.67 dB at ss_hot_plow). Every stage's
  gm R falls there at once. The LNA's matched gain is close to R_F / R_s - 1 and follows the
  resistor corner down, the interstage amplifier's gm falls hot while its frozen load
  resistors fall too, and lat180 loses a little more. Three front-end designs are recorded in
  ``doc/notes/frontend-*-design.rst``.
- The interstage amplifier's headroom falls to 46 mV at ff_hot_lv and 44 mV at ss_hot_plow
  against 50 mV. The load resistors drop less there, so the stack has less room. Its output
  stage is frozen while the pair is tuned into it.
- The chain's RMS gain error reaches 1.35 dB at ss_hot and 1.30 dB at ff_hot_phigh, and its
  RMS phase error 6.02 and 6.38 degrees at ff_hot_phigh and ff_cold_phigh, all with MIMs high.
  The pair was tuned on the schematic's estimates, and the extracted cores carry more
  capacitance (``doc/notes/pair-on-drawn-cores.rst``, ``doc/notes/pair-chain-polish.rst``).
- The noise figure reads 6.56 dB at ff_hot_phigh, just over the 6.5 dB limit.
- The supply power row holds at 1.8 V and 27 C only. At ff and 1.89 V the chain draws
  28.75 mW, which no row limits.
- The core bench misses at every corner in lat45, whose extraction loses less than the drawn
  model predicts (``doc/notes/pair-on-drawn-cores.rst``).

No crossing is in CI. Its misses stand in ``signoff/pending`` under ``corner_crossings``.

The 180 degree step of the front end with 20 mismatch samples (``frontend_b2_exact_mismatch``)
reads 0.075 to 0.107 degrees at tt in CI.
