Transient and glitch
====================

anrc's transient solver runs a glitch case deck with the project's cells replaced by their tables, and the glitch bench runs the same deck in ngspice with the cells' transistors. The figures of the two runs are compared case by case on a fixed sample at tt, ss and ff.

Case deck
---------

A glitch case is a net (tests/cases/nets/), an aggressor slew and a victim state. The template decks/glitch.sp renders it with the reduced line subcircuit, a driver at the near end of every wire and an rx_lvt receiver at every far end, each receiver's output loaded by 7 fF. The title line names the net, the state, the slew and the corner.

.. list-table::
   :header-rows: 1

   * - Victim state
     - Victim driver's input
     - Aggressor drivers' inputs
     - Glitch at the receiver's input
     - Propagated glitch at its output
   * - held low
     - held at VDD
     - fall from VDD to 0, so the aggressor wires rise
     - upward
     - downward
   * - held high
     - held at 0
     - rise from 0 to VDD, so the aggressor wires fall
     - downward
     - upward

Each aggressor's input ramp starts at 100 ps and lasts slew/0.6, so its 20 to 80% time is the slew. The deck runs to 100 ps plus the ramp plus five times the largest Elmore constant of the wires (driver resistance and line resistance over the wire's ground, coupling and receiver capacitance). The victim's receiver input is the node ``vfar`` and its output ``rxout``.

anrc reads the deck itself. The subset it understands is the title line, comments and continuation lines, ``.param``, ``.include`` of the line subcircuit (which may hold ``.subckt`` with R and C lines), R and C elements, V sources with a DC value or a PWL, X instances of an included subcircuit (flattened) or of a project cell, and ``.end``. A project cell is replaced by its tables at the corner. Its vss must be ground and its vdd a node held at the tables' supply by a DC source. Any other element or card stops the run with the card, the file and the line. ngspice runs the same text: its run deck is the case deck with the corner header and the cells' netlists inserted after the title line and the analysis and control lines appended before ``.end``.

Solver
------

The solver is modified nodal analysis with trapezoidal integration. The linear network of the deck (resistors, capacitors and sources) is ordered by reverse Cuthill-McKee and factorised with a banded LU once for each step size. Each cell adds the output current I_out(V_in, V_out) at its output and the time derivatives of its charges Q_in and Q_out at its ports, read from its tables with a bicubic Hermite interpolant, which has continuous first derivatives.

Newton's method works only on the cells' nodes. With the linear factor, the solve of a unit current at each cell node gives the Schur complement of the cells' nodes, a dense matrix of a dozen rows, and each iteration solves that small system with nalgebra's LU. The iteration stops when no cell node moves by more than 1 uV and no cell current changes by more than 1 nA. A step that has not converged after 50 iterations is halved, at most 10 times, after which the run fails with the time, the step and the node that was still moving. An iterate outside a table's span counts as a step that did not converge, and a step that leaves the span after every halving fails with the cell, the terminal and the voltage.

The step is at most the smallest of the case's maximum step, one hundredth of the shortest PWL edge and 2 ps. The grid lands on every PWL corner, and the step after each corner is a backward-Euler step. The DC operating point is the end of a backward-Euler walk at the sources' starting values, with steps that double from 1 ps to 1 us, and it holds once no node moves by more than 1 uV over a 1 us step.

Reduction
---------

A glitch case runs on the line reduced to K pi sections (Line). K starts from the count chosen with the drivers as Thevenin resistances and grows until anrc's glitch on the reduced line, with the cells' tables, lies within 2 mV on the peak and 1% on the width of anrc's glitch on the distributed line of 200 segments, in both victim states, up to the cap of 32. The glitch bench also runs the distributed line in ngspice and reports the worst peak difference against ngspice on the reduced deck.

Figures
-------

Quiet levels are the operating point's values. Each figure is measured on the sampled waveform with linear interpolation between samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - peak
     - the largest deviation of the receiver's input from its quiet level toward the other rail
   * - width
     - the time between the input's first crossing of half the peak away from its quiet level and its first crossing back after the peak
   * - propagated peak
     - the largest deviation of the receiver's output from its quiet level toward the other rail, so that the output's kick against the glitch never sets it
   * - floor
     - the larger of 20 mV and three times the output's largest excursion against the glitch
   * - propagated delay
     - from the input's first half-peak crossing away from its quiet level to the output's first crossing of half the propagated peak away from its own quiet level, only where the propagated peak reaches the floor
   * - charge-sharing estimate
     - Cxy/(Cx + Cxy)·VDD, with Cxy the victim's coupling to its aggressors and Cx its ground capacitance plus the receiver's input capacitance at its quiet point

``anrc glitch NET [--corner C] [--slew-ps S]`` prints these figures of anrc's runs in both victim states at each corner of the net, with the delay at half of anrc's own propagated peak, and writes them to build/glitch/NET/glitch_NET.csv. A temperature outside -40 to 125 C adds the word extrapolated to every row.

Glitch bench
------------

``target/release/anrc bench glitch`` runs every case of tests/cases/glitch_sample.toml in both victim states at the corner that signoff gives, in anrc and in ngspice, and ngspice also on the distributed line. ngspice's propagated peak decides whether a delay is compared, and both sides are then timed at half of ngspice's propagated peak. A figure that one side defines and the other does not is counted in ``undefined_figures``. Times are compared as the ratio of the error to the larger of 5% and 2 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Spec row
     - Bound
   * - ``worst_peak_error_mv``
     - glitch_peak
     - 15
   * - ``worst_width_ratio``
     - glitch_width
     - 1
   * - ``worst_propagated_peak_error_mv``
     - glitch_propagated_peak
     - 15
   * - ``worst_propagated_delay_ratio``
     - glitch_propagated_delay
     - 1
   * - ``undefined_figures``
     - glitch_undefined
     - 0
   * - ``worst_reduction_peak_error_mv``
     - glitch_reduction
     - 5

The bench prints every figure before it ends. A worst over a set that ngspice leaves empty stops the bench with an error after the other figures are printed. Where ngspice defines a width or a delay and anrc defines none of them, the figure is not printed, and ``undefined_figures`` counts each one, so both rows fail. The bench also prints ``swap_victim_state_difference_mv``, the held-low peak less the held-high peak of the sample's swap victim, and on its error stream the cases below the floor and the run times.

The sample holds twelve cases on li1, met1 and met4, from 100 um to 2 mm, with one and two aggressors at minimum and twice minimum spacing, aggressor slews from 50 to 500 ps and drv_x1 and drv_x4 drivers, chosen by ngspice runs on the transistor cells. Four cases swing the receiver's output only partly at every corner when held high, three stay below the floor in both states at every corner, and three flip it in both states. A thirteenth case on met2 stays in the sample and is refused, because met2 is not supported, and stands in signoff/pending as ``miss:glitch-glitch_met2_800_one_2x``. Three nets share a cross-section with nets used elsewhere (glitch_met1_1000_two and glitch_met1_2000_two with met1_500_two, glitch_met4_1800_two_2x with met4_2000_two_2x, glitch_li1_500_two_2x with li1_200_two) at other lengths, drivers and slews.

The planted fault aggressor_edge_swapped makes anrc read every PWL source mirrored between its first and last values, so anrc drives each aggressor with the opposite edge while ngspice runs the deck as written. The victim then moves away from the other rail, its signed peak stays near zero against ngspice's, and ``spec:glitch_peak`` fails by that value. The swap victim, glitch_met1_1200_two_2x at 350 ps, stays inside the tables' span with its edges swapped at every corner (``swapped_edges_stay_inside_the_tables`` in tests/glitch.rs).

Results
-------

.. begin generated by target/release/anrc study glitch
.. end generated
