Design review
=============

The plan was reviewed once before design work (eleven findings, R1 to R11), and a second reading of the plan
and the specification later added two cases (C1 and C2). The review of the plan for ECSM, the aged library,
findings, rings and paths gave R12 to R17, and a probe of timed paths on the CI sample gave R18. The review of
the measurement and playback repairs gave R19 to R27, all built. Of the cases the later reviews and probes gave
(R28 to R46), the rows below answer those of ECSM's receiver model (R33, R35, R36, R38, R39), of playback's
first point (R44) and of the NLDM pin capacitance matched at fan-out one (R40 to R43, R45); the others stand in
``signoff/pending`` with the issues that build them. This table keeps each finding with the fix we built
and the test or run in the project that covers it. A part that is not built yet points at its row in
``signoff/pending``, which holds the rule the part must follow once it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A rerun deck appended to an old raw file, a ``tran`` that aborts inside the ``.control`` loop while
       ngspice exits 0, and a partial plot all shifted or corrupted the points of a deck.
     - serious
     - ``spice.run_jobs`` works in a fresh folder per deck and writes the cache entry only after every point
       was measured. Each plot carries a ``point_index`` vector, and ``spice.collect`` demands one complete
       plot per point, in order, reaching its stop time. The log is split at the point markers and an
       ``aborted``, ``Error`` or ``too small`` line fails its point. A watchdog turns a hang into a failure
       that names the last point reached.
     - ``tests/test_spice.py``: ``test_collect_fails_a_missing_plot_in_the_middle``,
       ``..._a_partial_plot``, ``..._stale_plots_ahead_of_the_real_ones``, ``..._a_plot_with_the_wrong_index``,
       ``..._a_bad_log_line_although_every_plot_is_present``, ``test_an_aborted_point_fails_although_ngspice_exits_0``
       and ``test_an_interrupted_run_leaves_no_entry_and_a_rerun_succeeds``.
   * - R2
     - Changing the voltage fractions, a threshold or the crossing search kept every deck's text, so stale
       measurements came back from the cache under new labels.
     - serious
     - The cache key holds the deck, the SHA-256 of every included file, the ngspice version and a digest of
       the measurement definition (thresholds of every corner, derate, fractions, settle tolerance, window
       steps) and of the source of ``measure.py``, ``arcs.py`` and ``logic.py``.
     - ``tests/test_spice.py``: ``test_cache_key_changes_with_every_part`` and
       ``test_cache_key_missing_include_fails``.
   * - R3
     - An aged library holding fresh tables, or aged netlists whose pMOS still name the kit card, pass the
       ratio bound and sign-off alike.
     - serious
     - The shift proof reads the model name of every instance in the built netlists and fails a pMOS of an
       aged netlist on a kit card. The rings, to be judged on frequency loss as well as ratio with the aged
       ngspice ring swapping in the shifted cards itself, are not built yet.
     - The planted fault ``aged_netlist_keeps_kit_card`` in ``signoff/baselinedrift.toml``, which the proof
       must catch; ``tests/test_proof.py::test_prove_fails_an_aged_netlist_that_keeps_the_kit_card``. Pending
       rows ``baselinedrift-own:unbuilt:rings`` and ``...:fault-aged-netlist-keeps-kit-card-rings``.
   * - R4
     - ABC could not map the 4-bit adder with the planned cells.
     - serious
     - NAND2xp5 is a support cell, and the CI sample is NOR3x1, XOR2xp5, INVx1, NAND2xp5 and BUFx8.
       ``baselinedrift.cli map`` fails when Yosys or ABC fails or when a mapped cell is not from the library.
     - ``make map`` in CI on every sample library. At tt and ff the adder maps to 12 NAND2xp5 and 8 XOR2xp5;
       at ss, where XOR2xp5 is left out, to 28 NAND2xp5 and 20 INVx1. ``tests/test_mapping.py`` covers the
       cell check.
   * - R5
     - Unate default arcs for XOR2xp5 state senses that contradict Y = A ^ B.
     - serious
     - A binate pin gets its state arcs and one ``non_unate`` default whose tables are the pointwise maximum
       over its states, never a unate arc without ``when``.
     - ``tests/test_logic.py::test_xor_arcs``; sign-off's ``liberty`` senses item on the sample.
   * - R6
     - NOR3x1 ships default arcs only, AOI222xp33 merges states into one ``when`` and XOR2xp5 has no default
       at tt, so exact matching of ``when`` left arcs with nothing to compare against.
     - moderate
     - Every derived arc gets a reference arc: the shipped arc of the same pin and sense whose ``when`` the
       state implies, else the pin's shipped default (a ``non_unate`` default serves both senses), else for a
       default arc the slowest of its states' references. The logic report names it.
     - ``tests/test_logic.py``: ``test_reference_arcs_of_nor3`` and ``test_reference_arcs_of_xor``.
   * - R7
     - A correct shifted card failed the proof at large amplitude, because half the on current left a sweep
       that stopped at the supply.
     - moderate
     - The sweep runs to the supply plus the largest shift of the configuration and the 13 currents are
       picked inside the range both curves cover. A largest shift above 100 mV is refused, naming
       ``ageing.amplitude_mv``.
     - ``tests/test_proof.py``: ``test_offsets_pick_currents_inside_the_common_range`` and
       ``test_sweep_at_the_largest_allowed_shift_at_ss`` (99.88 mV at SS); ``tests/test_ageing.py``:
       ``test_largest_shift_limit``.
   * - R8
     - Delays at the largest slews can be negative, so a search from the input's 50% point found no crossing.
     - moderate
     - ``measure.edge`` searches from the time the input leaves its rail (``t1`` and ``t2`` of the deck).
     - ``tests/test_measure.py``: ``test_negative_delay_falling_output`` and
       ``test_negative_delay_rising_output``.
   * - R9
     - The CI and full-library budgets were three to four times low.
     - serious
     - Check points first and refinement only where they miss (85 points a table), one deck per sensitising
       state so that a run resumes from whole states, the CI sample at five corners, and a cache that can live
       outside the work tree.
     - The CI sample (five corners) ran 4,958 points in 2,157 s of ngspice CPU on 8 workers, in the run that
       ``reports/first-cells.md`` names. The whole CI took 16 min 57 s on 2 cores (``reports/ci-time.md``),
       and each fresh library corner 21 to 25 min on 8 cores (``reports/performance.md``).
   * - R10
     - A step tied to the input slew gave 6,970 steps for a 5 ps, 368.64 fF BUFx8 point.
     - moderate
     - The window of each edge is the input ramp plus twice the delay and transition expected from the
       shipped reference arc, and the largest step is the window over 500.
     - ``tests/test_arcs.py::test_window_from_expected_delay_and_transition``. ``reports/performance.md``
       gives the CPU time of one point at the four grid corners of INVx1, BUFx8, XOR2xp5 and AOI222xp33 at tt
       (0.04 to 0.82 s), and of each library corner of the fresh library.
   * - R11
     - A 49-point deck's log was 353 KB because every reset printed the initial solution.
     - moderate
     - ``.option noinit`` in every template, ``set norefvalue`` in the control block, and only log tails in
       the cache.
     - The deck templates in ``baselinedrift/decks/``. After the whole fresh library and the CI sample the
       cache held 2,417 entries in 60.6 MB (``reports/performance.md``).
   * - C1
     - After a refinement round, a failed check point that lies on the new row but still midway between two
       loads was dropped as "on the grid", and a table with a known miss could be written.
     - serious
     - Fixed. A failing check point adds the geometric midpoints of both its slew and its load interval,
       which are its own coordinates, so it becomes a grid node and is simulated exactly. Every earlier check
       point that is not a grid node stays judged with the new ones, which sit at the geometric centre of every
       new interval as in the first round, for at most two rounds. Until the housekeeping issue the new points
       sat at one third of each new interval, where they see only 83 to 87% of the worst interpolation error of
       a smooth curve. In the first clean-clone CI run (commit f7292d4, before refinement), XOR2xp5 at ss missed
       2 of 36 points on its B->Y default cell_fall (+5.28%). Since refinement it passes on a 9 by 8 grid after
       one round.
     - ``tests/test_tables.py``: ``test_refine_makes_the_failing_point_a_node``,
       ``test_refine_keeps_judging_old_points_off_the_grid`` and
       ``test_refined_check_point_sees_the_middle_of_a_new_interval``;
       ``tests/test_characterise.py::test_refinement_trigger_at_the_bound``.
   * - C2
     - OpenSTA keeps the default arc enabled (``sta_cond_default_arcs_enabled`` is 1), so a ring with tied side
       inputs might be timed on the slowest state rather than the tied one.
     - moderate
     - Not built yet (rings). A short OpenSTA run on the sample XOR2xp5 at tt with B tied to 1 in Verilog gave
       36.061 ps (Y rise) and 28.258 ps (Y fall), the values of the ``when`` arc, with the variable at 1 and at
       0, where the ``non_unate`` default holds 45.217 ps and 32.548 ps. So with a Verilog constant OpenSTA
       3.1.0 took the matching ``when`` arc's delay in this case, but merged the stage's output slew over the
       disabled arcs (R28). Unate defaults (MAJx2, AOI222xp33) were not run. The ring Tcl will still set the
       variable to 0 and fail unless the reported arc's ``when`` matches the tied inputs.
     - Pending row ``baselinedrift-own:unbuilt:rings``.
   * - R12
     - The mapped-path check would compare OpenSTA's default arcs, which hold the slowest state at each point,
       with one ngspice state, and a reported path could need a vector that takes it off the path.
     - serious
     - The path is timed for one input vector with ``set_case_analysis`` on the other inputs and
       ``sta_cond_default_arcs_enabled`` at 0, the slowest sensitising vector is kept, and the check fails
       unless every stage arc is the ``when`` arc of its state. The variable at 0 leaves the stage's output
       slew merged over the arcs that the constants disable (R28). Not built yet.
     - Pending row ``baselinedrift-own:unbuilt:mapped-path``.
   * - R13
     - The guard-band verdict breaks on negative and near-zero shipped delays (the SLVT TT NAND2xp5 pin A fall
       table holds -10.18 ps).
     - moderate
     - Coverage is judged as STA applies a late derate, with shortfalls in ps. The smallest covering
       guard-band is taken only over points whose shipped delay is at least 1 ps, and the other uncovered
       points are listed apart in ps. Built in ``findings.cover``.
     - ``tests/test_findings.py``: coverage just inside and just past its bound for an ordinary, a
       near-zero and a negative shipped delay, and one entry against a hand calculation.
   * - R14
     - The independent aged ring includes the kit card, which defines ``pmos_rvt`` first, so a shifted card
       of the same name is dropped and the ring runs fresh.
     - serious
     - The ring writer renames the pMOS cards of its own netlist copy to a ring-only name and defines the
       shifted card under it, and the ring check fails on a pMOS that names a kit card. Not built yet.
     - Pending row ``baselinedrift-own:unbuilt:rings``.
   * - R15
     - Playback was counted over 9 arcs where the sample writes 13 timing groups, a fault reran the whole
       playback, and the full-library budget rested on 35 CPU min a corner where 132 to 154 were measured.
     - moderate
     - Playback counted by timing group, fault builds limited to one corner or one cell, and the library
       budget based on the measured corner. The CI budget is 50 min on 2 cores against the specification's
       60.
     - ``reports/ci-time.md`` (measured on 2 cores with playback, the ECSM sign-off and the ECSM fault) and
       ``reports/performance.md``. Playback plays back 13 timing groups, two edges and three points at each of the
       five sample corners, and the state-change cells of the default arcs, with the reference, the playback and
       the capacitor circuit in one transient per point. The ECSM fault rewrites the tt ECSM files from the cache
       and plays back tt only.
   * - R16
     - The derived ``non_unate`` defaults of XOR2xp5 have no shipped default to compare with in every file
       but RVT FF.
     - minor
     - None needed. A derived default arc without a shipped default takes the slowest of its states'
       references at each point (R6).
     - ``tests/test_logic.py::test_reference_arcs_of_xor``.
   * - R17
     - Ring drift could not catch the aged netlist that keeps the kit card, because the ngspice ring never
       reads the aged netlists.
     - moderate
     - The fault names only the shift proof's netlist check. The drift gate was dropped after the probe of timed paths (R18 of the same
       review), and the
       pending row that asked the rings to catch this fault was removed with it.
     - The ``[[fault]]`` entry ``aged_netlist_keeps_kit_card`` in ``signoff/baselinedrift.toml``.
   * - R18
     - OpenSTA on our tt library timed a 7-stage INVx1_R ring 17% slower than ngspice and the carry path of the
       mapped adder 15.5 and 17.5% slower, because the pin capacitance was the charge over the whole input edge
       (INVx1: 0.615 fF), more than a receiver draws before its driver's output crosses.
     - serious
     - Pin capacitance is the charge between the input's slew thresholds over the voltage between them, per
       edge, the largest over the sensitising states, each edge from the operating point of its state, at
       a 1 ps input and the smallest load of the cell's grid (``baselinedrift/capacitance.py``). The plan
       named no slew. The charge grows with it (INVx1 at tt: 0.44 fF at 1 ps, 0.46 fF at 5 ps, 0.65 fF at
       40 ps, the middle of the grid), and at the grid's smallest slew the INVx1_SL chain at ff timed 11%
       slow, so the decks use a near-step input. Both sign-off configurations declare the definition with
       ``[models] differs``.
     - ``tests/test_capacitance.py`` (the window at the threshold crossings of made-up edges against a hand
       calculation for both edges, missing crossings, the largest over states in both orders);
       ``sample_tests/test_second_simulation.py::test_pin_capacitance_against_ngspice_integ`` (every pin of
       the CI sample at tt against ngspice's ``integ``); ``tests/test_chain.py`` (OpenSTA's chain on tables
       known by hand, the comparison just inside and past 10%); ``baselinedrift.cli chain`` in ``make checks``
       at every sample corner; ``reports/capacitance.md``.
   * - R19
     - Both edges of an arc point shared one transient, and the second edge started while the internal nodes
       of a series stack still carried the charge of the first. NOR3x1_ASAP7_75t_R pin C, output rising, at
       ss_a10y (7.07 ps, 1.018 fF) gave 22.64 ps where a run from the operating point gives 24.65 ps, and a
       spot-check found the written table 2.31 ps fast at 30.13 ps and 1.898 fF.
     - serious
     - Each input edge of an arc, check-point and refinement point is its own transient from the operating
       point of its state (``arcs.ArcJob``), with the window, settling and retry rules applied per edge. The
       capacitance decks, which already did so, now share the arc job's points.
     - ``tests/test_arcs.py::test_each_edge_starts_from_the_operating_point_of_its_state`` and
       ``test_ideal_cell_delay_and_transition_by_hand``;
       ``sample_tests/test_second_simulation.py``: ``test_nor3_pin_c_first_cell_from_the_operating_point``
       (24.654 ps from ngspice's own ``.meas`` against 24.655 ps), ``..._differs_in_one_shared_transient``
       (22.670 ps with the edges 100 ps apart), ``test_nor3_pin_c_spot_check_against_the_written_table`` at
       ss_a10y and tt_a10y (0.13 and 0.19 ps now) and ``test_playback_of_nor3_pin_c_at_the_first_grid_cell``
       (the arrival 0.53 ps early now, 2.51 ps before).
   * - R20
     - The ECSM fraction times below 10% came from the output's kick ahead of its transition (XOR2xp5 at the
       smallest slews, up to 14 ps early), and no check could see it.
     - moderate
     - Each fraction time is taken on the output's final transition: below one half the last crossing in the
       edge's direction before the output's 50% crossing, above one half the first crossing after it
       (``measure.fraction_times``).
     - ``tests/test_measure.py``: ``test_fraction_times_on_the_final_transition`` (the rising waveform of the
       finding and its falling mirror against 15.97 and 16.55 ps), ``test_the_first_crossings_would_time_the_kick``
       and ``test_last_crossing_before_its_stop``.
   * - R21
     - A default arc's ECSM is a blend of two states where its slowest state changes: XOR2xp5_ASAP7_75t_R pin B,
       default, falling at ss_a10y (15.91 ps, 4.003 fF) played 30.00 ps against 25.78 ps, and no gated point lay
       in such a grid cell.
     - serious
     - A default arc of several states is also played at the centre of every grid cell whose nodes take their
       waveform from different states (``playback.change_cells``). Where it misses there, the group of the state
       that sets the delay is played at the same point (``playback.own_states``). Only where that group misses too
       do the point's slew and load become grid lines, at most twice. A trial of the plan's rule, which refines at
       every such miss, rescued none of the 10 groups that missed on the CI sample, added 4 misses and took 5,016 s
       of ngspice CPU, because the blend does not shrink with the grid cell (``doc/design.md``). A group that misses
       is left out.
     - ``tests/test_playback.py``: ``test_slowest_state_changes_in_one_grid_cell``,
       ``..._that_never_changes_gives_no_cell``, ``test_own_state_decides_which_misses_refine``,
       ``test_gated_point_in_a_state_change_cell_is_played_once``; ``tests/test_characterise.py`` (playback's grid
       lines join the round's missed check points); ``sample_tests/test_second_simulation.py``:
       ``test_xor2_pin_b_default_fall_where_its_slowest_state_changes``, a listed miss whose row names it.
   * - R22
     - A cell left out of the library failed sign-off, which judges every listed cell at every corner.
     - serious
     - A left-out cell needs its own row and sign-off's ``NAME:liberty:<cell>/<corner>/present`` for every
       sign-off configuration that ``run.signoff`` names and that lists the cell and the corner
       (``leftout.present_keys``); the check-point check reads what is written from the merged library.
     - ``tests/test_leftout.py``; ``tests/test_checks.py`` (a cell removed from a copy of a merged library,
       with and without each row).
   * - R23
     - A left-out INVx1 or NAND2xp5 stopped playback, the chain and the adder mapping.
     - serious
     - ``library.support_cells`` (INVx1 and NAND2xp5 in the CI sample) may not be left out: a check fails on
       any left-out model of a support cell.
     - ``tests/test_leftout.py``; ``tests/test_checks.py`` (INVx1 removed from a copy of a merged library
       fails with every row present); ``tests/test_config.py``.
   * - R24
     - A probe's miss stayed in the written library with only an expected failure.
     - moderate
     - The merges leave out what a ``baselinedrift-own:left-out:`` row names, and the checks require the row
       for every model that is not written and refuse it for a written one. The first-cell probe is gone: its
       point is gated (R25).
     - ``tests/test_samples.py`` (a sample without the set a row names); ``tests/test_playback.py`` (a passed
       group left out by its row; a row naming a written group fails).
   * - R25
     - The first-cell probe skipped the first load interval of four cells.
     - moderate
     - The first gated point lay in the first load interval whose centre is above the receiver's pin
       ``capacitance`` (``playback.points``). R44 replaced that rule: the first interval is always played.
     - ``tests/test_playback.py``: the receiver at 0.437 fF and at 0.570 fF on a grid from 0.36 fF, and just
       below and above an interval's centre.
   * - R26
     - A playback miss could be charged to the wrong model.
     - serious
     - Each point also runs the driver into a plain capacitor of the point's load, copied onto a third receiver,
       and each error splits into the waveform's part and the receiver's part (``playback.split``), which
       ``reports/ecsm.md`` gives. A receiver part outside its bound, or a miss whose receiver part uses at least
       as much of its bound as its waveform part, is charged to INVx1 and fails the check. The plan's wording
       (every miss whose waveform part lies inside the bound) charged 12 of 14 sample misses to INVx1 while no
       receiver part used more than 66% of its bound (``doc/design.md``).
     - ``tests/test_playback.py`` (the split against a hand subtraction of the three circuits' crossings on both
       edges, the charge just inside and past each bound); ``sample_tests/test_second_simulation.py``
       (the capacitor run's receiver delay and arrival against ngspice's own ``.meas``).
   * - R27
     - Touching a module of ``baselinedrift/liberty/`` left ``make library`` up to date, and the ECSM samples
       in ``samples/`` were merged without the playback leave-out.
     - moderate
     - The Makefile's sources cover ``baselinedrift/liberty/*.py``, the deck loader and the Tcl templates.
       ``report.samples`` drops the waveform sets that missed playback through the same function as
       ``merge-ecsm`` (``playback.leave_out_missed``).
     - ``tests/test_makefile.py`` (``make -n`` after touching a writer module, a deck or a Tcl template);
       ``tests/test_samples.py``.
   * - R33
     - The whole library's playback missed through the receiver's part in nine groups at six corners, all slow
       inputs into loads of 0.47 to 1.02 fF, because INVx1's pin capacitance is measured at a 1 ps input, before
       its own output moves, while on a slow edge its Miller charge loads the driver.
     - serious
     - Every input pin of the ECSM files carries ECSM's receiver model, pin-level ``ecsm_capacitance`` groups by
       input transition for each input edge (``receiver.py``, ``characterise.receiver_models``), and playback
       reads its receiver through it. The model starts on the shipped slews and is checked at the centre of
       every interval; where linear interpolation misses the direct simulation by more than half of 1%, that
       slew joins the index, at most four times (``characterise.run_receiver``), and ``check-points`` fails a
       model that still misses 1%. The NLDM capacitance does not change.
     - ``tests/test_receiver.py``; ``tests/test_characterise.py``: ``test_receiver_model_takes_each_part_at_its_largest``
       (both orders), ``test_receiver_checks_by_hand``, ``test_receiver_index_is_refined_where_a_check_misses``,
       ``test_receiver_refinement_stops_after_its_rounds``; ``tests/test_checks.py``:
       ``test_receiver_check_just_inside_and_past_one_percent``; ``tests/test_liberty.py``:
       ``test_receivers_round_trip``, ``test_reader_refuses_garbled_receiver``, ``test_receivers_read_by_sta_and_yosys``;
       ``tests/test_playback.py``: ``test_garbled_receiver_model_fails_naming_its_pin``,
       ``test_receiver_parts_off_the_grid``; the nine groups played again (``doc/design.md``, Playback).
   * - R35
     - The receiver's Miller charge falls after its input's 50% crossing, so a model measured only up to that
       crossing stays near its 1 ps value at every slew, and a make-up capacitor taken from the NLDM value moves
       the reader's load off the chosen centre.
     - serious
     - Two values per edge: the charge from the start of the edge to the delay threshold and from there to the
       upper slew threshold, each over its voltage change. Playback plays the waveform an ECSM reader builds:
       below 50% at the point's load, above it at the make-up capacitor plus the second value, each at the
       transition the driver's table gives there, joined at 50%, with the make-up capacitor the point's load
       less the first value (``playback.reader_loads``, ``playback.join``). The capacitor run drives the model
       itself, two capacitors to copies of the node clamped at the threshold.
     - ``tests/test_playback.py``: ``test_reader_loads_by_hand``, ``test_reader_load_below_the_receivers_first_value_fails``,
       ``test_join_by_hand``, ``test_cases_play_the_readers_waveform_by_hand``, ``test_deck_holds_the_receiver_model``,
       ``test_behavioural_receiver_model_draws_the_charge_it_states``; ``sample_tests/test_second_simulation.py``:
       ``test_playback_against_ngspice_meas``; the nine groups with one value and with two (``doc/design.md``).
   * - R36
     - With the receiver's part judged on the ECSM model, nothing would compare INVx1's NLDM capacitance with
       what the real receiver draws, although flows use the NLDM library.
     - moderate
     - A fourth circuit of each playback point drives the make-up capacitor plus INVx1's NLDM pin capacitance.
       Its part is reported per corner and flavour (``reports/ecsm.md``) and gates nothing, but a corner where
       it lies outside its bound must stand on ``signoff/pending`` as
       ``baselinedrift-own:unmet:nldm-receiver:<corner>`` (``playback.nldm_verdict``), a key the pending guard
       does not count as an accuracy check.
     - ``tests/test_playback.py``: ``test_split_against_a_hand_calculation``, ``test_nldm_part_outside_its_bound_charges_nothing``,
       ``test_nldm_verdict_names_the_worst_of_each_corner_and_flavour``, ``test_nldm_miss_just_past_its_bound_needs_its_pending_row``,
       ``test_nldm_figure_just_inside_its_bound_needs_no_row``, ``test_verdict_fails_on_an_nldm_miss_without_its_row``;
       ``tests/test_checks.py::test_accuracy_rows_are_found``; ``tests/test_report.py``:
       ``test_playback_report_names_the_worst_receiver_and_nldm_parts_per_corner_and_flavour``.
   * - R38
     - Playback read only INVx1's receiver model, whose rise and fall values nearly agree, so a model swapped
       between edges or written against a reversed slew index would change no figure.
     - moderate
     - Every ``ecsm_capacitance`` entry of the CI sample, each edge and part, every slew of its index and the
       centre of the interval below its middle slew, is compared with ngspice's own ``meas`` and ``integ`` in a
       deck the test writes itself, within 1%, and the entries must tell the edges and the parts apart.
     - ``sample_tests/test_second_simulation.py``: ``test_receiver_model_against_ngspice_integ``,
       ``test_receiver_model_off_the_grid``, ``test_receiver_check_tells_the_edges_and_parts_apart``.
   * - R39
     - The full-library budget did not carry the receiver decks.
     - moderate
     - The receiver decks' CPU time is kept apart in each run's timing file and reported per library corner
       against 2.5 CPU h for the full library (``reports/performance.md``).
     - ``tests/test_bench.py``: ``test_performance_takes_each_kind_from_the_first_run_that_simulated_it`` and
       ``test_performance_needs_a_simulated_run_of_the_receiver_decks``.
   * - R40
     - The ring pins of R30 carry the largest share of the receiver's Miller charge, so with the 1 ps pin
       capacitance the rings through them timed up to 9.4% fast, and a support cell of the sample would land
       within a point of the 10% gate.
     - serious
     - The NLDM pin capacitance is matched on the receiving cell's arrival at fan-out one (R41), and CI gates
       chains through those pins (R42). The ring pins stay as R30 chose them.
     - The chains of ``reports/capacitance.md``: NAND2xp5 through B and NOR3x1 through A at every flavour and
       library corner, before and after, and at the five sample corners in CI.
   * - R41
     - A capacitance matched at the driver's 50% crossing would come out within 2% of the 1 ps value and not
       see the Miller charge, which slows the upper half of the edge.
     - serious
     - The capacitor that gives the pin's own arrival at the receiving cell's output, from the INVx1 driver's
       input 50% crossing to the cell's output 50% crossing, the cell loaded by one copy of its own pin and, in
       the capacitor runs, driven through an ideal copy of the capacitor's node (``pincap.MatchJob``,
       ``characterise.run_pincap``). The driver runs at its own fan-out-one transition (``run_fanout``).
     - ``tests/test_pincap.py``: ``test_match_of_a_linear_sweep_is_exact``, ``test_match_of_a_curved_sweep_by_hand``,
       ``test_error_estimate_takes_the_larger_parabola``, ``test_arrival_just_outside_the_sweep_fails_with_the_pin``,
       ``test_match_deck_wires_the_pin_and_nine_capacitor_runs``, ``test_matched_capacitor_gives_the_pins_own_arrival``;
       ``tests/test_characterise.py``: ``test_matched_capacitance_is_the_largest_over_states``,
       ``test_missing_or_garbled_matched_capacitance_fails_with_the_pin``,
       ``test_fanout_converges_with_each_edge_feeding_its_own``,
       ``test_driver_input_takes_the_fanout_transition_of_the_other_edge``;
       ``sample_tests/test_second_simulation.py``: the INVx1_R value at tt against its 1 ps value.
   * - R42
     - The INVx1 chain, the only timed-path gate in CI, sits on the condition that defines INVx1's value, so no
       independent check would see a wrong value on another pin.
     - serious
     - ``baselinedrift.cli chain`` takes a cell, a pin and tied side inputs (``--cell``, ``--pin``, ``--tie``), the
       tied state must make the pin negative unate in the written function, and ``make checks`` times INVx1
       through A, NAND2xp5 through B (A high) and NOR3x1 through A (B and C low) at the five sample corners, at 10%.
       NOR3x1 is now a support cell of the sample, so it cannot be left out from under its chain.
     - ``tests/test_chain.py`` (the ties in Verilog and in the ngspice stages, a tie that is not sensitising, an
       untied input, a garbled ``--tie``); the three chains in CI and in ``reports/capacitance.md``.
   * - R43
     - The second simulation checked one state per pin at tt, reusing the characteriser's own crossing, and could
       not tell a swapped edge or a wrong state.
     - moderate
     - Every pin, state and edge of the CI sample at all five corners, states taken from the written function, is
       matched again in a deck the test writes itself (the INVx1 driver at its fan-out-one transition, which the
       test proves, and its own capacitor sweep with ngspice's ``meas`` of the 50% crossings), within 1%, and at
       least three pins must have rise and fall values that differ by more than 1%. The ``differs`` note of every
       sign-off configuration states the new definition.
     - ``sample_tests/test_second_simulation.py``.
   * - R45
     - The capacitor search had no line in the budget.
     - moderate
     - One deck per pin, state, edge and sweep, nine capacitor copies beside the pin's own circuit in one
       transient; the fan-out-one and sweep decks' CPU time is kept apart in each run's timing file and
       reported per library corner against 2.4 CPU h for the full library.
     - ``tests/test_bench.py::test_performance_needs_a_simulated_run_of_the_pincap_decks``;
       ``reports/performance.md``.
   * - R44
     - A receiver capacitance above the first load interval's centre moved the first playback point to the
       second interval, so the interval that holds one receiver pin went unplayed.
     - moderate
     - The first load interval is always played, at the centre of its part above the receiver's first ECSM
       value where its own centre lies at or below it, found again from the first value at the moved load;
       state-change cells follow the same rule, and a moved first point that is also a state-change cell is
       played once (``playback.playable_load``).
     - ``tests/test_playback.py``: ``test_first_point_of_a_grid_from_0_36_ff``,
       ``test_receiver_just_below_and_just_above_an_intervals_centre``, ``test_first_interval_below_the_receiver_fails``,
       ``test_first_value_that_depends_on_the_load_settles``, ``test_moved_first_point_in_a_state_change_cell_is_played_once``;
       ``reports/ecsm.md`` (the moved points counted).
