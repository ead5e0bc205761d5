=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below is a
failing case they showed, with the fix taken and the test, run or pending row
that covers it. Rows R1 to R14 come from that review. Rows C1 to C3 are cases
found later by reading the plan and the specification, and C4 came from the
first characterisation run. The changes of the first slice (step rule,
windows, solver, capacitance method, derates below 1, check point and script
size) were reviewed once more by one fresh reviewer with only the
requirements and the plan, and rows V1 to V6 are that reviewer's findings.
Rows R15 to R17 come from the review of the next pieces of work in the plan's
own review, and cover the wire work. The wire work as built was reviewed once
more by one fresh reviewer with only the requirements, the plan and the wire
document, and rows W1 to W8 are that reviewer's findings. The latch work
moved the aged wire lengths and added the latch stimulus and side states,
and one more fresh reviewer, given the requirements, the plan and those
changes, found the cases in rows L1 to L7. The work that added the clock
gate, the scan flip-flop and the LVT flip-flop carried each side state
through the surrogate and kept the plan's fixed step after a trial of a
cheaper one, and one more fresh reviewer, given the requirements, the plan
and that change, found the cases in rows N1 to N8. Rows R20 to R24 come
from the plan's own review of the verification set, the step control, the
budget and the aged wire lengths, and cover the work that built the set,
screened the side states and chose the two aged lengths. The verification
set as built was reviewed once more by one fresh reviewer, given the
requirements, the plan and the change, who found the cases in rows U1 to
U7, and the change to two aged lengths at 50 and 200 um and lumped stage L4
by another, who found the cases in rows Q1 to Q7. A change that would have
taken the logic-path slowdown of W4 at the driver's total load was reviewed
by one more fresh reviewer, given the requirements, the plan and the change,
who rejected it with the cases in rows A1 to A3, so it was not made. Rows S3
to S5 come from the plan's own review of the alpha rule, and cover the work
that lists a measured alpha outside the reference's model as an invariant of
a written arc and gains a slew or load where a read with no wire misses.
Rows S1 and S2 of that review concern the constraints, which are not built
yet. The paced step control, the saved vectors, the pass ledger and the
budget rule change the plan's section 9, and one more fresh reviewer, given
the requirements, the plan and that change, found the cases in rows P1 to
P8. Row G1 comes from one fresh reviewer of the change that scores the
smallest load columns, and row G2 from another of the change that reads the
measured alpha at every written length.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - One fitted Req with an interpolated intrinsic delay missed DFFHQNx1
       CLK->QN rise by 14 ps at (40 ps, 5.76 fF).
     - high
     - The aged table is the fresh table times an aged-to-fresh ratio,
       bilinear in log slew and log load.
     - ``surrogate`` unit tests; ``signoff`` arcs on the aged library, on and
       between grid points; ``make check-unseen`` (worst derate error 0.0057
       at L = 0, see the wire document).
   * - R2
     - Fresh and aged fits on different points gave derates from 0.88 to 1.12
       at zero shift.
     - high
     - Aged values are used only as ratios to their fresh twins.
     - ``make check-zero-shift`` (derate exactly 1 at every point).
   * - R3
     - Six aged points could not meet the 0.01 derate bound.
     - high
     - Aged points escalate in a fixed order, and their count is reported.
     - Count in ``build/report/<library>/<cell>.txt``. DFFHQNx1 CLK->QN
       needed the 3 x 3 stage: 11 lumped and 6 wired aged points against 245
       for a brute-force table.
   * - R4
     - A polarity swap stayed inside the 5 % arc bound of ``signoff``.
     - high
     - The gate-offset derate is compared with a DELVTRAND run per arc and
       edge, to 0.005.
     - ``make check-gate-offset``; faults ``pmos_to_nmos_gate_offset`` and
       ``wrong_sign_gate_offset``.
   * - R5
     - A resistance fault was invisible to the surrogate check, and a factor
       of 1000 upward aborted the build.
     - high
     - The fault divides R by 1000. The wire file is checked against the
       platform figures and the wire term alone against R_W (C_W / 2 + C_L)
       (R16). The bare ladder is checked against R C (N + 1) / 2N.
     - ``make check-wire-model``, ``make check-wire-path``; faults
       ``wire_resistance_model`` and ``wire_resistance_path``.
   * - R6
     - Whole-script caching repeated about 1,400 transients per fault build.
     - high
     - One hash per pass. Fresh passes carry no offsets, so a gate-offset
       fault re-runs only aged passes.
     - Fault builds re-run the four aged corners and two gate-offset points.
   * - R7
     - A 20 ps step moved a delay by 0.9 %, and fixed windows could not hold
       the slowest corner.
     - high
     - Windows are sized per pass from the cell's drive and load and capped at
       50 ns. The 5 ps step failed the half-step check (C4), so the step
       follows the output edge.
     - Half-step check on the four corners of every fresh table;
       ``measure`` unit tests.
   * - R8
     - Alpha cancelled out of the first wire prediction.
     - medium
     - Prediction from the simulated fresh wire delay.
     - ``surrogate`` unit test ``prediction_matches_elmore``;
       ``make check-alpha``; fault ``cw_in_alpha_alpha``.
   * - R9
     - DHLx2, SDFHx2 and DFFHQNx3 use a load grid to 92.16 fF that a
       header-only grid would miss.
     - medium
     - Each cell's grid is read from its own index lines, and
       ``max_capacitance`` is the last load index.
     - ``liberty`` unit tests on the DFFHQNx1 and DHLx2 grids; DHLx2 in CI
       with its unseen points at 8.1 and 69 fF (``make check-unseen``).
       SDFHx2 and DFFHQNx3 are pending.
   * - R10
     - The SDC check compared a path ratio with a product of cell derates.
     - medium
     - Hand sum k1 d1 + k2 d2 + d_net over the fresh path, each k the
       cell's largest derate read from the derate table, not from the SDC.
     - ``sta`` unit test ``hand_sum_just_inside_and_just_past_its_bound``;
       ``make check-path`` (0.0000 ps on both launches); fault
       ``sdc_rise_only_path`` (-10.4 ps on the falling launch).
   * - R11
     - A second profile overwrote the reference netlists of the first.
     - medium
     - Library name, reference path and ``signoff`` corner carry the profile.
     - ``make check-profiles``: the outputs of ``eol_bti`` (library, cells,
       derate table, SDC, misses, tables, reports and reference netlists)
       keep their checksums while ``static_nbti`` is built again.
   * - R12
     - A fitted factor on the aged resistance broke the L = 0 limit.
     - high
     - No factor. Wire misses are met with aged wire points and a residual
       that is zero at L = 0.
     - ``surrogate`` unit tests ``prediction_at_zero_length_matches_aged_table``
       and ``residual_zero_at_zero_length``; unseen wire points.
   * - R13
     - Driver values were read past the last load index.
     - high
     - The lumped tables carry one more load column at twice the last index.
     - Driver values at 46.08 fF and 200 um are read at 80.7 fF inside the
       92.16 fF column; unseen wire points at 46.08 fF; ``surrogate`` unit
       test ``driver_past_last_load_uses_last_interval``.
   * - R14
     - The factor's fit was ill-posed at zero shift and wrong sign.
     - medium
     - Dropped with the factor.
     -
   * - C1
     - OpenSTA picks a ``-rise`` or ``-fall`` cell derate by the arc's input
       edge, so a per-output-edge derate on CLK->QN applies the rise value to
       both edges.
     - high
     - One late cell derate per library cell without ``-rise`` or ``-fall``,
       the largest over both edges, and a path check that launches both
       edges.
     - OpenSTA 3.1 scaled both CLK->QN edges of DFFHQNx1 by the ``-rise``
       value (1.10), and an inverter's A fall -> Y rise by the ``-fall``
       value. ``sdc`` unit test
       ``largest_and_least_over_both_edges_and_arcs_in_either_order``;
       ``make check-path`` launches both edges.
   * - C2
     - ICGx1 and DHLx2 at 320 ps might age faster than fresh, so derate >= 1
       would fail on a clean build.
     - high
     - An arc whose aged delay falls below its fresh delay anywhere is left
       out of the aged library and written to the misses file with its least
       derate, never clipped. The invariant check fails unless each such arc
       stands on the pending list.
     - Did not hold where simulated (DELVTRAND, 1 ps step): ICGx1 CLK->GCLK
       1.216 rise and 1.397 fall at 320 ps and 0.72 fF, DHLx2 D->Q 1.210 and
       1.341 at 320 ps and 1.44 fF, DFFHQNx1 least 1.102. The outcome is
       built all the same: ``verify`` unit tests, ``make check-invariant``,
       fault ``wrong_sign_invariant``.
   * - C3
     - Input capacitance was written but nothing checked it, so a doubled
       value would ship.
     - medium
     - Capacitance is the charge drawn over one ramp of each edge, the largest
       over the listed states. A resistor-driven step is simulated as a
       second method.
     - ``make check-capacitance`` (2 %, see V5; worst 0.7 % on DFFHQNx1);
       ``verify`` unit tests.
   * - C4
     - At a 5 ps maximum step, DFFHQNx1 CLK->QN at (5 ps, 0.72 fF) moved by
       0.21 ps against a half step, over the 0.1 ps bound.
     - high
     - The step follows the output transition estimated from the drive
       (see V2).
     - Half-step check on the corners and the middle row and column.
   * - V1
     - The lumped-load window has no wire terms. At 5 ps, 0.72 fF and 100 um
       the output is still at 0.111 V 1 ps before the window ends.
     - high
     - The wire window adds R_drive C_W + R_W (C_W / 2 + C_L) and the wire
       step uses C_L + C_W.
     - ``deck`` unit test ``window_and_step_grow_with_the_wire``; half-step
       check on the corners of every wired table.
   * - V2
     - A step of a twentieth of the edge passed the half-step check at the
       corners and failed it at 10 of 45 inner points, worst 0.168 ps against
       0.111 ps on the fall transition at (20 ps, 5.76 fF).
     - medium
     - The step is a fortieth of the estimated output transition, between
       0.5 and 2.5 ps, and the half step also runs on the middle row and
       column of every fresh table.
     - Half-step check (17 points per table); ``flow`` unit test of the
       points.
   * - V3
     - The budget of 1 s per pass does not hold (1.43 s mean over the fresh
       table).
     - medium
     - Measured and written in the characterisation document. CI ends in
       about 8 minutes on 2 cores, inside its 60.
     - ``make bench``; ``make test`` stage times.
   * - V4
     - The data change after a clock fall has no anchor, so at 320 ps a
       stimulus could overlap a fall ramp with the next rise.
     - low
     - Held only for the reading of the plan. The data change is placed
       50 ps after the end of the fall ramp, and a stimulus whose time points
       are out of order now fails.
     - ``deck`` unit test of the timeline.
   * - V5
     - A capacitance bound of 20 % cannot catch a swap of the rise and fall
       charges (D with CLK high differs by 7.2 % between edges).
     - low
     - Bound tightened to 2 %. The two methods agree to 0.7 % at worst.
     - ``verify`` unit test with the swapped D values.
   * - V6
     - At most six passes per script means many model loads, against one
       script per cell and corner.
     - low
     - No change. The plan splits a cell's passes by a set count, and a
       model load costs 0.03 s.
     -
   * - R15
     - Every fault copy rebuilt every library, so the faults alone would pass
       the 60 minute budget of CI.
     - high
     - A fault's build names one cell and one profile, check targets run
       their own passes through the cache and rebuild no library, and the
       wire fault builds only the wire checks.
     - ``.ci/run`` of 5bb745e on 2 cores: 19 min 22 s in all, of which the
       eight fault copies took 383 s (wire document, section 3.6).
   * - R16
     - With the wire resistance read in ohm, the increment d(L) - d(0) stays
       within a factor of 1.5 and the bare ladder agrees with itself, so the
       fault passes.
     - high
     - The wire file is checked against ``set_wire_rc -signal`` of the
       platform by a separate reader, and the wire term alone is measured
       from the output pin to the far end.
     - Faults ``wire_resistance_model`` (R 0.0323 ohm/um against 32.3) and
       ``wire_resistance_path`` (wire term 0.031 ps against 30.33 ps).
   * - R17
     - A window sized from a cached result hashes a pass differently on a
       clean and on a built tree.
     - high
     - Windows and steps come from the cell file's drive value and the wire
       only.
     - ``make check-rebuild``: ``make -B libs`` after the clean build of CI
       simulates no pass.
   * - R18
     - The ``duty`` closed form divides by zero at d = 1 with te = 0, and at
       d = 0.9 it gives 1.12 times the stress value. The ``static`` form
       gives a few per cent of its ten-year shift at t = 0.
     - medium
     - At d = 1 the stress equation is used, and at every d the shift is
       capped at the stress value of the same t, with the report naming
       which applied. The static form's value at t = 0 is subtracted and
       reported (3.6 % of the ten-year shift in ``static_nbti``).
     - ``profile`` unit tests ``duty_never_above_stress`` (d = 0, 0.9, 0.99
       and 1), ``stress_returns_initial_shift_at_t0``,
       ``static_hand_calculation`` and ``cycle_check_bound``.
   * - R19
     - Two ``cravel`` processes of one cell under ``make -j`` shared run
       folders, and a cache entry written in place could be read half
       written.
     - medium
     - Run folders carry the process id, and every cache entry and output
       is written under a temporary name and renamed into place.
     - ``tests/concurrent_builds.rs``: two processes of one cell simulate
       the same capacitance passes at once from an empty shared cache and
       print equal figures; ``run`` unit tests
       ``temporary_file_of_a_crashed_writer_is_never_read`` and
       ``partial_entry_under_its_final_name_is_refused``.
   * - R20
     - The first list of unseen points never reached the load rows between
       the aged wire rows, the last two load columns at 80 to 160 ps, or 25
       and 50 um at small slews. A draw off every fixed list found DHLx2
       derates up to 0.019 off there (D->Q rise at 20 ps, 46.08 fF and
       25 um: direct 1.1454 against 1.1268 written).
     - high
     - The verification set of the wire document, section 2.1, derived from
       each grid's index lines: interval centres on both diagonals and in
       the last intervals, the grid points of the middle row, the middle
       column and the last two load columns, a wire group on the second and
       second-largest load rows at eight lengths, the first list, and the
       draw's eleven misses as named cases.
     - ``flow`` unit tests ``verification_set_reaches_every_interval`` and
       ``verification_set_keeps_cases_by_name``; ``make check-unseen``, which
       now leaves out DHLx2 (both arcs) and ICGx1 in CI and lists them
       (pending rows ``misses:DHLx2_ASAP7_75t_R/*`` and
       ``misses:ICGx1_ASAP7_75t_R/CLK->GCLK/*``).
   * - R21
     - A derate that bends between wire lengths (ICGx1 fall at 40 ps and
       0.72 fF: 1.1893, 1.1485 and 1.1292 at 0, 12.5 and 25 um) is read
       0.0107 high at 12.5 um while every table value is right, and an aged
       point cannot mend the spacing.
     - high
     - The prediction at a point and the reads of the written tables are
       scored apart. A prediction miss drives the escalation. A read that
       misses alone between two lengths adds the middle length to the
       derate table at fresh passes only, up to two lengths an arc, and the
       table's header gives its wire grid.
     - ``verify`` unit test ``prediction_and_read_misses_told_apart``;
       ``flow`` unit test ``lengths_added_only_for_read_misses_between_lengths``;
       ``derate`` unit test ``garbled_table_fails`` on the wire grid lines.
       DFFHQNx3 gained 150 um in ``make all`` (read 1.0439 against 1.0330
       at 10 ps, 92.16 fF and 150 um with the prediction within 0.0082).
   * - R22
     - Under a truncation-error step control the half-step check halved
       only the 20 ps cap, which sets no step over an edge, so the two runs
       would agree whatever reltol and chgtol were.
     - high
     - The second run tightens whatever sets the step. The fixed step was
       kept, and its twin halves the maximum step and nothing else. The
       truncation-error control was tried again with the cap and breakpoint
       spacing halved and reltol and chgtol cut to a tenth in its twin, and
       failed on three of six cells (characterisation document, section
       4.4).
     - ``flow`` unit test ``half_step_twin_halves_the_fixed_step_alone``.
   * - R23
     - The draft counted about 40 verification runs per carried state where
       the set needs about 85, and left out that the profile case and every
       fault copy repeat them.
     - medium
     - Recounted from measured runs. Fault entries whose check runs its own
       passes build nothing, and those that read built tables name one
       cell. The zero-shift check runs without the verification set, whose
       points it does not need to show a derate of exactly 1.
     - Characterisation document, section 4.4; ``.ci/run`` on 2 cores with
       its stage times.
   * - R24
     - The draft added aged wire points at 50 and 25 um after a short-wire
       miss, so DHLx2 would age at four lengths, against the specification's
       two. With the earlier 100 and 200 um the straight residual from zero
       missed below 100 um (DHLx2 D->Q rise at 5 ps, 46.08 fF and 37.5 um:
       -0.0192).
     - medium
     - Two aged lengths per arc, 50 and 200 um, with a residual straight
       through zero, chosen on the verification set of the six cells under
       ``eol_bti`` and ``both_50mv`` over a L + b L^2 through the same
       lengths, which bulged at 125 um (+0.0125). Lumped stage L4 ages the
       second and second-to-last load columns. Wire document, section 1.1.
     - ``surrogate`` unit tests ``residual_in_length`` and
       ``residual_needs_two_different_lengths``; ``make all`` on commit
       f4a67b9, in which every arc meets the set under ``eol_bti`` and
       ICGx1 alone is left out, for its simulated alpha of 1.038 at 50 um;
       the same build under ``both_50mv``, in which DLLx1 D->Q alone misses
       (pending rows); the trial builds of the wire document, section 1.1.
   * - W1
     - With the PMOS shift given to the NMOS devices the arc missed its unseen
       points, but a clean build with both shifts at 50 mV writes the same
       offsets and misses the same way, so the fault entry on the unseen-point
       check rested on a surrogate miss.
     - high
     - That entry is dropped. The swap is caught by the gate-offset check.
       The profile ``both_50mv`` is a test case built in CI, and its miss
       stands on the pending list.
     - ``make check-profile-cases``; fault ``pmos_to_nmos_gate_offset``.
   * - W2
     - A residual held at its 100 um value misses at 200 um where the
       residual keeps growing: ``both_50mv`` fall at (10 ps, 46.08 fF,
       200 um) is off by +0.0133 after every wire stage.
     - medium
     - A last wire stage W3 adds aged points at 200 um at the six positions
       of W2, taken only where W2 misses. It was added when DHLx2 missed at
       200 um by +0.0116 under ``eol_bti``. ``both_50mv`` now passes after
       W3 with a worst surrogate error of +0.0039.
     - ``surrogate`` unit test ``wire_stage_lengths_add_the_longest_last``;
       ``make check-unseen``; ``make check-profile-cases``.
   * - W3
     - Unseen points given by value on the 46.08 fF grid would fall on aged
       points of the 92.16 fF grid.
     - medium
     - The inner unseen points and the wired point at the largest load are
       taken by grid index, and only the off-grid loads are listed per grid.
     - ``flow`` unit test ``unseen_points_are_never_aged`` on both grids.
   * - W4
     - Alpha by its closed form lies in (0, 1] whenever Req' > 0, so its
       invariant can never fail, while the simulated ratio of the two
       slowdowns was only reported.
     - medium
     - The simulated ratio at every aged wire point must lie in (0, 1] and
       fall with length, or the arc is listed as a miss, never clipped.
     - ``verify`` unit test ``measured_alpha_in_range_and_falling``; 0.668 to
       0.971 on DFFHQNx1, falling at every point.
   * - W5
     - The extra load column was aged only at 5 and 320 ps, and no unseen
       point at a middle slew read it.
     - medium
     - The extra column is aged at every slew that the last Liberty column
       holds, and (56 ps, 34.6 fF, 200 um) is an unseen point.
     - Unseen point at +0.0059 derate error on DFFHQNx1 (fall).
   * - W6
     - The wrong-sign fault cannot fail ``signoff`` arcs, because every arc
       is left out of the aged library.
     - low
     - Held. Its entries use the gate-offset check, the invariant check on
       the dump of every arc (left-out arcs included) and the Liberty check
       of the empty library.
     - Faults ``wrong_sign_gate_offset``, ``wrong_sign_invariant`` and
       ``wrong_sign_library``.
   * - W7
     - The misses path differed between the plan and the wire document.
     - low
     - Both are written: one file per cell under
       ``build/misses/<library>/`` and the merged ``build/misses/<library>.txt``.
     - ``make libs``.
   * - W8
     - The budget counted at most 23 aged passes per arc, without the wire
       stages.
     - low
     - Recounted in the wire document with every stage.
     - Wire document, section 3.
   * - L1
     - An aged length at 200 um taken as a third length, after 25 and
       100 um, breaks the two wire lengths of the requirements.
     - medium
     - The two aged lengths were 100 and 200 um from the first wire stage,
       with the residual linear in L between 0, 100 and 200 um, and are 50
       and 200 um since row R24.
     - ``make check-unseen`` and ``make check-profile-cases`` on DFFHQNx1
       and DHLx2; DLLx1 in ``make all``.
   * - L2
     - The new lengths were chosen with the same unseen points that gate the
       build, so the gate no longer measures points the choice never saw.
     - medium
     - Not fixed. No second set of points is built. DLLx1_ASAP7_75t_SL
       played no part in the choice, and its unseen-point figures are given
       in the characterisation document.
     - DLLx1 in ``make all``.
   * - L3
     - An aged 200 um length lets the residual absorb the C_W / 2 fault, so
       the surrogate check no longer catches it.
     - low
     - Seen: with the fault in place the unseen-point check passes on
       DFFHQNx1 (worst 0.0057), because the residual corrects the smooth
       error at its anchors. The entry ``cw_in_alpha_surrogate`` was
       dropped, and the fault is caught by the alpha check, whose closed
       form and path derivation are separate functions.
     - Fault ``cw_in_alpha_alpha``.
   * - L4
     - A third wire stage at 200 um could be taken for a miss at 75 um,
       where it cannot help, and the budget was not recounted.
     - low
     - No third length is built. At most 40 aged passes per arc and profile,
       as before.
     - Wire document, section 1.2.
   * - L5
     - The plan lists D = 0 and 1 as side states of a flip-flop, and one pass
       per state would hold D and lose an edge.
     - high
     - D of a flip-flop is its data pin, whose two levels launch the two
       edges of one pass. Side states are only levels held on other inputs,
       and DFFHQNx1 lists none.
     - ``flow`` unit test ``one_pass_per_side_state``.
   * - L6
     - Both latch arcs read one pass, so a failure in one arc's window fails
       the pass for the other arc too.
     - medium
     - Held. A failing pass fails the cell's build and names the pass, so no
       arc is left out in silence. Checks per window are not built.
     - ``measure`` unit test ``latch_output_that_never_moves_fails``.
   * - L7
     - The slowest side state is taken per point before the surrogate, so a
       pick that flips between points bends the Req slope and the aged
       ratio.
     - medium
     - Fixed. Each side state runs the whole method on its own, and the
       written fresh and aged tables take the slower state per point and
       edge only at the end. SDFHx2 and ICGx1 are built this way.
     - ``flow`` unit tests ``slowest_tables_in_both_orders`` and
       ``state_spread_names_the_slower_state_in_both_orders``; ``signoff``
       arcs on SDFHx2 and ICGx1, fresh and aged.
   * - N1
     - A derate-table miss that appears only after the side states are
       merged went to the arc's misses but not to its unseen misses, so the
       unseen check would pass while the arc was left out.
     - medium
     - Fixed. The merged miss is added to both lists, as for one state.
     - ``flow`` unit test ``merge_states_in_both_orders``, whose two states
       each meet the bound and whose merged table misses by 0.019.
   * - N2
     - The choices of the merge (derate rows, unseen points, wire terms) had
       no test, and the unseen points of the states were paired by order
       alone.
     - medium
     - Fixed. The merge is tested with unequal states in both orders, and
       unseen points at different places fail the merge.
     - ``flow`` unit test ``merge_states_in_both_orders``.
   * - N3
     - ICGx1 runs the whole method once per state, which could overrun the
       60-minute CI budget.
     - medium
     - Measured. ``.ci/run`` with ICGx1 in the sample took 42 min 50 s on
       2 cores, 7 fault copies included, about 17 minutes inside the
       budget. The states still run one after the other.
     - Characterisation document, section 4.4; wire document, section 3.6.
   * - N4
     - The fall of the gated clock after the enable drops while CLK is high
       is neither written nor listed.
     - medium
     - Listed. The platform times it in a second conditional fall group,
       which is not built.
     - Pending row ``arc:clock_gate_disable_fall``.
   * - N5
     - SDFHx2 has no ``when``, so ``signoff`` takes the slowest of all
       states, including SI = 1 with SE = 0 and D = 1 with SE = 1, which
       are not measured.
     - low
     - Measured. A bench run of all four states at the seven points of the
       grid diagonal put them within 0.119 ps (0.04 %) of each other on
       delay and 0.009 ps on transition, against the 5 % or 2 ps bound.
       The states with the unselected data pin high are the slower by that
       much on the rising output.
     - Characterisation document, section 2.1.
   * - N6
     - A side state outside the arc's ``when`` was not refused, so its
       delays could be written under a condition that excludes it.
     - low
     - Fixed. Every side state is evaluated against the arc's ``when`` when
       the cell file is read.
     - ``cell`` unit tests ``conditions_read_as_liberty`` and
       ``side_state_outside_its_when_fails``.
   * - N7
     - The committed samples held two cells while the CI configurations
       name three.
     - low
     - Fixed. The samples were rebuilt from the CI sample build.
     - ``signoff`` rebuilt check.
   * - N8
     - Every template is part of every pass hash, so an edit of one
       template simulates every pass again.
     - low
     - Held. A clean clone, as in CI, simulates every pass anyway, and a
       pass is never read from a stale template.
     - None.
   * - U1
     - Two side states that stop at different lumped stages made the merge,
       and with it the build of the cell, fail: each state dropped the
       points aged at its own last stage, and the merge pairs points by
       position. A set built on the 46.08 fF grid kept 88 points at stage 1
       and 80 at stage 2.
     - medium
     - Fixed. A point that a stage ages stays in the list with its direct
       run as its prediction, marked as aged and not scored, so every state
       lists the same points. Lists of different lengths fail the merge.
     - ``flow`` unit test ``merge_states_in_both_orders``, with a point aged
       in one state only, in both orders.
   * - U2
     - A gained wire length left both of its new intervals without a point
       of the set, so the read there was never scored. On DFFHQNx3 at
       10 ps and 92.16 fF the derate table reads +0.0094 off at 125 um,
       while the largest read error reported was +0.0082.
     - medium
     - Fixed. The set gains the centres of both new intervals, at the wire
       group's places and at the places whose read missed.
     - ``flow`` unit test ``gained_length_keeps_every_interval_in_the_set``;
       ``make all``, where DFFHQNx3 reads within 0.0094 at 125 and 175 um.
   * - U3
     - A case whose cell name matched no cell (``DFFHQNx1_ASAP7_75t_r``) was
       dropped without a word, and the build passed.
     - medium
     - Fixed. Every case is checked against the cell file of its name
       beside the one being built, and against that cell's arcs.
     - ``tests/cell_files.rs`` ``missing_or_garbled_case_file_is_refused``
       with ``tests/cases/verification/bad/unknown_cell.toml``.
   * - U4
     - Two cases at one place: the second was reported as aged at the last
       stage, because a case was found by the group name that the first
       case had taken.
     - low
     - Fixed. A case is found by its place and edge.
     - ``flow`` unit test ``report_finds_each_case_by_its_place``.
   * - U5
     - Several pending rows gave the places of the misses too narrowly (a
       miss at 26.86 fF, at 77.66 fF or at 75 um left out of the range).
     - low
     - Fixed. The rows were restated from the cell reports.
     - ``signoff/pending``.
   * - U6
     - Section 3 of the wire document still gave the first list's figures,
       and said that every arc meets its bounds under ``both_50mv``.
     - low
     - Fixed. Sections 3.1, 3.2 and 3.5 give the figures of the runs of this
       work.
     - Wire document, section 3.
   * - U7
     - The report compared a case's direct derate with the draw's under any
       profile, so a ``both_50mv`` run printed a difference of +0.067.
     - low
     - Fixed. A case file states the draw's profile, and the comparison is
       printed under that profile alone.
     - ``verify`` unit tests ``cases_read`` and ``garbled_cases_fail``;
       ``flow`` unit test ``report_finds_each_case_by_its_place``.
   * - Q1
     - The wire document gave the fitted and two-point drivers as 0.4 % apart
       on Req, while the fresh DFFHQNx3 CLK->QN fall gives 1.333 against
       1.237 kohm (7.2 %), and no build had printed them.
     - medium
     - Fixed. The figures per cell come from the ``driver`` lines of
       ``make all`` on commit f4a67b9.
     - Wire document, section 1.1.
   * - Q2
     - Stage L4 ages the second load column, so the first-list point at the
       second slew and load is aged on an arc that reaches it, and a named
       case on that column would be too. The test of the first list had
       been moved to the stage before L4 with no check of what L4 takes.
     - low
     - The test names the one first-list point that L4 takes, and the
       comment of the first list says so. The report gives a case that a
       stage ages as an aged point of the fit, and the interval centres
       around the column stay unseen.
     - ``flow`` unit test ``first_list_is_never_aged_before_the_last_stage``.
   * - Q3
     - The pending rows of DHLx2, SDFHx2 and ICGx1 were removed on trial
       builds alone.
     - medium
     - Fixed. ``make all`` on commit f4a67b9 found ICGx1 left out under
       ``eol_bti`` by its simulated alpha at 50 um, and its rows stand
       again. The rows of DHLx2 and SDFHx2 stay removed on that build.
     - ``make all`` on f4a67b9; ``.ci/run`` on the commit of this work.
   * - Q4
     - Sections 4.1 and 4.2 of the characterisation document and 3.3 to 3.5
       of the wire document still gave the figures of the earlier pair of
       lengths.
     - medium
     - Fixed. They give the figures of ``make all`` on commit f4a67b9, and
       section 3.4 names the commit of its figures.
     - Both documents.
   * - Q5
     - The pair, the form and stage L4 were chosen on the verification set,
       which also gates the build, and no draw off the set was scored on
       them.
     - medium
     - None in this work. A draw of random points off every fixed list,
       simulated by separate decks, must score them at the next review.
     - Characterisation document, section 4.2.
   * - Q6
     - Stage L4 raises the aged points of an arc to 42 lumped and 12 wired,
       beyond the three stages and 28 lumped points of the plan, and the
       quadratic was tried without L4.
     - low
     - The count and the reason for L4 are stated in the wire document,
       section 1.2, and the trial table says which forms ran without it.
     - Wire document, sections 1.1 and 1.2.
   * - Q7
     - No make target builds DLLx1 under ``both_50mv``, so its pending row
       can be neither reproduced nor cleared by a target.
     - low
     - Fixed. ``make all`` runs ``check-profile-cases`` on the six cells,
       and the row names that build. CI keeps the case on its sample, to
       stay within its budget.
     - ``make all``; ``signoff/pending``.
   * - A1
     - With the logic-path slowdown taken lumped at C_L + C_W, every one of
       336 measured points lies in (0, 1] and falls with L under
       ``eol_bti``, a wrong-sign profile and a swapped profile alike
       (highest 0.997), so W4 could no longer see the ageing, and a wire
       fault of R / 1000 passes on DFFHQNx1 and ICGx1.
     - high
     - Rejected. W4 stays at C_L, as the reference's equation 3 has it.
       At C_L the ICGx1 CLK->GCLK rise reads 1.047 to 1.002 from 12.5 to
       75 um at 0.72 fF, and 1.0383 at the aged point of 50 um. That ratio
       is now an invariant of a written arc (S3).
     - ``verify`` unit test ``measured_alpha_in_range_and_falling``; row
       ``invariant:alpha:ICGx1_ASAP7_75t_R/CLK->GCLK/eol_bti``.
   * - A2
     - At total load the denominator moves with L, so "falls with L" stops
       meaning anything: with R / 1000 the wire-path slowdown of ICGx1 rise
       grows from 50 to 200 um while the ratio still falls.
     - medium
     - Rejected with A1.
     - As A1.
   * - A3
     - Where the lumped aged point at the wire point's slew and load was
       not simulated, the logic slowdown of W4 is read from the predicted
       aged table and not from a direct pass.
     - medium
     - Open. The aged wire points sit at the smallest slew and the
       smallest, middle and largest load, and the middle load is simulated
       lumped only from the first escalation stage on.
     - None yet.
   * - S3
     - With the measured alpha among the misses and the arc written too, the
       misses file would say that ICGx1 CLK->GCLK is over its bound while
       the library holds it.
     - medium
     - Fixed. A measured alpha outside (0, 1], or one that does not fall
       with L, is an ``invariant`` line in the cell report and the misses
       file that says the arc is written, with a pending key of its own,
       ``invariant:alpha:<cell>/<arc>/<profile>``. It does not leave the arc
       out, and its row blocks a release.
     - ``verify`` unit tests ``measured_alpha_in_range_and_falling``,
       ``invariant_lines_need_their_own_rows`` and
       ``unknown_or_garbled_miss_lines_fail``; ``sdc`` unit test
       ``garbled_misses_fail``; ``tests/misses_check.rs``; ICGx1 in both
       CI aged libraries under its invariant rows.
   * - S4
     - ICGx1 under ``static_nbti``: the derate table read at (226.274 ps,
       2.036 fF, no wire) missed by -0.0106 while every prediction met its
       bounds, and no wire length can mend a read at L = 0.
     - medium
     - Fixed. A read with no wire that misses alone adds the slew or load at
       the log centre of its interval to the derate table, at fresh passes
       and the method's aged value, and the set gains the centres of the
       two new intervals. An aged Liberty read that misses at L = 0 adds the
       same index to the aged Liberty. At most two per arc and axis. ICGx1
       gains 226.274 ps, and its read there is -0.0063.
     - ``flow`` unit tests ``read_miss_with_no_wire_gains_the_other_axis``,
       ``read_miss_off_both_axes_takes_the_nearer_candidate``,
       ``third_gain_on_one_axis_lists_the_arc`` and
       ``gained_index_adds_both_centres``; ``tests/liberty_gained.rs``
       (OpenSTA reads a gained index with no warning); ICGx1 in
       ``cravel_tt_static_nbti``.
   * - S5
     - The measured alpha was checked only when both shifts are positive, so
       a profile with one zero shift listed no ratio at all, even a NaN.
     - medium
     - Fixed. The ratio is checked under every profile with a shift, on
       every edge whose logic path slows by more than the half-step
       tolerance. Below it the report gives the ratio as undefined with
       that reason, and a ratio that cannot be computed fails the build.
     - ``verify`` unit tests ``one_zero_shift_checks_the_edge_that_slows``
       and ``measured_ratio_only_where_the_logic_path_slows``.
   * - P1
     - The time bound of an edge window may close before the output edge
       ends: the ICGx1 CLK->GCLK rise at (5 ps, 46.08 fF) crosses 90 % at
       529 ps when aged, past a bound taken with a 3 kohm drive.
     - high
     - None needed as built. The drive value of ICGx1 is 5 kohm, so the
       bound there is 847 ps, and the far-end switch closes the window
       first. A crossing past the bound fails its pass by name, so an early
       close cannot pass unseen.
     - ``measure`` unit test ``crossing_inside_its_paced_window``;
       ``make all`` under every profile with no crossing outside its window.
   * - P2
     - The comparison with the fixed step covered the fresh tables with no
       wire alone, so a fault common to the method and the direct aged runs
       under the new control would cancel in the derate check.
     - high
     - Fixed. ``check-control`` also compares the fresh delays of every
       wire length at the half-step points and every aged delay simulated
       under ``eol_bti`` by both builds with the ``.ci/run`` build of
       3c6de31, on the three CI cells.
     - ``agreement`` unit test
       ``derate_rows_compare_fresh_wire_tables_and_shared_aged_points``;
       ``make check-control`` in CI.
   * - P3
     - A CI time scaled by the machine's bench of the new control would be
       inflated about twofold, because that bench measures a cheaper pass
       than the 2.08 s of the fixed step.
     - high
     - Fixed. The scale is 2.08 s over the bench of 6ad5cc7 on the same
       machine.
     - Characterisation document, section 4.5.
   * - P4
     - The constraint probes of the next release were priced at the fast
       machine's pass time, and their step control is not stated.
     - medium
     - Open, for the constraint issues. Their probes are counted in the
       ledger, and their cost enters the scaled CI time.
     - None yet.
   * - P5
     - The pass check failed only on counts above the list, so a stage or
       fault copy that lost the ledger passed.
     - medium
     - Fixed. A listed stage and purpose with no pass fails, and
       ``make test`` empties the ledger first. A count below the list stays
       a note, because the two processes of ``check-concurrent`` race for
       the same passes.
     - ``ledger`` unit test ``listed_purpose_with_no_pass_fails``.
   * - P6
     - With JOBS = 2 and three lanes, JOBS / LANES would be zero, which
       rayon reads as its default thread count.
     - medium
     - Moot. The lanes are taken out, because two profiles of one cell in
       two lanes both simulate the fresh verification passes they share,
       which makes the pass count depend on timing (characterisation
       document, section 4.5). Cells run one after another with every
       worker, as before.
     - None.
   * - P7
     - The half-step twin does not halve the input pacers.
     - low
     - Kept and stated in the characterisation document, section 2.4. The
       input pacers serve convergence, and every measured crossing must lie
       in an edge window, whose step the twin halves.
     - ``flow`` unit test ``half_step_twin_halves_the_step_alone``.
   * - P8
     - The pass hash might miss the new inputs of the step control.
     - low
     - None needed as built. ``intrinsic_ps`` enters through the timeline,
       the pacer constants through the deck identity and ``trtol`` through
       the template text.
     - ``deck`` unit test
       ``settle_twin_hashes_apart_and_normal_passes_keep_their_hash``.
   * - G1
     - Predicted grid points of load columns 2 and 4 off the middle row
       stayed unscored.
     - medium
     - The set scores every grid point.
     - ``flow`` unit test ``verification_set_reaches_every_interval``.
   * - G2
     - A stale invariant row (1.0397 at 50 um, worst 1.0579 at 25 um) passed
       the key-only misses check.
     - medium
     - The check compares the row's figure and length with the worst line.
     - ``verify`` tests ``invariant_row_*``.
