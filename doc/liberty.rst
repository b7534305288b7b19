Liberty
=======

anrc characterises the kit cells of its timed paths and writes them as an NLDM Liberty per corner, so that OpenSTA times a path with tables that come from the transistors that ngspice runs. The cells are taken from the kit's layout, extracted with its capacitors, exactly as signoff simulates them, under the corner's combined models. The library keeps the kit's cell names, so that signoff compares every table with the kit's own.

``anrc liberty`` runs as the command bench ``characterise`` under ``signoff sim signoff/anrc.toml characterise [--corner C]``, which hands it the extracted cells in $SIGNOFF_NETLIST and the corner's models, temperature and supply in $SIGNOFF_HEADER. Without them it refuses to run and names that command. It writes build/lib/CORNER/anrc_sky130_fd_sc_hd__CORNER.lib, to a temporary name that is then renamed.

A run restricted with ``--cells`` writes build/cells/CORNER/anrc_sky130_fd_sc_hd__CORNER__CELLS.lib instead, where CELLS are the short names of the cells joined by two underscores (anrc_sky130_fd_sc_hd__tt__buf_1), and the library inside carries the same name. It never touches the corner's library, which signoff's configurations and ``anrc map`` find as build/lib/\*/\*.lib. Such a run is made under signoff by a configuration of its own, as tests/cases/liberty/cells.toml does for buf_1 at tt.

The file begins with comments that name the command that wrote it, the corner, ngspice's version line and the cache key of the run, so that a file can be traced to its entry in build/cache/liberty. No commit is named, because the committed tt library must equal the one rebuilt at every later commit.

Cells and arcs
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arcs
     - Sense
     - Side input
   * - sky130_fd_sc_hd__buf_1, buf_4, buf_8
     - X = A
     - A to X
     - positive_unate
     - none
   * - sky130_fd_sc_hd__inv_1
     - Y = !A
     - A to Y
     - negative_unate
     - none
   * - sky130_fd_sc_hd__nand2_1
     - Y = !(A & B)
     - A to Y, B to Y
     - negative_unate
     - the other input at 1

The buffers are the drivers and receivers of the timed paths. inv_1 and nand2_1 are there so that Yosys can map a small design with the library. Areas are the SIZE of each cell's MACRO in the kit's LEF.

Measurement
-----------

Each point of an arc is one transient run of the cell with its output on a capacitor. The input is a straight ramp whose 20 to 80% time is the index_1 value, so the full ramp lasts index_1/0.6. It rises first and falls after a pulse width that lets the output settle, and each edge has a window that runs from the start of its input ramp to the start of the next one. The output must end each window within 1% of the supply from its rail, or the run is repeated with twice the width.

Over each output edge the step is at most one twentieth of the faster output slew, between 0.25 ps and 10 ps. ngspice holds one longest step (tmax) over a whole run, so a slow input would keep that step over ramps of up to 8.3 ns in which the output does not move. A run therefore takes as its tmax a quiet step of a hundredth of the full input ramp, where that is longer, and places a span of breakpoints over each output edge. The breakpoints come from a pulse train on a node of its own (vspan1 and vspan2 in decks/liberty.sp), 1.8 steps apart. After each breakpoint ngspice starts again at a tenth of the interval and at most doubles its step, so no step in a span exceeds about half the spacing, and it takes about five steps between two breakpoints. A span reaches two slews and a pad either side of the output's 50% crossing, as predicted from the nearest simulated point at no more load and no more transition. The delays and slews of that point are carried along a straight line through its neighbour below on each axis that grows, and the pad is half the distance carried. Spans are used only where they are estimated to take fewer than half the steps of a run held at the short step, so the first point of each arc, fast inputs and heavy loads keep the short step over the whole run. The input ramp needs no step of its own, because its corners are breakpoints.

The run reader takes the longest step between the 20% and 80% crossings of each output edge from the time points that ngspice kept. A run is repeated with a shorter step when that step or the planned one is longer than one twentieth of the faster slew it measured, and with spans centred on the edges it measured when a 20% or 80% crossing lies less than one slew inside its span. A shorter step is nine tenths of the one that would just meet the twentieth, and so may fall under 0.25 ps, so that a slew that shortens a little with the step does not ask for yet another repeat. A point is repeated at most six times.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - Measured as
   * - cell_rise, cell_fall
     - 50% of the input to 50% of the output, named by the output's edge. A slow input can bring the output through half the supply before itself, so a delay may be negative.
   * - rise_transition, fall_transition
     - 20 to 80% of the output, with slew_derate_from_library 1
   * - rise_capacitance, fall_capacitance
     - the charge that the input source delivers over the window of its rising and of its falling edge, over the supply; capacitance is their mean. It is taken at each arc's first grid point.
   * - leakage_power
     - the supply current at the operating point of each input state, with gmin 1e-15, because the default gmin adds more current than the leakage itself; cell_leakage_power is the mean of the states
   * - rise_power, fall_power
     - the energy drawn from the supply over the output edge's window, less the leakage of the state after the edge over the window, and less C_load·V² where the output rises, because the supply charges the load on that edge only

Every level of the output (20%, 50% and 80%) must be crossed exactly once an edge. An edge that crosses one of them again, a measurement that ngspice does not print, or any error line from ngspice stops the characterisation with the cell, the arc and the point. No entry is ever filled in.

Grid
----

Each arc starts from the kit's index of the cell at that corner: index_1 is the input transition (ns) and index_2 the output load (pF), seven values each. Every grid point is simulated, and then nine points inside every grid cell, at each pair of a quarter, a half and three quarters of the way along index_1 and along index_2, because a table that bends unevenly across a cell can miss off its centre while the centre passes. OpenSTA interpolates bilinearly between points, so each of them is compared with the bilinear value of the cell's four corners on all four timing tables. Where one of them lies further from the simulated point than seven eighths of the allowed error, 5% or 2 ps (whichever is larger), the midpoint of the cell's interval joins the index along the axis where that table bends most, judged by second differences over three grid points (linear interpolation misses by h²/8 of the second derivative), or along both axes where they bend within a factor of 2. The share of seven eighths allows for the points that are not simulated: a peak of the error between the quarter lines lies at most an eighth of the cell from the nearest point along each axis, and an error that falls off from its peak as a bump as wide as the cell, as the h²/8 of a bend does, keeps 1 - 4/64 - 4/64 = 7/8 of the peak there. A grid line between two grid points lies a quarter of the cell from the nearest point, where such a bump keeps only three quarters of its peak, and no point on it is simulated, so there signoff's arcs check alone judges the tables. The new grid points and the points inside the new cells are then simulated. A split keeps the quarter lines of a cell, which become the centre lines of its halves, so those points are not simulated again. This is repeated at most four times, and an arc with a point inside a cell that still lies past seven eighths of the allowed error after the fourth round stops the characterisation.

Limits are the last index values, so that a load or a transition past the tables is a limit violation in OpenSTA, which the paths bench turns into an error that names the net, the cell and the load.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - max_transition of an input pin
     - the last index_1 of the pin's arc
   * - max_transition of an output pin
     - the least last index_1 of the cell's arcs
   * - max_capacitance of an output pin
     - the least last index_2 of the cell's arcs
   * - default_max_transition
     - the least last index_1 of every arc in the library

Table checks
------------

Every cell passes one check before the library is written, whether its tables come from a fresh run or from the cache. A fresh cell is checked as soon as its arcs are done, and a failure stops the characterisation with the cell, the arc, the table and the point (index_1 and index_2), so nothing is written or cached. The writer runs the same check again.

.. list-table::
   :header-rows: 1

   * - Item
     - Must hold
   * - every table
     - index_1 and index_2 hold at least two positive, rising values, the values form index_1 by index_2, and every value is finite
   * - cell_rise, cell_fall
     - above -index_1/1.2 ns, the delay at which the output's 50% crossing would come before the input ramp starts (the full ramp lasts index_1/0.6)
   * - rise_transition, fall_transition
     - above zero
   * - delays and transitions
     - no fall from one load to the next larger load on any row
   * - rise_power, fall_power
     - finite only, because the energy can be negative (fall_power is negative at most points of inv_1)
   * - one arc
     - its six tables share one index, which runs from the first to the last point of the kit's index and holds every point of it
   * - one cell
     - the arcs, senses and side inputs of its function, a finite capacitance on each input, a positive leakage for each input state, a positive area, and a worst error at the points inside the grid cells within the allowed error
   * - the library
     - a finite supply and temperature, and for an entry from the cache, the corner, operating conditions, cells, areas and kit index that the run asked for

A delay may be negative, because a slow input can bring the output through half the supply before itself. The bound is therefore the start of the input ramp, not zero. Every table of tt, ss and ff passed these checks when ``signoff sim signoff/anrc.toml characterise`` characterised them afresh at commit 80b927b.

Session and cache
-----------------

Each cell of a corner has an ngspice process of its own, with one thread, in pipe mode, and a run folder of its own under build/runs/liberty. The cells of a corner run at once on rayon's pool, which has a thread for each core that the process may use, so that the cells of the last corner share the cores that the other corners leave. A cell that fails stops the corner once the cells already running have ended, and where two fail, either may be the one reported. The cell's bench (decks/liberty.sp) is sourced once, and each run changes only the input source and the load with ``alter``, so the models are read once a cell. Each batch of commands ends with an ``echo`` of a marker, up to which anrc reads the answer.

The corner's result is cached as build/cache/liberty/KEY.json, where KEY is the SHA-256 of every rendered bench, every file it includes, ngspice's version line, the .spiceinit that ngspice reads, the source of the code that sets the cells' arcs, runs them, reads them and checks them, each cell's arcs and input states, and the kit's starting index. It is written to a temporary name and renamed, and only after the library has passed its checks. An entry that does not parse or fails the table checks is removed, a line that begins ``# discarded the cache entry`` names it and the reason, and the corner is characterised again. JSON holds no NaN, so a NaN stored in an entry leaves it unparsed.

With an empty cache, ``taskset -c 0,1 signoff sim signoff/anrc.toml characterise`` ran on two cores in the times below. signoff runs two corners at a time, so ff starts when tt ends. The runs at 2431d80 simulated 719 points at tt, 1019 at ss and 1436 at ff, as many as with the short step over every run, and each corner stayed within the budget of 2.5 minutes. With nine points inside every grid cell, the run at 80b927b (``taskset -c 2,3`` on a clean clone, while other work held two other cores) simulated 4161 points at tt, 5564 at ss and 6853 at ff and took 12 min 39 s, past that budget. Since 80b927b the cells of a corner run at once, so each corner's figure below is the wall time of its sessions, which share the two cores with the other corner. buf_8 sets the time of tt and ff: by the times of its ngspice log, its session ran 6 min 28 s at tt and 6 min 7 s at ff, while the other four cells of each corner took 4 min 47 s and 4 min 36 s one after another on the other thread.

.. list-table::
   :header-rows: 1

   * - Commit
     - Step
     - Wall time
     - ngspice at tt
     - ngspice at ss
     - ngspice at ff
   * - 92f02fd
     - short over every run
     - 6.0 min
     - 108 s
     - 113 s
     - 249 s
   * - 2431d80
     - spans over the output edges
     - 3 min 47 s
     - 80.0 s
     - 113.7 s
     - 143.3 s
   * - 2431d80, run again
     - spans over the output edges
     - 3 min 22 s
     - 72.9 s
     - 91.2 s
     - 124.9 s
   * - 85df21e, with the table checks
     - spans over the output edges
     - 3 min 22 s
     - 73.0 s
     - 93.9 s
     - 125.3 s
   * - 80b927b, nine points a grid cell
     - spans over the output edges
     - 12 min 39 s
     - 387.8 s
     - 461.0 s
     - 366.9 s

The libraries made at 2431d80 have the same grids as those that ``signoff sim signoff/anrc.toml characterise`` made at 59c49a7 with the short step over every run. Compared entry by entry, every delay and transition lies within 0.27 ps of theirs, every energy within 0.6% and every leakage within 0.7%, and the pin capacitances are equal.

Corners
-------

A corner is declared to signoff in signoff/anrc.toml, as [[corner]] lib with its own [[rebuilt]] entry against lib/anrc_sky130_fd_sc_hd__CORNER.lib, only when every check of it passes, including the median of its tables against the kit's (at most 10% for extracted cells). tt is declared. ss and ff pass signoff's liberty, logic and arcs checks but miss the kit median, so they are left out whole and stand in signoff/pending as ``miss:liberty-ss`` and ``miss:liberty-ff`` with their medians. signoff refuses a pending row ``anrc:liberty:ss/present`` there, because the spec rows of signoff/anrc.toml judge ss and ff, so a corner without a library draws only a note and no failing item, and the corner stands as a project row. After the reference run, ``anrc liberty --medians`` prints every corner's median and fails CI when a corner left out has no such row, when its median has come within the bound, or when a declared corner has a row or a median past it. No cell is dropped to bring a median under its bound.

Every library file is still held to what a written Liberty must be. The paths bench times every path at every corner on its own library, declared or not, and fails on any OpenSTA warning. ``anrc map`` maps the adder of tests/cases/yosys with every file. signoff/anrc_corners.toml declares all three corners, and CI runs it with ``--only liberty,logic,arcs``, which must end in SIGNOFF PARTIAL, and with ``--only reference`` as a measurement, whose medians it prints under the pending list.

The project's own driver and receiver cells are table models, not Liberty cells, and signoff's liberty check asks every cell of a configuration to be in its Liberty. They are signed off in signoff/anrc_devices.toml by the playback rows.

Checks of the project's own
---------------------------

signoff compares pin capacitance, leakage and energy only within a factor of 1.35. The test ``energy_capacitance_and_leakage_agree_with_a_second_simulation_at_one_point_per_cell`` in tests/liberty_spice.rs runs each cell at 0.1 ns and 0.01 pF through the characterisation and through a deck written in the test, with 10 ns windows, and holds energy and capacitance to 5% and every leakage state to 10%. Run with ``--nocapture`` at commit 8e817eb, it printed every comparison within 0.03% except nand2_1's fall energy (-0.0545 fJ), 0.89% from the second simulation's. The test ``load_and_leakage_energy_by_hand`` in tests/liberty.rs works C_load·V² and the leakage energy by hand. The grid refiner and its bilinear interpolation are tested in tests/liberty_grid.rs. The test ``the_tt_tables_hold_off_the_centres_of_their_grid_cells`` in tests/liberty_between.rs runs three points between grid points through the characterisation's deck, on the extracted cells of tests/fixtures/liberty/cells_tt.spice and signoff's tt header, and holds the committed tt library's bilinear value to 5% or 2 ps of each: buf_8 A->X cell_rise at 4.84 ns and 26.5 fF and at 4.80 ns and 95.5 fF, and nand2_1 A->Y cell_fall at 0.430 ns and 5.73 fF. None of them is a grid point. By the index of the committed library, the second lies within 0.03% of a point inside a grid cell that the refiner simulated (4.798 ns and 95.52 fF), so it is no point that the fit never saw; the other two lie 0.9 to 3.8% from the nearest such point on each axis. The tables below are made by code tested in tests/liberty_study.rs. tests/liberty_check.rs holds the table checks to each bound from just inside and just past it, discards made-up cache entries under a scratch build folder, and runs buf_1 alone at tt under signoff sim twice, the second time with a delay of -9.99 ns planted in its cache entry, which is discarded and characterised again to the same file while the corner's library stays byte for byte as it was.

Results
-------

The last four tables below compare the own library with the kit's Liberty at the same corner, as ``target/release/anrc study liberty`` wrote them at commit 4d51663. At tt the own tables of inv_1 and nand2_1 differ from the kit's mostly on the rising output. Their rising outputs are slower than the kit's by a signed median of 25.28% and 18.44%, while their falling outputs differ by -3.34% and +5.54%. buf_1 follows the same pattern (+15.47% against +4.65%), and buf_4 and buf_8 do not. The adder of tests/cases/yosys, mapped once with the own library, times at 894.9 ps on it and at 747.7 ps on the kit's Liberty at tt (+19.7%). On the own library it is 39.6% slower than on the kit's at ff and 6.2% faster at ss.

At tt the kit's cell_leakage_power is 3.65 times the own for inv_1 (0.00533 against 0.00146 nW) and 1.46 times for nand2_1, and 0.428 to 0.659 times the own for the buffers. At ss the kit's figure is 312 to 778 times the own one for every cell. At ff it is 0.659 to 0.665 times the own, except for buf_1, where the kit gives 0.000105 nW against the own 0.00841 nW.

rise_power is never negative in the output pins' tables of either library. fall_power is negative at 83 of 90 inv_1 entries at tt, where the kit's is negative at 47 of its 49, and at 49 of 112 nand2_1 entries, where the kit's is negative at 70 of 98. The own buffers have no negative entry, whereas the kit's fall_power of every buffer is negative at 21 to 28 of 49 entries at every corner. The causes of these differences were not investigated.

.. begin generated by target/release/anrc study liberty

The tables below are generated by ``target/release/anrc study liberty`` at commit 80b927b, which runs ``signoff run signoff/anrc_corners.toml --only liberty,logic,arcs,reference`` on the libraries of every corner and reads its report.json and models/reference.CORNER.csv. Edit the generator, not the tables.

.. list-table:: Signoff's checks of each corner's library: liberty, logic and arcs, and the kit median (%, at most 10)
   :header-rows: 1

   * - Corner
     - Checks
     - Kit median
     - signoff/anrc.toml
   * - tt
     - pass, pass, pass
     - 7.74
     - declared
   * - ss
     - pass, pass, pass
     - 15.91
     - not declared
   * - ff
     - pass, pass, pass
     - 16.65
     - not declared

.. list-table:: Table size of each arc, input transitions by output loads, from the kit's 7 by 7
   :header-rows: 1

   * - Cell
     - Input
     - tt
     - ss
     - ff
   * - sky130_fd_sc_hd__buf_1
     - A
     - 7 by 7
     - 8 by 7
     - 8 by 7
   * - sky130_fd_sc_hd__buf_4
     - A
     - 7 by 7
     - 9 by 7
     - 8 by 7
   * - sky130_fd_sc_hd__buf_8
     - A
     - 11 by 10
     - 8 by 8
     - 14 by 13
   * - sky130_fd_sc_hd__inv_1
     - A
     - 10 by 11
     - 13 by 13
     - 13 by 13
   * - sky130_fd_sc_hd__nand2_1
     - A
     - 9 by 9
     - 11 by 12
     - 11 by 12
   * - sky130_fd_sc_hd__nand2_1
     - B
     - 9 by 8
     - 11 by 11
     - 11 by 11

.. list-table:: Error of the kit's tables and of the own tables against ngspice on the extracted cells (%): the kit's over every entry of the own grid, the own at signoff's arcs points. A worst percentage far past 100 belongs to a delay near zero, where a slow input brings the output through half the supply at about the time it crosses itself.
   :header-rows: 1

   * - Corner
     - Cell
     - Kit median
     - Kit worst
     - Own median
     - Own worst
   * - tt
     - sky130_fd_sc_hd__buf_1
     - 9.08
     - -16.28 or -3.9 ps (A-X rise_transition 0 0)
     - 0.18
     - -0.74 or -2.3 ps (delay/A-X/fall/between)
   * - tt
     - sky130_fd_sc_hd__buf_4
     - 2.31
     - -13.33 or -3.1 ps (A-X fall_transition 1 0)
     - 1.14
     - -3.30 or -8.0 ps (delay/A-X/rise/between)
   * - tt
     - sky130_fd_sc_hd__buf_8
     - 9.33
     - -65.42 or -30.6 ps (A-X cell_rise 10 0)
     - 0.41
     - -1.49 or -3.3 ps (delay/A-X/rise/between)
   * - tt
     - sky130_fd_sc_hd__inv_1
     - 8.60
     - +640.00 or +33.9 ps (A-Y cell_fall 8 0)
     - 0.40
     - -1.54 or -0.7 ps (delay/A-Y/fall/between)
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - 7.76
     - +76.92 or +14.4 ps (A-Y cell_fall 8 0)
     - 0.20
     - -1.52 or -2.1 ps (slew/A-Y/rise/between)
   * - ss
     - sky130_fd_sc_hd__buf_1
     - 7.35
     - +80.61 or +329.9 ps (A-X cell_rise 7 0)
     - 0.60
     - -1.31 or -12.4 ps (delay/A-X/fall/between)
   * - ss
     - sky130_fd_sc_hd__buf_4
     - 16.76
     - +70.02 or +450.2 ps (A-X cell_rise 8 0)
     - 0.36
     - -0.70 or -0.3 ps (slew/A-X/rise)
   * - ss
     - sky130_fd_sc_hd__buf_8
     - 29.37
     - +73.69 or +360.6 ps (A-X cell_rise 7 0)
     - 0.29
     - -1.39 or -1.6 ps (slew/A-X/fall/between)
   * - ss
     - sky130_fd_sc_hd__inv_1
     - 16.26
     - -6768.15 or +534.3 ps (A-Y cell_fall 12 0)
     - 0.47
     - -1.14 or -0.6 ps (slew/A-Y/fall/between)
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - 9.66
     - +449.37 or +401.3 ps (A-Y cell_fall 10 0)
     - 0.25
     - -1.76 or -17.3 ps (delay/B-Y/fall/between)
   * - ff
     - sky130_fd_sc_hd__buf_1
     - 16.34
     - -1316.38 or -65.3 ps (A-X cell_rise 7 0)
     - 0.38
     - -3.57 or -0.9 ps (delay/A-X/rise/between)
   * - ff
     - sky130_fd_sc_hd__buf_4
     - 13.02
     - -77.94 or -66.9 ps (A-X cell_rise 7 0)
     - 0.17
     - -2.13 or -0.7 ps (slew/A-X/fall/between)
   * - ff
     - sky130_fd_sc_hd__buf_8
     - 8.01
     - -8722.91 or -181.0 ps (A-X cell_rise 11 6)
     - 0.17
     - +0.60 or -0.8 ps (delay/A-X/rise/between)
   * - ff
     - sky130_fd_sc_hd__inv_1
     - 19.50
     - -701.48 or -26.2 ps (A-Y cell_fall 11 4)
     - 0.21
     - +3.62 or -0.6 ps (delay/A-Y/fall/between)
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - 16.89
     - +6905.43 or -58.2 ps (A-Y cell_fall 10 3)
     - 0.11
     - -0.44 or -0.4 ps (slew/A-Y/rise)

.. list-table:: Histogram of the signed error of the kit's delay and slew tables against ngspice, per corner
   :header-rows: 1

   * - Kit against ngspice (%)
     - tt entries
     - ss entries
     - ff entries
   * - below -30
     - 14
     - 41
     - 391
   * - -30 to -20
     - 132
     - 37
     - 462
   * - -20 to -10
     - 393
     - 245
     - 855
   * - -10 to -5
     - 384
     - 88
     - 307
   * - -5 to 0
     - 319
     - 396
     - 380
   * - 0 to 5
     - 335
     - 285
     - 205
   * - 5 to 10
     - 88
     - 157
     - 93
   * - 10 to 20
     - 176
     - 259
     - 63
   * - 20 to 30
     - 31
     - 616
     - 45
   * - above 30
     - 12
     - 296
     - 63

.. list-table:: Own tables against the kit's by output edge (%), from models/reference.CORNER.csv of ``anrc study liberty`` at commit 80b927b: the signed median and the worst entry of the rising output's cell_rise and rise_transition and of the falling output's cell_fall and fall_transition, each as (own - kit) / kit over every entry of the own grid. A positive figure is an own table slower than the kit's.
   :header-rows: 1

   * - Corner
     - Cell
     - Rise median
     - Rise worst
     - Fall median
     - Fall worst
   * - tt
     - sky130_fd_sc_hd__buf_1
     - +15.47
     - +19.44 or +3.9 ps (A-X rise_transition 0 0)
     - +4.65
     - +17.79 or +63.3 ps (A-X cell_fall 6 0)
   * - tt
     - sky130_fd_sc_hd__buf_4
     - -1.14
     - +7.35 or +3.6 ps (A-X rise_transition 6 0)
     - +5.07
     - +15.38 or +3.1 ps (A-X fall_transition 1 0)
   * - tt
     - sky130_fd_sc_hd__buf_8
     - -9.99
     - +189.19 or +30.6 ps (A-X cell_rise 10 0)
     - -4.33
     - -17.88 or -80.2 ps (A-X fall_transition 7 7)
   * - tt
     - sky130_fd_sc_hd__inv_1
     - +24.92
     - +60.13 or +110.2 ps (A-Y cell_rise 9 0)
     - -3.27
     - -170.53 or -54.1 ps (A-Y cell_fall 9 0)
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - +17.87
     - +34.68 or +6.2 ps (A-Y rise_transition 1 0)
     - +5.66
     - -43.48 or -14.4 ps (A-Y cell_fall 8 0)
   * - ss
     - sky130_fd_sc_hd__buf_1
     - -1.60
     - -44.63 or -329.9 ps (A-X cell_rise 7 0)
     - -10.62
     - -21.43 or -228.7 ps (A-X fall_transition 3 5)
   * - ss
     - sky130_fd_sc_hd__buf_4
     - -15.16
     - -41.19 or -450.2 ps (A-X cell_rise 8 0)
     - -11.21
     - -20.28 or -139.3 ps (A-X fall_transition 1 5)
   * - ss
     - sky130_fd_sc_hd__buf_8
     - -24.16
     - -42.43 or -360.6 ps (A-X cell_rise 7 0)
     - -18.99
     - -26.53 or -321.4 ps (A-X fall_transition 2 6)
   * - ss
     - sky130_fd_sc_hd__inv_1
     - +17.98
     - +179.91 or +488.7 ps (A-Y cell_rise 12 0)
     - -20.39
     - -101.50 or -534.3 ps (A-Y cell_fall 12 0)
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - +3.75
     - +76.41 or +345.2 ps (A-Y cell_rise 10 0)
     - -21.45
     - -81.80 or -401.3 ps (A-Y cell_fall 10 0)
   * - ff
     - sky130_fd_sc_hd__buf_1
     - +29.66
     - +802.40 or +81.2 ps (A-X cell_rise 7 3)
     - +10.00
     - +30.22 or +11.8 ps (A-X cell_fall 0 0)
   * - ff
     - sky130_fd_sc_hd__buf_4
     - +16.34
     - +353.32 or +66.9 ps (A-X cell_rise 7 0)
     - +12.33
     - +36.74 or +24.7 ps (A-X cell_fall 0 0)
   * - ff
     - sky130_fd_sc_hd__buf_8
     - +0.51
     - -74345.14 or +91.7 ps (A-X cell_rise 7 5)
     - -4.30
     - -20.28 or -476.3 ps (A-X fall_transition 2 12)
   * - ff
     - sky130_fd_sc_hd__inv_1
     - +29.83
     - +64.45 or +6.7 ps (A-Y rise_transition 0 0)
     - +1.44
     - +1394.87 or +6.5 ps (A-Y cell_fall 6 0)
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - +23.07
     - +61.47 or +7.8 ps (A-Y rise_transition 0 0)
     - +13.68
     - +45902.30 or +25.9 ps (A-Y cell_fall 6 1)

.. list-table:: The adder of tests/cases/yosys/adder4.v mapped once in Yosys with the own library, and that netlist timed in OpenSTA (sta/mapped.tcl) with the own library and with the kit's Liberty of the corner, at 50 ps input transition and 5 fF on every output (``anrc study liberty`` at commit 80b927b). OpenSTA read both libraries with no warning, and any warning or error stops the study.
   :header-rows: 1

   * - Corner
     - Cells
     - Own library (ps)
     - Kit's Liberty (ps)
     - Own against kit (%)
     - Kit's Liberty
   * - tt
     - inv_1 20, nand2_1 28
     - 895.5
     - 747.7
     - +19.8
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - ss
     - inv_1 20, nand2_1 28
     - 1357.2
     - 1447.8
     - -6.3
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - ff
     - inv_1 20, nand2_1 28
     - 692.6
     - 496.2
     - +39.6
     - sky130_fd_sc_hd__ff_n40C_1v95.lib

.. list-table:: Leakage of the own library against the kit's Liberty (nW, each file read in its own leakage_power_unit): cell_leakage_power and each when-state of leakage_power (``anrc study liberty`` at commit 80b927b)
   :header-rows: 1

   * - Corner
     - Cell
     - State
     - Own
     - Kit
     - Kit over own
   * - tt
     - sky130_fd_sc_hd__buf_1
     - cell_leakage_power
     - 0.00276
     - 0.00118
     - 0.428
   * - tt
     - sky130_fd_sc_hd__buf_1
     - !A
     - 0.00276
     - 0.00118
     - 0.428
   * - tt
     - sky130_fd_sc_hd__buf_1
     - A
     - 0.00276
     - 0.00118
     - 0.428
   * - tt
     - sky130_fd_sc_hd__buf_4
     - cell_leakage_power
     - 0.00729
     - 0.00480
     - 0.659
   * - tt
     - sky130_fd_sc_hd__buf_4
     - !A
     - 0.0110
     - 0.00546
     - 0.494
   * - tt
     - sky130_fd_sc_hd__buf_4
     - A
     - 0.00354
     - 0.00415
     - 1.17
   * - tt
     - sky130_fd_sc_hd__buf_8
     - cell_leakage_power
     - 0.0160
     - 0.00742
     - 0.462
   * - tt
     - sky130_fd_sc_hd__buf_8
     - !A
     - 0.0223
     - 0.00719
     - 0.323
   * - tt
     - sky130_fd_sc_hd__buf_8
     - A
     - 0.00979
     - 0.00765
     - 0.781
   * - tt
     - sky130_fd_sc_hd__inv_1
     - cell_leakage_power
     - 0.00146
     - 0.00533
     - 3.65
   * - tt
     - sky130_fd_sc_hd__inv_1
     - !A
     - 0.000208
     - 0.000196
     - 0.941
   * - tt
     - sky130_fd_sc_hd__inv_1
     - A
     - 0.00271
     - 0.0105
     - 3.86
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - cell_leakage_power
     - 0.00145
     - 0.00212
     - 1.46
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - !A&!B
     - 0.0000211
     - 0.0000301
     - 1.42
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - !A&B
     - 0.000208
     - 0.000280
     - 1.34
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - A&!B
     - 0.000166
     - 0.000220
     - 1.33
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - A&B
     - 0.00542
     - 0.00794
     - 1.47
   * - ss
     - sky130_fd_sc_hd__buf_1
     - cell_leakage_power
     - 0.00681
     - 4.39
     - 645
   * - ss
     - sky130_fd_sc_hd__buf_1
     - !A
     - 0.00681
     - 4.39
     - 645
   * - ss
     - sky130_fd_sc_hd__buf_1
     - A
     - 0.00681
     - 4.39
     - 645
   * - ss
     - sky130_fd_sc_hd__buf_4
     - cell_leakage_power
     - 0.0188
     - 6.94
     - 370
   * - ss
     - sky130_fd_sc_hd__buf_4
     - !A
     - 0.0129
     - 7.80
     - 606
   * - ss
     - sky130_fd_sc_hd__buf_4
     - A
     - 0.0247
     - 6.09
     - 247
   * - ss
     - sky130_fd_sc_hd__buf_8
     - cell_leakage_power
     - 0.0391
     - 12.2
     - 312
   * - ss
     - sky130_fd_sc_hd__buf_8
     - !A
     - 0.0296
     - 11.9
     - 403
   * - ss
     - sky130_fd_sc_hd__buf_8
     - A
     - 0.0487
     - 12.5
     - 257
   * - ss
     - sky130_fd_sc_hd__inv_1
     - cell_leakage_power
     - 0.00517
     - 4.03
     - 778
   * - ss
     - sky130_fd_sc_hd__inv_1
     - !A
     - 0.00655
     - 0.408
     - 62.3
   * - ss
     - sky130_fd_sc_hd__inv_1
     - A
     - 0.00379
     - 7.64
     - 2017
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - cell_leakage_power
     - 0.00499
     - 2.27
     - 454
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - !A&!B
     - 0.00342
     - 0.0414
     - 12.1
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - !A&B
     - 0.00655
     - 0.553
     - 84.4
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - A&!B
     - 0.00684
     - 0.432
     - 63.1
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - A&B
     - 0.00315
     - 8.05
     - 2554
   * - ff
     - sky130_fd_sc_hd__buf_1
     - cell_leakage_power
     - 0.00841
     - 0.000105
     - 0.0125
   * - ff
     - sky130_fd_sc_hd__buf_1
     - !A
     - 0.00841
     - 0.000105
     - 0.0125
   * - ff
     - sky130_fd_sc_hd__buf_1
     - A
     - 0.00841
     - 0.000105
     - 0.0125
   * - ff
     - sky130_fd_sc_hd__buf_4
     - cell_leakage_power
     - 0.0236
     - 0.0156
     - 0.659
   * - ff
     - sky130_fd_sc_hd__buf_4
     - !A
     - 0.0378
     - 0.0248
     - 0.657
   * - ff
     - sky130_fd_sc_hd__buf_4
     - A
     - 0.00949
     - 0.00633
     - 0.667
   * - ff
     - sky130_fd_sc_hd__buf_8
     - cell_leakage_power
     - 0.0520
     - 0.0343
     - 0.659
   * - ff
     - sky130_fd_sc_hd__buf_8
     - !A
     - 0.0756
     - 0.0497
     - 0.657
   * - ff
     - sky130_fd_sc_hd__buf_8
     - A
     - 0.0284
     - 0.0189
     - 0.665
   * - ff
     - sky130_fd_sc_hd__inv_1
     - cell_leakage_power
     - 0.00473
     - 0.00315
     - 0.665
   * - ff
     - sky130_fd_sc_hd__inv_1
     - !A
     - 0.0000100
     - 0.0000173
     - 1.72
   * - ff
     - sky130_fd_sc_hd__inv_1
     - A
     - 0.00945
     - 0.00627
     - 0.664
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - cell_leakage_power
     - 0.00473
     - 0.00312
     - 0.660
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - !A&!B
     - 0.00000437
     - 0.00000812
     - 1.86
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - !A&B
     - 0.0000101
     - 0.0000228
     - 2.26
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - A&!B
     - 0.0000148
     - 0.0000244
     - 1.65
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - A&B
     - 0.0189
     - 0.0124
     - 0.658

.. list-table:: Negative entries of the output pins' rise_power and fall_power tables, own library and kit's Liberty, summed over each cell's arcs (``anrc study liberty`` at commit 80b927b). The kit's input-pin energy tables are left out, because the own library has none.
   :header-rows: 1

   * - Corner
     - Cell
     - Own rise_power
     - Kit rise_power
     - Own fall_power
     - Kit fall_power
   * - tt
     - sky130_fd_sc_hd__buf_1
     - 0 of 49
     - 0 of 49
     - 0 of 49
     - 27 of 49
   * - tt
     - sky130_fd_sc_hd__buf_4
     - 0 of 49
     - 0 of 49
     - 0 of 49
     - 21 of 49
   * - tt
     - sky130_fd_sc_hd__buf_8
     - 0 of 110
     - 0 of 49
     - 0 of 110
     - 27 of 49
   * - tt
     - sky130_fd_sc_hd__inv_1
     - 0 of 110
     - 0 of 49
     - 103 of 110
     - 47 of 49
   * - tt
     - sky130_fd_sc_hd__nand2_1
     - 0 of 153
     - 0 of 98
     - 72 of 153
     - 70 of 98
   * - ss
     - sky130_fd_sc_hd__buf_1
     - 0 of 56
     - 0 of 49
     - 0 of 56
     - 28 of 49
   * - ss
     - sky130_fd_sc_hd__buf_4
     - 0 of 63
     - 0 of 49
     - 0 of 63
     - 28 of 49
   * - ss
     - sky130_fd_sc_hd__buf_8
     - 0 of 64
     - 0 of 49
     - 0 of 64
     - 28 of 49
   * - ss
     - sky130_fd_sc_hd__inv_1
     - 0 of 169
     - 0 of 49
     - 136 of 169
     - 48 of 49
   * - ss
     - sky130_fd_sc_hd__nand2_1
     - 0 of 253
     - 0 of 98
     - 57 of 253
     - 70 of 98
   * - ff
     - sky130_fd_sc_hd__buf_1
     - 0 of 56
     - 0 of 49
     - 0 of 56
     - 27 of 49
   * - ff
     - sky130_fd_sc_hd__buf_4
     - 0 of 56
     - 0 of 49
     - 0 of 56
     - 26 of 49
   * - ff
     - sky130_fd_sc_hd__buf_8
     - 0 of 182
     - 0 of 49
     - 0 of 182
     - 26 of 49
   * - ff
     - sky130_fd_sc_hd__inv_1
     - 0 of 169
     - 0 of 49
     - 133 of 169
     - 44 of 49
   * - ff
     - sky130_fd_sc_hd__nand2_1
     - 0 of 253
     - 0 of 98
     - 127 of 253
     - 68 of 98


.. end generated
