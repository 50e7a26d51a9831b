Design review
=============

The plan was reviewed before design work started, and a second review of the plan followed.
Each finding below has its failing case, its severity, the fix the design carries (or the
reason for none) and the test or run that covers it. Rows whose test needs a part that is not
built yet say so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The budget closed only at gm/Id near 16, where the nfet_01v8 fT falls to 9 GHz and the
       LNA input match is lost at 4 GHz. At gm/Id 10 to 11 the planned currents gave chain
       S21 near -5 dB.
     - serious
     - LNA at gm/Id near 11 (4.2 mA a side). Current-reuse interstage amplifier at gm/Id
       near 13, whose input capacitance the 180 degree cell absorbs.
     - ``lna`` bench figure ``lna_gm_id`` and row ``lna_gm_id`` (9.3 to 12.8 over the
       corners); rows ``supply_power``, ``gain`` and ``noise_figure``, met at every CI
       corner with the current-reuse front end (``notes/frontend-third-design.rst``), after
       three LNA attempts that did not reach the budget (``notes/lna-*``).
   * - R2
     - MIM density moves 11 % each way while the coils stay fixed, so a pair tuned at tt
       reached 1.8 to 2.1 dB RMS gain error at cap low.
     - serious
     - The pair is optimised min-max over tt, cap high with slow switches, cap low with fast
       switches and the two passive-against-transistor crossings.
     - ``test_chosen_sizes_hold_at_mim_corners`` evaluates the chosen sizes at 1.778 and
       2.231 fF/um2 (a listed miss, 6.15 degrees at one crossing); rows ``gain_rms`` and
       ``phase_rms`` at every corner (met).
   * - R3
     - The switch terminal capacitances were left out of the pair, which moved its error
       from 3.2 to 15.4 degrees.
     - serious
     - The synthesis carries Ron, Cds, both terminal capacitances and the MIM bottom plates
       from the switch bench at each corner, and sizes the series switches.
     - ``core`` bench, rows ``synthesis_phase`` and ``synthesis_gain``: each simulated
       core against the synthesis in both states over 2 to 4 GHz at every corner;
       ``test_model_matches_simulated_cell`` on the tt Touchstone files; ``switch`` bench
       at eleven widths and every corner.
   * - R4
     - A shunt-feedback interstage output resistance followed the 180 degree cell's
       impedance, which took the pair from 2.8 to 8.8 degrees.
     - serious
     - The interstage output resistance is set by load resistors behind cascodes. The pair
       is tuned into the front end's simulated output at each corner.
     - ``frontend`` bench at every corner (output reflection, and its change with B2),
       read by the synthesis in ``make sizes``; rows ``frontend_b2_exact`` and
       ``phase_rms``.
   * - R5
     - The error budgets were smaller than their largest terms (the pair's own error).
     - serious
     - Error terms add in quadrature from the pair's worst case over corners, with the
       interstage output spread and mismatch.
     - Rows ``gain_rms``, ``phase_rms`` and ``phase_rms_mismatch``. The model takes each
       corner's interstage two-port, and ``test_model_pair_is_the_synthesis_pair`` holds the
       pair in the model's chain to the synthesis' own response from a reflecting
       interstage output. The ``model`` bench simulates the interstage amplifier at each
       corner, and row ``model_agreement`` holds the model to the chain at the four corners
       (``notes/model-bench.rst``).
   * - R6
     - A noisy bench load adds 1/|S21|^2 to the noise factor.
     - minor
     - The noise bench load is noiseless (``noisy=0``).
     - ``test_pad_noise_figure_is_its_loss`` and ``test_hot_pad_with_source_at_290_kelvin``;
       ``noise_pad`` bench at every corner (row ``noise_bench_source``).
   * - R7
     - A code change settles in 23 to 45 ns behind a 5 to 10 kOhm gate resistor, so a fit
       that starts early measures a moving output.
     - minor
     - Gate resistors are at most 10 kOhm, each code dwells 60 ns and the fit starts 50 ns
       after the edge.
     - ``steps`` bench, rows ``function_typical`` and ``function`` (ss_cold included).
   * - R8
     - A lattice node reaches DC only through its ground resistor; 60 kOhm with 10 pF takes
       2.1 us.
     - minor
     - Ground resistors of 20 kOhm (200 ns with the coupling MIMs); the lattice ports are
       among the nodes the start-up figure watches.
     - ``startup`` bench, row ``startup`` at every corner.
   * - R9
     - A model without the switch capacitance to ground disagrees with the transistors by
       10.5 degrees.
     - serious
     - The model carries each switch per state from the switch bench's tables at its
       corner, inside the drawn cores' model with their wire loads, by the synthesis' own
       network code (R3).
     - ``test_terminal_capacitance_moves_phase_error``: without the terminal capacitances
       the RMS phase error at tt moves by up to 6.7 degrees (at 2.9 GHz), and its worst
       over the band from 5.48 to 9.31 degrees. Row ``model_agreement``, at most
       0.26 degrees at the four corners (``notes/model-bench.rst``).
   * - R10
     - The plan's figures for the equation pair were wrong: at CD = 0 the 45 degree cell
       steps 113.7 degrees at 2.0 GHz with state B at -11.3 dB.
     - minor
     - Figures corrected. The equation function is kept apart from the optimiser, and the
       180 degree cell's equal arms are scaled together.
     - ``test_equation_pair_fails_at_band_edge`` reproduces the 113.7 degree step and
       the -11.35 dB state at 2.0 GHz.
   * - R11
     - The plan's RMS definition counted a phase common to every code as error.
     - minor
     - Microwaves101's definitions, with the mean of the eight code errors removed.
     - ``test_common_phase_is_no_error`` and ``test_one_code_error_counts_exactly``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One DC feedback resistor per side put the interstage NMOS and PMOS gates at the
       output's DC level, which needs Vgs(N) + abs(Vgs(P)) above 1.71 V at ss_cold.
     - serious
     - The NMOS and PMOS gates are coupled through separate MIMs. The NMOS gates are biased
       from a local replica, and only the PMOS gates take DC feedback from the output.
     - ``isamp`` bench headroom figure at every corner (row ``isamp_headroom``).
   * - S2
     - The source resistor of the noise bench took the circuit temperature, so NF read low
       at 85 C.
     - serious
     - The source resistors are held at 290 K. ngspice 45 takes a resistor's instance
       ``temp`` plus 27 K, so they carry ``temp=-10.15`` (see ``notes/``).
     - ``noise_pad`` bench against ``1 + (L - 1) T / T0`` at every corner.
   * - S3
     - K and mu were taken in the differential mode only, so a common-mode instability
       would pass.
     - serious
     - The stability benches use four single-ended ports from 0.1 to 12 GHz, and each K and
       mu figure is the worse of the differential and common modes.
     - ``stability`` and ``amp_stability`` benches (figures ``*_dd`` and ``*_cc``).
   * - S4
     - RFOUT was lat45's bare port, so a load biased at 0.9 V would turn the lattice
       switches off.
     - serious
     - 10 pF MIMs couple lat45 to RFOUT inside ``clupas.sp``, and the pair's synthesis
       carries them.
     - ``sparam_cmload`` bench with a 0.9 V load common mode (rows
       ``biased_load_phase_rms`` and ``biased_load_gain``).

Review after the first chain
----------------------------

The first chain was reviewed against its measured two-ports, and the plan was revised for its
front end, budgets and layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The LNA, lat180 and the interstage input were sized one after another, each against
       the others' earlier versions. The LNA gave 0.5 to 1.8 dB into about 35 ohm a side,
       and the chain read S21 -4.5 dB, NF 11.8 dB and 7.95 dB return loss at ss_hot.
     - serious
     - The three are sized together against one objective at every corner and at the
       worst crossings.
     - Rows ``gain``, ``noise_figure`` and ``input_return_loss`` at every corner with the
       extracted cores; ``frontend`` bench figures (S21 at 2 and 4 GHz, noise figure,
       Sdd11) at every corner and crossing; ``test_lat180_objective_takes_every_corner_and_the_crossings``;
       three designs in ``notes/frontend-*-design.rst``.
   * - R13
     - The front end was budgeted at 2 GHz only. It falls 5.7 dB from 2 to 4 GHz into the
       interstage's 215 ohm termination, so chain S21 at 4 GHz would be near -1.4 dB.
     - serious
     - lat180 stays resistively terminated, the interstage input capacitance is cut, and
       the front end is judged at every frequency of the band.
     - Row ``gain``, the worst over the band; ``frontend`` figures
       ``frontend_s21_2g_db`` and ``frontend_s21_4g_db``, which the ``size180`` objective
       holds to a target falling from 13 to 9 dB.
   * - R14
     - The LNA's input resistance rose from 43 to 74 ohm over the band, so an input coil
       could hold 11 dB of return loss only up to about 0.5 pF a side.
     - serious
     - The LNA's load is kept nearly resistive, the input capacitance stays near 0.5 pF a
       side, and every coupling MIM is sized with its bottom plate.
     - Row ``input_return_loss`` at every corner; ``frontend`` figure
       ``frontend_sdd11_max_db``; ``test_input_coil_is_the_same_everywhere``;
       ``notes/frontend-match-with-extracted-lat180.rst``.
   * - R15
     - The pair's budget (4.5 degrees, 0.9 dB) was better than any figure the synthesis
       had reached (6.15 degrees and 1.21 dB at the MIM-high crossings).
     - serious
     - The pair is budgeted at 5.0 degrees and 1.05 dB at every corner and crossing, and
       the interstage output stage is frozen so its source holds.
     - ``test_chosen_sizes_hold_at_mim_corners`` at eleven corners and crossings (a
       listed miss, with its figures in ``signoff/pending``); ``make crossings``
       (``crossings.rst``); rows ``phase_rms`` and ``gain_rms``.
   * - R16
     - Capacitance-only extraction misses strap resistance and inductance. 0.05 nH per
       MIM branch moves the pair's RMS phase by up to 0.65 degrees.
     - serious
     - Short, wide straps, and the synthesis carries each arm's strap resistance and
       inductance estimated from the drawn geometry.
     - ``test_estimated_straps_move_pair_error``, ``test_strap_inductance_raises_mim_branch_capacitance``,
       ``test_strap_resistance_adds_loss``; ``test_strip_inductance_known_answer`` and
       ``test_strap_estimates_add_pieces_by_arm`` on the layout's estimates; row
       ``phase_rms`` with the extracted cores.
   * - R17
     - Larger couplers slow the lattice nodes' return to 0 V. With 16 pF couplers a
       20 kOhm return resistor needs 2 to 2.4 us against the 2 us start-up row.
     - serious
     - Each core's return resistor is sized for about 200 ns with all the coupling
       capacitance on its node.
     - ``test_ground_resistor_is_per_cell``; row ``startup`` at every corner (the lattice
       ports are among the watched nodes).
   * - R18
     - Only lat180's cross arms cross over, and 10 to 20 fF more on each cross arm moves
       the 180 degree step by 0.3 to 0.6 degrees.
     - minor
     - The series arms get a matching dummy crossover.
     - Rows ``frontend_b2_exact`` and ``frontend_b2_exact_mismatch`` (20 samples) on
       the extracted lat180, and lat180's own row in ``signoff/lat180_core.toml``.
   * - R19
     - The trial LNA's power took the chain to 26.4 mW, over the 26 mW then planned.
     - minor
     - The front end has 25 mW and the bias 1 mW, 27 mW in all.
     - Row ``supply_power`` at tt.
   * - R20
     - The plan let the bias raise current when hot, which a mirror of a fixed reference
       can't do. gm falls about 15 % at ss_hot.
     - minor
     - No such claim. The front end's objective carries the spread.
     - The front-end rows at ss_hot and the crossings ``ff_hot_lv`` and ``ss_hot_plow``
       (``crossings.rst``).

Model of errors and noise
-------------------------

These cases were worked in the model while it was built and checked against the chain at
tt (``notes/model-of-errors-and-noise.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The ``amp_stability`` bench simulates the LNA with the input coil across it. With
       the chain's coil cascaded in front of that two-port again, the model reads 5.8 dB
       of input return loss and 5.0 dB of S21 at tt, against 14.0 and 6.1 dB.
     - serious
     - The model puts the coil once, in front of the LNA, with the chain's value and Q,
       and leaves it out (``input_coil`` off) for an LNA two-port that holds it.
     - ``test_ideal_lattices_match_analytic_cascade``, ``test_input_coil_is_the_chains``
       and ``test_input_coil_loss_adds_its_conductance``.
   * - M2
     - The extraction is capacitance only, so the chain carries no strap. With the
       layout's strap estimates the model reads 7.46 degrees RMS phase error at tt against
       the chain's 5.51, and 5.48 degrees without them.
     - serious
     - The model takes the straps only when asked, so by default it models what the chain
       simulates. Their weight stays with R16.
     - The tt comparison in ``notes/model-of-errors-and-noise.rst``; row
       ``model_agreement``.
   * - M3
     - The switch bench sweeps 2 to 4 GHz. Beyond, the tables would be held at their end
       values, which no simulation backs, and a wider sweep of the model would look valid.
     - minor
     - The model refuses frequencies outside the switch tables and the amplifiers' data.
       The ``model`` bench sweeps the switch and both amplifiers from 0.5 to 6 GHz.
     - ``test_chain_needs_amplifiers_and_switch_tables_over_its_band``.

Review after the drawn chain
----------------------------

The drawn and signed-off chain was reviewed against what the sign-off could not see: the
coils' own capacitance, the straps that a capacitance-only extraction drops, the common mode
below the band and what lies outside the IP. A second reviewer then checked the revised plan
by hand with the project's own estimators. R22, R25, R28, R29, R30 and R35 belong to the
front end's next round of work, and the table says so where their test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With each arm's strap R and L from the layout's estimate in series with its switch,
       the chain read 7.64 degrees at tt and 7.26 at ss_hot against the 6 degree row. The
       synthesis weighed the straps at a tenth, and the extraction never saw them.
     - serious
     - Both ends of every branch are pins of the core, and each branch's whole strap is a
       lumped R and L at its pins in the wrapper, so every chain bench simulates it. The
       synthesis and the model read the same values from the sizes file.
     - Rows ``phase_rms`` and ``gain_rms``, whose chain carries the straps in the wrappers; ``test_wrapper_straps_are_the_sizes_record``, ``test_sizes_file_holds_the_planned_straps``, ``test_drawn_and_planned_straps_must_agree`` and ``make layout``'s own check that the drawn and planned straps agree within 1 %.
   * - R22
     - The LNA's common-mode input resistance is negative from about 2.5 to 25 MHz (mu of
       the common mode -1.05 from 1 MHz), and with 220 nH of common-mode inductance in each
       input line the chain oscillates at 24 MHz at ss_hot.
     - serious
     - Stability from 1 MHz in both modes and a damped common mode at low frequency.
     - Built by the front end's next round: project rows on mu from 1 MHz for each
       amplifier and the chain, and the startup bench with 0.1 and 1 uH of common-mode
       inductance. Not built yet.
   * - R23
     - The chain's output return loss is 2.2 to 3.5 dB, and into 150 ohm the RMS phase
       error is 8.82 degrees at ss_hot.
     - serious
     - The output return loss is a figure of the sparam bench and stands in the datasheet.
       The interstage output stage is a variable of the pair's design.
     - The sparam bench's figure ``rl_out_min_db`` (5.21 to 6.06 dB at the CI corners), stated in the datasheet; the pair's search carries it as a weighted term (T6). The load record in ``records.rst`` is built by the front end's next round.
   * - R24
     - 10 fF across each coil and 20 fF to ground at each end took the chain to 7.30
       degrees, 1.58 dB and 8.78 dB input return loss at ss_hot.
     - serious
     - Every coil is a pi model of its planned spiral in every bench that signs off, in the
       synthesis and in the model.
     - Every chain row with the pi coils; ``test_pi_model_known_answer``,
       ``test_pi_model_matches_the_area_fit_at_10_um``; the core bench against the
       synthesis (rows ``synthesis_phase``, ``synthesis_gain``).
   * - R25
     - 100 fF on each RFIN pin gives 10.15 dB input return loss at ss_hot, and 150 fF
       9.59 dB.
     - serious
     - The datasheet states the port capacitance each port tolerates, from a model record
       over 0 to 200 fF.
     - Built by the front end's next round: the port-capacitance record in
       ``records.rst``. Not built yet.
   * - R26
     - The node between each switch and its MIM had no DC path. lat45's cross node sat at
       -0.11 V 3 us after a code change at ss_hot, and a code reached statically and by
       switching differed by 0.33 degrees.
     - minor
     - Every switch node returns to VSS through a kit poly resistor sized for about 10 ns
       against the node's capacitance.
     - ``test_switch_nodes_settle_near_10_ns``; the ``steps`` bench's figure ``switch_node_v_max_mv``, each switch node's voltage 50 ns after each edge (12.8 mV at tt, ``notes/core-layout.rst``); row ``steps``.
   * - R27
     - The chain's mu of 1.006 at the sweep's ends is 1/|S22| of the passive output, not
       an amplifier's margin.
     - minor
     - None in the circuit. The datasheet says what sets it.
     - The amplifiers' own mu rows (``lna_stability``, ``isamp_stability``).
   * - R28
     - A DC load behind the output MIMs can't show in a linear S-parameter run, so the
       biased-load rows equal the unbiased ones by construction.
     - minor
     - The biased load is judged on the lattice nodes' DC voltage in a transient.
     - Built by the front end's next round. Not built yet; the ``sparam_cmload`` rows
       stand until then.
   * - R29
     - VCAS is generated and used by no device.
     - minor
     - VCAS goes from the bias block, the LNA's ports and the benches.
     - Built by the front end's next round; row ``supply_power``.
   * - R30
     - ff at 1.71 V and 85 C with resistors and MIMs low misses S21 and NF, behind a PASS,
       because it is not a CI corner.
     - minor
     - The front end is designed for it, and it joins CI as a fifth corner once met.
     - ``make crossings`` (``crossings.rst``) now; the fifth corner is built by the front
       end's next round.
   * - R31
     - An 8.5 nH spiral of 10 um metal 5 carries about 130 fF to ground per end from its
       area and 27 fF across, and reaches Q 13.5 from its DC resistance only, so Q 12 needs
       more metal and more capacitance.
     - serious
     - The pi model takes Yue and Wong's skin-effect resistance and widens the trace until
       the spiral reaches Q 12 at 3 GHz by itself, then takes that spiral's capacitances.
       Coils that reach no Q 12 on metal 5 take the widest trace and say so.
     - ``test_skin_resistance_known_answer``, ``test_trace_widens_until_q_12_is_reached``;
       every chain row with the pi coils.
   * - R32
     - Most of lat45's 56 pH series strap lies inside the core, and an inner-strap bound of
       6 pH is out of reach and could not be certified by an estimate without mutual terms.
     - serious
     - Each branch's whole strap sits at its pins in the wrapper. w^2 L C is reported per
       branch as a layout aim and gates nothing.
     - ``test_wrapper_straps_are_the_sizes_record`` and ``test_lat180_straps_are_equal``; w^2 L C per branch in ``notes/core-layout.rst``.
   * - R33
     - The input coil's own capacitance adds at least 94 fF differential to the 0.36 pF it
       tunes, past what one shunt resonator can match to 11 dB over the octave.
     - serious
     - The input coil carries its capacitance in the chain, and the input coil, the LNA's
       input capacitance and a second matching element are front-end variables.
     - Row ``input_return_loss`` with the pi coils; the three front-end designs with the pi coils (``notes/frontend-pi-coils-*-design.rst``), which miss the row at ss_hot and ss_cold, so it stands in ``signoff/pending``.
   * - R34
     - The pair's own search without straps read 6.3 to 7.3 degrees at its worst cases, and
       a met row would break once the straps landed.
     - serious
     - Target 5.5 degrees at every CI corner with the straps. The error split and the
       search are done in the model first, and the straps land with the pair.
     - Rows ``phase_rms`` and ``gain_rms`` with the straps in every chain bench (3.15 degrees and 0.62 dB at worst); ``test_chosen_sizes_hold_at_mim_corners`` on the pair's record; ``notes/error-split.rst``, ``notes/pair-with-pi-coils.rst`` and ``notes/pair-links-built.rst``.
   * - R35
     - Leads of 300 to 600 um between blocks are 0.24 to 0.49 nH, and 1 to 3 % coupling
       between coils is 30 to 90 pH, in a pair that is not constant-resistance at its ports.
     - serious
     - The leads are the user's floor plan. The model records the rows against a series
       inductance between blocks, and the datasheet states what the IP tolerates.
     - Built by the front end's next round: the record against the leads' inductance in ``records.rst``. Not built
       yet.

Review of the topology changes with the pi coils
------------------------------------------------

Two changes of topology followed the error split with the pi coils
(``notes/error-split.rst``): coils in series with the lines between the pair's cells with
lower interstage load resistors (``notes/pair-topology-proposal.rst``), and lat180's coils
at its ports with a series coil in each input line (``notes/frontend-topology-proposal.rst``).
One reviewer who had no part in either got the requirements and both proposals, rebuilt the
cases from the committed models and decks and ran the model, the amplifier bench from 1 MHz
and a front-end deck rebuilt from the stated values. The chain's benches were not run on
either change for the review. T1 and T2 combine the front-end proposal's own figures with
the pair's model, and are an estimate, not a simulated chain.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With both changes the pair with links and 127 ohm loads costs 6.8 and 7.3 dB at 2
       and 4 GHz at tt against the present front end into 100 ohm. Added to the front-end
       proposal's gain, the chain reads 3.4 and 2.3 dB at tt and 2.5 and 1.4 dB at
       ff_cold, under the 3 dB row at three corners. The load change's 0.6 dB counted in
       neither block's budget.
     - serious
     - The front end is held to 5.3 dB plus the pair's worst-state loss at each frequency,
       about 12.6 dB at 4 GHz, and the load change counts against the pair.
     - Not fixed: the front-end proposal was not built after three recorded front-end designs, and row ``gain`` stands in ``signoff/pending`` (0.88 dB at ff_cold with the pair built).
   * - T2
     - The front-end proposal alone reads 6.79 dB of noise figure at ss_hot, over the 6.5 dB
       row before the pair is added. A cascade estimate with the pair's 7.3 dB loss gives
       about 7.3 dB at ss_hot and 6.7 dB at tt.
     - serious
     - The front end's noise and gain are designed together with the pair's loss at 4 GHz.
     - Not fixed, as T1. Row ``noise_figure`` stands in ``signoff/pending`` (7.92 dB at ss_hot).
   * - T3
     - Leads of 0.245 nH and 42 fF a side in every line of the three links take the pair's
       third links design to 6.55 degrees at tt and 7.47 at ff_cold, about 19 degrees per
       nH. The leads of one floor plan shift every link together, and a common shift of
       +10 % reads 6.57 degrees at ff_cold. The proposal judged one link at a time.
     - serious
     - The pair's search carries the three links shifted together, with the leads'
       capacitance, and the datasheet states each link's inductance including its leads and
       the window over which the rows hold.
     - The pair's search with all three links -5 % and +10 % together and their leads' capacitance, and the judged window of -10 % to +12 % in ``notes/pair-links-built.rst``; the datasheet states each link's inductance with its leads.
   * - T4
     - The LNA's common-mode input resistance is still negative from 2.4 to 22.4 MHz at
       ss_hot (mu of the common mode -1.046 at 3.2 MHz). A passive network at a port keeps
       an amplifier stable only where it was unconditionally stable, which fails below
       0.1 GHz.
     - serious
     - The common mode is damped below the band, as R22 asks.
     - The front end's next round (R22). Not built yet.
   * - T5
     - The front-end proposal's match was sampled at five frequencies from a deck that was
       not kept. Rebuilt from the stated values it reads -9.95 dB at tt and -8.36 dB at
       ss_hot, worst near 2.3 GHz between the samples. The series coil's spiral puts 187 fF
       on each RFIN pin, past the 100 fF margin of R25.
     - serious
     - The front-end search is judged over 41 points from 2 to 4 GHz on a deck kept in the
       project, and the port capacitance is recorded with the series coil in place.
     - Not built: the front-end proposal stays a record. Row ``input_return_loss`` stands in ``signoff/pending``.
   * - T6
     - With the links the chain's output return loss is 2.74 to 2.82 dB in the model, and
       into a load with a reflection of 0.2 at eight phases the RMS gain error reaches 1.21
       to 1.34 dB.
     - minor
     - The output reflection is a weighted term of the pair's search, and the datasheet
       states the load the IP tolerates.
     - Figure ``rl_out_min_db`` of the sparam bench (5.21 dB at worst with the links, from 2.2 dB); the loaded errors in ``notes/pair-links-built.rst`` (at most 5.78 degrees and 0.97 dB into a 0.2 reflection, model).
   * - T7
     - With 127 ohm loads the interstage amplifier's common-mode mu at ff_cold falls from
       1.022 to 1.017, under the plan's 1.02.
     - minor
     - None in the circuit. The row is mu of at least 1, and the margin is stated.
     - Row ``isamp_stability``; 1.024 at ff_cold in CI with the built pair's 127 ohm loads.

Claims the reviewer checked that hold:

- A pi coil across AP-AN and one across BP-BN equal that coil in parallel with each arm,
  plus half its capacitance to ground per arm, to 3e-17 in the differential Y matrix. State B
  is minus state A to 2e-16 at every frequency. 20 fF of unequal end capacitance leaves the
  180 degree step exact to 0.001 degree.
- The series input coils do not move the LNA's low-frequency common mode (1.71 nH is j0.26 ohm
  at 24 MHz).
- The interstage load resistors meet only at the common-mode node, so they carry no DC
  current, and headroom and power do not move.
- A 1000 ohm shunt at the interstage output stands in for the 127 ohm loads within 0.02 in
  S22 and 0.1 dB in S21.
- The links form a 53 ohm line per side with a 7.6 GHz cut-off, and their resonances inside
  the stability sweep are passive.
