Design review
=============

This table holds the findings of the architecture's design review, R1 to R14, each with its failing case, severity, fix and the test or run that covers it. The failing cases and severities are those given in *Design review of the architecture*, and the fixes are now part of the architecture. The table also holds the cases S1 to S5 of a second reading of the plan, the findings W1 to W6 of the review of the wire corners, X1 to X5 of the review of shielded lines and the glitch deck, L1 to L5 of the review of the Liberty and timed paths, V1 to V7 of the review of the Liberty and the timed paths from a clean clone, N1 and N4 of the review of the configurations, G1 to G3 of the review of the glitch definitions, F1 to F8 of the review of the transient and the glitch bench, and the findings P1 to P33 of the work itself, which depart from the architecture where their rows say so.

The last column states what is built now: the crate, the field solver on the nominal stack of li1 and met1 to met5, the wire corners by the tech file's ratios, the Magic reference for singles, pairs and three-line sections, the generated support tables, the capacitance bench under signoff and two planted faults, the coupled line with its reduction, SPEF and SPICE writers, the linear transient core, the paths bench, the device tables of five cells and the playback bench, and the Liberty of the timed paths' kit cells with the Yosys mapping. A part that is not built yet is named by its row in signoff/pending.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the permittivities fitted only to area and overlap capacitance, Cc of a met1 pair at minimum spacing came out 21 to 34% above Magic (39% at hrhc, up to 44% on met3). The medians missed on met2 and met3 at tt and on li1, met3 and met4 at ff, and the sign of the error changed from one variant to another.
     - high
     - The lateral permittivity of every in-layer band is fitted to the variant's ``defaultsidewall`` at minimum width and 1.5 times minimum spacing, which is not a point of the capacitance sample.
     - The capacitance bench at tt, ss and ff and the test ``lateral_fit_point_is_not_in_the_sample`` in tests/stack.rs. The fit is now made on the nominal variant only and the corners scale its matrix (W1 to W5). li1, met1 and met4 pass both gates at every corner, and met2, met3 and met5 stand as ``miss:`` rows (doc/capacitance.rst, study at commit 731c2d4).
   * - R2
     - A single median over Cc and Cg together stayed at 5.5% for met1 at ss even with every Cc multiplied by 1000, and it passed while Cc at hrhc was 1.3 to 1.9 times the Magic value.
     - high
     - Every layer and corner has two gates, the median error of Cc and the median error of Cg, each at most 10%.
     - The bench prints both medians for every sample layer on standard error, and those of each supported layer as figures. The spec rows ``cap_coupling_LAYER`` and ``cap_ground_LAYER`` judge li1, met1 and met4 at tt, ss and ff. coupling_x1000 is caught by ``spec:cap_coupling_met1``.
   * - R3
     - C11 stood for the Maxwell diagonal in one place and for the ground term in another. Read as the diagonal, the met1 pair's value was 284% above the VSUBS capacitance from Magic.
     - medium
     - Cg, Cc and Ct are defined once and keep one meaning throughout, and Magic's VSUBS capacitance is compared with Cg only.
     - The test ``pair_ground_equals_total_less_coupling`` in tests/field.rs.
   * - R4
     - With the region reaching D = 4H, the Cg of a single met1 line was 3.7% below its value at D = 32H, which was enough to decide whether met2 passed at tt.
     - medium
     - D defaults to 16H, and doubling D must move every matrix entry by less than 0.5% on the extreme sections of the sample.
     - The test ``doubling_region_moves_extreme_pairs_less_than_half_percent`` in tests/field.rs on the li1, met1 and met5 pairs at minimum and four times minimum width and spacing, and the convergence study (doc/convergence.md). The default is now 32H (P10).
   * - R5
     - With steps of H/10 below the conductors and W/8 and S/8 across them, Cc of the met1 minimum pair was 10.6% above the extrapolated value, at an observed order of 1.4.
     - high
     - Within one spacing of any conductor, steps are at most min(W,S)/16 in both axes, and halving every step must move every matrix entry by less than 1%.
     - The test ``halving_steps_moves_extreme_pairs_less_than_one_percent`` in tests/field.rs on the li1, met1 and met5 pairs at minimum and four times minimum width and spacing, on the nominal stack, on which every corner is solved, and the convergence study (doc/convergence.md), which gives the observed order and the default mesh against the extrapolated value.
   * - R6
     - Under coupling_x1000 and gauss_missing_sidewall the matrix broke its balance and symmetry checks, so the bench would have stopped before printing a figure. signoff counts such a crash as no catch.
     - high
     - The bench prints the worst balance and asymmetry as figures instead of refusing the matrix. gauss_missing_sidewall fails ``spec:cap_balance`` and coupling_x1000 fails ``spec:cap_coupling_met1``, each by value.
     - The two ``[[fault]]`` entries in signoff/anrc.toml, caught by value in ``signoff run``: gauss_missing_sidewall by ``spec:cap_balance`` and coupling_x1000 by ``spec:cap_coupling_met1``. The bench prints ``worst_balance_ppm`` and ``worst_asymmetry_ppm`` instead of refusing. The glitch bench likewise prints every figure before it ends (G3, P32), and the ``[[fault]]`` aggressor_edge_swapped in signoff/anrc_devices.toml is caught by ``spec:glitch_peak`` by value.
   * - R7
     - The swapped-edge run drove the receiver input to -0.77 V at tt (-0.82 V at ff) and a victim held high to 2.55 V. Both lie outside tables spanning -0.3 to 1.3 VDD, so the fault would have ended in an error.
     - high
     - The tables span -VDD to 2 VDD, which no coupled node can leave. The peak is read upward for a victim held low and downward for a victim held high.
     - The device tables span -VDD to 2·VDD in 109 points (doc/devices.rst), which ``deck_has_a_title_one_thread_and_the_grid`` in tests/devices.rs checks, and a query outside the span is an error (``queries_past_the_span_fail`` in tests/interp.rs). The test ``swapped_edges_stay_inside_the_tables`` in tests/glitch.rs runs the sample's swap victim, glitch_met1_1200_two_2x at 350 ps, with its aggressor edges mirrored at tt, ss and ff in both states: every node stays inside the span, and the signed peak falls to 1.9 to 3.4 mV against 271 to 1361 mV unswapped. The ``[[fault]]`` aggressor_edge_swapped in signoff/anrc_devices.toml is caught by ``spec:glitch_peak``.
   * - R8
     - A bench found as ``anrc`` on PATH ran the unpatched program in a fault's copy, so three of the faults could not fail.
     - high
     - Benches run ``target/release/anrc``, and every ``[[fault]]`` has ``build = "cargo build --release"``. The CI budget includes the rebuilds.
     - The faults check of ``signoff run``. The bench command is ``target/release/anrc``, and every ``[[fault]]`` has ``build = "cargo build --release"``.
   * - R9
     - OpenSTA treats every coupling capacitor as grounded, while an aggressor held by a buf_1 bounced and moved the victim's fall delay by 16% (held low) and 50% (held high) on a 500 um met2 wire.
     - high
     - The ngspice deck of a timed path holds every aggressor node at an ideal DC rail, as STA assumes. Aggressor bounce is left to the glitch part.
     - The paths bench, judged by ``spec:path_delay`` at tt, ss and ff in ``signoff run signoff/anrc.toml`` and run by ``anrc study paths`` (P13). Its deck holds every aggressor node at 0 V, internal nodes by their flattened names, and the test ``held_path_matches_a_hand_written_deck`` in tests/path_spice.rs agrees with a deck whose coupling capacitors go to ground within 1 ps, where dropping the holds on the internal nodes moves the delay by 3 ps.
   * - R10
     - A time step of one twentieth of the PWL edge put a propagated peak 18.6 mV off, and 9 mV off in other cases.
     - high
     - The step is at most the smallest of the case maximum, one hundredth of the edge and 2 ps. A test halves it and requires every figure to move by less than a tenth of its bound.
     - The test ``halving_the_step_moves_every_figure_by_a_tenth_of_its_bound`` in tests/glitch.rs halves the step on every supported case of the glitch sample at tt in both states and holds peak and propagated peak to 1.5 mV and width and propagated delay to a tenth of their ratio bound. The step rule is ``largest_step`` in src/transient/mod.rs.
   * - R11
     - Choosing K on the 200-segment line with a dense LU took 8 to 29 s a run (6.7 ms per LU at 400 nodes, 23.9 ms at 610).
     - medium
     - The linear network is factorised with a banded or sparse LU, Newton works on the cell nodes through the Schur complement, and K is cached by net and corner. The CI budget gives every step its own line and a total.
     - The linear core orders the network by reverse Cuthill-McKee and factorises it with a banded LU, once a step size. The test ``two_aggressor_line_of_200_segments`` in tests/transient.rs prints its run time (606 unknowns, a band of 6, 2500 steps in 53.9 ms at commit 398ea16) and checks the band. K is cached by net, corner, supply and slew. Newton works on the cells' nodes through the Schur complement (src/transient/newton.rs). The glitch bench prints each case's anrc and ngspice run times and their ratio, and doc/transient.rst gives them per corner: 55 to 75 ms a case deck in anrc against 701 to 796 ms for ngspice's whole process, a ratio of 11 to 13, which falls to about 1 with anrc's K search on a first run, 657 to 709 ms a run (``anrc study glitch`` at commit 15e709f, F2). The K of a glitch case is cached with the device tables' key, so a later run skips the search. The aim of 1000 times is not reached. ngspice is held to the same largest step, so both take about as many steps (12,836 and 12,823 on glitch_met1_2000_two held high at tt), and the ratio is that of the cost of a step. Half of anrc's time goes into the bicubic sums of the tables and the dense Newton system.
   * - R12
     - At w = 20 ps the receiver's output does not flip even at h = VDD (output minimum 1.15 V at tt, 1.27 V at ss). The bisection then returns VDD(1 - 2^-14), and both solvers agree on a value that is not a threshold.
     - medium
     - h = VDD is simulated first. A point that does not flip there is recorded as no flip up to VDD and compared on propagated peak and on agreement about flipping, and interpolation runs only between widths that flip.
     - Not built yet (``brief:reject``).
   * - R13
     - A pending row under a project key (``brief:reject``) left signoff at SIGNOFF PASS while the rejection curve was not built.
     - medium
     - The rule is kept, with its reason. An accuracy row arrives with its part and does not stand pending, so unbuilt parts are listed as project rows, which signoff ignores. .ci/run prints both kinds of row with their counts, and no release is cut while any row stands.
     - .ci/run prints signoff/pending whole with a count of each kind of row.
   * - R14
     - met5 has no layer above it, so neither its band nor the region above it had an equation.
     - medium
     - The band of met5 takes its lateral sidewall fit in both directions, and the region above takes the permittivity of the met4 to met5 gap. The met5 gates measure the effect.
     - The band is closed as the fix says (src/stack/mod.rs). The met5 gates measure the effect: met5's Cg median is 10.64% at ff, so met5 stands as ``miss:met5`` (study at commit 731c2d4).

Second reading
--------------

The five cases of issue 8 are listed as S1 to S5. These cases came from a reading of the plan and the specification, and nothing was simulated for them yet because their parts are not built, so each stands as a rule of its part's description and as a pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - K is cached by net and corner, but the slew belongs to the case. A met1 victim with a strong driver, a wire RC of 180 ps, Cc = Cg and a low-resistance aggressor at 1.8 V gets K = 1 from a 1.8 ns aggressor edge. A later case on the same net with a 90 ps edge reuses K = 1 and gives a far-end peak of 0.57 V, while the distributed line gives 0.63 V, so the noise is 60 mV low against a 15 mV bound. ngspice runs the same reduced subcircuit, so ``worst_peak_error_mv`` stays near zero and the row passes.
     - high
     - K is chosen at the case's own slew, and the slew is part of the cache key. The ngspice side of the glitch bench runs on the 200-segment line.
     - The tests ``k_grows_when_the_slew_falls`` (a 1.8 ns and a 90 ps edge on one net) and ``two_slews_of_one_net_never_share_a_cache_entry`` in tests/line.rs. The glitch bench runs every case on the 200-segment line in ngspice, and ``spec:glitch_reduction`` holds the reduced deck's peak to it within 5 mV at every corner: 1.97, 1.81 and 1.55 mV at tt, ss and ff, and the project's ``spec:glitch_reduction_propagated`` holds the propagated peak to 1.88, 1.96 and 1.98 mV (``anrc study glitch`` at commit 15e709f, P29, F1).
   * - S2
     - The reject bench prints only ``worst_threshold_error_mv``. If ngspice flips at h\* = 1.5 V at 50 ps while anrc finds no flip up to 1.8 V, that point has no threshold error, the worst value comes from the other widths (8 mV, for example) and the row passes. An error in propagated peak at points where neither side flips is held to no row either.
     - high
     - The reject bench prints two more figures with spec rows, the number of points where anrc and ngspice disagree on flipping (max 0) and the worst propagated-peak error at no-flip points (max 15 mV).
     - Not built yet. The rule is carried by ``brief:reject-flip-agreement``.
   * - S3
     - The verdict assumes a triangular pulse. For a receiver that starts to switch at 0.7 V, a triangle of 0.9 V and 100 ps stays above 0.7 V for 44 ps, so h\*(100 ps) exceeds 0.9 V. Two aggressors with drv_x4 and drv_x1 drivers peak one after the other and give a nearly flat-topped glitch of the same 0.9 V and 100 ps. It stays above 0.7 V for almost 100 ps and can take the output across VDD/2, yet anrc reports it rejected.
     - high
     - A glitch is rejected only if the receiver's output in the case's own transient also stays short of VDD/2. The glitch bench compares that verdict with ngspice.
     - Not built yet. The rule is carried by ``brief:verdict-transient``.
   * - S4
     - A receiver does not flip at 20 and 50 ps and flips at 100 ps with h\* = 1.2 V. A glitch of 70 ps and 0.1 V is reported as not rejected, because 70 ps is wider than the widest no-flip point. If 20 ps flips, every glitch narrower than 20 ps fails in the same way, and above 1000 ps the rule gives no threshold.
     - medium
     - Below the narrowest flipping width and outside the no-flip range, the h\* of that width is the threshold. Above 1000 ps, the receiver's static threshold is used.
     - Not built yet. The rule is carried by ``brief:reject-width-range``.
   * - S5
     - The receiver inverts, but the propagated delay runs from the input's rising half-peak crossing to the output's crossing in the same sense. With the victim held low, the input rises through half peak at 100 ps and the output dips at 120 ps and recovers at 200 ps, so the delay reads 100 ps instead of 20 ps. With the victim held high it reads -60 ps.
     - medium
     - The propagated delay runs from the input's first half-peak crossing away from its quiet level to the output's first half-peak crossing away from its own quiet level, for both victim states.
     - The figures of src/glitch/measure.rs, with delays worked by hand in both states in ``triangles_in_both_states`` (tests/glitch_measure.rs), judged by ``spec:glitch_propagated_delay`` at every corner.

Findings of the work
--------------------

These were found while the field part was built and measured, or by a fresh review of the change. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the lateral fit, met1's median Cc error against Magic is 15.2% at ss, above the 10% gate, while tt (8.4%) and ff (5.6%) pass and every Cg median is below 5% (doc/capacitance.rst, commit a5d1071). Magic's sidewall rule does not depend on width, while the field solution's Cc grows with width, and at ss met1's fitted lateral permittivity (1.53) is far below that of the gaps above and below it (8.26 and 9.54), so the growth is strongest there. The signed Cc errors at ss run from +0.9% on the minimum pair to +37.0% on the four-times pair.
     - high
     - Reported as it was measured, then resolved by the change of the Stack section (W1 to W6): the field is solved on the nominal stack and a corner scales each term by the tech file's ratio. met1's Cc median is now 8.50% at every corner and its Cg median 7.35% tt, 9.52% ss and 6.31% ff (study at commit 731c2d4), so met1 is supported and ``miss:met1`` is gone. The per-variant medians of all six layers are kept in doc/capacitance.rst as the reason for the change.
     - The spec rows ``cap_coupling_met1`` and ``cap_ground_met1`` at tt, ss and ff.
   * - P2
     - No lateral permittivity between 1 and 10 reproduces the tech file's sidewall value at the fit point for met5 at (hrhc) and (lrlc) and for li1 at (lrlc). Under the rule that every permittivity must lie between 1 and 10 or the stack is refused, met1 would have been refused at ss and ff because of met5.
     - high
     - The fit brackets its root in 1 to 10 (regula falsi). A layer with no root takes the bound nearer to its target and records its residual. Since W1 it refuses nothing, and since the fit is made on the nominal variant only, every layer has a root (``anrc stack`` at commit 731c2d4). A band outside 1 to 10 still refuses the stack. The review's figures on li1 at ff and met5 at ss came from a scratch program that is not kept, and they concern the per-variant bands, which are gone.
     - The test ``layers_without_a_root_take_the_nearer_bound_and_are_not_refused`` in tests/stack.rs, on met1 with its sidewall rule scaled far above and far below what 1 to 10 can give.
   * - P3
     - At ss, halving every mesh step moved Cc of the met1 pair at four times minimum width and spacing from 73.81 to 72.93 aF/um (-1.19%), beyond the 1% bound. This is what ``anrc cap tests/cases/sections/met1_pair_4x.toml --corner ss --allow-unsupported`` printed at commit a2d3aef, without and with ``--halvings 1``. The fine step of 0.035 um left only ten cells across met1's 0.36 um thickness, next to the high permittivity contrast of P1.
     - medium
     - The fine step is min(W, S, T)/16, where T is the smallest conductor thickness, which is within the Mesh section's limit of min(W,S)/16. At commit 75c644e the same commands move Cc by -0.73% on that pair and by -0.79% on tests/cases/sections/met1_pair.toml, and met1_pair_4x_region32.toml (D doubled) moves no entry by more than 0.29% at ss.
     - The tests ``halving_steps_moves_extreme_pairs_less_than_one_percent`` and ``doubling_region_moves_extreme_pairs_less_than_half_percent`` in tests/field.rs, on the li1, met1 and met5 minimum and four-times pairs of the nominal stack. The ss figures of this row belong to the per-variant bands, which are gone.
   * - P4
     - The cached lateral fit was keyed by the tech file, the LEF, the variant and a revision string, so a change of the mesh or solver reused a fit made by other code.
     - medium
     - The key also holds the text of the sources that decide the fit (src/field/fit.rs, mesh.rs, solve.rs, section.rs and src/stack/mod.rs).
     - A fault that patches the solver refits in its own copy, as the gauss_missing_sidewall run of ``signoff run`` does.
   * - P5
     - Touching conductors whose edges differed by rounding (a line from 0.7 um with width 0.1 um beside one from 0.8 um) passed as a gap of 1e-16 um, and the mesh then ran without end.
     - medium
     - Conductors closer than 1 nm are refused as touching, and an axis that would need more than 20000 lines is refused.
     - The tests ``touching_conductors_with_rounded_edges_are_refused``, ``gap_just_below_a_nanometre_is_touching`` and ``mesh_past_its_line_limit_is_refused`` in tests/field.rs.
   * - P6
     - A free node with no coupling to any neighbour gave an infinite pivot in the incomplete Cholesky preconditioner, and the conjugate gradient ran to its count limit on NaN before it reported an error.
     - low
     - A pivot that is not positive and finite, or a breakdown of the iteration, stops the solve with an error that names the node or the iteration. The preconditioner is the modified incomplete Cholesky factor of the five-point stencil, which the review's scratch program (not kept) compared with a dense LU solve to 2.8e-10 in potential.
     - The test ``isolated_free_node_is_an_error`` in tests/field.rs.
   * - P7
     - ``anrc cap --allow-unsupported`` wrote the refusal only to standard output, where a script could miss it, and printed it once per conductor.
     - low
     - The refusal is printed once per layer and corner, on standard error as well, and the flag exists on ``cap`` only.
     - The test ``unsupported_layer_is_refused_unless_allowed`` in tests/cli.rs, on a met2 pair while met2 stands as a miss.
   * - P8
     - signoff runs its ``rebuilt`` check before the benches. In a scratch configuration whose only writer of build/support was a bench, the rebuilt check failed with "there is no file build/support/capacitance_*.csv" while the bench then wrote all three tables. On a clean clone the support tables would never have been compared.
     - medium
     - .ci/run runs ``target/release/anrc bench capacitance --corner C`` at tt, ss and ff before ``signoff run``, each writing its corner's table under build/support, and stops with the log's tail when one fails. signoff's own bench runs then repeat the sample with Magic cached.
     - .ci/run and the ``rebuilt`` check of ``signoff run``, 3 of 3 items.
   * - P9
     - Two workers that missed the same Magic cache entry at once shared the run folder build/runs/magic/KEY, and the second cleared it while the first was running, so the first found no netlist. It was seen on a clean clone in CI, where two tests extracted the met1 minimum pair side by side.
     - medium
     - Each Magic run takes a folder of its own (the key, the process and a counter), and the result is stored by rename as before.
     - The test ``workers_that_miss_the_same_entry_both_extract`` in tests/magic.rs, which removes the entry and extracts one section from four threads. It failed three times in three with the shared folder.
   * - P10
     - With the region at D = 16H, doubling it moved Cc of the met5 pair at four times minimum width and spacing (6.4 um lines 6.4 um apart) from 28.442 to 28.213 aF/um, by 0.81%, past the 0.5% bound. At 64H and 128H it was 28.147 and 28.129 aF/um, so the step from 32H to 64H is 0.23%. These are the Cc printed by ``target/release/anrc cap tests/cases/sections/met5_pair_4x_dNh.toml --corner tt --allow-unsupported`` for N = 16, 32, 64 and 128 at commit 731c2d4.
     - medium
     - D defaults to 32H, as the Convergence section allows when the measurement says so. Every figure of the capacitance study was made again with it.
     - The test ``doubling_region_moves_extreme_pairs_less_than_half_percent`` in tests/field.rs and the region tables of doc/convergence.md.
   * - P11
     - Threads of one process that stored the same cache key at once wrote one temporary file, and all but the first failed to rename it. It was seen when tests that fit the stack ran side by side.
     - medium
     - Each write takes a temporary name of its own (the process and a counter) before the rename.
     - The test ``threads_storing_one_key_all_succeed`` in tests/cache.rs.
   * - P12
     - A sloped side staircased through the nodes on or inside the outline lies wholly inside it. At 60 degrees the cells inside the staircase held 3.5% less area than the drawn trapezoid, and the staircase dropped the column of nodes on the bottom corner's grid line above the first row.
     - medium
     - A node belongs to a sloped conductor when its control volume reaches inside the outline at the node's height, so the staircase straddles the side. Rectangles keep the rule of nodes on or inside.
     - The tests ``staircased_area_lies_within_two_percent_of_the_drawn_area`` (60, 80, 95 and 100 degrees) and ``trapezoid_at_ninety_degrees_is_the_rectangle`` (89.99 degrees within 1% of the rectangle) in tests/shapes.rs.
   * - P13
     - The kit's Liberty misses transistor-level ngspice, with signoff's extracted buffers and models (libs.tech/combined), by more than 10% on the buffers alone. On met1_2_one, a 2 um wire, OpenSTA is -6.4% and -8.5% at tt, +12.6% and +10.2% at ss and -17.5% and -20.5% at ff (rising and falling), and every net's error moves by about as much from corner to corner. A fresh review found, with decks outside the repository, that the Liberty follows libs.tech/ngspice's models more closely (buf_1 and buf_4 alone within about 9% at every corner, met1_2_one within 6%), but that buf_8's tables miss its own netlist by 8% to 32% under both model sets.
     - high
     - The paths are timed on the project's own Liberty of the extracted cells (section Liberty and timed paths), and the kit's Liberty is reported beside it, never gated. The ``miss:paths-CORNER`` rows are gone, and the spec row ``path_delay`` judges the bench at tt, ss and ff.
     - ``spec:path_delay`` in ``signoff run signoff/anrc.toml`` at tt, ss and ff, ``target/release/anrc study paths`` and its tables in doc/line.rst, which show the own and the kit's errors side by side, and the tests ``timed_paths_within_ten_percent_at_tt`` and its ss and ff siblings in tests/paths.rs, which run in CI and pass.
   * - P14
     - The step rule counted a flat PWL hold as an edge, so a 20 ps hold before a 167 ps ramp forced 0.2 ps steps, and choosing K for a 2 mm met4 net took 20 s.
     - medium
     - An edge is a PWL interval over which the value changes.
     - The test ``a_flat_hold_is_no_edge`` in tests/transient.rs.
   * - P15
     - A buf_1 driving a 1 mm met1 wire (175 fF against a ``max_capacitance`` of 130 fF at tt and 81 fF at ss) put OpenSTA outside its tables, and the path missed by 15% to 23%.
     - medium
     - A net's driver is chosen within its ``max_capacitance`` at every corner, and the paths bench fails a path on which OpenSTA reports a ``max_capacitance`` or ``max_slew`` violation with the project's Liberty. With the kit's Liberty such a path is named in the kit's column and not gated (V1).
     - The tests ``a_driver_past_its_max_capacitance_fails_the_path``, ``parser_reads_each_violation`` and ``a_load_just_past_the_last_index_fails_naming_net_cell_and_load`` in tests/sta.rs.
   * - P16
     - OpenSTA refuses a SPEF whose header lacks any of its lines (``*DATE`` to ``*L_UNIT``) with a syntax error, and it keeps silent on an RC tree with a resistor missing, whose far part is then cut off from the driver.
     - medium
     - The writer writes every header line, and the ladder is built by one routine that joins every node of a wire in series.
     - The paths bench reads every SPEF in OpenSTA and fails on any Warning or Error line. ``spef_and_subcircuit_hold_cc_and_cg_times_length`` in tests/line.rs checks each wire's R·L, Cg·L and Cc·L.
   * - P17
     - With the arnoldi delay calculator the worst whole-path error at tt was 9.96%, under the bound, while OpenSTA's wire share missed ngspice's by 37 ps on met1_1000_one falling and 20 ps on li1_200_two. The pass rested on errors of opposite sign in buf_1's tables and in buf_4's and buf_8's, so it said nothing of the SPEF. A fresh review found it.
     - high
     - The default calculator (dmp_ceff_elmore) is kept, whose wire share lies within 15 ps of ngspice's on every net at tt, and each path's wire share is reported beside its whole-path error.
     - The wire-share table of doc/line.rst and ``the_lumped_wire_keeps_every_capacitor_to_ground`` in tests/line.rs.
   * - P18
     - ngspice's ``table2D`` code model crashed on a table with fewer than 4 points along its second axis, and it holds its last output without a word when a query leaves the span.
     - medium
     - The model writer refuses a table that small, and the model files set ``verbose=1`` so that the bench fails on any "exceeds table limits" message, naming the cell, the table and the voltage.
     - The tests ``a_table_too_small_for_table2d_is_refused`` and ``a_query_outside_the_table_fails`` in tests/playback.rs.
   * - P19
     - Anchoring each charge row at the grid's first point (V_out = -VDD) made dQ_out/dV_in 50% low inside the rails in a trial that is not kept, because the output charge far outside the rails depends on the path taken where the drain junctions conduct (two paths differed by 1.4 fC in 5 fC).
     - high
     - The rows are tied together at mid-rail, where the charge is path-independent, and Q = 0 at (VDD/2, VDD/2).
     - ``capacitances_match_small_signal`` in tests/devices.rs (within 2% of ngspice's small-signal capacitances).
   * - P20
     - The device cache key left out the .spiceinit that ngspice reads, while signoff's sets ``ngbehavior=hsa`` and moved a delay by up to 2% in a trial run that is not kept, so tables made under one setting could serve the other. Only a trailing space in signoff's header kept them apart.
     - medium
     - The key also holds the .spiceinit in SPICE_USERINIT_DIR, or else in HOME.
     - ``cache_key_follows_deck_files_and_version`` in tests/devices.rs.
   * - P21
     - A table read back from the cache differed from a fresh run by one unit in the last place, because serde_json's default float parsing is not exact.
     - low
     - serde_json's ``float_roundtrip`` feature, so that a cached entry is the run that made it, bit for bit.
     - ``truncated_and_foreign_entries_are_rerun`` in tests/devices.rs, which compares a cached and a fresh table exactly.
   * - P22
     - signoff's liberty check asks every cell of a configuration to be in the declared Liberty. With the Liberty declared in signoff/anrc.toml, the project's driver and receiver cells failed it ("drv_x1 is not in the lib of corner tt"), with and without ``bench`` and ``reason`` on their [[cell]] entries, and rows for them would have left the run at SIGNOFF OPEN.
     - high
     - Departs from the architecture, which has one configuration. The project's cells and the playback bench with its two rows move to signoff/anrc_devices.toml, which keeps ``models.no_liberty``, and .ci/run runs signoff/anrc.toml and signoff/anrc_devices.toml whole and requires SIGNOFF PASS from both. The glitch and reject benches, which use the same cells, belong there.
     - .ci/run's two whole runs, each of which fails CI unless its last line is SIGNOFF PASS.
   * - P23
     - signoff refuses a pending row ``anrc:liberty:ss/present`` for a corner whose ``lib`` is dropped ("nothing fails under the pending row"). The spec rows of signoff/anrc.toml judge ss and ff, so there a corner without a library draws only a note and no failing item. A fresh review found that a configuration with no spec row does fail ``liberty:ss/present`` and takes the row.
     - medium
     - Departs from the architecture's row name. ss and ff stand as the project rows ``miss:liberty-ss`` and ``miss:liberty-ff`` with their kit medians and the command that measured them, and CI prints the medians of every corner on every run.
     - signoff/pending and .ci/run's printout of the reference run's medians.
   * - P24
     - At a slow input ramp the output of inv_1 and nand2_1 (and of buf_8 at ff) crosses half the supply before the input does, so the check at commit 94ef554 that refused a delay that was not positive stopped ``signoff sim signoff/anrc.toml characterise`` at tt, ss and ff.
     - medium
     - A delay may be negative, as in the kit's own tables. A slew must be positive, and every output level must be crossed once an edge.
     - The arcs check of ``signoff run signoff/anrc_corners.toml --only liberty,logic,arcs`` at every corner, which resimulates points of every table.
   * - P25
     - A step of one fortieth of the faster of the input ramp and the output slew gave one buf_1 point 48,221 time points in a first trial run that is not kept, because a fast ramp forced 0.25 ps steps through a window many nanoseconds long.
     - medium
     - The step is one twentieth of the faster output slew, between 0.25 ps and 10 ps, because the input's corners are breakpoints. Since V7 this step is held over each output edge only. In a trial that is not kept, on buf_1 at 16 points from 10 ps to 1.5 ns and 0.5 fF to 130 fF, it stayed within 1.2 ps of a fixed 0.25 ps step.
     - The between-points and grid items of signoff's arcs check at every corner (doc/liberty.rst), whose own runs set their own steps.
   * - P26
     - Splitting both axes at every centre that missed grew buf_8's tables at ff to 14 by 20 (``anrc study liberty`` at commit d2ce456), and the characterisation step of .ci/run at commit f3ee648 took 9.1 minutes on two cores, most of it in buf_8's slow ramps at ff.
     - medium
     - A cell that misses splits the axis along which the table bends most, judged by second differences over three grid points, and both where they bend within a factor of 2 or an axis is too short to tell. Up to four rounds are allowed.
     - The tests ``a_table_that_bends_along_one_axis_splits_only_that_axis`` and ``a_centre_just_past_seven_eighths_of_five_percent_splits_its_cell_and_one_just_short_does_not`` in tests/liberty_grid.rs, and the grid table of doc/liberty.rst.
   * - P27
     - OpenSTA's violation counts and its ``-violators`` report both leave out a load less than 1 fF past ``max_capacitance``, so such a load passed the paths bench.
     - medium
     - sta/path.tcl also reads each check's worst pin, and the bench fails on any violation with the net, the cell and the load named.
     - ``a_load_just_past_the_last_index_fails_naming_net_cell_and_load`` and its transition sibling in tests/sta.rs.
   * - P28
     - With no TERM in the environment, as under ``env -i``, Yosys's ``abc`` pass hung for good: yosys keeps one yosys-abc on a pipe, and its readline never answered. A clean-clone run of .ci/run stopped in tests/map.rs.
     - high
     - ``anrc map`` sets TERM for Yosys.
     - ``the_adder_maps_with_no_terminal_type_in_the_environment`` in tests/map.rs, which removes TERM.
   * - P29
     - K chosen with the drivers as Thevenin resistances left glitch_li1_100_one at 500 ps with one pi section at tt, and ngspice's peak on that deck lay 9.45 mV below its peak on the 200-segment line (victim held high, ``anrc bench glitch --corner tt`` by hand at commit 417dfc2), past the 5 mV of ``spec:glitch_reduction``. The li1 line's 7.5 kohm is comparable with its driver, and the linear model misses the cells' own drive.
     - high
     - For a glitch case K starts from the linear choice and grows until anrc's glitch on the reduced deck, with the cells' tables, lies within 2 mV on the peak and 1% on the width of anrc's glitch on the distributed line, in both victim states. anrc's distributed run agreed with ngspice's within 0.05 mV on that case.
     - The glitch bench's ``worst_reduction_peak_error_mv``: 1.97, 1.81 and 1.55 mV at tt, ss and ff (``anrc study glitch`` at commit 15e709f), with K of 2 on that case. F1 added the propagated peak and delay to the rule.
   * - P30
     - A case deck ran to twelve Elmore constants of its slowest wire, so glitch_met1_2000_two at 500 ps ran to 60 ns in 30,000 steps, and the glitch bench took 2 min 36 s at tt on one core (``anrc bench glitch --corner tt`` by hand at commit 417dfc2).
     - medium
     - The deck runs to five Elmore constants, and the ngspice test of the rendered deck holds its victim within 2% of its glitch at the stop time. That does not hold for every net (F7), and the widths stay defined.
     - The bench at tt in 83 s by hand at commit 84b1923, ``undefined_figures`` 0 at every corner, and ``ngspice_runs_the_rendered_deck_in_both_states`` in tests/glitch_deck.rs.
   * - P31
     - The operating point's backward-Euler walk stopped the run when one Newton iterate left the tables: with the aggressor edges swapped, rx_lvt's output reached -2.68 V in an iterate at tt (the patch applied by hand to the tree just before commit 3e9ebf0, which holds the fix, on a trial net, ``anrc bench glitch --corner tt``), while the settled state lies inside the span.
     - high
     - An iterate outside a table counts as a step that did not converge, so the step is halved. Only a step that leaves the span after every halving fails, with the cell, the terminal and the voltage.
     - ``query_outside_the_tables_names_cell_terminal_and_voltage`` in tests/transient_cells.rs and ``swapped_edges_stay_inside_the_tables`` in tests/glitch.rs.
   * - P32
     - With the aggressor edges swapped, anrc defines no propagated delay of any case that ngspice times, so the worst delay ratio was a worst over nothing, the bench exited non-zero after printing, and signoff would have counted the planted fault as a crash.
     - high
     - Where ngspice defines a width or a delay and anrc defines none of them, that worst is not printed and ``undefined_figures`` counts every one, so both rows fail and the bench exits 0. A worst over a set that ngspice itself leaves empty still stops the bench, after every other figure is printed.
     - ``width_undefined_on_either_side_is_counted``, ``delay_undefined_on_either_side_is_counted`` and ``pickers_refuse_nan_and_empty`` in tests/glitch_measure.rs, and the aggressor_edge_swapped ``[[fault]]`` in ``signoff run signoff/anrc_devices.toml``.
   * - P33
     - At tt, buf_8 cell_rise and nand2_1 cell_fall missed 5% between grid points by 1.07 and 1.02 of the bound (tests/liberty_between.rs at a0b4eed) where cell centres passed.
     - medium
     - Nine points a cell, split past seven eighths of the bound.
     - tests/liberty_between.rs.

Wire corners
------------

The findings of the review of the wire-corner change, given in *Design review of the architecture*, section Wire corners.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A fault that patches a fit source refits in signoff's copy. With the Gauss contour missing the side that faces the other line, the fit's Cc has no root between 1 and 10, the layer would be refused and the bench would drop its figures, which signoff counts as a crash.
     - high
     - The lateral fit never refuses. It takes the nearer bound and records its residual. Support comes from the committed tables alone, and the bench prints balance and asymmetry over every section of every layer.
     - The gauss_missing_sidewall ``[[fault]]``, caught by ``spec:cap_balance`` in ``signoff run``, and the test ``layers_without_a_root_take_the_nearer_bound_and_are_not_refused`` in tests/stack.rs. The bench's balance and asymmetry run over all 108 sections.
   * - W2
     - A ``[[fault]]`` names one failing item, so the rule "cap_coupling_met1 while met1 is supported, cap_balance otherwise" cannot be configured, and an entry could name a row that has no figure.
     - high
     - The entry names ``spec:cap_coupling_met1`` while met1 is supported. A change that moves met1's support edits the entry in the same commit.
     - met1 is supported (support/capacitance_*.csv), and the coupling_x1000 entry names ``spec:cap_coupling_met1``, which ``signoff run`` counts as caught.
   * - W3
     - A count of support mismatches would repeat signoff's ``rebuilt`` check and miss a stale table: a change that moves met2's Cc median from 10.97% to 10.5% leaves every outcome unchanged while the table keeps 10.97%.
     - medium
     - The bench writes its corner's table with the medians rounded to 0.01% under build/support, the study writes the committed copies, and a ``[[rebuilt]]`` entry compares them.
     - The ``rebuilt`` check of ``signoff run`` on the three tables (P8), and the tests of tests/support.rs on a missing, garbled or truncated table and one that lacks a layer or a corner.
   * - W4
     - A Cc ratio taken from (lrlc) at ss moves every met1 Cc by 0.947 (li1 0.930, met3 0.858). With positive tt errors the ss medians fall to 2.6%, 0.2% and 6.1% and pass, so the corner gates do not catch a wrong variant.
     - medium
     - The claim that the gates catch it is dropped. Each layer's Cc ratio at minimum spacing and Cg ratio at minimum width is a hand calculation at ss and ff.
     - The tests ``coupling_ratios_match_the_tech_file_by_hand`` and ``single_line_ground_matches_the_tech_file_by_hand`` in tests/ratio.rs, with the tech file's numbers written into the test for every layer. Each also requires the numbers of the other variant to miss by more than 1e-6.
   * - W5
     - A victim between two aggressors has both fringes shielded, so its Cg scales between the single-line ratio and the area ratio (met1 at ss 1.229 to 1.385), and the sample had no such section.
     - medium
     - The plate part areacap·W scales by the area rule and the rest of the field's Cg by the perimeter rule. The sample holds three-line sections, whose Cc and Cg join the Magic gates.
     - The test ``shielded_line_scales_between_the_single_line_and_the_area_ratio`` in tests/ratio.rs at ss and ff, and the capacitance bench on the 36 three-line sections.
   * - W6
     - The built-in noise example followed whichever layer was supported, so its answer could change silently, and dropping the met2 example swapped a failing case for a passing one.
     - medium
     - The example is fixed on met1 and refused with the reason while met1 is not supported. When the noise job is built, the met2 500 um case stays in tests/cases as a listed miss while met2 is unsupported.
     - Not built yet (``brief:noise``). The stand-in main command, ``anrc cap`` on the built-in met1 minimum pair, follows met1's support, which the test ``built_in_pair_follows_the_support_of_met1`` in tests/cli.rs checks.

Shielded lines and the glitch deck
----------------------------------

The findings of the review given in *Design review of the architecture*, section Shielded lines and the glitch deck.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Keeping the shielded centre line's Cg out of the Magic median after it failed there swaps a failing case for a passing one.
     - high
     - The shielded Cg stays in the median. A layer that misses because of it is a ``miss:`` row with its medians, and its comparison with the Calibre-derived rules is the reason once it is measured.
     - The capacitance bench and the ``miss:met2``, ``miss:met3`` and ``miss:met5`` rows. As the review computed, li1, met1 and met4 pass and met2, met3 and met5 miss (study at commit 731c2d4). The listed misses ``met2_medians_within_ten_percent_at_every_corner`` and its met3 and met5 siblings in tests/capacitance.rs are ignored in CI and fail. Each miss row carries its shielded centre line's Cg in anrc, Magic and the kit's Calibre-derived nominal rules.
   * - X2
     - The Calibre-derived rules do not back anrc in general, hold one width per layer, and their max and min files do not follow Magic's corners.
     - high
     - The rules are a reported second reference, never a reason to drop a value. Only the nominal file at each layer's rules width is like for like.
     - The study's comparison in doc/capacitance.rst (section Second reference and its generated tables), which marks every point other than the nominal file at the rules width as outside the rules, with one DEF a corner and length. The tests of tests/rcx.rs on the DEF writer and the rules' widths, and of tests/spef.rs on the SPEF reader.
   * - X3
     - Nothing bounded the Cg that a victim between two aggressors depends on, and halving anrc's value would pass every row.
     - high
     - The shielded centre line's Cg at minimum spacing is tested against a committed OpenROAD SPEF at each layer's rules width, within 15%.
     - The test ``shielded_centre_line_lies_within_fifteen_percent_of_the_rules`` in tests/rcx.rs against tests/fixtures/rcx/shielded_tt.spef. Every layer passes, the largest error being met2's -11.2% at commit 731c2d4.
   * - X4
     - Running ngspice on the 200-segment line and anrc on the reduced one broke "same decks", and K's 1% tolerance is 18 mV on a 1.8 V glitch.
     - high
     - Both sides run the same reduced deck for the gated figures. K keeps the far-end peak within 2 mV and width and delay within 1%, and the glitch bench holds the reduction's worst peak difference in ngspice to 5 mV.
     - K's rule is built, with the tests ``a_peak_just_past_two_millivolts_takes_the_next_count``, ``width_and_delay_just_past_one_percent_take_the_next_count`` and ``the_cap_is_reported_when_no_count_meets_the_bounds`` in tests/line.rs. anrc and ngspice read the same case deck (decks/glitch.sp, doc/transient.rst), and ``spec:glitch_reduction`` holds ngspice on the reduced deck to ngspice on the 200-segment line within 5 mV (S1).
   * - X5
     - The reject bench listed only the threshold error, so a point that only ngspice flips passed, and the glitch verdicts of anrc and ngspice could differ by construction.
     - medium
     - Spec rows for flip_disagreements (max 0), worst_noflip_peak_error_mv (max 15) and verdict_mismatches (max 0), with ngspice's verdict formed by the same rule.
     - Not built yet (``brief:reject-flip-agreement`` and ``brief:verdict-transient``).

Liberty and timed paths
-----------------------

The findings L1 to L5 of the review given in *Design review of the architecture*, section Liberty and timed paths, and L6 to L14 of a fresh review of the work that built it, which ran signoff on scratch configurations and ngspice on its own decks in a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With only tt declared, lib/ holds one file while three are built, and one ``[[rebuilt]]`` entry over build/lib/*/*.lib failed with "1 files are committed and 2 built" on every clean clone.
     - high
     - One ``[[rebuilt]]`` entry per declared corner, changed in the commit that declares it.
     - signoff/anrc.toml has one entry, lib/anrc_sky130_fd_sc_hd__tt.lib against build/lib/tt/*.lib, and the ``rebuilt`` check of ``signoff run signoff/anrc.toml`` on a clean clone in .ci/run.
   * - L2
     - An undeclared corner's library gated path_delay while signoff judged nothing at that corner, Yosys mapped only declared libraries, and a listed median was never measured again.
     - high
     - Every library file is read by OpenSTA in the paths bench and mapped by Yosys. A second configuration declares all three corners: ``--only liberty,logic,arcs`` gates, ``--only reference`` measures, and CI prints the medians under the pending list.
     - signoff/anrc_corners.toml and its two runs in .ci/run, ``anrc map`` over build/lib/*/*.lib in .ci/run with the tests of tests/map.rs, and ``spec:path_delay`` at tt, ss and ff.
   * - L3
     - Internal power as supply energy less CV² on every edge gave nand2_1 -0.70 fJ against signoff's 0.916 fJ and buf_1 at 130 fF about -406 fJ, and leakage at the default gmin was 54 times the value at gmin 1e-15.
     - medium
     - C_load·V² is subtracted on the rising output only, leakage is taken at gmin 1e-15, and energy, capacitance and leakage are held to 5%, 5% and 10% of a second simulation at one point per cell.
     - ``energy_capacitance_and_leakage_agree_with_a_second_simulation_at_one_point_per_cell`` in tests/liberty_spice.rs (every figure within 0.03% but nand2_1's fall energy, 0.89%, at tt, run with ``--nocapture`` at commit 8e817eb), ``load_and_leakage_energy_by_hand`` in tests/liberty.rs, and the energy and leakage items of signoff's arcs check at every corner.
   * - L4
     - Dropping a missed cell from [library] cells made signoff hand both benches its plain schematic, which runs up to 15% fast, with one line of output to show it.
     - medium
     - A left-out cell stays a [[cell]] with ``parasitics = "c"``, both benches refuse a cell subcircuit with no capacitor, a corner that misses is left out whole, and no cell is dropped to pull a median under its bound.
     - ``the_characterisation_refuses_a_cell_without_capacitors`` in tests/liberty_spice.rs, ``a_subcircuit_with_no_capacitor_is_refused`` in tests/liberty.rs and the capacitor tests of tests/path_spice.rs. No cell misses a check of its own, so none is left out.
   * - L5
     - The kit's ss and ff tables lie 18.0% and 11.5% from the extracted cells under the combined models, so the rows for ss and ff may never clear, and no release can be cut while they stand.
     - medium
     - None. No release is cut while the list holds a row, and the rows carry their measured reason.
     - ``miss:liberty-ss`` and ``miss:liberty-ff`` in signoff/pending (P23), the listed misses ``kit_median_within_ten_percent_at_ss`` and its ff sibling in tests/liberty_study.rs, which are ignored in CI and fail, measured again by ``signoff run signoff/anrc_corners.toml --only reference`` in every CI run, and the corner table of doc/liberty.rst.
   * - L6
     - The lock holds only the configuration named anrc to the locked limits. With its include removed and tt alone declared, signoff/anrc_devices.toml still passed the lock ("its limits are its own"), judged playback at tt only and ended in SIGNOFF PASS.
     - high
     - Every configuration under signoff/ must include signoff/anrc.limits.toml, and its [[corner]] entries may set only name and lib.
     - ``every_configuration_ci_runs_includes_the_locked_limits`` and ``a_configuration_that_escapes_the_locked_limits_fails`` in tests/configuration.rs.
   * - L7
     - The cache key held the code of the runs and the grid but not of the cells' arcs or of the measurement reader. With nand2_1's side input at its controlling level, a rebuilt program found the old entry and wrote the old library.
     - medium
     - The key also holds src/liberty/cells.rs, src/ngspice.rs and each cell's arcs, input states and function.
     - ``the_cache_key_follows_the_code_the_cells_the_decks_and_ngspice`` in tests/liberty_spice.rs.
   * - L8
     - A cell that misses a check of its own, left out of its corner's library and kept as a [[cell]] with ``parasitics = "c"``, fails ``liberty:CELL/tt/present``. With its pending row the run ends in SIGNOFF OPEN, which .ci/run does not accept, while a corner left out whole keeps CI green.
     - medium
     - Open. No cell misses a check of its own, and .ci/run accepts SIGNOFF PASS alone. The first cell that misses turns CI red, and the choice between holding it and accepting such an OPEN is made then.
     - None yet; the closing note of the work names it.
   * - L9
     - Nothing held a corner left out of signoff/anrc.toml to its ``miss:liberty-`` row: deleting the row changed no gate, and a listed median that came under 10% would not have been noticed.
     - medium
     - ``anrc liberty --medians`` prints every corner's median with the figure its row gives, and fails when a left-out corner has no row or a median within the bound, or a declared corner has a row or a median past it.
     - The step after the pending list in .ci/run, and the tests of the ``medians`` group in tests/liberty_study.rs, with medians just within and just past 10% on both sides.
   * - L10
     - The budget's 3 minutes for the Liberty of three corners on two cores was 6.0 minutes at 92f02fd (ff alone 249 s of ngspice, signoff runs two corners at a time), and .ci/run took 31.6 minutes in all.
     - low
     - The measured figures stand in doc/liberty.rst. The characterisation was brought back within its budget (V7), and nine points a cell took it past that budget again (P33, minutes in doc/liberty.rst). The architecture's budget table lies outside the repository and is not changed here.
     - .ci/run's elapsed line, and the run time in doc/liberty.rst.
   * - L11
     - The ``miss:liberty-ss`` and ``-ff`` rows gave the wrong reason for signoff's refusal: a configuration with no spec row fails ``liberty:ss/present`` and takes the row, and only with spec rows that judge ss is the missing library a note.
     - low
     - The rows and doc/liberty.rst give that reason (P23).
     - signoff/pending.
   * - L12
     - The refiner tests grid-cell centres only, while signoff's between-points item need not be a centre. On the libraries of f3ee648 an edge midpoint of ss inv_1 A cell_fall missed by 1.005 times the allowed error. At 92f02fd none of 16316 centres and edge midpoints misses, the worst being 0.998 at a centre of tt nand2_1 A cell_fall.
     - low
     - Open on the grid lines. The refiner judges nine points inside each cell and splits past seven eighths of the bound (P33), but simulates no point on a grid line between grid points, a quarter of a cell from the nearest; there signoff's arcs check alone judges.
     - The arcs check of both signoff runs of .ci/run at every corner.
   * - L13
     - Row R9 still said that no spec row judged the paths, and the rows of the two planted faults to come did not say that their entries need the project's cells and so belong in signoff/anrc_devices.toml.
     - low
     - Both are updated. The architecture, which still names one configuration and the ``anrc:liberty:CORNER/present`` row, lies outside the repository.
     - This table and signoff/pending.
   * - L14
     - Only the top of each table is guarded: a transition under 10 ps or a load under 0.5 fF would be extrapolated in OpenSTA without a word.
     - low
     - Open. No path comes near the bottom: the smallest input transition in the paths' OpenSTA runs is 20 ps and the smallest load 3 fF.
     - None yet; the closing note of the work names it.

Review of the Liberty and the timed paths
-----------------------------------------

A review of the Liberty and the timed paths from a clean clone ran the paths on nets that the project had never seen and read the libraries as a library engineer would. OpenSTA with the project's library stayed within 7.97% of ngspice on every such net that it could time, against up to 25.2% with the kit's Liberty. The cases below did not hold, and each is repaired at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ss, a net whose aggressor buf_4 drives 0.508 pF, past the kit's max_capacitance of 0.3534 pF while its tables reach 1.19 pF, made the paths bench refuse the whole corner, so the gated figure of the project's library was never printed, although that library timed the net within 2.6%. Only the first refused net was named, and every limit was called the last index of the tables.
     - high
     - The kit's Liberty is reported and never gated. A net that it cannot time is named in the kit's column with pin, value and limit, and ``worst_kit_delay_error_pct`` covers the nets it timed. A net refused by the project's library still fails the bench, after every net has been tried, and one message names them all. A limit is called the last index only where it equals the end of the cell's tables in the Liberty that OpenSTA read, and otherwise ``max_capacitance`` or ``max_transition`` with its value. The net met1_2050_one_wide, whose wide aggressor loads its buf_4 with 0.499 pF at ss, joins the paths sample. At ss the kit refuses three of its pins and the project's library times it within 3.44% (``anrc study paths`` at 4bf880a).
     - ``a_net_refused_by_the_kit_only_still_gives_the_gated_figure``, ``every_net_refused_by_the_kit_gives_no_kit_figure_and_no_failure`` and ``timed_paths_within_ten_percent_at_ss_where_the_kit_refuses_the_wide_aggressor`` in tests/paths.rs; ``a_limit_at_the_last_index_says_so``, ``a_limit_inside_the_tables_is_named``, ``every_refused_net_is_named`` and ``the_kit_ends_its_buf_4_tables_past_max_capacitance_at_ss`` in tests/sta.rs; ``spec:path_delay`` at tt, ss and ff in CI.
   * - V2
     - A cache entry that still parsed but held a wrong value (nand2_1 ``cell_rise`` set to -9.99) was written into the library, which mapped with exit 0, and an entry with an empty ``index_1`` panicked in the writer, because a table was used before it was checked.
     - high
     - One check serves fresh and cached tables before anything is written: finite values, one index an arc that holds the kit's starting index, transitions above zero, delays and transitions that do not fall as the load grows, and delays later than the start of the input ramp (-index_1/1.2). A cached entry that fails is removed and the corner characterised again, with a line that says so. A fresh cell that fails stops the run with cell, arc, table and point. The writer refuses a NaN area, capacitance, leakage, supply or temperature, and no write result is dropped.
     - tests/liberty_check.rs: each limit just inside and just past, four planted cache entries (a delay past the bound, a delay that falls with load, an empty index, a NaN) each discarded, and ``a_restricted_run_leaves_the_corner_library_alone_and_recomputes_a_bad_entry``, which plants -9.99 in a real buf_1 entry under ``signoff sim`` and sees it characterised again.
   * - V3
     - ``anrc liberty --cells sky130_fd_sc_hd__buf_1`` wrote a one-cell library over the corner's file, which ``[[rebuilt]]`` and ``anrc map`` read, and ``anrc map`` then failed in ABC.
     - medium
     - A restricted run writes build/cells/CORNER/anrc_sky130_fd_sc_hd__CORNER__CELL.lib, with a library name of its own, outside build/lib/*/*.lib.
     - ``a_restricted_run_leaves_the_corner_library_alone_and_recomputes_a_bad_entry`` in tests/liberty_check.rs, which compares the corner's library byte for byte.
   * - V4
     - The library had no default_max_transition, its output pins had no max_transition, and its header named neither the ngspice version nor the cache key of the run that made it.
     - medium
     - Output pins carry max_transition and the library default_max_transition, each the least last index_1. The header names the command and its corner, ngspice's version line and the cache key, and no commit, so the committed file still equals the one rebuilt.
     - ``the_written_library_reads_in_opensta_and_yosys_without_a_warning`` in tests/liberty.rs and ``limits_take_the_least_last_index_in_either_order`` in tests/liberty_check.rs; signoff's ``liberty`` and ``rebuilt`` checks and the paths bench in CI.
   * - V5
     - Bare ``anrc liberty`` said only that SIGNOFF_CORNER was not set, ``anrc liberty --medians`` without a reference run did not name that run, and ``anrc map`` on a library whose nand2_1 had no function said ``ABC script did not complete successfully``.
     - low
     - Each message names what to run or the cell without a function, as ABC's log does.
     - ``bare_liberty_says_it_runs_under_signoff_sim`` and ``medians_without_a_reference_run_name_the_run_that_comes_first`` in tests/liberty_check.rs, ``a_cell_with_no_function_is_named`` in tests/map.rs.
   * - V6
     - doc/liberty.rst gave one kit median a cell, which hid that the rising outputs of inv_1 and nand2_1 are much slower than the kit's while the falling ones agree, that the adder times 19.7% slower on the project's library than on the kit's with the same netlist at tt (``anrc study liberty`` at 4d51663), that leakage at tt differs from the kit's by up to 3.65 times (inv_1), and that fall_power is mostly negative on inv_1.
     - medium
     - ``anrc study liberty`` also writes the kit comparison by output edge, the adder mapped once and timed on both libraries, leakage by state against the kit's, and the count of negative rise_power and fall_power entries in both libraries.
     - ``the_edge_pickers_take_each_edge_apart_in_either_order_and_a_nan_fails``, ``a_leakage_row_and_the_energy_signs_by_hand``, ``a_garbled_or_missing_leakage_or_power_group_fails_with_the_file_named`` and ``the_kit_times_the_netlist_mapped_with_the_own_library_at_tt`` in tests/liberty_study.rs; the tables of doc/liberty.rst.
   * - V7
     - On two cores the characterisation took about 6 minutes of CI against 2.5 minutes a corner in the budget, mostly buf_8's ramps of up to 5 ns at ff with a step held short over the whole ramp.
     - medium
     - Over each output edge the step stays at most one twentieth of the faster slew, and elsewhere it may grow to a hundredth of the input ramp. Breakpoints from a pulse source on a node of its own hold the short step over a span predicted for each edge from the nearest simulated point. The run reader measures the longest step that ngspice took between the 20% and 80% crossings of each edge and reruns a point whose step was too long or whose edge lay outside its span.
     - tests/liberty_step.rs, which runs ngspice on the breakpoint spans. The libraries of 2431d80 have the grids of those of 59c49a7, with every delay and transition within 0.27 ps, every energy within 0.6% and every leakage within 0.7%. ``taskset -c 0,1 signoff sim signoff/anrc.toml characterise`` with an empty cache took 3 min 22 s at commit 85df21e (ngspice 73.0 s at tt, 93.9 s at ss and 125.3 s at ff), against 6.0 minutes at 92f02fd.

Configurations and the next release
-----------------------------------

The findings N1 and N4 of the review given in *Design review of the architecture*, section Configurations and the next release. N2, N3 and N5 belong to parts that are not built yet (the IHP SG13G2 stack, the pad-side victim and the quasi-3-D correction) and join this table with them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The budget took 3 minutes back from the Liberty characterisation, but signoff runs two corners at a time, so tt then ff at 2.5 minutes each saves 1. rx_hv's curve alone is 210 ngspice runs over 8.85 ns of pulses, about 2 minutes a corner, and the total came to 60 minutes, not 57.
     - high
     - The budget's rows total 60 minutes with no margin, and each issue measures its own steps on two cores. The Magic reference, one process a geometry, is the first place to find time. The grid keeps the kit's index at its own corner, and a net past the kit's own 1.5 ns limit is refused.
     - The characterisation's minutes on two cores in doc/liberty.rst and row V7 (3 min 22 s at commit 85df21e, each corner within its 2.5 minutes), and the elapsed line of .ci/run. The architecture's budget table lies outside the repository and is not changed here.
   * - N4
     - ss and ff miss the kit median and are left out of signoff/anrc.toml, yet the paths bench gates path_delay at ss and ff on those corners' libraries.
     - medium
     - None. The libraries of undeclared corners stay under build/, are never committed, declared or counted as corners covered, and serve the paths only as tables that signoff's arcs check holds to ngspice. The path gate judges the wire and OpenSTA's use of it, and at those corners it is the kit's tables that disagree with the transistors.
     - ``signoff run signoff/anrc_corners.toml --only liberty,logic,arcs`` in every CI run, which must end in SIGNOFF PARTIAL, and the kit medians that CI prints under the pending list.

Glitch definitions
------------------

The findings G1 to G3 of the review given in *Design review of the architecture*, section Glitch definitions. G4 and G5 belong to the verdict and the rejection curve, which are not built yet, and join this table with them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - With a delay gated at VDD/10, ngspice at -186 mV and anrc at -174 mV left one side with a delay and the other without, each side was timed at its own half peak, and a worst over no comparisons could print 0.
     - high
     - ngspice's propagated peak decides whether a delay is compared, both sides are timed at half of it, a figure defined on one side only is counted in ``undefined_figures`` (``spec:glitch_undefined``, max 0), and a worst over a set that ngspice leaves empty is an error.
     - ``compare`` in src/glitch/compare.rs, with ``ngspice_decides_the_floor``, ``delay_undefined_on_either_side_is_counted`` and ``pickers_refuse_nan_and_empty`` in tests/glitch_measure.rs, and the glitch bench at every corner (``undefined_figures`` 0 at tt, ss and ff, ``anrc study glitch`` at commit 2e67ae5).
   * - G2
     - A VDD/10 gate dropped the delay of every li1 case, including one whose output moved 98 mV with delays of 83.0 and 82.2 ps.
     - medium
     - The floor is the larger of 20 mV and three times the output's excursion against the glitch. A case below it is named in the bench's output and the report, and its propagated peak is still judged.
     - ``ngspice_decides_the_floor`` in tests/glitch_measure.rs tests both parts of the floor just above and below. The bench names the cases below the floor on its error stream, and doc/transient.rst marks each one with its floor (eleven of 24 runs at tt).
   * - G3
     - With the aggressor edge swapped, the signed peak of a victim held low is about 0 V and its width has no crossings, so a bench that stopped there would count as a crash.
     - high
     - The bench prints every figure before it ends, an undefined figure is counted in ``undefined_figures``, and ``spec:glitch_peak`` fails by the value of the near-zero peak against ngspice's.
     - The ``[[fault]]`` aggressor_edge_swapped in signoff/anrc_devices.toml, caught by ``spec:glitch_peak`` in ``signoff run``, and P32.

Review of the transient and the glitch bench
--------------------------------------------

A fresh review of the transient solver and the glitch bench read the change and ran 25 nets that the project had never seen at tt, ss and ff, besides the sample, the planted fault and the tests, on commit d6da976. anrc and ngspice agreed within 3 mV on every waveform, and the fault was caught by value with the bench exiting 0. The findings below were repaired or answered in commit 15e709f.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 29 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - K's rule and ``spec:glitch_reduction`` looked only at the receiver's input, and near the receiver's threshold its gain turned an input shortfall of 1.3 to 2.0 mV into 10 to 13 mV on the propagated peak: glitch_li1_300_two at 100 ps held low at tt, ngspice on the reduced deck (K = 10) against the 200-segment line, 1386.0 against 1398.9 mV; a held-out li1 net of 260 um, 13.2 mV off while the bench reported 1.97 mV.
     - medium
     - K with the cells' tables also holds the propagated peak within 2 mV and, above the floor, the propagated delay within 1% of the distributed line, and the bench prints ``worst_reduction_propagated_peak_error_mv``, held by the project's row ``glitch_reduction_propagated`` to 5 mV. K of that case rose to 26.
     - ``reduction_tolerances_at_their_limits`` in tests/glitch_measure.rs, and the new row at every corner: 1.88, 1.96 and 1.98 mV at tt, ss and ff (``anrc study glitch`` at commit 15e709f).
   * - F2
     - The speed ratio left out anrc's K search with the cells' tables, which was not cached and took 1.1 to 1.4 s a case against 0.1 to 0.25 s for the case's two runs.
     - medium
     - The choice is cached by the net, its per-length figures, the corner, the slew, the device tables' key and the deck template. The bench prints the search time, and doc/transient.rst gives the ratio with and without it.
     - doc/transient.rst's run-time table (``anrc study glitch`` at commit 15e709f) and row R11.
   * - F3
     - The glitch K loop's tolerances had no test at their limits, and a case that took the cap was never shown.
     - low
     - The rule is one function, ``reduction_meets``. A capped K is marked in the bench's report, its CSV and doc/transient.rst.
     - ``reduction_tolerances_at_their_limits`` (1.99 and 2.01 mV on both peaks, 0.99 and 1.01% on the width, a late delay) in tests/glitch_measure.rs.
   * - F4
     - A case that anrc could not solve stopped the bench before any figure was printed.
     - low
     - Such a case is named, its eight figures count in ``undefined_figures``, and the bench goes on. A failed ngspice run still stops it.
     - ``the_study_reads_back_what_the_bench_writes`` in tests/glitch_measure.rs reads an unsolved row with its eight figures.
   * - F5
     - ``undefined_figures`` also counts a width or delay that neither side defines, which the specification does not ask.
     - low
     - Kept: such a figure is never compared, and dropping it would skip it silently. It can fail CI only where a figure is missing on both sides.
     - ``width_undefined_on_either_side_is_counted`` in tests/glitch_measure.rs.
   * - F6
     - The study read five columns of the glitch table without checking them, so a garbled value there passed.
     - low
     - Every column is read and checked. ``signoff_tables`` still takes the table that a run wrote whatever signoff's exit status, as the other studies do, because signoff sim also exits non-zero on a missed row.
     - ``the_study_reads_back_what_the_bench_writes`` in tests/glitch_measure.rs.
   * - F7
     - A held-out li1 net of 10 um at a 50 ps slew held low at ss ended its run 0.97 mV from its quiet level after a 19.5 mV peak, 5.0% of it, while P30 claimed 2%. The Elmore constant leaves out the driver's own output capacitance and delay.
     - low
     - None. The width of that case is still defined, and a case whose glitch does not come back through half its peak counts in ``undefined_figures``. P30 now claims 2% only for the net of its test.
     - ``undefined_figures`` 0 at every corner on the sample.
   * - F8
     - Tests were missing for the input peak taken between two bumps, a state missing from the state difference and a receiver input capacitance of zero, and a singular Newton matrix or a non-finite update failed at once without halving. Newton's 1 uV and 1 nA tolerances have no test just inside and just past.
     - low
     - The singular matrix and the non-finite update now halve the step like any other failure. The tolerances are left without a limit test, because no made-up cell lands a Newton update just at them.
     - ``the_larger_of_two_bumps_sets_the_peak`` and ``state_difference_needs_both_states`` in tests/glitch_measure.rs, ``receiver_capacitance_must_be_positive`` in tests/transient_cells.rs.
