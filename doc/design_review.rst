Design review findings
======================

The plan was read by reviewers looking for failures in ordinary operation, in limits and errors, and
in budgets. Each finding below was checked against the kit before the plan changed. The table gives
the failing case, the fix that the design now carries, and the test or run that covers it. Where
the part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dfrtp_1 with reset held at 25 C draws 0.31 pW from VPWR and 16.3 pW from VPB (GIDL of the
       off pfet_01v8_hvt devices into the n-well). Counting VPWR alone misses nearly all of it.
     - high
     - Leakage is the power of VPWR and VPB, one ``leakage_power`` group per ``pg_pin``. VGND and VNB
       must return the supply current within 1 %.
     - ``tests/test_sim.py::test_reset_state_draws_from_the_nwell`` (VPB above 10 times VPWR); the
       balance check on every state and its limit tests in ``tests/test_checks.py``; signoff's
       leakage items.
   * - R2
     - The fit and the estimator had no GIDL and ignored the 1e-14 A junction floor of zero-area
       diffusions.
     - high
     - Sweeps store the device's own id, igidl, igisl, ibd and ibs; GIDL is its own fitted part.
     - The sweep stores the four terminal currents and id, igidl, igisl, ibd, ibs and isub at every
       point (``tests/test_devices.py::test_missing_vector_is_an_error``). ``gileak fit`` fits the
       GIDL edge law to ``igidl``; the estimator adds GIDL at each edge and the junction floor at each
       diffusion, and its GIDL and junction parts agree with the settle's own device sums
       (``tests/test_estimate.py::test_reset_state_vpb_and_parts_against_the_leak_stage``, within
       2 %; the whole library in ``doc/results.rst``, Stack estimator).
   * - R3
     - special_nfet_01v8 has bins only for L 0.15 to 0.18 um and W 0.36 to 0.42 um, so the planned
       length ladder stops the sweep deck.
     - high
     - The ladder is cut to each flavour's bin limits; the doubled-length fault targets nfet_01v8 or
       pfet_01v8_hvt.
     - The doubled-length fault (``tests/faults/doubled_length.patch``) doubles X19 of dfrtp_1, a
       pfet_01v8_hvt, to 0.30 um, inside the bins. The sweep reads each flavour's bins from the cards
       and keeps only the ladder points inside them
       (``tests/test_devices.py::test_plan_keeps_cell_geometries_and_ladder_inside_bins``), and the
       clean-clone ``make check`` loads every flavour's deck.
   * - R4
     - A cache key without the commands issued after loading would serve the 0 C table from the
       -55 C entry.
     - high
     - The key holds the ordered commands since the load, the analysis, ``.spiceinit`` and the
       include closure.
     - ``tests/test_cache.py``: a 0 C job is never served from the -55 C entry, a changed include
       misses, a failed run leaves no entry, a garbled entry runs again, and a leak or cap table
       whose decks changed is refused.
   * - R5
     - gmin 1e-15 moves the VPWR current of dfrtp_1 with reset held by 18 % at -40 C.
     - medium
     - Every deck sets gmin 1e-18; the independent run sets its own 1e-17.
     - ``tests/test_sim.py::test_smaller_tolerance_moves_no_figure`` (gmin case): at -40 C a tenfold smaller gmin
       moves no VPWR or VPB figure of dfrtp_1's 12 states by 0.5 %. ``gileak verify`` runs with its
       own gmin of 1e-17 and agrees with every written state within its bound.
   * - R6
     - Charge over the full swing gives equal rise and fall capacitance by construction, so a swap
       of the two cannot be seen.
     - high
     - Charge up to the delay threshold over the voltage to it, at one reference slew of 100 ps.
     - ``tests/test_sim.py::test_window_on_a_linear_capacitor`` (a lone 2 fF capacitor through the
       same source and window, within 0.5 %, rise and fall); dfrtp_1 CLK gives 1.228 and 1.060 fF at
       25 C. The swap fault (``tests/faults/swapped_capacitance.patch``) fails ``gileak verify`` on
       that pin in signoff's fault stage.
   * - R7
     - The default abstol of 1e-12 A leaves sub-pA currents 3 % low.
     - medium
     - Every leakage operating point is solved with abstol 1e-18 first, and with 1e-17 or 1e-16 only
       where ngspice would otherwise fall back to stepping (the ``abstol_A`` column names it).
     - ``tests/test_sim.py::test_smaller_tolerance_moves_no_figure`` (abstol case): a hundredfold smaller abstol moves
       no figure of dfrtp_1 at -40 C by 0.5 %. ``tests/test_devices.py::test_smaller_abstol_moves_no_entry``:
       a hundredfold smaller abstol moves no sweep entry above 1e-16 A by 0.5 %.
   * - R8
     - Loading the models once per state and corner would break the CI budget on two cores.
     - medium
     - One load per cell and phase serves the four corners through ``option temp``.
     - ``tests/test_sim.py::test_option_temp_equals_fresh_deck``: the 150 C figures after
       ``option temp`` equal those of a deck written at 150 C within 0.1 %. The run times are in the
       closing notes of each change.
   * - S1
     - A second review: the estimator sets a node behind a conducting nfet to the full rail. Two
       nfet_01v8 (W 0.42 um, L 0.15 um) in series, upper gate high and lower gate low, leave the
       middle node at 1.493 V at 150 C (1.486 V at 25 C), and the stack draws 21.3 pA where the
       lower device alone at 1.8 V draws 26.9 pA, so the rail assumption is 26 % high.
     - high
     - Such nodes are solved with the conducting device's fitted model, and the Vsb sweep reaches
       1.8 V. The rule is in ``design.rst``.
     - ``tests/test_estimate.py::test_series_stack_against_a_fresh_ngspice_deck``: a fresh ngspice
       deck of the two devices gives 1.4929 V and 21.31 pA; the estimator, which solves every net
       that no source holds with every device's fitted model, gives 1.4924 V and 21.74 pA (2.0 %
       high), and the lower device at the full supply carries more than 1.2 times ngspice's
       current. The device sweep's Vsb axis reaches 1.8 V. In the whole library at 150 C the
       estimator's worst state is 0.76 % off the leak stage on VPWR (dlclkp_4, ``doc/results.rst``,
       Stack estimator).
   * - P1
     - A third review ran the stages as a user would. ``compare --cell X`` rewrote the list of
       left-out cells with X's result alone, so a later ``lib`` on another cell wrote a cell that
       misses the kit median, and the class bound depended on which cells were named together.
     - high
     - The compare tables cover the whole library. Each row carries the SHA-256 of its leakage
       table, a partial run renews only its own rows, and the class reason is decided over every
       described cell with a current row and names them. ``lib`` refuses a cell with no current row.
     - ``tests/test_compare.py::test_partial_run_keeps_the_other_verdicts``,
       ``test_class_reason_names_every_current_cell``, ``test_changed_table_drops_its_row``;
       ``tests/test_stages.py::test_lib_refuses_a_cell_without_compare_row``,
       ``test_lib_refuses_a_stale_compare_row``, ``test_lib_leaves_out_a_missed_cell_after_a_partial_compare``.
   * - P2
     - Each ``lib --cell`` run replaced the merged library with the chosen cells alone, and
       ``lib --cell A --cell A`` wrote the cell group twice.
     - high
     - The merged library of a corner holds exactly the passing cells from their present tables,
       each once. Every merged library that exists is written again on each run, each file through
       a temporary name and a rename after every cell has succeeded.
     - ``tests/test_stages.py::test_merged_library_holds_each_passing_cell_once``,
       ``test_verdict_change_renews_every_merged_library``, ``test_failed_cell_writes_no_library``.
   * - P3
     - ``verify`` read only the per-cell files, so a merged library with ``leakage_power_unit``
       changed to ``1uW`` passed it and the OpenSTA read.
     - high
     - ``verify`` reads the merged library too. The figures of the cells of the run are compared with
       the independent run, the others with their own files, and the merged library must hold the
       same cells as the per-cell files, once each and none left out.
     - ``tests/test_verify.py::test_merged_unit_slip_fails_on_its_values`` (simulation) and the
       ``test_merged_*`` cases of ``tests/test_stages.py``.
   * - D1
     - ngspice's ``id`` is the channel current alone, so a target of ``id`` less GIDL and junction
       is negative and no channel model could be fitted to it.
     - high
     - The channel part is fitted to ``id`` as ngspice reports it.
     - ``tests/test_devices.py::test_terminal_currents_are_the_sum_of_the_parts``: at one point of
       each flavour the drain and source terminals equal ``id`` with the GIDL, junction and
       impact-ionisation parts within 0.1 %. ``gileak fit`` fits ``id`` as the table holds it.
   * - D2
     - GIDL at the source edge (``igisl``) carries most of a state's GIDL where the drain pin sits on
       VPWR, and the sweep never took the gate past the source.
     - high
     - Devices are oriented by their terminal voltages, and the sweep adds a slice at Vds 0 with the
       gate reversed to 1.8 V.
     - The slice is in every device table (``tests/test_devices.py::test_deck_and_commands_of_a_pfet``,
       ``test_table_point_against_the_ngspice_executable`` on ``igidl`` and ``igisl``). The estimator
       orients each device by its terminal voltages and applies the fitted edge law at both edges:
       ``tests/test_estimate.py::test_gidl_sits_at_the_edge_its_voltages_turn_on`` and, on dfrtp_1
       ``!CLK&!D&RESET_B&!IQ`` at 25 C, ``test_reset_state_vpb_and_parts_against_the_leak_stage``
       (VPB within 1 pW of the leak stage's 16.28 pW, X25 with 2.249 pA on each edge).
   * - D3
     - special_nfet_01v8 refuses W 0.42 um and L 0.18 um, its exact upper edges, so an inclusive
       bin rule voids its only deck.
     - medium
     - Bins are half open (lmin <= L < lmax, wmin <= W < wmax).
     - ``tests/test_devices.py::test_geometry_outside_the_bins_is_refused`` and
       ``test_geometry_inside_the_bins_is_kept`` (W 0.42 um refused, W 0.36 um kept).
   * - D4
     - GIDL edges carry 0.08 to 2.25 pA, so a gate of 5 % or 0.56 pA lets six edges 0.5 pA high
       each pass; the nfet cards have agidl = 0 in every bin.
     - medium
     - The GIDL part is gated on 1 % or 0.01 pA, and is recorded as absent where the card has none.
     - ``tests/test_fit.py::test_gidl_gate_at_its_bound_and_floor`` (both edges, just past and just
       inside the bound and the floor). ``gileak fit`` records GIDL as absent for the three nfet
       flavours and gates the two pfet flavours' edge law on 1 % or 0.01 pA: worst 0.01 times the
       bound (pfet_01v8 at 150 C) in the run of ``doc/method.rst`` (State of the fit).
   * - D5
     - A CI sample of the cell geometries at the four corners leaves the fit, which reads only the
       fit-set temperatures, nothing to read.
     - medium
     - A sample is cut over geometries and flavours, never over temperatures.
     - The clean-clone ``make check`` runs the whole sweep, every flavour at every temperature of
       both sets; ``tests/test_devices.py::test_ci_sweep_holds_every_temperature_for_the_cell_geometries``.
   * - D6
     - A thesis-form fit of 14 to 18 parameters missed 5 % over Vgs -0.4 to 0.6 V by 3 to 5 times at
       the corner temperatures, worst at Vgs 0.5 to 0.6 V, so a point-by-point gate over the
       conducting region cannot be met.
     - high
     - The point-by-point gate covers the off region (Vgs -0.4 to 0 V); the conducting region is
       reported and judged through the estimator's state gate.
     - ``tests/test_fit.py::test_a_point_just_outside_the_off_region_is_not_judged``. Our own fit
       (``doc/method.rst``, State of the fit) confirms the finding: with its additions and the off
       region leading the residual, the cells' nfet_01v8 geometry (W 0.42 um, L 0.15 um) meets the
       off-region gate at every corner (worst 0.69 times the bound at 150 C in the run at 34f8088)
       while its conducting region is off by up to 3.33 times the bound (16.7 %) at 25 C and 3.15
       times (15.8 %) at 150 C, with medians of 0.34 times or less. The estimator's gate on the states then holds every cell
       within 5 % or 1 pW at every corner (``doc/results.rst``, Stack estimator).
   * - V1
     - All four hdll cells draw ``nfet_01v8 w=0.36 l=0.15`` (dfrtp_1 four devices), and the smallest
       nfet_01v8 bin of the combined library starts at W 0.42 um, so every converted netlist stops
       with "could not find a valid modelname", in signoff too. The hd netlist draws
       special_nfet_01v8 for its W 0.36 um devices.
     - high
     - ``gileak/cdl.py`` checks every converted device against the combined cards' bins before any
       run, draws a W 0.36 um nfet_01v8 as special_nfet_01v8 as the hd netlist does, and names every
       other device outside the bins in one error; the rule and its twelve devices stand in
       ``doc/design.rst`` (Kit and corners).
     - ``tests/test_cdl.py::test_every_converted_hdll_netlist_loads`` (the four cells in one ngspice
       deck), ``test_narrow_nfet_is_drawn_as_special_nfet_01v8``,
       ``test_device_outside_every_bin_is_named`` and ``test_every_bad_device_is_named_at_once``.
   * - V2
     - Every hdll device carries sa = sb = 0.265 and sd = 0.28. The cards have stress terms (kvth0
       1.1e-8 among them) that BSIM4 applies only when sa and sb are above zero. At 25 C, Vgs 0,
       Vds 1.8 V the channel current of nfet_01v8 W 0.42, L 0.15 um is 30.2 fA without them and
       14.1 fA with them; pfet_01v8_hvt W 0.42, L 0.18 um is 0.78 and 4.96 fA.
     - high
     - The conversion keeps sa, sb and sd, written like w and l under the decks' scale, because written
       as ``0.265u`` they would be a million times too small (0.31 fA for that nfet_01v8). The report
       gives each hdll state's total with and without them at 25 and 150 C, from a second netlist
       without them that only ``gileak leak --bare`` reads.
     - ``tests/test_cdl.py::test_device_line_with_every_cdl_parameter`` (one device line, every CDL
       parameter) and ``test_two_devices_in_parallel_draw_twice_the_current_of_one`` (with the
       stress distances the device conducts less than without);
       ``tests/test_hdll.py::test_stress_table_against_the_two_tables_by_hand``. The side-by-side
       figures are in ``doc/results.rst`` (hdll twins).
   * - V3
     - special_nfet_01v8 draws vth0 (3.356e-3), voff (7e-3) and toxe (3.443e-3 relative) per
       instance, not one ``delvto``. 400 instances at W 0.36 um gave sigma(ln id) 1.053, so 36.1 mV,
       where the vth0 term alone gives 14.4 mV; against vth0 alone the check misses by 14 times its
       bound, and the rule that a deck without a mismatch term shows no spread had no flavour left to
       test it.
     - high
     - The card reference is the rms sum of every draw of the card, each simulated at plus and minus
       one on a renamed copy of the flavour's subcircuit in the same deck, so toxe acts through K1ox
       and the slope factor as BSIM4 has it (``doc/method.rst``, Threshold-voltage sigma). The rule of
       no spread is tested on the ``tt`` section.
     - ``tests/test_sigma.py::test_card_copies_against_the_card_expressions_by_hand`` (each flavour's
       draw against its expression in the kit file, and special_nfet_01v8's vth0, voff and toxe);
       ``test_deck_without_mismatch_shows_no_spread`` (sigma(ln id) below 1e-9 on the ``tt`` section,
       the copy at zero draws equal to the kit's device); ``test_draws_of_the_kit_cards``. The
       special_nfet_01v8 geometry meets its card reference in every set (``doc/results.rst``).
   * - V4
     - The per-instance constant-current threshold shares the instances with the log form, so their
       sampling errors cancel: 57.15 against 57.18 mV on nfet_01v8 W 0.42 um, a ratio with a bootstrap
       standard error of 0.008 %. Holding it to the card's 10.6 % would let any method error below
       about 10 % pass.
     - medium
     - The card reference keeps three standard errors of a sample sigma; the paired reference is bound
       by three bootstrap standard errors of the ratio plus a 2 % method allowance, the swing span of
       the read window.
     - ``tests/test_sigma.py::test_card_reference_just_inside_and_just_past_its_bound`` and
       ``test_paired_reference_just_inside_and_just_past_its_bound`` (both sides of each bound),
       ``test_paired_bound_grows_with_the_bootstrap_error``.
   * - V5
     - With one seed a flavour every geometry repeats the same normalised draws (ln id of W 0.42 and
       W 0.65 correlated at 1.0000), so all geometries share one sampling error and the Pelgrom fit
       shows no scatter.
     - medium
     - ``gileak/devices/sigma_seeds.toml`` fixes one seed a flavour and geometry, and a geometry without
       one stops the stage by name. The stage checks that no two geometries of a flavour correlate
       beyond their sampling error, and the Pelgrom fit reports its scatter.
     - ``tests/test_sigma.py::test_seed_fixes_the_draws_and_each_geometry_draws_its_own`` (100
       instances of W 0.42 and W 0.65 um with their own seeds pass the check, W 0.65 um on W 0.42 um's
       seed correlates above 0.999 and fails it, and a second run repeats the draws);
       ``test_geometry_without_a_seed_is_named``, ``test_garbled_seed_table_is_refused`` and
       ``test_independent_draws_pass_and_a_repeated_sample_fails``.
   * - V6
     - ``gileak fit`` stopped on an 8-core Xeon with AVX-512: the capacitive form of pfet_01v8 W 1 um,
       L 0.25 um did not converge within 3000 evaluations, where another machine had chosen the
       classical form for the flavour, because the device tables differ between machines in the
       seventh digit. Adding pfet_01v8_hvt W 0.54 um to the sweep moved its neighbours' currents by up
       to 0.27 %.
     - high
     - The sweep deck holds the body at ground, so the bulk current is no longer resolved only to
       eps Vsb over the 50 ohm body resistors, which moved with the matrix order. Every fit must end
       within half its limit of 4000 evaluations, after three causes of slow fits were removed (the
       Jacobian's parameter scales, etaf0 and k' fitted where they cannot be found, far starting
       values). A later form replaces a simpler one only when its mean fold score is 10 % lower.
       ``doc/method.rst`` (The fit and its gate) gives the figures.
     - ``tests/test_devices.py::test_a_geometry_alone_and_among_neighbours_gives_one_table``
       (within 1e-4 at every entry above 1e-16 A; the old deck fails it at 1.1e-3).
       ``tests/test_fit.py::test_one_part_in_a_million_moves_neither_the_form_nor_a_verdict`` refits
       three committed trimmed tables (nfet_01v8, pfet_01v8, pfet_01v8_hvt) and the same tables moved by
       one part in a million (seed 20261220). ``test_every_fit_of_a_sample_finishes_within_half_its_limit``
       on the same six refits, all within half the limit since output_body and etaf0 are pulled (V8).
       ``test_a_score_change_just_past_the_margin_still_moves_the_choice``
       and the limit tests of ``pick`` and ``check_headroom``. The clean-clone ``make check`` on the
       processor of the finding (``doc/results.rst``).
   * - V7
     - A cell described in a folder of its own whose transistor has a size that no shipped cell draws
       (pfet_01v8_hvt W 0.54 um) could not be estimated: ``fit`` ignored ``--cells``, so the size was
       never fitted, and ``estimate`` stopped the whole stage at the first missing geometry. At a
       temperature where the fit holds no verdict the estimator said that the fit missed its gate.
     - medium
     - ``sweep`` and ``fit`` take ``--cells`` and cover every size of the described cells (``fit``
       confirms its table against the sweep of those cells). ``estimate`` names each cell that the fit
       records cannot serve, with the flavour or size they lack and the stages to run, estimates the
       rest and fails at the end. A temperature without a verdict is reported as such, with the way to
       get one.
     - ``tests/test_estimate.py::test_a_geometry_or_flavour_without_a_record_names_the_cell_and_the_way_on``
       and ``test_a_geometry_the_fit_left_out_is_named`` (a miss at 125 C and no verdict at 100 C);
       ``tests/test_estimate_stage.py::test_a_cell_of_a_size_the_records_lack_is_named_and_the_rest_is_estimated``
       (dfrtp_1, with pfet_01v8_hvt W 0.84 um taken out of the record, is named, dlxtn_1 is estimated
       and written, and the stage fails) and ``test_the_stage_fails_on_a_missing_fit_record``.
   * - V8
     - The full pfet_01v8 table times (1 + 1e-6 u) at four fixed seeds: two seeds pushed a fit past
       half its limit (3784 of 4000 where it took 418), one stopped the classical candidate from
       converging, so the coupling form was chosen with no error and a verdict flipped (1.069 to
       0.960), and output_body moved from -0.45 to 4.998 against its bound of 5. Its Jacobian column
       is zero wherever ``output`` sits at its bound of 0.
     - high
     - ``gileak stability`` refits every flavour's full table at two fixed seeds over the worker pool
       in ``make lib``. Form, verdicts and headroom must hold and no gated validation error may move by
       more than 1 % of its bound; a flavour that fails stands in ``signoff/pending`` and the
       estimator leaves out its cells. output_body is pulled towards its start by one more residual
       of weight 0.01, chosen over holding it on the fold scores and the check itself, and etaf0 the
       same way after the check failed special_pfet_01v8_hvt (``doc/method.rst``, Stability of the
       fit). The record and ``fit_stability.rst`` carry each
       refit's figures and each geometry's condition number.
     - The stability check in the clean-clone ``make check`` on all five flavours (``doc/results.rst``,
       Device fit). ``tests/test_stability.py``: a validation error moved by just under and just past
       1 % of its bound, a count of 2000 and 2001 of 4000 in a refit, another form and a flipped
       verdict, the largest of unequal changes in both orders, the Jacobian column of ``output``
       against a hand derivative and the zero column of output_body without the pull, the pending
       rows in both directions, and a disagreeing list that leaves the records unwritten.
   * - V9
     - A device table whose currents were doubled after the fit, with its job key kept, passed
       ``gileak estimate`` (24 of 24, rc 0), because the fit record was tied to the sweep's job key
       alone.
     - medium
     - The fit record holds the SHA-256 of its table's axes, currents and texts. The estimator, the
       stability check and a partial ``gileak fit`` (for the other flavours' records it keeps in its
       summaries) refuse a record whose table contents differ, before any work.
     - ``tests/test_stability.py::test_a_table_whose_contents_changed_under_the_same_job_key_is_refused``
       (one entry moved by one unit in the last place changes the digest),
       ``test_the_estimator_refuses_a_record_of_changed_table_contents`` and
       ``tests/test_fit.py::test_a_partial_fit_beside_a_record_of_another_table_writes_nothing``.
   * - V13
     - Holding every parameter that sits at a bound would rewrite every passing fit: log10 Nsub sits at
       24.5 in all 46 geometries, and holding it at the card's ndep raised the median fit-set cost by
       13 %.
     - high
     - Only output_body, which moves freely under the perturbation, is pulled. The three parameters
       that the data pin were each widened and the fit, its folds, its gate and its stability run
       again: theta1 to -20 (no geometry reaches it, and the fold scores of the three flavours that the
       cells draw fall by 11 to 28 %), taken; the mobility exponent to -4 and +4 (the fits move to the
       new bounds, and with the wider theta1 nfet_01v8_lvt went past half its limit), and Nsub to 26
       (Nsub at the new bound, refits past half the limit), both kept at their old bounds as open
       findings.
     - ``doc/method.rst`` (Bounds) with the figures of each widening; the stability check and the
       fit's gate in the clean-clone ``make check``.
   * - V14
     - Two full refits add about 8 CPU-minutes in one process to a ``make check`` of 68 to 72
       CPU-minutes, and a perturbed fit can take nine times the evaluations.
     - high
     - The refits and the conditioning run over the worker pool, one flavour and seed a job, and
       count in the budget.
     - The CPU of the stability stage, printed by the stage, and of ``make check`` in the closing
       note of the run named in ``doc/results.rst``.
   * - V15
     - A perturbed refit whose candidate stops converging made the form choice undecided, which the
       plan made a stage error, so CI would stop on a flavour (pfet_01v8) that no cell draws.
     - medium
     - In the nominal fit a candidate that does not converge is the stage's error, naming the form
       and the geometry; in a perturbed refit it is that flavour's stability failure.
     - ``tests/test_fit.py::test_a_form_that_does_not_converge_leaves_the_choice_undecided`` and
       ``tests/test_stability.py::test_a_candidate_that_stops_converging_only_when_moved_fails_the_flavour``.
   * - V10
     - A cell that draws special_pfet_01v8_hvt (W 0.36 um, some latches of the kit) was passed over
       by ``sweep --cells`` without a word, ``--flavour special_pfet_01v8_hvt`` was refused as
       unknown, and ``estimate`` stopped the whole stage on it.
     - high
     - Sweep, fit and the stability check cover the specification's five flavours and every flavour
       that a described cell draws, with bins and polarity from its cards; a flavour that the kit's
       models lack stops them by name. A kit device of a flavour without a record is named by the
       estimator, which estimates the other cells, writes their tables, leaves its report as it was
       and fails.
     - ``tests/test_devices.py::test_a_flavour_the_kit_lacks_stops_the_device_stages_by_name``
       (``nofet`` in sweep, fit and stability), ``test_every_flavour_a_described_cell_draws_joins_the_named_ones``
       (dlrtp_1 adds special_pfet_01v8_hvt), ``test_a_flavour_outside_the_specification_has_its_bins_read_from_its_cards``;
       ``tests/test_estimate_stage.py::test_a_cell_of_a_flavour_without_a_record_is_named_and_the_rest_is_estimated``;
       the run on a folder of its own named in the closing note of the work that built it.
   * - V11
     - The schema let the clear win when clear and preset were both asserted, while the kit's
       flip-flops with both let the preset win, so a literal description of dfbbp_1 failed the write
       check ("output Q at 1.800 V, expected 0.00 V"). A latch with a clear could not be described,
       and under the rule "an open latch stores its data" a transparent latch with its clear asserted
       and D high had no allowed state.
     - medium
     - One precedence for flip-flops and latches: an asserted clear or preset forces the stored
       value ahead of the clock or the enable, and a group with both names the winner
       (``dominant``, no default), which the Liberty gives as ``clear_preset_var1`` and
       ``clear_preset_var2``. A latch may carry a clear and a preset. The write releases both first
       and asserts them last, the dominant one first. The Yosys design puts the dominant one first
       and gives a latch its clear and preset.
     - ``tests/test_clear_preset.py``: every input combination of every described cell yields its
       states and every state one ``when`` (the six shipped cells and dfbbp_1 and dlrtp_1 in
       ``tests/cases/clear_preset``), an open latch with its clear asserted and D high stores 0, the
       two Liberty attributes for both choices, a missing or garbled ``dominant`` named with its file
       and key, both new cells through the write check in ngspice, and
       ``test_clear_winning_dfbbp_fails_the_write_check_with_both_asserted``.
       ``tests/test_reads.py::test_latch_with_clear`` and ``test_flop_with_clear_and_preset`` (both
       orders).
   * - V12
     - ``gileak fit --flavour X`` rewrote X's record, plots and ``fit_summary.rst`` and then failed on
       another flavour's record; ``gileak estimate`` with one record missing replaced
       ``estimate.rst`` with an empty table and then failed.
     - medium
     - A partial fit reads and confirms the other flavours' records (their table's contents among
       them) and builds both summaries before it writes anything. The estimator writes the tables of
       the cells it estimated and leaves its library-wide report as it was whenever a cell is left
       out.
     - ``tests/test_fit.py::test_a_partial_fit_on_a_record_without_bias_rows_writes_nothing``,
       ``test_a_partial_fit_beside_a_record_of_another_table_writes_nothing``;
       ``tests/test_estimate_stage.py::test_a_missing_fit_record_leaves_the_report_as_it_was``.
   * - V16
     - Figures at 150 C in the cap and estimate tables and in every cell report carried no
       extrapolation mark.
     - low
     - Each writer takes the corner's flag: an ``extrapolated`` column, ``*`` and a note.
     - ``tests/test_extrapolated.py``.
   * - V17
     - The documents did not say that every figure is that of the kit netlist, without drawn
       junction areas or wiring.
     - medium
     - README and results say so, and name the estimator's junction part the zero-area floor.
     - ``README.md``, ``doc/results.rst``.
