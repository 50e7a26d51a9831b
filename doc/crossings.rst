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

Made by ``make crossings`` on commit 496b466, on the schematic, with the front end of that
commit (before its redesign) and the pair synthesised over every corner and crossing
(``doc/notes/pair-every-corner-and-straps.rst``). Each figure is signoff's worst value at that
corner, and "missed" is signoff's own verdict. The table is re-run once the new front end lands.

.. csv-table::
   :header-rows: 1

   "Bench", "Row", "Limit", "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_lv", "ss_hot_plow", "ss_cold_plow", "ff_hot_phigh", "ff_cold_phigh"
   "amp_stability", "LNA mu", "at least 1", "1.016", "1.014", "1.015", "1.019", "1.019", "1.02", "1.021", "1.014", "1.014"
   "amp_stability", "interstage mu", "at least 1", "1.033", "1.05", "1.045", "1.018", "1.024", "1.022", "1.02", "1.052", "1.042"
   "lna", "LNA gm/Id", "at most 13.5", "10.47", "9.252", "11.14", "12.79", "9.074", "9.667", "11.53", "8.904", "12.08"
   "isamp", "interstage headroom", "at least 50 mV", "107.3", "122.1", "91.33", "99.93", "46.29 missed", "44.12 missed", "80.72", "81.8", "171.2"
   "frontend", "180 degree step", "at most 0.5 deg", "below 0.001", "0.04406", "below 0.001", "below 0.001", "below 0.001", "below 0.001", "below 0.001", "below 0.001", "below 0.001"
   "core", "core against synthesis, phase", "at most 1 deg", "0.4595", "0.8755", "0.6115", "0.5459", "0.36", "0.6774", "0.4456", "1.251 missed", "0.4864"
   "core", "core against synthesis, level", "at most 0.2 dB", "0.03405", "0.1237", "0.07583", "0.09771", "0.102", "0.1282", "0.06199", "0.23 missed", "0.117"
   "startup", "supply power", "at most 28 mW", "25.57", "24.63", "23.83", "26.38", "23.89", "23.9", "23.23", "27.9", "26.87"
   "startup", "settling", "at most 2 us", "0.6347", "0.8901", "0.9291", "0.4439", "0.4936", "0.4698", "0.5225", "0.8316", "0.8275"
   "sparam", "RMS phase error", "at most 6 deg", "4.743", "5.702", "5.77", "4.474", "5.412", "5.236", "4.38", "5.262", "6.181 missed"
   "sparam", "RMS gain error", "at most 1.2 dB", "0.8111", "1.127", "0.9385", "1.16", "1.302 missed", "1.279 missed", "1.234 missed", "1.076", "0.8018"
   "sparam", "S21", "at least 3 dB", "-3.808 missed", "-4.451 missed", "-1.067 missed", "-2.787 missed", "-9.105 missed", "-8.216 missed", "-5.003 missed", "-4.971 missed", "0.6265 missed"
   "sparam", "input return loss", "at least 10 dB", "11.02", "7.949 missed", "10.2", "9.957 missed", "9.121 missed", "10.01", "10.21", "7.535 missed", "10.84"
   "noise", "noise figure", "at most 6.5 dB", "10.77 missed", "11.76 missed", "8.068 missed", "9.528 missed", "15.62 missed", "14.43 missed", "10.64 missed", "12.29 missed", "7.353 missed"

Every bench ran at every corner. Where a row misses at a crossing:

- The interstage amplifier's headroom falls to 46 mV at ff_hot_lv and 44 mV at ss_hot_plow
  against 50 mV. Both are hot, low-supply corners with resistors low, so the load resistors
  drop less and the stack has less room. The interstage input side is being redesigned, and
  the row stands in ``signoff/pending``.
- The chain's RMS gain error reaches 1.30 dB at ff_hot_lv, 1.28 dB at ss_hot_plow and 1.23 dB
  at ss_cold_plow, all with MIMs low, and its RMS phase error 6.18 degrees at ff_cold_phigh
  with MIMs high. The pair's synthesis predicts them (1.28, 1.26, 1.24 dB and 6.04 degrees
  without straps) and can't hold them together with CI's corners (see the note).
- The core bench disagrees with the synthesis by 1.25 degrees and 0.23 dB at ff_hot_phigh,
  in lat45's series-on state. It reads 0.88 degrees at ss_hot, so the gap grows with
  temperature and MIM density, and its cause is not found yet.
- S21, the noise figure and the input return loss miss as they do at CI's corners, worst at
  ff_hot_lv (-9.1 dB, 15.6 dB and 9.1 dB). These rows wait for the new front end.

The 180 degree step of the front end, run with 20 mismatch samples at each corner by
``signoff sim design/crossings.toml frontend --corner C``, stays below 0.26 degrees, and below
0.02 degrees at tt (``frontend_b2_exact_mismatch``).
