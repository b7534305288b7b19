Device tables and playback
==========================

The devices part turns the project's driver and receiver cells into tables of output current and terminal charge over input and output voltage, one set a cell and corner, for the transient solver. Each table set is proved in ngspice by playing it back as an XSPICE model against the transistors it came from.

Cells
-----

Each cell is a plain SPICE subcircuit in cells/ with the ports ``in out vdd vss``, built from the kit's sky130_fd_pr devices (sizes in um, ``.option scale=1.0u`` from the kit). The nfet's source and body are on vss and the pfet's on vdd. drv_x4 repeats the device pair of drv_x1 four times, because ngspice can silently drop m= on a subcircuit. Every deck that uses a cell includes its file.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - nfet
     - pfet
     - Supply at tt, ss, ff (V)
   * - drv_x1
     - victim and aggressor driver
     - nfet_01v8, W 0.65, L 0.15
     - pfet_01v8_hvt, W 1.0, L 0.15
     - 1.8, 1.6, 1.95
   * - drv_x4
     - strong driver
     - four of drv_x1's
     - four of drv_x1's
     - 1.8, 1.6, 1.95
   * - rx_lvt
     - receiver at the macro pin
     - nfet_01v8_lvt, W 0.65, L 0.15
     - pfet_01v8_hvt, W 1.0, L 0.15
     - 1.8, 1.6, 1.95
   * - drv_hv
     - pad-side driver
     - nfet_g5v0d10v5, W 1.0, L 0.5
     - pfet_g5v0d10v5, W 2.0, L 0.5
     - 3.3, 3.0, 3.6
   * - rx_hv
     - pad-side receiver
     - nfet_g5v0d10v5, W 0.75, L 0.5
     - pfet_g5v0d10v5, W 1.5, L 0.5
     - 3.3, 3.0, 3.6

Tables
------

Each cell has three tables over the same grid, V_in and V_out each from -VDD to 2·VDD in 108 steps of VDD/36 (109 points), because a coupled node cannot move more than one aggressor swing past a rail.

.. list-table::
   :header-rows: 1

   * - Table
     - Unit
     - Meaning
   * - ``i_out``
     - A
     - static current into the out port, from a nested DC sweep (at reltol 1e-6)
   * - ``q_in``
     - C
     - charge on the in port
   * - ``q_out``
     - C
     - charge on the out port

The charges come from slow ramps. Each cell appears twice in the deck: one copy ramps its input with its output held, the other ramps its output with its input held. The ramp moves one grid step every 10 ps, starts one step below the grid, turns one step above it and comes back down, with a breakpoint at every grid value. Half the difference between the rising and falling terminal currents at one voltage is the displacement current alone, because the static current cancels exactly. Its integral along the ramp gives the charge along each held row. The rows are tied together by the ramp along the other axis at mid-rail, and the charge is zero at (VDD/2, VDD/2). Mid-rail is used as the anchor because the output charge far outside the rails depends on the path taken where the drain junctions conduct (two paths differed by 1.4 fC in 5 fC in a trial deck that is not kept), while inside the rails it does not.

The deck template is decks/devices.sp, rendered with the cells, the corner's header and the grid. One ngspice process a corner runs the DC sweep and all 109 held rows of every cell in one session, on one thread, in its own run folder under build/runs/devices. It took 36 to 40 s a corner for all five cells, with the three corners side by side and an empty cache (``target/release/anrc devices --corner tt,ss,ff`` at commit 398ea16). The corner's models come from signoff's header ($SIGNOFF_HEADER) inside a bench, and from the equivalent include lines of the kit's libs.tech/combined files outside signoff.

The tables are cached as build/cache/devices/KEY.json, where KEY is the SHA-256 of the rendered deck, of every file it includes (the kit's model files followed recursively, and the cells), of ngspice's version line and of the .spiceinit that ngspice reads (signoff's sets ``ngbehavior=hsa``, which moved a delay by up to 2% in a trial run that is not kept). An entry is written to a temporary name and renamed. An entry that does not parse, whose stored key differs from its name or whose tables are malformed is run again. An ngspice run that exits with an error, names a missing model or subcircuit, or leaves a sweep or a ramp row short is an error, and no table is filled with a default.

``anrc devices --corner tt,ss,ff`` characterises all five cells at each corner asked, the corners side by side, and prints each corner's ngspice time, the cache's hit count and a short table a cell. A second run with nothing changed reads the cache and starts no ngspice.

A corner or request at a temperature outside the models' -40 to 125 C is carried through and marked extrapolated in the tables, the ``anrc devices`` report and the playback tables.

Tests compare one current with a separate ngspice operating point at that bias (within 1e-6 relative), and the tables' dQ/dV with ngspice's small-signal capacitances within 2% (``cargo test --release --test devices``).

Interpolation
-------------

The tables are read by a bicubic Hermite interpolant whose node slopes are finite differences, centred inside and three-point one-sided at the edges, and whose cross slope is the V_out difference of the V_in slopes. It is the tensor product of two C1 interpolants built from grid values alone, so its value and first derivatives are continuous across every grid line, and it reproduces a function of degree two in each voltage exactly. On sin(2x+0.3)·cos(1.5y-0.2) over the 1.8 V grid its worst error is 2.0e-4 against a bound of 6.5e-4 from the step (``cargo test --release --test interp -- --nocapture smooth`` at commit 398ea16). A query outside the span, or NaN, is an error that names the cell, the table and the voltage.

Playback
--------

The playback bench writes every cell's tables as an XSPICE model: a ``table2D`` code model for ``i_out`` into the out port, and two more for the charges, each driving an inner node in fC whose derivative a 1 fF capacitor turns into a current that an F source pushes into its port. The model files set ``verbose=1``, and any "exceeds table limits" message fails the bench, because ``table2D`` otherwise holds its last value outside the span. ``table2D`` crashes on a table with fewer than 4 points along V_out, so the writer refuses one.

One ngspice session a corner (decks/playback.sp) runs every cell twice, as its table model and as its transistors (the cell file, included by signoff as ``netlist = "cells/NAME.sp"``), each driving a series R and a capacitor from an ideal ramp that rises and falls. Delay is taken from the input's 50% point to the output pin's, and slew between the output's 20% and 80% points, on both edges. Loads and edges are scaled to each cell's drive and lie nowhere in the sweeps, which have only DC points and a slow ramp.

.. list-table::
   :header-rows: 1

   * - Cell
     - R (ohm)
     - C (fF)
     - Input slew, 20 to 80% (ps)
   * - drv_x1
     - 150
     - 23
     - 73
   * - drv_x4
     - 39
     - 89
     - 73
   * - rx_lvt
     - 270
     - 7
     - 119
   * - drv_hv
     - 220
     - 41
     - 131
   * - rx_hv
     - 330
     - 9
     - 157

The bench prints ``worst_delay_ratio`` and ``worst_slew_ratio``, the largest over the five cells and both edges of |model - transistor| / max(5% of the transistor's value, 2 ps), which the spec rows ``playback_delay`` and ``playback_slew`` hold to 1 at tt, ss and ff.

Results
-------

.. begin generated by target/release/anrc study playback

The tables below are generated by ``target/release/anrc study playback`` at commit 7001b33, which runs ``signoff sim signoff/anrc.toml playback --corner C`` at each corner. Edit the generator, not the tables.

.. list-table:: Playback delay: error of the tables against the transistors (ps), and its ratio to the bound
   :header-rows: 1

   * - Cell
     - Output
     - tt
     - ss
     - ff
   * - drv_x1
     - rise
     - -0.093 of 211.5 (0.009)
     - -0.121 of 283.9 (0.009)
     - -0.062 of 188.2 (0.007)
   * - drv_x1
     - fall
     - -0.039 of 104.4 (0.007)
     - -0.057 of 149.4 (0.008)
     - -0.028 of 77.4 (0.007)
   * - drv_x4
     - rise
     - -0.094 of 205.9 (0.009)
     - -0.122 of 276.2 (0.009)
     - -0.063 of 183.2 (0.007)
   * - drv_x4
     - fall
     - -0.039 of 101.9 (0.008)
     - -0.057 of 145.7 (0.008)
     - -0.028 of 75.6 (0.007)
   * - rx_lvt
     - rise
     - -0.085 of 114.7 (0.015)
     - -0.158 of 142.6 (0.022)
     - -0.044 of 102.2 (0.009)
   * - rx_lvt
     - fall
     - -0.058 of 51.8 (0.022)
     - -0.058 of 77.8 (0.015)
     - -0.047 of 33.3 (0.023)
   * - drv_hv
     - rise
     - -0.059 of 286.6 (0.004)
     - -0.063 of 372.8 (0.003)
     - -0.050 of 225.0 (0.004)
   * - drv_hv
     - fall
     - -0.042 of 247.2 (0.003)
     - -0.065 of 326.7 (0.004)
     - -0.028 of 198.5 (0.003)
   * - rx_hv
     - rise
     - -0.052 of 137.8 (0.007)
     - -0.070 of 167.7 (0.008)
     - -0.038 of 114.9 (0.007)
   * - rx_hv
     - fall
     - -0.032 of 116.6 (0.005)
     - -0.043 of 149.6 (0.006)
     - -0.022 of 93.0 (0.005)

.. list-table:: Playback slew: error of the tables against the transistors (ps), and its ratio to the bound
   :header-rows: 1

   * - Cell
     - Output
     - tt
     - ss
     - ff
   * - drv_x1
     - rise
     - +0.082 of 249.4 (0.006)
     - +0.114 of 340.2 (0.007)
     - +0.074 of 223.8 (0.007)
   * - drv_x1
     - fall
     - +0.036 of 100.7 (0.007)
     - +0.053 of 155.0 (0.007)
     - +0.035 of 73.1 (0.009)
   * - drv_x4
     - rise
     - +0.079 of 241.6 (0.007)
     - +0.111 of 329.4 (0.007)
     - +0.072 of 216.7 (0.007)
   * - drv_x4
     - fall
     - +0.036 of 97.6 (0.007)
     - +0.051 of 150.2 (0.007)
     - +0.035 of 71.1 (0.010)
   * - rx_lvt
     - rise
     - +0.066 of 83.7 (0.016)
     - +0.058 of 109.5 (0.011)
     - +0.059 of 78.4 (0.015)
   * - rx_lvt
     - fall
     - +0.066 of 47.6 (0.028)
     - +0.064 of 55.4 (0.023)
     - +0.050 of 42.0 (0.024)
   * - drv_hv
     - rise
     - +0.108 of 345.7 (0.006)
     - +0.141 of 463.8 (0.006)
     - +0.084 of 259.4 (0.006)
   * - drv_hv
     - fall
     - +0.096 of 271.8 (0.007)
     - +0.124 of 376.2 (0.007)
     - +0.079 of 210.0 (0.007)
   * - rx_hv
     - rise
     - +0.062 of 118.1 (0.010)
     - +0.066 of 150.2 (0.009)
     - +0.061 of 96.0 (0.013)
   * - rx_hv
     - fall
     - +0.048 of 99.5 (0.010)
     - +0.056 of 126.0 (0.009)
     - +0.053 of 85.9 (0.012)

Worst ratio at tt: delay 0.0225, slew 0.0277.

Worst ratio at ss: delay 0.0222, slew 0.0230.

Worst ratio at ff: delay 0.0233, slew 0.0236.


.. end generated

The tables above show the models within 0.2 ps of the transistors. That is expected, because the kit's FET models set ``trnqsmod = 0`` and ``acnqsmod = 0`` (libs.tech/combined/continuous/models_fet.spice), so their charges are quasi-static, and a current table and two charge tables over the same voltages then describe the cell completely up to the interpolation error. A trial deck with the charge sources removed, which is not kept, moved the delays by about 10 ps (a ratio of 2 to 3), so the charges are what the playback checks.
