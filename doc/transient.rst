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

A glitch case runs on the line reduced to K pi sections (Line). K starts from the count chosen with the drivers as Thevenin resistances and grows until anrc's glitch on the reduced line, with the cells' tables, meets anrc's glitch on the distributed line of 200 segments in both victim states, up to the cap of 32: within 2 mV on the peak and on the propagated peak, and within 1% on the width and, where the distributed line's propagated peak reaches its floor, on the propagated delay at half of it. The propagated peak is part of the rule because the receiver's gain near its threshold multiplies a shortfall at its input: with the input alone in the rule, ngspice's propagated peak on the reduced deck of glitch_li1_300_two at 100 ps lay 12.9 mV off the distributed line's. The choice is cached under build/cache/glitch by the net, its per-length figures, the corner, the slew, the device tables' cache key and the deck template. A case that takes the cap is marked in the bench's table. The glitch bench also runs the distributed line in ngspice and reports the worst differences of the peak and of the propagated peak against ngspice on the reduced deck.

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

The bench reports each run's time, anrc's read and transient against ngspice's whole process, and never gates it. ngspice is held to the same largest step as anrc, so the two take about as many steps (12,836 and 12,823 on glitch_met1_2000_two held high at tt), and the ratio is that of the cost of a step, with ngspice's start-up on top. It comes to about 11 (Results), far from the aim of 1000, which no per-step saving alone can reach. anrc's K search with the cells' tables runs both states on the distributed line and on each K it tries, so on a first run it costs more than the case's own runs, and with it the ratio falls to about 1. The Results give both.

A case that anrc cannot solve (a Newton failure, a query outside the tables) is named on the error stream, its eight figures are counted in ``undefined_figures``, and the bench goes on with the other cases, so that every figure is still printed. A failed ngspice run stops the bench.

The bench prints every figure before it ends. A worst over a set that ngspice leaves empty stops the bench with an error after the other figures are printed. Where ngspice defines a width or a delay and anrc defines none of them, the figure is not printed, and ``undefined_figures`` counts each one, so both rows fail. A width or delay that neither side defines is counted too, because it is never compared and dropping it would skip it silently. The bench also prints ``swap_victim_state_difference_mv``, the held-low peak less the held-high peak of the sample's swap victim, and on its error stream the cases below the floor and the run times.

The sample holds twelve cases on li1, met1 and met4, from 100 um to 2 mm, with one and two aggressors at minimum and twice minimum spacing, aggressor slews from 50 to 500 ps and drv_x1 and drv_x4 drivers, chosen by ngspice runs on the transistor cells. Four cases swing the receiver's output only partly at every corner when held high, three stay below the floor in both states at every corner, and three flip it in both states. A thirteenth case on met2 stays in the sample and is refused, because met2 is not supported, and stands in signoff/pending as ``miss:glitch-glitch_met2_800_one_2x``. Three nets share a cross-section with nets used elsewhere (glitch_met1_1000_two and glitch_met1_2000_two with met1_500_two, glitch_met4_1800_two_2x with met4_2000_two_2x, glitch_li1_500_two_2x with li1_200_two) at other lengths, drivers and slews.

The planted fault aggressor_edge_swapped makes anrc read every PWL source mirrored between its first and last values, so anrc drives each aggressor with the opposite edge while ngspice runs the deck as written. The victim then moves away from the other rail, its signed peak stays near zero against ngspice's, and ``spec:glitch_peak`` fails by that value. The swap victim, glitch_met1_1200_two_2x at 350 ps, stays inside the tables' span with its edges swapped at every corner (``swapped_edges_stay_inside_the_tables`` in tests/glitch.rs).

Results
-------

.. begin generated by target/release/anrc study glitch

The tables below are generated by ``target/release/anrc study glitch`` at commit 2e67ae5, which runs ``signoff sim signoff/anrc_devices.toml glitch --corner C`` at each corner. Edit the generator, not the tables.

.. list-table:: Worst figures of anrc against ngspice over the sample
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bound
   * - peak error (mV)
     - 0.240
     - 0.210
     - 0.161
     - 15
   * - width ratio
     - 0.015
     - 0.009
     - 0.045
     - 1
   * - propagated peak error (mV)
     - 2.205
     - 1.620
     - 1.538
     - 15
   * - propagated delay ratio
     - 0.053
     - 0.053
     - 0.032
     - 1
   * - reduction peak error (mV)
     - 1.967
     - 1.812
     - 1.973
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
     - Reduction error (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 2
     - 165.53 / 165.39
     - 352.6 (0.005)
     - 2.00 / 1.96
     - below the 20.0 mV floor
     - 0.60
     - 1019.2
   * - glitch_li1_100_one_500ps
     - high
     - 2
     - 259.02 / 258.95
     - 257.8 (0.003)
     - 0.95 / 0.93
     - below the 20.0 mV floor
     - 1.65
     - 1042.0
   * - glitch_li1_300_two_100ps
     - low
     - 10
     - 865.16 / 864.92
     - 1066.7 (0.000)
     - 1388.19 / 1385.98
     - 241.3 (0.037)
     - 1.72
     - 1518.2
   * - glitch_li1_300_two_100ps
     - high
     - 10
     - 1021.77 / 1021.74
     - 1102.6 (0.001)
     - 96.94 / 96.88
     - 199.4 (0.000)
     - 1.32
     - 1527.1
   * - glitch_li1_500_two_2x_250ps
     - low
     - 10
     - 711.40 / 711.29
     - 2077.9 (0.002)
     - 296.72 / 295.75
     - 442.4 (0.053)
     - 1.67
     - 1333.5
   * - glitch_li1_500_two_2x_250ps
     - high
     - 10
     - 800.17 / 800.20
     - 2106.6 (0.001)
     - 3.15 / 3.13
     - below the 20.0 mV floor
     - 1.46
     - 1340.4
   * - glitch_met1_400_one_150ps
     - low
     - 2
     - 547.07 / 547.11
     - 296.2 (0.002)
     - 9.23 / 9.14
     - below the 54.6 mV floor
     - 1.38
     - 1323.6
   * - glitch_met1_400_one_150ps
     - high
     - 2
     - 1110.57 / 1110.65
     - 476.6 (0.001)
     - 155.01 / 154.85
     - 86.0 (0.024)
     - 1.44
     - 1329.9
   * - glitch_met1_1000_two_50ps
     - low
     - 4
     - 1162.45 / 1162.41
     - 946.0 (0.000)
     - 1800.65 / 1800.63
     - 136.9 (0.004)
     - 1.32
     - 1663.5
   * - glitch_met1_1000_two_50ps
     - high
     - 4
     - 1547.14 / 1547.11
     - 1952.0 (0.003)
     - 1802.16 / 1802.13
     - 132.7 (0.005)
     - 0.96
     - 1665.6
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 3
     - 307.40 / 307.38
     - 1921.9 (0.001)
     - 0.65 / 0.64
     - below the 20.0 mV floor
     - 0.18
     - 1539.1
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 3
     - 1126.95 / 1126.97
     - 1648.1 (0.001)
     - 679.89 / 680.09
     - 383.6 (0.001)
     - 1.52
     - 1541.7
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 4
     - 374.62 / 374.62
     - 917.7 (0.000)
     - 1.64 / 1.61
     - below the 27.6 mV floor
     - 0.51
     - 1617.2
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 4
     - 1009.84 / 1009.79
     - 743.1 (0.000)
     - 69.14 / 69.06
     - 145.7 (0.003)
     - 1.15
     - 1619.1
   * - glitch_met1_2000_two_500ps
     - low
     - 5
     - 1159.82 / 1159.80
     - 1941.9 (0.000)
     - 1800.10 / 1800.10
     - 192.2 (0.004)
     - 1.34
     - 1669.3
   * - glitch_met1_2000_two_500ps
     - high
     - 5
     - 1522.50 / 1522.59
     - 3991.8 (0.001)
     - 1801.14 / 1801.12
     - 210.1 (0.001)
     - 0.83
     - 1670.4
   * - glitch_met4_700_one_2x_80ps
     - low
     - 2
     - 435.62 / 435.60
     - 352.4 (0.000)
     - 5.81 / 5.72
     - below the 39.1 mV floor
     - 0.36
     - 1151.2
   * - glitch_met4_700_one_2x_80ps
     - high
     - 2
     - 970.23 / 970.19
     - 506.6 (0.002)
     - 29.26 / 29.29
     - below the 41.1 mV floor
     - 0.54
     - 1155.9
   * - glitch_met4_1000_one_300ps
     - low
     - 2
     - 593.28 / 593.29
     - 647.7 (0.000)
     - 17.04 / 17.03
     - below the 32.6 mV floor
     - 0.78
     - 1371.6
   * - glitch_met4_1000_one_300ps
     - high
     - 2
     - 1179.98 / 1180.00
     - 1098.7 (0.001)
     - 624.55 / 624.56
     - 177.7 (0.008)
     - 0.78
     - 1374.4
   * - glitch_met4_1200_two_500ps
     - low
     - 2
     - 89.91 / 89.92
     - 2440.5 (0.015)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.01
     - 1674.9
   * - glitch_met4_1200_two_500ps
     - high
     - 2
     - 601.61 / 601.61
     - 1026.4 (0.000)
     - 0.66 / 0.65
     - below the 20.0 mV floor
     - 0.54
     - 1676.8
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 2
     - 980.82 / 980.79
     - 1015.7 (0.000)
     - 1791.30 / 1791.25
     - 244.5 (0.004)
     - 1.97
     - 1562.1
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 2
     - 1437.36 / 1437.35
     - 1996.5 (0.002)
     - 1798.04 / 1797.88
     - 179.8 (0.005)
     - 1.21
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
     - Reduction error (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 3
     - 166.15 / 165.98
     - 418.1 (0.001)
     - 2.17 / 2.14
     - below the 20.0 mV floor
     - 0.65
     - 868.9
   * - glitch_li1_100_one_500ps
     - high
     - 3
     - 246.80 / 246.79
     - 324.6 (0.003)
     - 1.07 / 1.06
     - below the 20.0 mV floor
     - 0.67
     - 887.5
   * - glitch_li1_300_two_100ps
     - low
     - 9
     - 764.44 / 764.23
     - 1490.2 (0.009)
     - 461.90 / 460.29
     - 363.0 (0.053)
     - 1.77
     - 1322.3
   * - glitch_li1_300_two_100ps
     - high
     - 9
     - 880.03 / 879.96
     - 1568.0 (0.002)
     - 77.32 / 77.25
     - 320.6 (0.007)
     - 1.28
     - 1329.9
   * - glitch_li1_500_two_2x_250ps
     - low
     - 9
     - 622.07 / 621.89
     - 3034.5 (0.005)
     - 41.16 / 41.05
     - 610.8 (0.045)
     - 1.65
     - 1153.5
   * - glitch_li1_500_two_2x_250ps
     - high
     - 9
     - 685.09 / 685.09
     - 3105.6 (0.000)
     - 2.84 / 2.90
     - below the 20.0 mV floor
     - 1.45
     - 1159.1
   * - glitch_met1_400_one_150ps
     - low
     - 2
     - 556.13 / 556.15
     - 517.0 (0.000)
     - 9.22 / 9.19
     - below the 53.7 mV floor
     - 1.19
     - 1170.9
   * - glitch_met1_400_one_150ps
     - high
     - 2
     - 987.38 / 987.38
     - 776.5 (0.000)
     - 156.88 / 156.59
     - 154.6 (0.042)
     - 1.16
     - 1175.6
   * - glitch_met1_1000_two_50ps
     - low
     - 3
     - 1072.83 / 1072.81
     - 1688.1 (0.000)
     - 1600.57 / 1600.57
     - 247.0 (0.004)
     - 1.81
     - 1474.9
   * - glitch_met1_1000_two_50ps
     - high
     - 3
     - 1363.49 / 1363.47
     - 3201.6 (0.002)
     - 1601.79 / 1601.79
     - 224.7 (0.005)
     - 1.24
     - 1476.5
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 3
     - 287.88 / 287.86
     - 3045.4 (0.001)
     - 0.59 / 0.58
     - below the 20.0 mV floor
     - 0.17
     - 1340.5
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 3
     - 922.47 / 922.47
     - 2568.8 (0.000)
     - 251.88 / 252.02
     - 681.9 (0.006)
     - 1.09
     - 1342.6
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 4
     - 329.98 / 329.97
     - 1468.0 (0.000)
     - 1.30 / 1.30
     - below the 22.0 mV floor
     - 0.19
     - 1426.9
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 4
     - 841.85 / 841.81
     - 1180.4 (0.000)
     - 34.89 / 35.03
     - 269.8 (0.031)
     - 1.21
     - 1428.5
   * - glitch_met1_2000_two_500ps
     - low
     - 4
     - 1076.52 / 1076.50
     - 3459.2 (0.000)
     - 1600.11 / 1600.11
     - 355.3 (0.005)
     - 1.77
     - 1479.2
   * - glitch_met1_2000_two_500ps
     - high
     - 4
     - 1351.71 / 1351.72
     - 6500.1 (0.002)
     - 1600.86 / 1600.86
     - 322.4 (0.005)
     - 1.22
     - 1480.0
   * - glitch_met4_700_one_2x_80ps
     - low
     - 1
     - 385.06 / 385.06
     - 519.7 (0.000)
     - 4.87 / 4.83
     - below the 31.8 mV floor
     - 1.05
     - 931.2
   * - glitch_met4_700_one_2x_80ps
     - high
     - 1
     - 755.47 / 755.42
     - 676.1 (0.001)
     - 6.82 / 6.88
     - below the 31.5 mV floor
     - 1.66
     - 935.2
   * - glitch_met4_1000_one_300ps
     - low
     - 2
     - 566.12 / 566.12
     - 1013.7 (0.000)
     - 10.75 / 10.77
     - below the 31.3 mV floor
     - 0.60
     - 1178.4
   * - glitch_met4_1000_one_300ps
     - high
     - 2
     - 1004.50 / 1004.48
     - 1552.3 (0.001)
     - 370.52 / 370.13
     - 276.6 (0.023)
     - 0.62
     - 1180.8
   * - glitch_met4_1200_two_500ps
     - low
     - 1
     - 86.53 / 86.53
     - 3526.4 (0.004)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.06
     - 1473.6
   * - glitch_met4_1200_two_500ps
     - high
     - 1
     - 448.10 / 448.08
     - 1653.6 (0.000)
     - 0.46 / 0.46
     - below the 20.0 mV floor
     - 1.11
     - 1475.3
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 2
     - 832.74 / 832.71
     - 1459.3 (0.000)
     - 1058.49 / 1057.83
     - 471.2 (0.009)
     - 1.41
     - 1338.2
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 2
     - 1200.52 / 1200.50
     - 2555.1 (0.002)
     - 1577.17 / 1576.96
     - 361.4 (0.008)
     - 0.99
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
     - Reduction error (mV)
     - Charge sharing (mV)
   * - glitch_li1_100_one_500ps
     - low
     - 2
     - 148.51 / 148.38
     - 339.8 (0.002)
     - 2.03 / 1.98
     - below the 20.0 mV floor
     - 0.40
     - 1129.4
   * - glitch_li1_100_one_500ps
     - high
     - 2
     - 265.55 / 265.46
     - 220.8 (0.008)
     - 0.86 / 0.83
     - below the 20.0 mV floor
     - 1.02
     - 1155.3
   * - glitch_li1_300_two_100ps
     - low
     - 10
     - 927.81 / 927.66
     - 825.1 (0.003)
     - 1873.23 / 1873.03
     - 161.8 (0.024)
     - 1.97
     - 1663.4
   * - glitch_li1_300_two_100ps
     - high
     - 10
     - 1136.46 / 1136.42
     - 856.5 (0.001)
     - 132.98 / 132.75
     - 140.3 (0.018)
     - 1.38
     - 1673.3
   * - glitch_li1_500_two_2x_250ps
     - low
     - 10
     - 793.18 / 793.02
     - 1605.7 (0.002)
     - 1151.99 / 1150.46
     - 337.6 (0.032)
     - 1.34
     - 1487.7
   * - glitch_li1_500_two_2x_250ps
     - high
     - 10
     - 910.45 / 910.50
     - 1628.6 (0.002)
     - 8.28 / 8.14
     - below the 20.0 mV floor
     - 1.65
     - 1495.3
   * - glitch_met1_400_one_150ps
     - low
     - 2
     - 506.61 / 506.63
     - 254.9 (0.002)
     - 7.71 / 7.57
     - below the 43.4 mV floor
     - 1.17
     - 1530.2
   * - glitch_met1_400_one_150ps
     - high
     - 2
     - 1319.91 / 1320.00
     - 464.3 (0.000)
     - 555.32 / 555.23
     - 76.2 (0.013)
     - 1.46
     - 1536.7
   * - glitch_met1_1000_two_50ps
     - low
     - 4
     - 1245.94 / 1245.89
     - 751.5 (0.000)
     - 1950.42 / 1950.39
     - 93.8 (0.004)
     - 1.55
     - 1836.2
   * - glitch_met1_1000_two_50ps
     - high
     - 4
     - 1747.23 / 1747.26
     - 1933.3 (0.002)
     - 1952.07 / 1952.01
     - 89.1 (0.004)
     - 1.00
     - 1838.2
   * - glitch_met1_1200_two_2x_350ps
     - low
     - 3
     - 278.96 / 278.96
     - 1641.9 (0.000)
     - 0.54 / 0.52
     - below the 20.0 mV floor
     - 0.10
     - 1709.2
   * - glitch_met1_1200_two_2x_350ps
     - high
     - 3
     - 1353.45 / 1353.49
     - 1404.8 (0.001)
     - 1603.31 / 1603.75
     - 248.9 (0.001)
     - 1.69
     - 1712.0
   * - glitch_met1_1300_two_mixed_70ps
     - low
     - 4
     - 375.46 / 375.46
     - 848.7 (0.000)
     - 1.37 / 1.34
     - below the 28.5 mV floor
     - 0.76
     - 1792.2
   * - glitch_met1_1300_two_mixed_70ps
     - high
     - 4
     - 1275.16 / 1275.12
     - 640.2 (0.000)
     - 688.03 / 688.10
     - 126.8 (0.001)
     - 1.10
     - 1794.2
   * - glitch_met1_2000_two_500ps
     - low
     - 5
     - 1236.91 / 1236.89
     - 1546.1 (0.000)
     - 1949.97 / 1949.96
     - 138.2 (0.005)
     - 1.37
     - 1842.1
   * - glitch_met1_2000_two_500ps
     - high
     - 5
     - 1717.62 / 1717.75
     - 3961.7 (0.001)
     - 1951.02 / 1950.99
     - 148.9 (0.002)
     - 0.67
     - 1843.1
   * - glitch_met4_700_one_2x_80ps
     - low
     - 2
     - 323.14 / 323.13
     - 238.7 (0.001)
     - 4.76 / 4.65
     - below the 32.3 mV floor
     - 0.21
     - 1164.0
   * - glitch_met4_700_one_2x_80ps
     - high
     - 2
     - 991.41 / 991.42
     - 343.1 (0.000)
     - 19.35 / 19.18
     - below the 37.8 mV floor
     - 0.52
     - 1169.7
   * - glitch_met4_1000_one_300ps
     - low
     - 2
     - 452.38 / 452.34
     - 469.9 (0.001)
     - 4.14 / 4.05
     - below the 20.6 mV floor
     - 0.49
     - 1461.0
   * - glitch_met4_1000_one_300ps
     - high
     - 2
     - 1255.82 / 1255.81
     - 829.2 (0.002)
     - 517.35 / 517.49
     - 121.8 (0.008)
     - 0.73
     - 1464.3
   * - glitch_met4_1200_two_500ps
     - low
     - 2
     - 72.79 / 72.79
     - 1889.7 (0.045)
     - 0.12 / 0.12
     - below the 20.0 mV floor
     - 0.01
     - 1804.9
   * - glitch_met4_1200_two_500ps
     - high
     - 2
     - 761.84 / 761.85
     - 644.4 (0.001)
     - 1.20 / 1.16
     - below the 20.0 mV floor
     - 0.97
     - 1807.2
   * - glitch_met4_1800_two_2x_50ps
     - low
     - 2
     - 843.68 / 843.65
     - 603.8 (0.001)
     - 1152.35 / 1152.06
     - 214.7 (0.004)
     - 1.90
     - 1649.9
   * - glitch_met4_1800_two_2x_50ps
     - high
     - 2
     - 1530.04 / 1530.03
     - 1343.9 (0.002)
     - 1922.22 / 1922.15
     - 128.5 (0.003)
     - 1.17
     - 1652.4

Refused at ff, because the layer is not supported: glitch_met2_800_one_2x_120ps.

.. list-table:: Run time a case deck: anrc's read and transient against ngspice's whole process
   :header-rows: 1

   * - Corner
     - Runs
     - anrc (ms)
     - ngspice (ms)
     - Ratio
   * - tt
     - 24
     - 69.3
     - 788
     - 11
   * - ss
     - 24
     - 72.1
     - 812
     - 11
   * - ff
     - 24
     - 64.5
     - 720
     - 11


.. end generated
