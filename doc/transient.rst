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

A glitch case runs on the line reduced to K pi sections (Line). K starts from the count chosen with the drivers as Thevenin resistances and grows until anrc's glitch on the reduced line, with the cells' tables, meets anrc's glitch on the distributed line of 200 segments in both victim states, up to the cap of 32: within 2 mV on the peak and on the propagated peak, and within 1% on the width and, where the distributed line's propagated peak reaches its floor, on the propagated delay at half of it. The propagated peak is part of the rule because the receiver's gain near its threshold multiplies a shortfall at its input: with the input alone in the rule, ngspice's propagated peak on the reduced deck of glitch_li1_300_two at 100 ps lay 12.9 mV off the distributed line's (the review's recomputation from ngspice's waveform files of ``anrc bench glitch --corner tt`` at commit d6da976). The choice is cached under build/cache/glitch by the net, its per-length figures, the corner, the slew, the device tables' cache key and the deck template. A case that takes the cap is marked in the bench's table. The glitch bench also runs the distributed line in ngspice and reports the worst differences of the peak and of the propagated peak against ngspice on the reduced deck.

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
   * - ``worst_reduction_propagated_peak_error_mv``
     - glitch_reduction_propagated (the project's own row)
     - 5

The bench reports each run's time, anrc's read and transient against ngspice's whole process, and never gates it. ngspice is held to the same largest step as anrc, so the two take about as many steps (12,836 rows in ngspice's waveform file and 12,823 points in anrc's run of glitch_met1_2000_two held high at tt, ``anrc bench glitch --corner tt`` at commit 2e67ae5), and the ratio is that of the cost of a step, with ngspice's start-up on top. It comes to about 11 (Results), far from the aim of 1000, which no per-step saving alone can reach. anrc's K search with the cells' tables runs both states on the distributed line and on each K it tries, so on a first run it costs more than the case's own runs, and with it the ratio falls to about 1. The Results give both.

A case that anrc cannot solve (a Newton failure, a query outside the tables) is named on the error stream, its eight figures are counted in ``undefined_figures``, and the bench goes on with the other cases, so that every figure is still printed. A failed ngspice run stops the bench.

The bench prints every figure before it ends. A worst over a set that ngspice leaves empty stops the bench with an error after the other figures are printed. Where ngspice defines a width or a delay and anrc defines none of them, the figure is not printed, and ``undefined_figures`` counts each one, so both rows fail. A width or delay that neither side defines is counted too, because it is never compared and dropping it would skip it silently. The bench also prints ``swap_victim_state_difference_mv``, the held-low peak less the held-high peak of the sample's swap victim, and on its error stream the cases below the floor and the run times.

The sample holds twelve cases on li1, met1 and met4, from 100 um to 2 mm, with one and two aggressors at minimum and twice minimum spacing, aggressor slews from 50 to 500 ps and drv_x1 and drv_x4 drivers, chosen by ngspice runs on the transistor cells. Four cases swing the receiver's output only partly at every corner when held high, three stay below the floor in both states at every corner, and three flip it in both states. A thirteenth case on met2 stays in the sample and is refused, because met2 is not supported, and stands in signoff/pending as ``miss:glitch-glitch_met2_800_one_2x``. Three nets share a cross-section with nets used elsewhere (glitch_met1_1000_two and glitch_met1_2000_two with met1_500_two, glitch_met4_1800_two_2x with met4_2000_two_2x, glitch_li1_500_two_2x with li1_200_two) at other lengths, drivers and slews.

The planted fault aggressor_edge_swapped makes anrc read every PWL source mirrored between its first and last values, so anrc drives each aggressor with the opposite edge while ngspice runs the deck as written. The victim then moves away from the other rail, its signed peak stays near zero against ngspice's, and ``spec:glitch_peak`` fails by that value. The swap victim, glitch_met1_1200_two_2x at 350 ps, stays inside the tables' span with its edges swapped at every corner (``swapped_edges_stay_inside_the_tables`` in tests/glitch.rs).

Results
-------

.. begin generated by target/release/anrc study glitch

The tables below are generated by ``target/release/anrc study glitch`` at commit 15e709f, which runs ``signoff sim signoff/anrc_devices.toml glitch --corner C`` at each corner. Edit the generator, not the tables.

.. list-table:: Worst figures of anrc against ngspice over the sample
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bound
   * - peak error (mV)
     - 0.232
     - 0.212
     - 0.164
     - 15
   * - width ratio
     - 0.015
     - 0.010
     - 0.045
     - 1
   * - propagated peak error (mV)
     - 2.152
     - 1.636
     - 1.593
     - 15
   * - propagated delay ratio
     - 0.052
     - 0.053
     - 0.032
     - 1
   * - reduction peak error (mV)
     - 1.967
     - 1.812
     - 1.549
     - 5
   * - reduction propagated peak error (mV)
     - 1.878
     - 1.958
     - 1.982
     - 5
   * - undefined figures
     - 0
     - 0
     - 0
     - 0

.. list-table:: Glitch at tt: anrc / ngspice, ngspice's width and delay with the ratio of anrc's error to the bound
   :header-rows: 1

   * - Case
     - Held
     - K
     - Peak (mV)
     - Width (ps)
     - Propagated peak (mV)
     - Propagated delay (ps)
     - Reduction error, peak / propagated (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 2
     - 165.53 / 165.39
     - 352.6 (0.005)
     - 2.00 / 1.96
     - below the 20.0 mV floor
     - 0.60 / 0.00
     - 1019.2
   * - glitch_li1_100_one_500ps
     - high
     - 2
     - 259.02 / 258.95
     - 257.8 (0.003)
     - 0.95 / 0.93
     - below the 20.0 mV floor
     - 1.65 / 0.01
     - 1042.0
   * - glitch_li1_300_two_100ps
     - low
     - 26
     - 866.63 / 866.39
     - 1065.0 (0.001)
     - 1399.15 / 1397.00
     - 240.4 (0.036)
     - 0.25 / 1.88
     - 1518.2
   * - glitch_li1_300_two_100ps
     - high
     - 26
     - 1022.88 / 1022.85
     - 1101.1 (0.001)
     - 98.77 / 98.72
     - 199.2 (0.000)
     - 0.20 / 0.34
     - 1527.1
   * - glitch_li1_500_two_2x_250ps
     - low
     - 23
     - 712.76 / 712.64
     - 2074.0 (0.002)
     - 304.83 / 303.82
     - 442.1 (0.052)
     - 0.31 / 1.87
     - 1333.5
   * - glitch_li1_500_two_2x_250ps
     - high
     - 23
     - 801.35 / 801.38
     - 2103.2 (0.001)
     - 3.21 / 3.19
     - below the 20.0 mV floor
     - 0.28 / 0.01
     - 1340.4
   * - glitch_met1_400_one_150ps
     - low
     - 3
     - 546.30 / 546.34
     - 296.4 (0.002)
     - 9.19 / 9.09
     - below the 54.5 mV floor
     - 0.61 / 0.03
     - 1323.6
   * - glitch_met1_400_one_150ps
     - high
     - 3
     - 1109.73 / 1109.83
     - 476.8 (0.001)
     - 153.67 / 153.50
     - 86.0 (0.024)
     - 0.62 / 1.03
     - 1329.9
   * - glitch_met1_1000_two_50ps
     - low
     - 4
     - 1162.45 / 1162.41
     - 946.0 (0.000)
     - 1800.65 / 1800.63
     - 136.9 (0.004)
     - 1.32 / 0.01
     - 1663.5
   * - glitch_met1_1000_two_50ps
     - high
     - 4
     - 1547.14 / 1547.11
     - 1952.0 (0.003)
     - 1802.16 / 1802.13
     - 132.7 (0.005)
     - 0.96 / 0.01
     - 1665.6
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 7
     - 307.26 / 307.23
     - 1922.1 (0.001)
     - 0.65 / 0.64
     - below the 20.0 mV floor
     - 0.03 / 0.00
     - 1539.1
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 7
     - 1125.71 / 1125.73
     - 1648.8 (0.001)
     - 671.38 / 671.55
     - 383.9 (0.000)
     - 0.27 / 1.88
     - 1541.7
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 4
     - 374.62 / 374.62
     - 917.7 (0.000)
     - 1.64 / 1.61
     - below the 27.6 mV floor
     - 0.51 / 0.00
     - 1617.2
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 4
     - 1009.84 / 1009.79
     - 743.1 (0.000)
     - 69.14 / 69.06
     - 145.7 (0.003)
     - 1.15 / 1.09
     - 1619.1
   * - glitch_met1_2000_two_500ps
     - low
     - 5
     - 1159.82 / 1159.80
     - 1941.9 (0.000)
     - 1800.10 / 1800.10
     - 192.2 (0.004)
     - 1.34 / 0.01
     - 1669.3
   * - glitch_met1_2000_two_500ps
     - high
     - 5
     - 1522.50 / 1522.59
     - 3991.8 (0.001)
     - 1801.14 / 1801.12
     - 210.1 (0.001)
     - 0.83 / 0.00
     - 1670.4
   * - glitch_met4_700_one_2x_80ps
     - low
     - 2
     - 435.62 / 435.60
     - 352.4 (0.000)
     - 5.81 / 5.72
     - below the 39.1 mV floor
     - 0.36 / 0.01
     - 1151.2
   * - glitch_met4_700_one_2x_80ps
     - high
     - 2
     - 970.23 / 970.19
     - 506.6 (0.002)
     - 29.26 / 29.29
     - below the 41.1 mV floor
     - 0.54 / 0.18
     - 1155.9
   * - glitch_met4_1000_one_300ps
     - low
     - 3
     - 592.85 / 592.85
     - 647.8 (0.000)
     - 16.89 / 16.88
     - below the 32.5 mV floor
     - 0.34 / 0.12
     - 1371.6
   * - glitch_met4_1000_one_300ps
     - high
     - 3
     - 1179.54 / 1179.57
     - 1098.8 (0.001)
     - 622.64 / 622.66
     - 177.8 (0.008)
     - 0.34 / 1.50
     - 1374.4
   * - glitch_met4_1200_two_500ps
     - low
     - 2
     - 89.91 / 89.92
     - 2440.5 (0.015)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.01 / 0.00
     - 1674.9
   * - glitch_met4_1200_two_500ps
     - high
     - 2
     - 601.61 / 601.61
     - 1026.4 (0.000)
     - 0.66 / 0.65
     - below the 20.0 mV floor
     - 0.54 / 0.00
     - 1676.8
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 2
     - 980.82 / 980.79
     - 1015.7 (0.000)
     - 1791.30 / 1791.25
     - 244.5 (0.004)
     - 1.97 / 0.43
     - 1562.1
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 2
     - 1437.36 / 1437.35
     - 1996.5 (0.002)
     - 1798.04 / 1797.88
     - 179.8 (0.005)
     - 1.21 / 0.11
     - 1564.0

Refused at tt, because the layer is not supported: glitch_met2_800_one_2x_120ps.

.. list-table:: Glitch at ss: anrc / ngspice, ngspice's width and delay with the ratio of anrc's error to the bound
   :header-rows: 1

   * - Case
     - Held
     - K
     - Peak (mV)
     - Width (ps)
     - Propagated peak (mV)
     - Propagated delay (ps)
     - Reduction error, peak / propagated (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 3
     - 166.15 / 165.98
     - 418.1 (0.001)
     - 2.17 / 2.14
     - below the 20.0 mV floor
     - 0.65 / 0.02
     - 868.9
   * - glitch_li1_100_one_500ps
     - high
     - 3
     - 246.80 / 246.79
     - 324.6 (0.003)
     - 1.07 / 1.06
     - below the 20.0 mV floor
     - 0.67 / 0.00
     - 887.5
   * - glitch_li1_300_two_100ps
     - low
     - 21
     - 765.89 / 765.68
     - 1487.3 (0.010)
     - 470.12 / 468.48
     - 362.0 (0.053)
     - 0.33 / 1.84
     - 1322.3
   * - glitch_li1_300_two_100ps
     - high
     - 21
     - 881.07 / 880.99
     - 1565.6 (0.002)
     - 78.69 / 78.62
     - 320.1 (0.006)
     - 0.25 / 0.34
     - 1329.9
   * - glitch_li1_500_two_2x_250ps
     - low
     - 12
     - 622.79 / 622.61
     - 3031.0 (0.005)
     - 41.80 / 41.66
     - 609.8 (0.046)
     - 0.93 / 0.80
     - 1153.5
   * - glitch_li1_500_two_2x_250ps
     - high
     - 12
     - 685.71 / 685.71
     - 3102.5 (0.000)
     - 2.87 / 2.92
     - below the 20.0 mV floor
     - 0.83 / 0.04
     - 1159.1
   * - glitch_met1_400_one_150ps
     - low
     - 2
     - 556.13 / 556.15
     - 517.0 (0.000)
     - 9.22 / 9.19
     - below the 53.7 mV floor
     - 1.19 / 0.08
     - 1170.9
   * - glitch_met1_400_one_150ps
     - high
     - 2
     - 987.38 / 987.38
     - 776.5 (0.000)
     - 156.88 / 156.59
     - 154.6 (0.042)
     - 1.16 / 1.91
     - 1175.6
   * - glitch_met1_1000_two_50ps
     - low
     - 3
     - 1072.83 / 1072.81
     - 1688.1 (0.000)
     - 1600.57 / 1600.57
     - 247.0 (0.004)
     - 1.81 / 0.01
     - 1474.9
   * - glitch_met1_1000_two_50ps
     - high
     - 3
     - 1363.49 / 1363.47
     - 3201.6 (0.002)
     - 1601.79 / 1601.79
     - 224.7 (0.005)
     - 1.24 / 0.00
     - 1476.5
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 5
     - 287.77 / 287.75
     - 3045.8 (0.001)
     - 0.59 / 0.58
     - below the 20.0 mV floor
     - 0.06 / 0.00
     - 1340.5
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 5
     - 921.76 / 921.76
     - 2569.5 (0.000)
     - 248.71 / 248.85
     - 681.5 (0.006)
     - 0.39 / 1.75
     - 1342.6
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 4
     - 329.98 / 329.97
     - 1468.0 (0.000)
     - 1.30 / 1.30
     - below the 22.0 mV floor
     - 0.19 / 0.00
     - 1426.9
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 4
     - 841.85 / 841.81
     - 1180.4 (0.000)
     - 34.89 / 35.03
     - 269.8 (0.031)
     - 1.21 / 0.64
     - 1428.5
   * - glitch_met1_2000_two_500ps
     - low
     - 4
     - 1076.52 / 1076.50
     - 3459.2 (0.000)
     - 1600.11 / 1600.11
     - 355.3 (0.005)
     - 1.77 / 0.01
     - 1479.2
   * - glitch_met1_2000_two_500ps
     - high
     - 4
     - 1351.71 / 1351.72
     - 6500.1 (0.002)
     - 1600.86 / 1600.86
     - 322.4 (0.005)
     - 1.22 / 0.00
     - 1480.0
   * - glitch_met4_700_one_2x_80ps
     - low
     - 1
     - 385.06 / 385.06
     - 519.7 (0.000)
     - 4.87 / 4.83
     - below the 31.8 mV floor
     - 1.05 / 0.03
     - 931.2
   * - glitch_met4_700_one_2x_80ps
     - high
     - 1
     - 755.47 / 755.42
     - 676.1 (0.001)
     - 6.82 / 6.88
     - below the 31.5 mV floor
     - 1.66 / 0.12
     - 935.2
   * - glitch_met4_1000_one_300ps
     - low
     - 3
     - 565.78 / 565.79
     - 1013.9 (0.000)
     - 10.70 / 10.72
     - below the 31.3 mV floor
     - 0.27 / 0.05
     - 1178.4
   * - glitch_met4_1000_one_300ps
     - high
     - 3
     - 1004.14 / 1004.13
     - 1552.5 (0.001)
     - 369.37 / 368.98
     - 276.6 (0.023)
     - 0.27 / 0.91
     - 1180.8
   * - glitch_met4_1200_two_500ps
     - low
     - 1
     - 86.53 / 86.53
     - 3526.4 (0.004)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.06 / 0.00
     - 1473.6
   * - glitch_met4_1200_two_500ps
     - high
     - 1
     - 448.10 / 448.08
     - 1653.6 (0.000)
     - 0.46 / 0.46
     - below the 20.0 mV floor
     - 1.11 / 0.00
     - 1475.3
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 5
     - 831.55 / 831.52
     - 1459.6 (0.000)
     - 1048.03 / 1047.37
     - 471.5 (0.009)
     - 0.22 / 1.96
     - 1338.2
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 5
     - 1199.68 / 1199.67
     - 2555.6 (0.002)
     - 1576.66 / 1576.46
     - 362.6 (0.008)
     - 0.15 / 0.09
     - 1340.0

Refused at ss, because the layer is not supported: glitch_met2_800_one_2x_120ps.

.. list-table:: Glitch at ff: anrc / ngspice, ngspice's width and delay with the ratio of anrc's error to the bound
   :header-rows: 1

   * - Case
     - Held
     - K
     - Peak (mV)
     - Width (ps)
     - Propagated peak (mV)
     - Propagated delay (ps)
     - Reduction error, peak / propagated (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 2
     - 148.51 / 148.38
     - 339.8 (0.002)
     - 2.03 / 1.98
     - below the 20.0 mV floor
     - 0.40 / 0.00
     - 1129.4
   * - glitch_li1_100_one_500ps
     - high
     - 2
     - 265.55 / 265.46
     - 220.8 (0.008)
     - 0.86 / 0.83
     - below the 20.0 mV floor
     - 1.02 / 0.01
     - 1155.3
   * - glitch_li1_300_two_100ps
     - low
     - 12
     - 928.41 / 928.26
     - 824.6 (0.003)
     - 1874.09 / 1873.88
     - 161.4 (0.024)
     - 1.37 / 1.89
     - 1663.4
   * - glitch_li1_300_two_100ps
     - high
     - 12
     - 1136.87 / 1136.82
     - 856.1 (0.001)
     - 133.78 / 133.56
     - 140.3 (0.018)
     - 0.98 / 1.98
     - 1673.3
   * - glitch_li1_500_two_2x_250ps
     - low
     - 29
     - 794.37 / 794.21
     - 1603.3 (0.002)
     - 1167.03 / 1165.44
     - 335.9 (0.032)
     - 0.16 / 1.98
     - 1487.7
   * - glitch_li1_500_two_2x_250ps
     - high
     - 29
     - 911.90 / 911.96
     - 1625.7 (0.002)
     - 8.45 / 8.31
     - below the 20.0 mV floor
     - 0.20 / 0.02
     - 1495.3
   * - glitch_met1_400_one_150ps
     - low
     - 4
     - 505.73 / 505.75
     - 255.1 (0.002)
     - 7.67 / 7.53
     - below the 43.3 mV floor
     - 0.29 / 0.01
     - 1530.2
   * - glitch_met1_400_one_150ps
     - high
     - 4
     - 1318.83 / 1318.89
     - 464.4 (0.000)
     - 551.61 / 551.54
     - 76.2 (0.013)
     - 0.34 / 1.19
     - 1536.7
   * - glitch_met1_1000_two_50ps
     - low
     - 4
     - 1245.94 / 1245.89
     - 751.5 (0.000)
     - 1950.42 / 1950.39
     - 93.8 (0.004)
     - 1.55 / 0.01
     - 1836.2
   * - glitch_met1_1000_two_50ps
     - high
     - 4
     - 1747.23 / 1747.26
     - 1933.3 (0.002)
     - 1952.07 / 1952.01
     - 89.1 (0.004)
     - 1.00 / 0.00
     - 1838.2
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 7
     - 278.89 / 278.88
     - 1641.9 (0.000)
     - 0.54 / 0.52
     - below the 20.0 mV floor
     - 0.02 / 0.00
     - 1709.2
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 7
     - 1352.06 / 1352.10
     - 1405.3 (0.001)
     - 1595.69 / 1596.15
     - 249.3 (0.001)
     - 0.30 / 1.68
     - 1712.0
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 7
     - 375.98 / 375.98
     - 847.2 (0.000)
     - 1.37 / 1.34
     - below the 28.9 mV floor
     - 0.24 / 0.00
     - 1792.2
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 7
     - 1274.39 / 1274.35
     - 640.4 (0.000)
     - 683.79 / 683.87
     - 126.8 (0.001)
     - 0.33 / 1.82
     - 1794.2
   * - glitch_met1_2000_two_500ps
     - low
     - 5
     - 1236.91 / 1236.89
     - 1546.1 (0.000)
     - 1949.97 / 1949.96
     - 138.2 (0.005)
     - 1.37 / 0.01
     - 1842.1
   * - glitch_met1_2000_two_500ps
     - high
     - 5
     - 1717.62 / 1717.75
     - 3961.7 (0.001)
     - 1951.02 / 1950.99
     - 148.9 (0.002)
     - 0.67 / 0.00
     - 1843.1
   * - glitch_met4_700_one_2x_80ps
     - low
     - 2
     - 323.14 / 323.13
     - 238.7 (0.001)
     - 4.76 / 4.65
     - below the 32.3 mV floor
     - 0.21 / 0.01
     - 1164.0
   * - glitch_met4_700_one_2x_80ps
     - high
     - 2
     - 991.41 / 991.42
     - 343.1 (0.000)
     - 19.35 / 19.18
     - below the 37.8 mV floor
     - 0.52 / 0.10
     - 1169.7
   * - glitch_met4_1000_one_300ps
     - low
     - 3
     - 452.11 / 452.07
     - 470.1 (0.001)
     - 4.13 / 4.04
     - below the 20.6 mV floor
     - 0.22 / 0.01
     - 1461.0
   * - glitch_met4_1000_one_300ps
     - high
     - 3
     - 1255.40 / 1255.40
     - 829.2 (0.002)
     - 515.57 / 515.69
     - 121.8 (0.008)
     - 0.32 / 1.41
     - 1464.3
   * - glitch_met4_1200_two_500ps
     - low
     - 2
     - 72.79 / 72.79
     - 1889.7 (0.045)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.01 / 0.00
     - 1804.9
   * - glitch_met4_1200_two_500ps
     - high
     - 2
     - 761.84 / 761.85
     - 644.4 (0.001)
     - 1.20 / 1.16
     - below the 20.0 mV floor
     - 0.97 / 0.01
     - 1807.2
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 6
     - 841.99 / 841.96
     - 603.8 (0.001)
     - 1137.54 / 1137.26
     - 214.7 (0.004)
     - 0.21 / 1.81
     - 1649.9
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 6
     - 1528.99 / 1528.98
     - 1344.2 (0.002)
     - 1921.69 / 1921.62
     - 128.9 (0.003)
     - 0.12 / 0.06
     - 1652.4

Refused at ff, because the layer is not supported: glitch_met2_800_one_2x_120ps.

.. list-table:: Run time a case deck: anrc's read and transient, its share of the case's K search, and ngspice's whole process
   :header-rows: 1

   * - Corner
     - Runs
     - anrc (ms)
     - K search (ms)
     - ngspice (ms)
     - Ratio
     - Ratio with the search
   * - tt
     - 24
     - 61.1
     - 709.2
     - 764
     - 13
     - 1.0
   * - ss
     - 24
     - 75.0
     - 657.0
     - 796
     - 11
     - 1.1
   * - ff
     - 24
     - 55.3
     - 679.9
     - 701
     - 13
     - 1.0


.. end generated
