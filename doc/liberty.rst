Liberty
=======

anrc characterises the kit cells of its timed paths and writes them as an NLDM Liberty per corner, so that OpenSTA times a path with tables that come from the transistors that ngspice runs. The cells are taken from the kit's layout, extracted with its capacitors, exactly as signoff simulates them, under the corner's combined models. The library keeps the kit's cell names, so that signoff compares every table with the kit's own.

``anrc liberty`` runs as the command bench ``characterise`` under ``signoff sim signoff/anrc.toml characterise [--corner C]``, which hands it the extracted cells in $SIGNOFF_NETLIST and the corner's models, temperature and supply in $SIGNOFF_HEADER. Without them it refuses to run. It writes build/lib/CORNER/anrc_sky130_fd_sc_hd__CORNER.lib, to a temporary name that is then renamed.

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

Each point of an arc is one transient run of the cell with its output on a capacitor. The input is a straight ramp whose 20 to 80% time is the index_1 value, so the full ramp lasts index_1/0.6. It rises first and falls after a pulse width that lets the output settle, and each edge has a window that runs from the start of its input ramp to the start of the next one. The output must end each window within 1% of the supply from its rail, or the run is repeated with twice the width. The step is at most one twentieth of the faster output slew, between 0.25 ps and 10 ps. The input ramp needs no step of its own, because its corners are breakpoints. A run whose step turns out too long for the slew it measured is repeated with the shorter step. A point is repeated at most six times.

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

Each arc starts from the kit's index of the cell at that corner: index_1 is the input transition (ns) and index_2 the output load (pF), seven values each. Every grid point is simulated, and then the centre of every grid cell. OpenSTA interpolates bilinearly between points, so the centre is compared with the bilinear value of its four corners on all four timing tables. Where one of them lies more than 5% or 2 ps (whichever is larger) from the simulated centre, the midpoints of that cell's transition and load intervals join the index, and the new points and centres are simulated. This is repeated at most three times. An arc whose centres still miss after the third round stops the characterisation.

The output pin's max_capacitance is the last load of its tables and an input's max_transition the last transition, so that a load or a transition past the tables is a limit violation in OpenSTA, which the paths bench turns into an error that names the net, the cell and the load.

Session and cache
-----------------

One ngspice process serves one corner, with one thread, in pipe mode. Every cell's bench (decks/liberty.sp) is sourced into it in turn, and each run changes only the input source and the load with ``alter``, so the models are read once a cell. Each batch of commands ends with an ``echo`` of a marker, up to which anrc reads the answer.

The corner's result is cached as build/cache/liberty/KEY.json, where KEY is the SHA-256 of every rendered bench, every file it includes, ngspice's version line, the .spiceinit that ngspice reads, the source of the run and grid code, and the kit's starting index. It is written to a temporary name and renamed.

Corners
-------

A corner is declared to signoff in signoff/anrc.toml, as [[corner]] lib with its own [[rebuilt]] entry against lib/anrc_sky130_fd_sc_hd__CORNER.lib, only when every check of it passes, including the median of its tables against the kit's (at most 10% for extracted cells). tt is declared. ss and ff pass signoff's liberty, logic and arcs checks but miss the kit median, so they are left out whole and stand in signoff/pending as ``miss:liberty-ss`` and ``miss:liberty-ff`` with their medians. signoff refuses a pending row ``anrc:liberty:ss/present`` for an undeclared corner, because such a corner fails no item, so the corner stands as a project row. No cell is dropped to bring a median under its bound.

Every library file is still held to what a written Liberty must be. The paths bench times every path at every corner on its own library, declared or not, and fails on any OpenSTA warning. ``anrc map`` maps the adder of tests/cases/yosys with every file. signoff/anrc_corners.toml declares all three corners, and CI runs it with ``--only liberty,logic,arcs``, which must end in SIGNOFF PARTIAL, and with ``--only reference`` as a measurement, whose medians it prints under the pending list.

The project's own driver and receiver cells are table models, not Liberty cells, and signoff's liberty check asks every cell of a configuration to be in its Liberty. They are signed off in signoff/anrc_devices.toml by the playback rows.

Checks of the project's own
---------------------------

signoff compares pin capacitance, leakage and energy only within a factor of 1.35. The test ``energy_capacitance_and_leakage_agree_with_a_second_simulation_at_one_point_per_cell`` in tests/liberty_spice.rs runs each cell at 0.1 ns and 0.01 pF through the characterisation and through a deck written in the test, with 10 ns windows, and holds energy and capacitance to 5% and every leakage state to 10%. The test ``load_and_leakage_energy_by_hand`` in tests/liberty.rs works C_load·V² and the leakage energy by hand. The grid refiner and its bilinear interpolation are tested in tests/liberty_grid.rs, and the tables below are made by code tested in tests/liberty_study.rs.

Results
-------

.. begin generated by target/release/anrc study liberty
.. end generated
