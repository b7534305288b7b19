Design review
=============

This table holds the findings of the architecture's design review, R1 to R14, each with its failing case, severity, fix and the test or run that covers it. The failing cases and severities are those given in *Design review of the architecture*, and the fixes are now part of the architecture. The table also holds the cases S1 to S5 of a second reading of the plan.

The last column states what the current change builds, which is the crate, the met1 field solver at the three wire corners, the Magic reference for met1, the capacitance bench under signoff and two planted faults. A part that is not built yet is named by its row in signoff/pending.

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
     - The capacitance bench at tt, ss and ff for met1 (spec rows ``cap_coupling_met1`` and ``cap_ground_met1``) and the test ``lateral_fit_point_is_not_in_the_sample`` in tests/stack.rs. The other layers are not built yet and each stands in signoff/pending as its own row (``brief:li1``, ``brief:met2`` and so on).
   * - R2
     - A single median over Cc and Cg together stayed at 5.5% for met1 at ss even with every Cc multiplied by 1000, and it passed while Cc at hrhc was 1.3 to 1.9 times the Magic value.
     - high
     - Every layer and corner has two gates, the median error of Cc and the median error of Cg, each at most 10%.
     - One spec row each, ``cap_coupling_met1`` and ``cap_ground_met1``. The fault coupling_x1000 fails ``spec:cap_coupling_met1``.
   * - R3
     - C11 stood for the Maxwell diagonal in one place and for the ground term in another. Read as the diagonal, the met1 pair's value was 284% above the VSUBS capacitance from Magic.
     - medium
     - Cg, Cc and Ct are defined once and keep one meaning throughout, and Magic's VSUBS capacitance is compared with Cg only.
     - The test ``pair_ground_equals_total_less_coupling`` in tests/field.rs.
   * - R4
     - With the region reaching D = 4H, the Cg of a single met1 line was 3.7% below its value at D = 32H, which was enough to decide whether met2 passed at tt.
     - medium
     - D defaults to 16H, and doubling D must move every matrix entry by less than 0.5% on the extreme sections of the sample.
     - The test ``doubling_region_moves_met1_pair_less_than_half_percent`` in tests/field.rs on the met1 minimum pair. The convergence study and the li1 and met5 extremes are not built yet (``brief:convergence``).
   * - R5
     - With steps of H/10 below the conductors and W/8 and S/8 across them, Cc of the met1 minimum pair was 10.6% above the extrapolated value, at an observed order of 1.4.
     - high
     - Within one spacing of any conductor, steps are at most min(W,S)/16 in both axes, and halving every step must move every matrix entry by less than 1%.
     - The test ``halving_steps_moves_met1_pair_less_than_one_percent`` in tests/field.rs on the met1 minimum pair. The li1 and met5 extremes wait for those layers.
   * - R6
     - Under coupling_x1000 and gauss_missing_sidewall the matrix broke its balance and symmetry checks, so the bench would have stopped before printing a figure. signoff counts such a crash as no catch.
     - high
     - The bench prints the worst balance and asymmetry as figures instead of refusing the matrix. gauss_missing_sidewall fails ``spec:cap_balance`` and coupling_x1000 fails ``spec:cap_coupling_met1``, each by value.
     - The two ``[[fault]]`` entries in signoff/anrc.toml, gauss_missing_sidewall (fails ``spec:cap_balance``) and coupling_x1000 (fails ``spec:cap_coupling_met1``). The bench prints ``worst_balance_ppm`` and ``worst_asymmetry_ppm`` instead of refusing.
   * - R7
     - The swapped-edge run drove the receiver input to -0.77 V at tt (-0.82 V at ff) and a victim held high to 2.55 V. Both lie outside tables spanning -0.3 to 1.3 VDD, so the fault would have ended in an error.
     - high
     - The tables span -VDD to 2 VDD, which no coupled node can leave. The peak is read upward for a victim held low and downward for a victim held high.
     - Not built yet. The device tables wait in ``brief:devices`` and the fault in ``brief:fault-aggressor_edge_swapped``.
   * - R8
     - A bench found as ``anrc`` on PATH ran the unpatched program in a fault's copy, so three of the faults could not fail.
     - high
     - Benches run ``target/release/anrc``, and every ``[[fault]]`` has ``build = "cargo build --release"``. The CI budget includes the rebuilds.
     - The faults check of ``signoff run``. The bench command is ``target/release/anrc``, and every ``[[fault]]`` has ``build = "cargo build --release"``.
   * - R9
     - OpenSTA treats every coupling capacitor as grounded, while an aggressor held by a buf_1 bounced and moved the victim's fall delay by 16% (held low) and 50% (held high) on a 500 um met2 wire.
     - high
     - The ngspice deck of a timed path holds every aggressor node at an ideal DC rail, as STA assumes. Aggressor bounce is left to the glitch part.
     - Not built yet (``brief:paths``).
   * - R10
     - A time step of one twentieth of the PWL edge put a propagated peak 18.6 mV off, and 9 mV off in other cases.
     - high
     - The step is at most the smallest of the case maximum, one hundredth of the edge and 2 ps. A test halves it and requires every figure to move by less than a tenth of its bound.
     - Not built yet (``brief:transient``).
   * - R11
     - Choosing K on the 200-segment line with a dense LU took 8 to 29 s a run (6.7 ms per LU at 400 nodes, 23.9 ms at 610).
     - medium
     - The linear network is factorised with a banded or sparse LU, Newton works on the cell nodes through the Schur complement, and K is cached by net and corner. The CI budget gives every step its own line and a total.
     - Not built yet (``brief:glitch``).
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
     - Not built yet (``brief:met5``).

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
     - Not built yet. The rule is carried by ``brief:line``.
   * - S2
     - The reject bench prints only ``worst_threshold_error_mv``. If ngspice flips at h\* = 1.5 V at 50 ps while anrc finds no flip up to 1.8 V, that point has no threshold error, the worst value comes from the other widths (8 mV, for example) and the row passes. An error in propagated peak at points where neither side flips is held to no row either.
     - high
     - The reject bench prints two more figures with spec rows, the number of points where anrc and ngspice disagree on flipping (max 0) and the worst propagated-peak error at no-flip points (max 15 mV).
     - Not built yet. The rule is carried by ``brief:reject``.
   * - S3
     - The verdict assumes a triangular pulse. For a receiver that starts to switch at 0.7 V, a triangle of 0.9 V and 100 ps stays above 0.7 V for 44 ps, so h\*(100 ps) exceeds 0.9 V. Two aggressors with drv_x4 and drv_x1 drivers peak one after the other and give a nearly flat-topped glitch of the same 0.9 V and 100 ps. It stays above 0.7 V for almost 100 ps and can take the output across VDD/2, yet anrc reports it rejected.
     - high
     - A glitch is rejected only if the receiver's output in the case's own transient also stays short of VDD/2. The glitch bench compares that verdict with ngspice.
     - Not built yet. The rule is carried by ``brief:noise``.
   * - S4
     - A receiver does not flip at 20 and 50 ps and flips at 100 ps with h\* = 1.2 V. A glitch of 70 ps and 0.1 V is reported as not rejected, because 70 ps is wider than the widest no-flip point. If 20 ps flips, every glitch narrower than 20 ps fails in the same way, and above 1000 ps the rule gives no threshold.
     - medium
     - Below the narrowest flipping width and outside the no-flip range, the h\* of that width is the threshold. Above 1000 ps, the receiver's static threshold is used.
     - Not built yet. The rule is carried by ``brief:reject``.
   * - S5
     - The receiver inverts, but the propagated delay runs from the input's rising half-peak crossing to the output's crossing in the same sense. With the victim held low, the input rises through half peak at 100 ps and the output dips at 120 ps and recovers at 200 ps, so the delay reads 100 ps instead of 20 ps. With the victim held high it reads -60 ps.
     - medium
     - The propagated delay runs from the input's first half-peak crossing away from its quiet level to the output's first half-peak crossing away from its own quiet level, for both victim states.
     - Not built yet. The rule is carried by ``brief:glitch``.
