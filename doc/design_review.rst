..
   ----------------------------------------------------------------------------
   design_review.rst : review findings and what covers them
   ----------------------------------------------------------------------------

===================
Design review table
===================

1 Findings of the design review
===============================

Each finding of the first design review (DR-1 to DR-14) is listed below with its failing case, its severity, the fix and the test or run that covers it. A finding whose part is not built yet names the part that it waits for, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - one ngspice start for each pin, state and table point would spend 20 minutes on model loading alone
     - serious
     - one deck a cell and method, whose ``.control`` loop visits every pin and side state; the pool prints decks, starts, transient and AC points
     - ``tests/test_sample.py`` (the budget of at most 150 ngspice starts and 16,000 transient points, each limit one past, every method that the command line runs counted); the counts of the CI sample, which ``make test`` prints and holds to that budget with ``python -m weighpins.common.budget``, the timing decks and their refinement rounds included
   * - DR-2
     - ABC cannot map without an inverter and a buffer
     - serious
     - ``sky130_fd_sc_hd__inv_1``, ``__buf_1`` and ``wp_buf_1`` in the libraries; the mapping step refuses a library that lacks them
     - ``tests/test_mapping.py``: ``test_kit_library_maps``, ``test_own_library_maps`` (mapped and proved equal to the RTL), ``test_library_is_refused``
   * - DR-3
     - the flip-flop's AC storage guard failed 8 of 16 CLK states
     - serious
     - continuation with the expected state from the function; see DR-15 for how the continuation is made in ngspice
     - ``tests/test_admittance.py``: ``test_clock_sweeps_measure_without_failure``, ``test_clock_state_checked_at_both_ends``, ``test_clock_ac_near_settled``; the CI sample runs all 64 states of sdfxtp_1
   * - DR-4
     - the AC gate compared a value that was never written
     - serious
     - ``capacitance`` is the settled value, and ``ac_worst_ratio`` compares C_ac of the state that gives it
     - ``weighpins/measure/admittance.py`` ``agreements`` and ``worst``; ``tests/test_admittance.py``; the ``ac_agreement`` rows of both configurations
   * - DR-5
     - ebufn_4 Z was measured with its 5 fF load
     - serious
     - no load on the pin under test
     - ``tests/test_admittance.py`` ``test_three_state_output_ignores_load`` (Z moves by less than 0.1 fF from 5 fF to none) and ``test_decks_load_other_pins_only``
   * - DR-6
     - a driver-off output carries leakage that never decays
     - serious
     - settle against the DC current of an operating point, and subtract it over the window
     - ``tests/test_pincap.py`` ``test_leaky_capacitor_settles_on_dc_current`` and ``test_settle_bound``
   * - DR-7
     - Im(I) / (2 pi f) has the wrong sign on ngspice's source current
     - minor
     - C = -Im(i(Vpin)) / (2 pi f)
     - ``tests/test_admittance.py`` ``test_ideal_capacitor_is_positive`` (+1 fF within 1 %)
   * - DR-8
     - the rise and fall medians took in Z, which has no rise or fall value
     - minor
     - rise and fall over inputs; ``capacitance`` over inputs and three-state outputs; a missing value fails
     - ``tests/test_report.py`` ``test_three_state_output_moves_capacitance_median_only`` and the missing-value cases
   * - DR-9
     - the cache key missed ``.spiceinit`` and files reached through the corner files
     - minor
     - the key holds the deck (with one digest of every file opened through ``.lib`` and ``.include``, followed recursively), ``.spiceinit`` and the ngspice version
     - ``tests/test_pool.py`` ``test_key_changes_with_spiceinit``, ``test_key_changes_with_a_model_file``, ``test_opened_files_follow_lib_and_include``
   * - DR-10
     - a fault inside the deck re-simulates every deck
     - minor
     - decks write vectors and Python integrates, so ``tests/faults/supply_current.patch`` changes Python only
     - the ``faults`` check of ``signoff run``: both fault entries run on the cached vectors and fail ``capacitance_median_error`` and ``ac_agreement``
   * - DR-11
     - clamping fa_1's outputs holds nothing
     - minor
     - no clamp; a pin without a held state has its Miller part reported as not separable
     - ``tests/test_pincap.py`` ``test_miller_not_separable``; the fa_1 rows of ``reports/pincap_tt_025C_1v80.md``
   * - DR-12
     - R_eq of a stack taken from one device
     - minor
     - sum R_eq over the series devices
     - ``tests/test_hand.py`` ``test_r_path_of_wp_nand2_1_stack`` (two 0.84 um devices give twice one device's R_eq); ``tests/test_parts.py`` ``test_inverter_resistance_against_hand`` (the measured R_eq of each edge of wp_inv_1 within 15 % of the swing average of V / (I_DSAT W (1 + lambda V)) from the swept parameters, which a doubled R_eq or a swapped edge misses)
   * - DR-13
     - C_DB contains C_GDO
     - minor
     - subtract C_GDO W found in the same sweep
     - ``tests/test_devices.py`` ``test_junction_without_overlap`` (C_DB against the raw drain charge less the gate-drain part of the same sweep, within 1 %, for each of the three devices)
   * - DR-14
     - a Dask scheduler is a server
     - minor
     - connect only to an existing cluster; the local pool stays the default
     - waits for the ``--scheduler`` option (``unbuilt:pool/scheduler``)

2 Findings of the project
=========================

The findings below were found while the design was built. Each is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-15
     - an ngspice operating point starts afresh, so a plain sweep of sdfxtp_1 lost its stored state at some biases, and even an operating point seeded from its neighbour flipped the slave where SCD crossed the master's steep stage (SCD at 0.806 V, CLK = 0, D = 1, SCE = 1, stored 1)
     - serious
     - ``.nodeset`` of every internal node through parameters, ``alterparam`` and ``reset``, seeded from the lower neighbour's operating point, and a transient step from that neighbour where an output jumps; the expected state is checked at both ends with one change between, since the clock's threshold is not at half the supply
     - ``tests/test_admittance.py`` (section DR-3 above); the 64 states of sdfxtp_1 in the CI sample
   * - DR-16
     - the kit library of the architecture has no two-input gate once ABC drops fa_1, ebufn_4 and sdfxtp_1, and ABC stops on an assertion
     - serious
     - ``sky130_fd_sc_hd__nand2_1`` is characterised and written with the kit cells; the mapping step refuses a library without a two-input gate
     - ``tests/test_mapping.py`` ``test_kit_library_maps`` and ``test_library_is_refused`` (``tests/cases/no_two_input.lib``)
   * - DR-17
     - the supply-current fault made the hold check fail, so the bench gave no figure, and a crash is no catch
     - minor
     - the pin's own current is held to the settle bound whatever is integrated; the medians run over every cell whose runs ended
     - the ``faults`` check of both configurations
   * - DR-18
     - i_DC is taken at the level after the edge, so a leak beside a pin is counted only in part over the ramp (1 fF with 1 MOhm reads C - T / (2R), 0.917 fF)
     - minor
     - none; the design takes the settled current of the hold's level, and the shortfall of i_DC x T / (2 VDD) stays below 0.01 fF for any DC current under 0.2 uA
     - ``tests/test_pincap.py`` ``test_leak_during_ramp_second_simulation`` holds the value to the hand formula

3 Cases from the second review of the plan
==========================================

The four cases of the second review are listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - what held for the plan
     - state
   * - 1
     - three accuracy gates had no locked row, so they could not fail sign-off
     - fixed: the locked limits of both configurations hold the ``ac_agreement`` row, and those of the own cells the ``fo4_delay_error`` and ``path_delay_error`` rows since the review after step 6. CI fails if a gate stands on the pending list
   * - 2
     - with one path for the sample and the complete library, ``[[rebuilt]]`` fails on the complete library, and only the sample is signed off
     - fixed: the sample is written to ``build/sample/CORNER/`` and the complete libraries to ``build/lib/CORNER/``; ``[[rebuilt]]`` compares ``liberty/CORNER/`` with the sample, and ``make release`` runs ``signoff run --release -D scope=lib`` on the complete libraries under the same locked limits. Covered by ``tests/test_outputs.py`` ``test_sample_is_full_and_apart``, ``test_complete_library_apart_from_the_sample`` and ``test_sample_of_a_narrowed_run_is_apart``, ``tests/test_release.py``, and ``make release`` (``reports/release_tt_025C_1v80.md``: SIGNOFF PASS on both configurations with the complete libraries, a kit median of 12.06 % over 11,808 entries, and no release while ``signoff/pending`` holds its 14 rows)
   * - 3
     - the AC figure was taken only over the pins written, so a miss removed its own evidence
     - fixed: ``ac_worst_ratio`` and the medians run over every pin of every listed cell before a cell is left out for the AC agreement, and a failed run gives no figure
   * - 4
     - sdfxtp_1's whole timing deck would run past the hang ceiling
     - fixed for every timing deck (at most 500 transients a part) and AC deck (at most 1,500 planned points a part), each part cached on its own (DR-22); sdfxtp_1's clocked arcs wait with ``unbuilt:arc/rising_edge``

4 Findings of the review of the timing step
===========================================

The findings DR-19 to DR-24 of the review of the timing step are listed below. DR-22 and DR-24 are repairs to what was built, and the others wait for the parts named.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-19
     - dividing the 20 % to 80 % time by 0.6 writes transitions 1.67 times too large
     - serious
     - the transition is the 20 % to 80 % time divided by ``slew_derate_from_library``
     - ``tests/test_nldm.py``: ``test_bare_ramp_transition_is_the_index_slew`` (an ideal follower in ngspice gives 0.1 ns for the 0.1 ns index slew, within 0.5 %), ``test_transition_is_divided_by_the_derate`` and ``test_ramp_spans_the_slew_thresholds``
   * - DR-20
     - the edge-window capacitance misses fo4 at the fastest slew on the rising output
     - serious
     - the fo4 step measures the edge window, the half window and the delay-matching capacitance on every pin before one definition is written; the slew window (20 % to 80 %) is written, with the trade and figures of the method, section 3.4
     - the locked ``fo4_delay_error`` row of ``signoff/own_cells.limits.toml`` on the bench ``python -m weighpins.bench.fo4``; ``tests/test_fo4.py`` (the ratio just past 1 in both directions, and OpenSTA's 0.1 ns delay against ``table.py`` within 1 %); ``tests/test_matching.py`` (an ideal capacitor returns itself within 0.5 %); ``tests/test_pincap.py`` ``test_windows_of_a_current_that_grows_over_the_ramp`` and ``test_windows_of_unequal_edges`` (DR-37); the definitions table of ``reports/pincap_tt_025C_1v80.md``
   * - DR-21
     - refinement costs about four times its planned transients
     - serious
     - budgets set from the replay; the maximum step follows the slew, and the refinement's counts are printed with every run
     - ``tests/test_refine.py`` (the rule, with a centre just past and just inside half the bound); the counts of the CI sample in ``make test`` (``weighpins.common.budget``: at most 150 starts and 16,000 transients); DR-25 to DR-27 below for what the replay did not show
   * - DR-22
     - an AC point priced like a transient gave sdfxtp_1's AC deck a ceiling near four hours, and a hang would end only at CI's own time-out
     - serious
     - ceilings priced by kind (3 s a transient point, 0.5 s an AC point, plus 60 s); AC decks cut at 1,500 planned points and transient decks at 16 side states, each part cached on its own; longest jobs first by their ceiling; one pool deadline of 40 minutes in ``make test`` that names every deck still running; progress lines from each deck's ``WP_STATE`` echo once it has run a minute; the CI sample sweeps AC only for the side state of each written value
     - ``tests/test_pool.py``: ``test_ceiling_is_priced_from_the_counts``, ``test_run_past_its_ceiling_is_killed``, ``test_larger_ceiling_starts_first``, ``test_deadline_kills_and_stops``, ``test_progress_lines``; ``tests/test_outputs.py`` ``test_sample_target_has_deadline``. The cold CI sample (``weighpins run --sample`` at caede17 and at 01d24f8) went from 867 s to 305 s wall on two workers (30 decks to 33, 13,459 AC points to 3,175), both runs in one session on one machine
   * - DR-23
     - three corners do not fit the CI sample's starts
     - serious
     - a smaller sample for ss and ff with its own counts
     - waits for the corners (``unbuilt:corner/ss_100C_1v60``, ``unbuilt:corner/ff_n40C_1v95``)
   * - DR-24
     - floating internal nodes keep the history of the operating point: nor3_4 B with A and C high reads 7.094 fF settled on the first rise and 6.053 fF on the first fall, and ebufn_4 Z with A = 1 was written from its first edge (6.351 fF)
     - serious
     - every side state is preconditioned by one full pulse on the pin (a clock pin of a cell with storage by its loading pulse), the first-edge values are kept in the report's side-state table, and the seed transient of a cell with storage runs through the same pulse. In a cell without storage the side state's class must also hold in the simulation
     - ``tests/test_pincap.py``: ``test_first_edge_charges_the_floating_node`` (``tests/cases/floating_node.spice``, first rise 3 fF and written 2 fF), ``test_missing_nmos_fails_the_switching_state`` (``tests/cases/nand2_without_nmos``), ``test_class_check_at_half_supply``; ``tests/test_report.py`` ``test_first_edge_values_beside_the_written_ones``. After the pulse, nor3_4 B with A = C = 1 reads 6.073 and 6.027 fF and ebufn_4 Z with A = 1 reads 6.021 fF (``weighpins run --sample``). An operating point of a cell without storage is the DC solution, so its AC sweep measures the floating nodes where leakage leaves them, not where the pulse does; ebufn_4 Z reads 6.221 fF by AC, ratio 0.66


5 Findings of the project in the timing step
============================================

The findings below were found while the own cells' tables, and then the kit cells' tables, were built. The figures of DR-25 to DR-27 come from runs of the project's own timing decks at tt (the round-0 decks of wp_inv_1, wp_aoi21_1 and wp_nand2_1 run alone, with each scheme), and those of DR-28 and DR-29 from the runs named in their rows. None of these runs is committed. Each finding is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-25
     - the rule "to the slew axis where neither edge centre misses" cannot converge where the centre error is load curvature just inside half the bound at both edges: wp_inv_1's falling table added slews near 1.3 ns in three rounds and still missed (centre error 1.00 of half the bound at 1.34 ns and 125 fF)
     - serious
     - where neither edge centre misses, the midpoint goes to the axis whose edge centre has the larger error (the slew axis on a tie); every own table then passed within two rounds
     - ``tests/test_refine.py`` ``test_axis_of_the_midpoint`` (both orders of unequal edge errors, and the tie)
   * - DR-26
     - ngspice ended a transient of wp_aoi21_1 (A1 falling, 1.5 ns, 25.4 fF) with "timestep too small" on its last step at a stop time of 12.745 ns, after the crossings, and the deck failed; 12.7451 ns and 12.7449 ns ran clean
     - minor
     - every stop time is rounded up to a whole number of time steps
     - the timing decks of the CI sample, which run every point of every own table without that failure
   * - DR-27
     - a point's stop time and step went by the previous point, so the first point of each slew row ran twenty times the reach of the 181 fF point with the 0.4 ps step of a 10 ps ramp (74,000 time points for one transient); a 500-transient deck took 105 s
     - minor
     - the stop time goes by an earlier point at the same load and the nearest smaller slew, and the step by the longer of the ramp and that point's reach, over 40; the deck took 34 s, and no crossing of its 500 points moved by more than 0.63 ps (wp_nand2_1 B falling at 16.5 ps and 46.7 fF), against a 0.02 ps reference that the former step matched within 0.07 ps
     - ``tests/test_nldm.py`` ``test_origin_is_same_load_at_a_smaller_slew`` and ``test_step_follows_the_ramp_and_the_reach``; the arcs check of ``signoff run signoff/own_cells.toml``, which re-simulates the tables

   * - DR-28
     - a table that holds the slowest of several side states takes the transition of that state, so the transition jumps where the slowest state changes, and refinement cannot converge on a jump: fa_1 CIN to COUT rise (states A=0 B=1 and A=1 B=0) still missed after three rounds at 9 x 10 points, centre error 1.51 of half the bound, where the transition went from 91.4 ps to 103.6 ps between 6.80 fF and 7.48 fF at 1.075 ns while the delay stayed smooth
     - serious
     - an arc with several sensitising states is written as one timing group a state, with ``when`` and ``sdf_cond`` naming it (``weighpins.cells.arcs.timing_arcs``); both states of fa_1 CIN to COUT then passed within one round (centre errors 0.67 to 0.88). This departs from section 6.1 of the architecture, which wrote the slowest state into one table
     - ``tests/test_arcs.py`` ``test_data_pin_of_the_mux_is_split_by_state``, ``test_full_adder_has_both_outputs`` and ``test_select_written_once_a_sense``; ``tests/test_liberty_writer.py`` ``test_non_unate_arc_written_once_a_sense`` and ``test_opensta_reads_the_conditions``; the arcs check of ``signoff run signoff/kit_cells.toml``, which re-simulates the state that each ``when`` allows. The figures come from ``weighpins run --sample`` before and after the change, in one session
   * - DR-29
     - the edge centres of every cell were simulated with its centre, although only a centre that misses needs them: with the kit sample added, the CI sample's timing came to 5,868 transients of kit tables and 10,089 of own tables, about 17,000 in all with the pin capacitance runs, past the 16,000 of its budget (a run of ``weighpins run --sample`` on the tree of this step before the change, which was never committed)
     - serious
     - as section 6.2 of the architecture says, a round simulates the grid points and centres, and a second deck of the round simulates the edge centres of the cells whose centre missed; every table passed, at the price of one more ngspice start a round where a table missed. The cold CI sample of ``.ci/run`` on a clean clone at commit b3dd7bf took 138 decks and 11,222 transient points in all (pin capacitance and timing), within the budget of 16,000
     - ``tests/test_refine.py`` ``test_first_round_is_grid_and_centre``, ``test_edge_centres_only_where_the_centre_misses`` and ``test_curvature_along_slew_adds_slews_only``; the counts of the CI sample in ``make test`` (``weighpins.common.budget``)

6 Cases of the repairs after the review
=======================================

Each case that the probes of the review showed is listed below with the test that covers it. Each test failed on the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - a narrowed run (``--cell``, ``--library``) replaced the outputs of a full run
     - ``tests/test_outputs.py`` ``test_narrowed_run_keeps_full_outputs`` and ``test_cell_scope_holds_reports_and_histograms``; a narrowed run writes under ``build/scoped/SCOPE/``
   * - a readable cache entry of another deck was taken as the result
     - ``tests/test_pool.py`` ``test_entry_of_another_deck_is_run_again`` and ``test_entry_without_key_is_run_again``
   * - a read-only, full or not-a-folder ``build/`` gave chained tracebacks
     - ``tests/test_outputs.py`` ``test_build_that_is_a_file`` and ``test_cache_that_is_a_file``; ``tests/test_pool.py`` ``test_full_store_keeps_older_entries``
   * - an unknown model name was hidden behind the log's last lines
     - ``tests/test_pool.py`` ``test_unknown_subcircuit_is_quoted`` and ``test_first_error``
   * - two runs on one build folder both failed late
     - ``tests/test_outputs.py`` ``test_second_run_on_one_build_is_refused``; ``tests/test_pool.py`` ``test_pool_of_another_process_is_refused``
   * - ngspice went on after ``kill -9`` of the run
     - ``tests/test_pool.py`` ``test_ngspice_ends_with_its_python`` and ``test_follow_parent_ends_with_the_shell``; ``tests/test_outputs.py`` ``test_follow_make_only_under_make``
   * - a corner not built yet and the kit root were not named
     - ``tests/test_outputs.py`` ``test_unbuilt_corner_noted_after_first_line`` and ``test_first_line_names_default_kit_root``
   * - reports of a clean tree said "with uncommitted changes"
     - ``tests/test_outputs.py`` ``test_clean_tree_stays_clean_in_reports``
   * - an interrupted write could leave a partial output
     - ``tests/test_outputs.py`` ``test_write_text_failing_half_way_keeps_old_file``, ``test_liberty_write_failing_keeps_old_library`` and ``test_failed_run_keeps_old_reports_and_counts``

7 Findings of the review after step 6
=====================================

The findings DR-30 to DR-38 of the review after step 6 are listed below. DR-31 and DR-35 to DR-37 are repairs to what was built, and each is covered as listed, as is the part of DR-33 that is built. The others belong to parts not built yet, and each names the step of the architecture's delivery order that it waits for and the row of ``signoff/pending`` that stands for that part.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-30
     - at ss a setup reference 2 ns from the clock lies inside sdfxtp_1's setup window (2.051 ns at 0.01 ns clock and 5 ns data), and a bracket of -2 ns to +2 ns gives one outcome at both ends
     - serious
     - reference distance of 2 ns plus both full ramps, confirmed at twice the distance, and a bracket from -D to +D
     - waits for the clocked arcs of step 7 (``unbuilt:arc/setup_rising``, ``unbuilt:arc/hold_rising``, ``unbuilt:arc/min_pulse_width``) and for the ss corner of step 8
   * - DR-31
     - a model library trimmed to the corner section's parameter files lacks special_nfet_01v8's slope parameters and stops at ss
     - serious
     - follow every parameter of a kept line to its definition, and hold the copy to the full library with an identity deck
     - ``weighpins/spice/models.py`` writes the copy and the pool runs its identity deck before any deck reads it (the method, section 7.4). ``tests/test_models.py``: ``test_special_nfet_slope_parameters_are_copied``; ``test_identity_passes_at_tt`` and ``test_identity_passes_at_ss``, with every device instance of the netlists (special_nfet_01v8 at 0.36 um among them); ``test_identity_fails_on_a_copy_without_a_used_parameter`` (the copy without ``sky130_fd_pr__special_nfet_01v8__toxe_slope`` stops in ngspice, which names it), ``test_identity_fails_on_a_copy_without_a_device`` and ``test_identity_fails_on_a_changed_value_naming_the_device``; the copying rules on a small library (a parameter followed through an include and a ``.lib`` section, one defined twice, binned models, inline comments, a garbled file). The identity deck passed at tt in the CI sample (``weighpins run --sample`` at commit e56a5bb), and at ss and ff in ``weighpins pincap --library kit --cell sky130_fd_sc_hd__inv_1 --corner ss_100C_1v60`` (and ``ff_n40C_1v95``) at the same commit. At all three corners the copy's 80 current vectors of its 19 device instances were equal bit for bit to the full library's, as read from the cached results
   * - DR-32
     - a pull resistor to the other rail times another event than ebufn_4's disable, and three of four cases miss a 20 % agreement
     - serious
     - a second simulation of the same release from the supply side, within 10 % or 2 ps at the fastest slew
     - waits for the three-state arcs of step 7 (``unbuilt:arc/three_state_disable``)
   * - DR-33
     - counts a corner past the time budget, and a pool deadline above the specification's 60 minutes
     - serious
     - AC at tt only, counts a corner, a deadline of 45 minutes
     - ``make test`` runs the sample with one worker a core (at least two) and ``--deadline 45`` (``tests/test_outputs.py`` ``test_sample_target_has_deadline_and_a_worker_a_core``), prints its counts line with the ngspice time summed over the workers, and fails through ``python -m weighpins.common.budget`` when the sample passes 150 starts or 16,000 transients or its second run starts ngspice (``tests/test_sample.py``). The model library and the delay-matching runs' leaving the sample cut the cold sample's ngspice time from 2,052 worker-s (commit c0fab1b, with the summed ngspice time added to a copy's counts line, 138 decks, 11,222 transients) to 874 worker-s (commit e56a5bb, 122 decks, 10,444 transients), both on four workers side by side on one machine. The ss and ff samples with no AC point wait for the corners of step 8 (``unbuilt:corner/ss_100C_1v60``, ``unbuilt:corner/ff_n40C_1v95``)
   * - DR-34
     - a 2 mm wire drives wp_inv_1 past its limit and a 5 mm wire past its grid
     - serious
     - wire lengths from the written ``max_capacitance``; the 5 mm wire as a finding of the hand model
     - waits for the wires of step 9 (``unbuilt:wire/elmore``, ``unbuilt:format/spef``); the written limit it takes is DR-36's
   * - DR-35
     - a31o_1 B1 to X fall (A1 high) read 18.75 ps against 16.22 ps in signoff's ngspice, and a32o_2 B2 to X rise 21.38 ps against 18.94 ps, at the index point 0.2823 ns and 0.5 fF, because a 10 ps step cannot resolve an output that switches in 16 ps
     - serious
     - the largest step is also at most a twentieth of an earlier point's output transition, and a point whose own transition took fewer than twenty steps is run again at a twentieth of it (the method, section 6.1)
     - ``tests/test_nldm.py`` ``test_step_follows_the_output_transition`` (the a31o_1 point in ngspice: 16.12 ps within 0.5 %, against 18.75 ps with the former step) and ``test_step_follows_the_ramp_and_the_reach``. The five drawn cells (``tests/cases/drawn/cells.txt``) were run at commit 1b44995 by ``weighpins run --library kit --cell-list tests/cases/drawn/cells.txt`` and judged by ``signoff run tests/cases/drawn/drawn_cells.toml``: SIGNOFF PASS, arcs 500 of 500, with a31o_1 at 16.12 ps against 16.22 ps and a32o_2 at 18.78 ps against 18.88 ps, so no row for them stands on the pending list
   * - DR-36
     - every own output carried 67.888 fF, the last grid load below the transition limit, where the crossing lies near 150 fF
     - serious
     - the crossing interpolated along the load axis, the least over the output's tables and slews, confirmed by a direct run within 5 % of ``default_max_transition``; the largest grid load only where the limit lies beyond the grid, said so in the report (the method, section 6.3)
     - ``tests/test_nldm.py``: ``test_max_capacitance_in_the_last_interval``, ``test_max_capacitance_in_a_middle_interval``, ``test_max_capacitance_is_the_least_over_slews``, ``test_max_capacitance_at_the_grid_end``, ``test_max_capacitance_is_the_least_over_tables`` (both orders), ``test_direct_run_within_five_percent_of_the_limit`` (just inside and just past 5 % on both sides), ``test_direct_run_confirms_the_written_load`` and ``test_no_direct_run_where_the_limit_lies_beyond_the_grid``; ``tests/test_report.py`` ``test_limit_lines_say_how_each_limit_was_found``. In ``weighpins run --sample`` at commit 1b44995 the own outputs carry 144.3 fF to 155.6 fF, each confirmed by a direct run at 1.476 ns to 1.500 ns (``reports/own_timing_tt_025C_1v80.md``)
   * - DR-37
     - with the slew window's shares set to (0, 1), or rise and fall swapped in the measurement, all 122 tests of the pin capacitance, findings and report modules passed
     - serious
     - a test current that differs between the edges and across the ramp, with a hand value of every window on each edge; one pair of slew thresholds for both edges, read from the header
     - ``tests/test_pincap.py`` ``test_windows_of_unequal_edges`` (rise 2 fF late in the ramp, fall 3 fF early: edge 2 and 3 fF, half 0.5 and 5.25 fF, slew 1.68 and 2.52 fF, settled 2.5 and 3.25 fF). It was run against three changed copies of ``weighpins/measure/pincap.py`` (the slew window's shares set to (0, 1), the window values of the edges swapped, the settled values of the edges swapped), and failed on each. ``test_rise_and_fall_slew_thresholds_must_agree`` (three headers, one whose rising pair has the same span as the falling one)
   * - DR-38
     - a transient of a setup bisection stopped by "timestep too small" was read as the cell failing to store, and moved the setup value by 8.4 ps
     - serious
     - retry once at 0.7 times the largest step, and fail the point, named, if it stops again
     - every clocked transient of the CLK to Q tables takes the retry; ``tests/test_clocked.py`` ``test_stopped_transient_is_run_again_and_then_fails_named`` (a deck whose transient ngspice stops is run once more at 0.7 times its step and then fails the point by name while the deck finishes) and ``test_retried_point_is_read``. The bisections of setup, hold and pulse width wait for their arcs (``unbuilt:arc/setup_rising``)

8 Cases of the repairs after the review after step 6
====================================================

The other repairs of the same review are listed below with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - the locked limits of the own cells now hold the fo4 and paths rows
     - the lock copied with ``rsync -rl --exclude pending ../shared/lock/ .``, and the project's own copies of ``fo4_delay_error`` and ``path_delay_error`` dropped from ``signoff/own_cells.toml``; the ``lock`` check of ``signoff run``
   * - the pin capacitance fell back to the edge window when the asked window was absent, and defaulted to the edge window against the setting
     - ``tests/test_pincap.py`` ``test_written_window_missing_fails`` and ``test_window_missing_from_one_state_fails`` (both orders), ``test_window_outside_the_swing_fails``; the window is a required argument of ``pincap.pin_value`` and ``pincap.measure_entry``
   * - the supply-current fault kept a variable and a branch in the product that only its patch reached
     - the product integrates the pin current alone, and ``tests/faults/supply_current.patch`` adds its whole change, one line after the pin's own settling check; the ``faults`` check of both configurations
   * - the definitions of the edge capacitance could be compared in the fo4 bench only by a library written outside the command line
     - ``weighpins liberty --window edge`` (or ``half``) writes the library with that window under ``build/scoped/``, never over a full run's; ``tests/test_outputs.py`` ``test_library_of_another_window_is_apart`` and ``test_unknown_window_is_refused``

9 Cases of the repairs of checks, documents and probe failures
==============================================================

The review after step 6 also read the tests and checks against the specification's rules and probed the command line on a fresh clone. Each case is listed below with what covers it. Each test failed on the code before its repair, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - ``weighpins findings`` wrote a zero count and "No pin crosses this limit" for the hand model when it was never run, and exited 0 with a cell left out
     - the command now makes the device sweeps, hand model, output parts and delay-matching runs of the written cells, a section whose inputs were not computed says so with each cell and its reason, and a cell left out or an input not computed ends the command with exit code 1; ``tests/test_findings.py`` ``test_report_without_device_sweeps_says_so``, ``test_findings_command_fails_on_a_cell_left_out`` and ``test_findings_command_runs_the_hand_model``
   * - ``weighpins.release`` read a report without ``not_run`` as "none", and a check with no status and no items as a pass
     - both fail with the file and key named, and so does a report without ``inputs``; ``tests/test_release.py`` ``test_bad_report_fails`` (``tests/cases/release/``)
   * - ``weighpins.write.kit_timing`` showed a written table with no comparison rows as "not compared" and exited 0
     - a written table whose delay or transition has no entry in the reference fails with the cell, arc and table named; ``tests/test_kit_timing.py`` ``test_written_table_not_compared_fails``
   * - the worst-of rule of the hand model error was tested in one order only
     - ``tests/test_findings.py`` ``test_model_error_takes_the_worse_when_the_measurement_is_further`` (model 1.5 fF, measured 1.0 fF, shipped 1.45 fF), which passed before as the rule was right, and fails on a copy that always takes the shipped value
   * - the measured R_eq was held to the model within 50 %, which a factor of 2 or a swapped edge passes
     - ``tests/test_parts.py`` ``test_inverter_resistance_against_hand``, both edges, against a hand value from the swept parameters within 15 % (the fall reads 6.2 % above it and the rise 3.2 % below, a swapped edge 23 % and 33 % off); it fails on copies with R_eq doubled and with the edges swapped, which the former test passed
   * - the device parameters were held to the same formula on the same vectors (C_DB), or not at all (C_GDO, C_GSO, PMOS C_ox)
     - ``tests/test_devices.py`` ``test_oxide_against_model_card``, ``test_overlap_against_model_card`` and ``test_junction_against_model_card``, for nfet_01v8 and pfet_01v8 against the card values of the bin that the device uses; they fail on copies with C_GDO doubled, the device kinds swapped, the drain sweep read at the source and the drain charge doubled. Drain and source of the overlap reading cannot be told apart, as the device is symmetric at V_DS = 0
   * - the generated fixtures named neither command, deck nor commit
     - ``tests/cases/make_cases.py`` writes all five, each has a ``.note`` beside it, and ``tests/test_cases.py`` fails on a missing note and compares each remade fixture with the committed file. The drain sweep's raw file held 152 bytes past its last point and was replaced by the generator's, with the same vectors. The output parts' log was not the deck's output (its 10 % and 90 % times differed by up to 40 ps), and was replaced by the deck's, with ``tests/test_parts.py`` taking its values
   * - figures in the documents without their run
     - the method, sections 3.4 and 9, and rows DR-1, DR-12 and DR-29 of this table name the run or commit of each figure; the definitions table of the method, section 3.4, was made again with the same commands at commit b3dd7bf, with the same edge and half fo4 ratios
   * - documents cited by file name
     - the README cites the method and this table by title
   * - a full run that left a cell out wrote its library over the complete one of an earlier run
     - the incomplete library goes beside it as ``*_cells.incomplete.lib``, and the run says which file was kept; ``tests/test_outputs.py`` ``test_incomplete_library_keeps_the_complete_one`` (one own cell failing, every kit cell failing) and ``test_incomplete_library_without_a_complete_one``
   * - a run narrowed to some own cells failed on the fo4 bench, which lacked wp_nand2_1, and called it a cell left out
     - a bench that cannot run on such a run gives a note; a run of every own cell still fails on a bench failure; ``tests/test_outputs.py`` ``test_bench_that_cannot_run_on_a_narrowed_run_is_a_note`` and ``test_bench_failure_fails_a_run_of_every_own_cell``
   * - ``--workers 64`` was taken on eight cores without a word
     - a worker count outside 1 to the machine's cores is refused with both numbers; ``tests/test_cli.py`` ``test_workers_refused`` and ``test_one_worker_a_core_is_taken``
   * - Ctrl-C printed a traceback and listed the interrupted decks as FAILED with stray ngspice lines
     - ngspice runs in its own process group, the pool kills the running decks and caches none of them, and the run prints one line naming them and exits with code 130; ``tests/test_pool.py`` ``test_interrupt_ends_the_round_in_one_line``
   * - a full disk named no file, a garbage cache entry quoted numpy's advice, ``SIGNOFF_CORNER`` and an empty ``PDK_ROOT`` were refused without the variable or read as a relative path, and the set-up printed setuptools warnings
     - ``tests/test_outputs.py`` ``test_full_disk_names_the_file``; ``tests/test_pool.py`` ``test_garbage_entry_is_named_whole``; ``tests/test_cli.py`` ``test_bad_signoff_corner_is_named``, ``test_empty_pdk_root_is_refused`` and ``test_decks_are_declared_package_data``; ``tests/test_errors.py`` ``test_empty_pdk_root_is_refused``. The editable install's warning about the project folder ended with ``package-dir`` set in ``pyproject.toml``, which no test covers, as it needs a fresh install
   * - ``make lib`` rewrote the tracked ``reports/``, and the committed release report could name a library older than the committed one
     - a run writes its reports to ``build/reports/`` and ``make reports`` alone writes the committed ones; ``tests/test_outputs.py`` ``test_full_run_writes_reports_beside_its_histograms``, ``test_targets_leave_committed_reports_alone`` and ``test_targets_hold_their_steps``; ``tests/test_release.py`` ``test_release_report_digests_match_the_tree`` holds every tracked file that the committed release report names to its digest, a new check that passed before as the committed files agreed
   * - the README's cold ``make lib`` figure was out of date
     - the README gives the cold run of ``make lib`` on a clean clone of the commit before this repair, with its counts

10 Cases of the model library and the CI budget
===============================================

The other parts of the same repair are listed below with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - the delay-matching capacitance, a report that is never written, ran in the CI sample
     - it is made by the main job only, and the sample's pin capacitance and findings reports say why it is missing for every cell; ``tests/test_findings.py`` ``test_sample_makes_no_delay_matching_runs`` (both ways) and ``tests/test_report.py`` ``test_definition_table_says_why_delay_matching_is_missing``
   * - the unit tests ran decks that the sample had already run, in caches of their own
     - the tests that run decks take the sample's cache, and ``tests/conftest.py`` fails a test that starts ngspice on a deck whose result that cache holds (``tests/test_pool.py`` ``test_deck_held_by_the_sample_is_refused``); the devices and parts fixtures are held to the sample's cached sweep and log in place of a run of their own (``tests/test_cases.py``), and the flip-flop clock's sixteen AC states run as four decks on one worker a core
   * - ``make test`` refused two workers on a machine of one core
     - ``--workers`` takes up to the cores or two, whichever is more; ``tests/test_cli.py`` ``test_two_workers_on_one_core``
   * - an undefined parameter was reported as ngspice's closing "fatal error"
     - the first error line names the parameter; ``tests/test_models.py`` ``test_identity_fails_on_a_copy_without_a_used_parameter``
   * - the kit timing report gave no sign of the plain netlists' bias
     - beside each median error, the share of the same entries whose own value lies below the kit's; ``tests/test_kit_timing.py`` ``test_share_below_the_kit_by_hand`` (both orders, an equal entry counted as not below) and ``test_negative_kit_delay_is_compared_by_sign``

11 Cases of the package layout
==============================

The package was laid out by stage (the architecture, section 11) before the clocked arcs. The cases of that repair are listed below with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - nothing held the imports to the stage order, and the output parts, AC admittance, delay-matching and timing modules took their deck helpers from the pin capacitance module
     - the shared schedule, sources and state checks are in ``weighpins/spice/stimulus.py``; ``tests/test_layout.py`` reads every import of the package and fails on one that runs up the stages or between two methods of ``measure`` or two benches, naming both modules (``test_adjacent_stages_in_both_orders``, ``test_import_forms_resolve``, ``test_real_tree_imports_run_down_the_stages``)
   * - each method parsed its log markers and looped over the pool's results in its own way
     - ``ngspice.markers`` and ``pool.finished`` serve every method; ``tests/test_errors.py`` ``test_markers_in_order_and_only_at_line_start``, ``test_finished_passes_over_failed_owners_and_decks`` and ``test_tagged_names_the_deck``, and the garbled-marker cases of ``tests/test_nldm.py``, ``tests/test_fo4.py`` and ``tests/test_paths.py``
   * - the output parts formed the hand model's R_eq after their decks had run, going back to the netlist and the formulas
     - ``predict.outputs`` forms every output edge's drive before the decks run (``tests/test_predict.py`` ``test_outputs_of_the_inverter_in_drive_order``, ``test_outputs_give_the_reason_and_never_raise``, ``test_transition_takes_the_edge_of_its_drive``), and a cell without it runs no deck (``tests/test_parts.py`` ``test_cell_without_hand_model_runs_no_deck``)
   * - the CI sample's arcs, the own cells' counterparts, the default kit and the built corners were fixed lists of the command line, with copies in the benches and tests
     - one source each; ``tests/test_sizing.py`` ``test_own_cell_needs_a_counterpart`` and ``test_counterpart_has_the_same_pins_and_function``, ``tests/test_cell_list.py`` ``test_sample_arcs_are_timed_arcs_of_sample_kit_cells``, ``tests/test_cli.py`` ``test_bench_corner_follows_the_built_corners`` and ``test_benches_share_the_run_options``
   * - a stage folder left out of the package's build would be missed by an installed copy
     - ``tests/test_cli.py`` ``test_decks_are_declared_package_data`` builds the package and compares every module and deck with the tree

12 Findings of the review of steps 10 to 12
===========================================

The review of the plan for the extracted netlists, the second kit and the cluster executor found the faults below. A finding whose part is not built yet names the part that it waits for, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 26 33

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - DR-39
     - the IHP library had no CI sample, so signoff would fail on a missing file
     - serious
     - an IHP row in the CI sample, with counts from a measured PSP 103 transient
     - waits for the second kit (``unbuilt:kit/ihp-sg13g2``)
   * - DR-40
     - the pool deadline of 45 minutes, the unit tests, signoff and set-up added up to more than 60 minutes on two cores
     - serious
     - a deadline of 38 minutes and counts from a run pinned to two cores; clocked transients priced apart; a connect time-out of 2 s in the cluster tests
     - ``make test`` gives the pool ``--deadline 38``, held by ``tests/test_outputs.py`` ``test_sample_target_has_deadline_and_a_worker_a_core``; ``.ci/run`` on a clean clone pinned to two cores, with each part's time in the method, section 10. The clocked transients wait for the clocked arcs (``unbuilt:arc/rising_edge``) and the connect time-out for the cluster executor (``unbuilt:pool/scheduler``)
   * - DR-41
     - cluster results could be cached from another ngspice or compiled model
     - serious
     - compiled models in the key and sent with the jobs, and every task checks its version and digests
     - waits for the cluster executor (``unbuilt:pool/scheduler``)
   * - DR-42
     - the IHP headers lack the driver waveform and the constraint degradation
     - serious
     - a straight ramp between the slew thresholds, a stated push-out of 10 %, grids read a table
     - waits for the second kit (``unbuilt:kit/ihp-sg13g2``)
   * - DR-43
     - Magic writes into the kit, and its default netlist breaks ngspice
     - minor
     - extract a copy in ``build/magic/``, in ngspice format with a top subcircuit
     - waits for the extracted netlists (``unbuilt:netlist/extracted``)
   * - DR-44
     - the kit's ss and ff tables miss the kit's own netlists, so no correct library can meet the kit median there
     - serious
     - ``unlike_kit`` with the measured figures where the kit's own tables miss, and ``make kit-tables`` to remake them
     - waits for the corners (``unbuilt:corner/ss_100C_1v60``, ``unbuilt:corner/ff_n40C_1v95``)

13 Cases of the repairs of the review probe
===========================================

A probe of bad inputs and faults on a clean clone of commit a6e2e19, a reading of the findings code and an audit of the tests added since commit b3dd7bf found the cases below. Each is listed with what covers it. Each test failed on the code before its repair, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - the fo4 and paths benches ran at a corner that was not the library's (``tt_099C_1v80`` against the tt library gave an fo4 error ratio of 2.302 and exit 0), and ``weighpins.write.kit_timing`` wrote a report for the corner ``nokit``
     - ``timed.kit_at`` refuses a corner whose kit Liberty is not on the machine, as the run does, and ``timed.check_corner`` refuses a Liberty whose nominal or default operating conditions (voltage, temperature and the process corner of the group's name) are not the corner's, naming both values, before the bench claims its build folder; ``tests/test_bench_corner.py`` ``test_bench_refuses_a_corner_without_kit_liberty`` and ``test_bench_refuses_a_corner_that_is_not_the_library`` (``tt_100C_1v80``, whose kit Liberty is on the machine), for both benches, ``test_bench_refuses_a_library_without_conditions``, ``test_conditions_just_past_the_tolerance``, ``test_temperature_differs_in_either_order``, ``test_process_of_another_corner_is_refused`` and ``test_voltage_of_another_corner_is_refused``; ``tests/test_kit_timing.py`` ``test_main_refuses_a_corner_without_kit_liberty`` (``nokit``, ``tt_099C_1v80``), ``test_main_refuses_a_reference_of_another_corner`` and ``test_main_refuses_tables_of_another_corner``
   * - with a kit's model tree made of links and one parameter file replaced by an edited real file, the digest did not cover the file that ngspice reads, so a cached identity result outlived the change
     - ``ngspice.include_target`` gives the file that ngspice opens for each ``.include`` and ``.lib`` line, and both the digest (``opened_files``) and the copy of the run's model library (``models.units``) follow it. The rule was taken from ngspice itself: an ``.include`` opens its name joined to the folder of the including file as written, a ``.lib`` line inside a file reads from that file's folder, and only the deck's own ``.lib`` line follows its link to the real file. ``tests/test_pool.py`` ``test_opened_files_are_those_that_ngspice_reads`` runs ngspice on three linked trees under a temporary folder and compares the parameter value it reads; ``test_digest_follows_the_parameters_that_ngspice_reads``, ``test_copy_takes_the_parameters_that_ngspice_reads``, ``test_missing_include_names_the_including_file`` and ``test_includes_nest_to_their_limit``. The digests of the kit's five corners are unchanged by the repair
   * - ``python -m weighpins.gates`` passed a configuration without ``include``, ``[[spec]]`` or ``[[corner]]``
     - each of the three missing fails with the file named; ``tests/test_gates.py`` ``test_config_without_part_fails`` (six cases) and ``test_signoff_configurations_pass``. ``test_missing_included_file_fails`` passed before, as a missing included file already failed
   * - ``findings.all_findings`` passed over a kit pin with no shipped value and a pin without rise or fall without a word
     - the findings report lists each pin and rule not applied with its reason, and states once that the shipped rule does not apply to the own cells; ``tests/test_findings.py`` ``test_rules_not_applied_name_pin_and_reason``, ``test_rules_not_applied_to_a_pin_lacking_both``, ``test_own_cells_skip_the_shipped_rule_alone``, ``test_report_lists_rules_not_applied`` and ``test_report_says_when_every_rule_applies``
   * - ``models.compare`` gave a difference of 0.0 for identity runs that wrote no point
     - a run without points, or with a current that is not a number, fails with the device, the raw file and the library named; ``tests/test_models.py`` ``test_identity_run_without_points_fails`` (both empty, and either one) and ``test_current_that_is_not_a_number_fails``
   * - ``weighpins run`` dropped the list of inputs not computed that ``write_findings`` returns
     - the run prints each line and exits 1, as ``weighpins findings`` does, while the delay-matching runs that the CI sample leaves out by design are one note a corner; ``tests/test_findings.py`` ``test_run_command_fails_on_findings_not_computed`` and ``test_sample_gap_of_delay_matching_is_no_problem``
   * - the findings report's pin count counted rows (16 hand-model rows for one output)
     - each count is of distinct cell and pin; ``tests/test_findings.py`` ``test_markdown_counts_pins_not_rows``
   * - tracebacks: an ``.include`` of the kit's model library that points nowhere, a Liberty that is not UTF-8 given to a bench or read as the kit's, a binary pending file or configuration, a ``[[spec]]`` row without ``name`` or ``spec = 3``, a release report whose ``inputs`` hold a number or whose ``notes`` are a string, a binary ``--pending``, a predicted input pin that was not measured, ``build/models/CORNER.spice`` that is a folder, and an empty ``SIGNOFF_CORNER``
     - one line naming the file, key or value and a non-zero exit; ``tests/test_cli.py`` ``test_model_include_that_points_nowhere``, ``test_model_library_path_that_is_a_folder``, ``test_empty_signoff_corner_is_refused`` (empty and blank) and ``test_corner_option_passes_over_an_empty_signoff_corner``; ``tests/test_fo4.py`` and ``tests/test_paths.py`` ``test_bench_refuses_library_not_in_utf8``; ``tests/test_errors.py`` ``test_kit_liberty_not_utf8``; ``tests/test_gates.py`` ``test_garbled_input_fails``; ``tests/test_release.py`` ``test_garbled_part_of_report_fails`` and ``test_binary_pending_fails``; ``tests/test_findings.py`` ``test_findings_command_names_a_predicted_pin_not_measured``; ``tests/test_models.py`` ``test_copy_onto_a_folder_names_the_copy`` and ``tests/test_outputs.py`` ``test_output_that_is_a_folder_is_named``, as a failed rename of any output now names the output and not its temporary file
   * - a relative ``PDK_ROOT`` put relative kit paths into decks that run in their worker's folder
     - the root is made absolute where it is read; ``tests/test_errors.py`` ``test_relative_pdk_root_is_made_absolute``
   * - ``test_outputs_give_the_reason_and_never_raise`` passed with the ``except ValueError`` branch of ``predict.outputs`` deleted
     - a device with ``k_prime = 0`` must give its reason; the case fails on that copy with the bare ``ValueError``
   * - ``test_drives_of_each_output_edge`` passed with ``arc.states[-1]`` in ``arcs.drives``, as every arc of the test had one side state
     - an aoi21 with B1 first, whose three side states reach the drive, in ``tests/test_arcs.py``; ``tests/test_predict.py`` ``test_outputs_drive_through_the_first_side_state`` holds the rise R_eq of wp_aoi21_1 through B1 to 1.5 r of the 1.68 um PMOS, where the last state gives 2 r
   * - ``test_value_must_be_positive`` passed with ``if value < 0``, and a matching capacitance of exactly 0 was returned
     - a case at 0 in ``tests/test_matching.py``, which fails on that copy
   * - ``test_sample_arcs_are_timed_arcs_of_sample_kit_cells`` passed with ``SAMPLE_ARCS`` emptied
     - the list must name exactly the combinational kit cells of the sample, each with an arc that the cell's function gives; the test fails on an empty list and on one without fa_1
   * - ``python -m weighpins.write.kit_timing --images FILE``, with FILE a plain file, replaced the ``--out`` report and then exited 1
     - every output path is checked before any is written, and the report is written after the histograms; ``tests/test_kit_timing.py`` ``test_main_replaces_nothing_when_an_output_cannot_be_written`` (``--images`` a plain file or below one, ``--out`` a folder or below a plain file)

14 Cases of the repairs for Python 3.13, portable decks and the run's module
============================================================================

The second repair after the review probe is listed below with what covers each case. Each test failed on the code before its repair, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - ``make test`` failed where the first ``python3`` on ``PATH`` was 3.12 or later, as a test builds the package with setuptools, which such a venv does not hold
     - setuptools is declared in the test extra; ``tests/test_requirements.py`` ``test_package_and_tests_import_only_what_is_declared`` holds every module that the package and the tests import, the text given to ``python -c`` included, to the declared distributions, with its own cases for a ``python -c`` import, a distribution named apart from its module and a source that does not parse; ``.ci/run`` on a clean clone with an empty HOME, once as CI runs it and once with Python 3.13 first on ``PATH`` (the closing note of the repair gives both runs)
   * - the fo4 and paths decks included the own netlists by absolute path, so their digests differed between clones and no other machine could run them
     - both carry the subcircuits inline, as the other decks do; ``tests/test_portable_decks.py`` ``test_decks_equal_from_two_copies`` renders every kind of deck of the sample (pin capacitance, AC admittance, timing tables, device sweeps, output parts with their playback, fo4 and paths) from two copies of the tree at different paths and requires equal text that names neither copy. The identity decks of the model library are left out, because they read the kit's full library and run on the local pool only (the architecture, section 8.5). The fo4 bench gave error_ratio 0.663 and the paths bench 3.41 % with both the old and the new decks at tt_025C_1v80
   * - ``weighpins/cli.py`` held the argument parser and the whole run
     - the run, its plan and its commands are in ``weighpins/flow.py``, moved as they stood, and ``cli.py`` parses the arguments and calls it; ``tests/test_layout.py`` holds ``flow.py`` as a top module (``test_import_forms_resolve`` refuses a stage that imports it); a warm ``weighpins run --sample`` after the move, into another build folder on the same cache, started no ngspice (122 decks, all cached) and wrote libraries and tables files byte-equal to those before it
   * - ``tests/cases/kit_timing/`` had no notes
     - each of its three files has a note that says it was written for the test and not made by a command, with the commit that added it and its reader; ``tests/test_cases.py`` ``test_written_cases_have_notes`` and ``test_garbled_written_notes_fail``, and ``test_every_fixture_compared_or_named`` fails on a folder of notes held by no list
   * - the README's cold ``make lib`` figure was measured at commit b3dd7bf, before the run's model library
     - the README gives a cold ``make lib`` on a clean clone with its commit, workers and what else ran on the machine
   * - the pool deadline of 45 minutes, with the unit tests, signoff and set-up, added up to more than 60 minutes on two cores (DR-40)
     - as DR-40 in section 12 gives

15 Cases of the clocked arcs
============================

The CLK to Q tables of a flip-flop (the method, section 6.5) are covered as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - covered by
   * - a measured Q edge must be a real change of the stored state
     - the state is loaded with the opposite value by an earlier clock pulse, and Q must lie within 10 % of VDD of it before the measured edge; ``tests/test_clocked.py`` ``test_data_levels_load_the_opposite_state`` and ``test_loaded_level_just_within_a_tenth_of_the_supply``
   * - the scan states of sdfxtp_1 may give different delays
     - the corners of the base grid in every capture state, one group a state beyond 1 %; ``test_states_just_past_one_percent_are_split`` and ``test_one_group_takes_the_slowest_state_of_each_edge`` (the slowest state in both orders); ``tests/test_capture.py`` for the capture states themselves
   * - a CLK to Q entry needs a second simulation
     - ``test_clock_to_q_against_a_plain_transient``: the entry at 0.01 ns and a middle load against a transient written in the test apart from the product's templates (234.827 ps against 234.820 ps when it was written); signoff's ``arcs`` check simulates the same tables again on and between grid points
   * - a flip-flop's timing written as a combinational arc, or half an arc, or an arc from a data pin
     - ``tests/test_liberty_writer.py`` ``test_timing_of_storage_cell_fails``, ``test_bad_clock_to_q_fails`` (a data pin, half an arc, two tables of one edge, a group without ``when`` beside groups with one) and ``test_clock_to_q_is_written_in_q``
   * - the kit timing report gave no figure a timing type
     - section 2 of the report gives each timing type's median and worst error and share below the kit, delays and transitions apart; ``tests/test_kit_timing.py`` ``test_errors_by_arc_type`` (the worst in both orders)
