Model bench and agreement with the transistors
==============================================

The command bench ``model`` (``benches/model.py``) makes the model's block data at the corner
it is given, builds the model from them and holds it against the chain on transistors. It
writes three decks into its run folder, each including the corner's header and the
configured netlist (the extracted lattice cores once ``make layout`` has run, the LNA, the
interstage amplifier and the bias as schematics), and runs them in ngspice one after another
on one thread. A whole corner takes about 29 s.

.. list-table::
   :header-rows: 1

   * - Deck
     - Taken from
     - Sweep
     - Gives
   * - switch
     - ``benches/switch.sp`` with its ac sweep replaced
     - 0.5 to 6 GHz, 111 points
     - ``switch.json``, formed by ``clupas.bench.switch_record`` as the switch bench forms it
   * - amplifiers
     - written by the bench
     - 0.5 to 6 GHz, 111 points
     - ``lna.s2p`` and ``isamp.s2p``, S-parameters at 100 ohm with noise parameters
   * - chain
     - ``benches/sparam.sp``
     - 2 to 4 GHz, 41 points
     - the transistors' S21 in all eight codes

The block files, with ``corner.json`` (corner, MIM density from the corner's ``cap``, and
temperature), go to ``blocks/`` in the run folder and are copied to ``build/model/CORNER/``.
``model.load_corner`` reads them on the chain's 41 frequencies, and the bench prints the
model's and the transistors' RMS phase error and the greatest difference between the two at
any one frequency (``phase_rms_diff_deg``, row ``model_agreement``).

Amplifiers alone
----------------

Each amplifier has a bias block of its own, as in ``benches/amp_stability.sp``. It sits
between four 50 ohm ports, and ``clupas.measure.mixed_mode`` gives its differential two-port.
The LNA's two-port leaves out the 8.82 nH input coil, which the model adds as a shunt across
the chain's input.

For noise, six copies of each amplifier sit behind an ideal balun, two source resistor legs
held at 290 K (``temp=-10.15``, as in the noise bench) and a shunt element across the pins,
into a noiseless 100 ohm load:

.. list-table::
   :header-rows: 1

   * - Source resistance (differential)
     - Shunt element
   * - 100 ohm
     -
   * - 50 ohm
     -
   * - 200 ohm
     -
   * - 100 ohm
     - 0.5 pF
   * - 100 ohm
     - 5 nH
   * - 200 ohm
     - 1 pF

The input-referred noise over 4 k T0 R is the noise factor at Ys = 1 / R + j w C + 1 / (j w L).
``clupas.measure.noise_parameters`` fits F Gs = a + b Gs + c (Gs^2 + Bs^2) + d Bs at each
frequency by linear least squares and returns NFmin, Rn and Gamma_opt at 100 ohm. The form is
exact for a linear two-port, and at every corner the fit left at most 2.5e-9 of F
unexplained (the bench fails above 1e-4). Its tests hold a matched pad (Fmin equal to the
loss, Gamma_opt 0, Rn = 100 ohm (K - 1 / K) / 4), a noiseless two-port behind a series
resistor (Fmin 1, Rn equal to the resistor, Gamma_opt 1), a round trip, and fail on fewer than
four sources, on resistive sources alone and on a factor that no two-port gives.

As a check outside the bench, we ran ngspice's own ``.sp`` analysis with ``donoise=1`` at tt
on the LNA between two ideal baluns at 100 ohm. Gamma_opt agreed within 0.012 in magnitude
and 3 degrees at 2, 3 and 4 GHz, but NFmin read 0.19 to 0.21 dB lower, Rn 10 to 12 % lower
and the noise figure at 100 ohm 0.26 to 0.27 dB lower than the bench's 100 ohm source. That analysis
takes the source at the circuit's temperature, not at 290 K. A 6 dB pad of ideal resistors
at 27 C reads 6.02 dB there, where a 290 K source gives 6.13 dB. This accounts for about a
third of the difference at 100 ohm, and the rest was not traced. The bench keeps ``.noise``,
whose source convention the noise bench and its pad row already hold.

Results
-------

``signoff sim signoff/clupas.toml model --corner C --samples 0`` after ``make layout``, so with
the extracted cores. The chain columns are the transistors' figures that the bench forms from
its own chain deck, and the noise figure of the chain is the noise bench's, from the same
``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS phase, model
     - RMS phase, chain
     - Greatest difference
     - RMS gain, model / chain
     - S21, model / chain
     - Return loss, model
     - NF, model / chain
   * - tt
     - 5.48 deg
     - 5.51 deg
     - 0.055 deg
     - 0.92 / 0.91 dB
     - 6.07 / 6.01 dB
     - 14.0 dB
     - 5.59 / 5.58 dB
   * - ss_hot
     - 5.64 deg
     - 5.90 deg
     - 0.259 deg
     - 1.12 / 1.13 dB
     - 5.99 / 5.83 dB
     - 11.2 dB
     - 6.05 / 6.05 dB
   * - ss_cold
     - 5.60 deg
     - 5.54 deg
     - 0.056 deg
     - 1.12 / 1.10 dB
     - 8.75 / 8.69 dB
     - 13.8 dB
     - 4.07 / 4.06 dB
   * - ff_cold
     - 4.50 deg
     - 4.49 deg
     - 0.070 deg
     - 0.99 / 0.96 dB
     - 6.07 / 6.07 dB
     - 13.0 dB
     - 5.15 / 5.12 dB

``signoff run -j 2 signoff/clupas.toml`` on the same tree ended in ``SIGNOFF PASS`` with
``model_agreement`` at 0.259 deg (ss_hot), so the row and the ``model`` item are no longer
pending. At ss_hot the model reads low across the band, by 0.10 deg at 2 GHz and by 0.26 deg
at 3.3 GHz, where the transistors' error peaks. We did not trace that difference further.
The same run gave the chain's rows as in the table above.

Interstage output coupling fault
--------------------------------

The fault ``isamp_short_coupling`` (``tests/faults/isamp_short_coupling.patch``) draws the
interstage amplifier's output coupling MIMs 54.6 um by 5.46 um instead of 54.6 um square, so
each is about 0.6 pF instead of 6 pF. The pair is tuned into that amplifier's output, so the
series reactance spoils the pair's source and the phase error of the codes. In the full run
it was caught by ``phase_rms`` at ss_hot (7.65 deg) and ss_cold (6.004 deg):

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS phase, chain, clean / fault
     - RMS phase, model, clean / fault
     - Greatest difference with the fault
   * - tt
     - 5.51 / 5.90 deg
     - 5.48 / 5.92 deg
     - 0.055 deg
   * - ss_hot
     - 5.90 / 7.65 deg
     - 5.64 / 7.38 deg
     - 0.278 deg
   * - ss_cold
     - 5.54 / 6.00 deg
     - 5.60 / 6.06 deg
     - 0.058 deg
   * - ff_cold
     - 4.49 / 5.86 deg
     - 4.50 / 5.88 deg
     - 0.101 deg

The chain's column comes from the fault run of ``signoff run``, and the model's from
``signoff sim signoff/clupas.toml model --corner C --samples 0 --out ...`` with the patch
applied to the working tree. The model takes the interstage amplifier from its own
simulation, so it follows the fault and still agrees with the transistors. The fault also
takes the RMS gain error over 1.2 dB at ss_hot, ss_cold and, by the model, at tt (1.21 dB),
but only ``phase_rms`` is named in its entry.
