Line and timed paths
====================

The line part turns a net description into a coupled RC line, reduces it to K pi sections, and writes the reduced network as SPEF and as a SPICE subcircuit. The paths bench proves the SPEF in OpenSTA against transistor-level ngspice on the same paths.

Net description
---------------

A net is a TOML file (examples in tests/cases/nets/). Dimensions are in um. The victim is placed with its left edge at zero, a first aggressor on its right and a second on its left, each at its own edge spacing.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``layer``
     - the victim's layer, which must be supported (li1, met1 and met4 at present)
   * - ``width_um``
     - the victim's width, the layer's minimum when absent
   * - ``length_um``
     - the wire length
   * - ``segments``
     - M, the segments of the distributed line, 200 when absent
   * - ``corners``
     - tt, ss and ff when absent
   * - ``slew_ps``
     - the 20 to 80% edge that K is chosen at, unless the caller gives one
   * - ``[victim]``
     - ``driver`` and ``receiver`` (kit buffers of sky130_fd_sc_hd), ``driver_ohm`` (the driver as a Thevenin resistance) and ``receiver_ff`` (the receiver's input capacitance)
   * - ``[[aggressor]]``
     - one or two, each with ``spacing_um``, optional ``width_um`` and ``side`` (right or left), and the four keys of ``[victim]``

A net on an unsupported layer, a length that is not positive, a width or spacing below the layer's minimum, a cell that is not a buffer of the kit's library, two aggressors on one side and an unknown key are refused with a message that names the file, the field and the value. The net's name is its file's stem and must be a plain identifier, because it names the Verilog module and the SPEF design.

The drive resistances and input capacitances of the sample come from ``decks/thevenin.sp``, run at tt with the kit's plain netlists and a 100 ps input (``ngspice -b decks/thevenin.sp`` with PDK_ROOT set, at commit 7e0eb23). The drive resistance is the slope of the 50% delay between 10 fF and 50 fF loads, R = Δt50/(ln 2·ΔC), and the sample takes the mean of the rising and falling figures. The input capacitance is the charge drawn at pin A over the swing.

.. list-table:: Buffers at tt
   :header-rows: 1

   * - Cell
     - R rising (kΩ)
     - R falling (kΩ)
     - ``driver_ohm``
     - Input (fF)
   * - sky130_fd_sc_hd__buf_1
     - 13.39
     - 6.00
     - 9690
     - 1.64
   * - sky130_fd_sc_hd__buf_4
     - 2.75
     - 1.61
     - 2180
     - 2.06
   * - sky130_fd_sc_hd__buf_8
     - 1.41
     - 0.89
     - 1150
     - 6.17

Line
----

The field part solves the net's cross-section once on the nominal stack and scales it to each corner by the tech file's ratios (see the capacitance report). Cg and Cc per unit length come from that matrix, and the resistance per unit length is the variant's sheet resistance over the wire's width. Coupling between the two aggressors across the victim is kept.

The distributed line and the reduced line are built by one routine, with M or K pi sections. Each section holds R/K in series and half of its ground and coupling capacitance at each end, and every coupling capacitor joins the matching nodes of two wires. Nodes are named WIRE_N in SPICE and in anrc's own runs, with N from 0 at the driver to K at the receiver.

K is the smallest count for which the reduced line's far-end glitch peak lies within 2 mV of the distributed line's, and its glitch width and 50% delay within 1%. Both figures come from anrc's linear core, with each driver as its Thevenin resistance and each receiver as its input capacitance. For the glitch every aggressor rises through its driver with a ramp at the case's slew while the victim's driver holds it low, and the width is taken at half the peak. For the delay the victim rises and the aggressors are held low through their drivers. K is capped at 32, and a net that reaches the cap is reported by ``anrc line`` and by the paths bench. The choice is cached under build/cache/line by the hash of the net, its per-unit-length figures, the corner's supply and the slew, so two slews of one net never share an entry.

``anrc line NET [--corner C] [--slew-ps S] [--out DIR]`` writes NET.CORNER.spef and NET.CORNER.sp (build/line by default) and prints K with the far-end figures of both lines.

Linear transient core
---------------------

src/transient solves R, C and voltage sources with DC or PWL values by modified nodal analysis, from the DC operating point at t = 0. It integrates by the trapezoidal rule, with one backward-Euler step at t = 0 and after every PWL corner, and every corner is a point of the time grid. The step is at most the smallest of the caller's maximum, one hundredth of the shortest PWL edge and 2 ps. A flat hold between PWL points is not an edge, because it would shorten the step with no change to follow. The network is ordered by reverse Cuthill-McKee, which interleaves the wires' nodes along the line, and G + aC is factorised by a banded LU with partial pivoting once for each distinct step size. A 200-segment line with two aggressors (606 unknowns, a band of 6 on each side) ran 2500 steps in 53.9 ms (``cargo test --release --test transient -- --nocapture two_aggressor`` at commit 398ea16).

The core is tested against the exact response of an RC to a ramp at t = RC (within 0.1%), by halving the step on a 20-segment ladder (the far-end waveform changes by 61 uV and then 15 uV, a ratio of 4.01, in ``cargo test --release --test transient -- --nocapture halving`` at commit 398ea16), and against nalgebra's dense LU on a band with a zero diagonal.

SPEF and SPICE
--------------

The SPEF follows IEEE 1481 with ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF`` and ``*R_UNIT 1 OHM``. It has one ``*D_NET`` a wire, whose ``*CONN`` names the driver's pin X and the receiver's pin A (instances WIRE_drv and WIRE_rcv), and whose end nodes are those pins. Each coupling capacitor is listed in both nets, because OpenSTA grounds the coupling capacitors of a net from that net's own ``*CAP`` section only. OpenSTA also needs every header line, down to ``*DATE``, in order. The subcircuit (``line_NET``) has the ends of each wire as its ports, victim first. A test reads the SPEF back and sums the subcircuit's elements: each holds Cg·L, Cc·L and R·L within 0.1% at K = 1, 7 and 200.

Timed paths
-----------

Each net of the paths sample (tests/cases/paths_sample.toml) becomes a Verilog module of kit buffers. An input port drives the victim's driver, the victim ends at its receiver, and the receiver drives an output port with a 10 fF load. The aggressors have their own drivers and receivers, whose inputs are ports that are not timed. sta/path.tcl reads a Liberty, the Verilog and the SPEF, sets a 100 ps input transition and the load, and prints the input-to-output delay of a rising and a falling input. It keeps OpenSTA's default delay calculator (dmp_ceff_elmore). The gated figure uses the project's own Liberty of the corner (build/lib/CORNER/anrc_sky130_fd_sc_hd__CORNER.lib, section Liberty), and the bench refuses to start while that file is missing. The whole path is timed once more with the kit's Liberty (tt_025C_1v80, ss_100C_1v60 or ff_n40C_1v95), whose error is reported beside the gated one and never gated.

ngspice runs the same path once with the buffers that signoff supplies in $SIGNOFF_NETLIST, extracted from the kit's layout with their capacitors, and the same subcircuit. OpenSTA without crosstalk analysis grounds every coupling capacitor, so every aggressor node of the deck is held at 0 V by an ideal source, its internal nodes through their flattened names (``xline.aggr1_3``). The input ramp runs from 0 to VDD in the Liberty's 20 to 80% slew divided by 0.6. Delay is measured between the 50% points. The bench prints the worst absolute error of OpenSTA against ngspice over the sample's nets and both edges, with the project's Liberty as ``worst_delay_error_pct`` and with the kit's as ``worst_kit_delay_error_pct``, the latter over the nets that the kit's Liberty timed. A delay error that is not a number fails the bench, naming its net and edge.

Each path is timed a second time, in both tools and with the project's Liberty, with its wire lumped: every wire becomes one node holding all of its capacitance, coupling included, to ground, behind a milliohm. The path's delay less the lumped path's delay is the wire's own share, which the buffers' tables barely touch, so the two tools' shares compare the SPEF as OpenSTA uses it with the same RC network in ngspice.

A buffer whose subcircuit holds no capacitor is refused, because signoff hands over the kit's plain schematic, which runs up to 15% fast, for a cell that lacks ``parasitics = "c"``. Outside signoff, with no $SIGNOFF_NETLIST and $SIGNOFF_HEADER, the bench refuses to run and asks for ``signoff sim signoff/anrc.toml paths --corner C``.

Any line of OpenSTA's output that begins with Warning or Error fails the bench, with either Liberty. A pin past its ``max_capacitance`` or ``max_transition`` is treated apart. path.tcl lists every such pin, input or output, with its value and limit. OpenSTA's violation counts and its ``-violators`` report both forgive a load less than 1 fF past its limit, so path.tcl also reads the worst pin of each check. The bench then reads each limit against the Liberty that OpenSTA used. A limit within a relative 1e-5 of the last index_2 (for a load) or the last index_1 (for a transition) of one of the cell's cell_rise, cell_fall, rise_transition or fall_transition tables is the end of the tables, and any other limit lies inside them. A pin is named with its cell, instance, value and limit, in the form ``CELL (instance aggr1_drv) drives X pF on X, past max_capacitance Y pF``, or ``past the last index Y pF of its tables`` where the limit is the end of the tables.

In the project's Liberty every limit is the last index, so a pin past one would take its delay from outside the tables. Such a net is an error, never an extrapolation. The bench still times every other net, then fails with one message that names every pin of every refused net with the net and the corner, and writes no table, so a study never reads a failed run. The kit's Liberty is reported and never gated. At ss its limits lie well inside its tables (sky130_fd_sc_hd__ss_100C_1v60.lib): buf_4 has a ``max_capacitance`` of 0.3534 pF on tables that reach 1.19 pF, and buf_1 and buf_4 have a ``max_transition`` of 1.5 ns on A with tables up to 5 ns. A net that the kit's Liberty refuses keeps its gated figure. The kit's column of the bench's table (build/paths/paths_CORNER.csv) names each of its pins with the value and the limit, stderr lists them as well, and ``worst_kit_delay_error_pct`` is taken over the nets that the kit's Liberty timed. When it times none, the bench prints no such figure.

The sample holds li1, met1, met2, met3 and met4 nets from 2 um to 2.05 mm, with one or two aggressors at minimum and twice minimum spacing. The met2 and met3 nets are refused for their layer and stand in signoff/pending as ``miss:path-NET``. A net's driver is buf_1 where its load lies within buf_1's ``max_capacitance`` at every corner (81 fF at ss), and buf_4 or buf_8 otherwise. met1_2050_one_wide holds the kit's refusal in CI. Its one aggressor is 0.56 um wide, four times met1's minimum width and the widest in the capacitance sample, so that its buf_4 drives about 0.5 pF at ss on a 2.05 mm wire. That load lies past the kit's ``max_capacitance`` at ss and inside the project's tables at every corner. The victim's driver is buf_8, whose kit limit is 5 pF, so the kit's Liberty refuses only the aggressor's pins.

Results
-------

.. begin generated by target/release/anrc study paths

The table below is generated by ``target/release/anrc study paths`` at commit 80b927b, which runs ``signoff sim signoff/anrc.toml paths --corner C`` at each corner. Edit the generator, not the table.

.. list-table:: Delay error of OpenSTA against ngspice (%), the project's Liberty / the kit's, and K
   :header-rows: 1

   * - Net
     - K tt
     - rise tt
     - fall tt
     - K ss
     - rise ss
     - fall ss
     - K ff
     - rise ff
     - fall ff
   * - li1_50_one
     - 2
     - -2.72 / -9.38
     - -3.40 / -10.31
     - 2
     - -3.19 / +7.73
     - -4.45 / +6.83
     - 2
     - -1.76 / -20.24
     - -2.60 / -19.40
   * - li1_200_two
     - 3
     - -3.77 / -10.40
     - -1.17 / -6.04
     - 4
     - -3.73 / +6.99
     - -1.60 / +5.36
     - 2
     - -4.67 / -21.67
     - -0.25 / -10.05
   * - met1_2_one
     - 1
     - -2.02 / -6.39
     - -0.07 / -8.54
     - 1
     - -2.56 / +12.58
     - -0.67 / +10.24
     - 1
     - -1.50 / -17.48
     - -0.07 / -20.49
   * - met1_100_one_2x
     - 1
     - -1.93 / -10.19
     - -2.51 / -8.83
     - 1
     - -2.15 / +8.03
     - -3.65 / +9.74
     - 1
     - -1.55 / -21.20
     - -1.89 / -17.94
   * - met1_1000_one
     - 3
     - -1.56 / -0.35
     - -3.32 / -5.91
     - 3
     - -1.57 / +21.68
     - -4.14 / +10.85
     - 3
     - -1.66 / -16.56
     - -1.86 / -12.27
   * - met1_500_two
     - 3
     - -1.37 / -0.07
     - -3.13 / -6.31
     - 3
     - -0.92 / +22.54
     - -4.21 / +11.22
     - 3
     - -1.25 / -15.65
     - -2.28 / -13.94
   * - met4_2000_two_2x
     - 3
     - -1.69 / +8.84
     - -3.88 / +1.50
     - 2
     - -1.25 / +31.76
     - -5.08 / +16.83
     - 2
     - -1.07 / -7.93
     - -2.86 / -6.74
   * - met1_2050_one_wide
     - 2
     - -3.47 / +3.87
     - -0.20 / +0.35
     - 2
     - -3.44 / refused
     - -2.05 / refused
     - 2
     - -4.29 / -11.31
     - +0.94 / -2.86
   * - met2_500_one
     - refused
     - -
     - -
     - refused
     - -
     - -
     - refused
     - -
     - -
   * - met3_1000_two_2x
     - refused
     - -
     - -
     - refused
     - -
     - -
     - refused
     - -
     - -

.. list-table:: Pins past a limit of the kit's Liberty, whose nets it does not time
   :header-rows: 1

   * - Net
     - Corner
     - Pin, value and limit
   * - met1_2050_one_wide
     - ss
     - aggr1_drv/X 0.4993 pF past max_capacitance 0.3534 pF
   * - met1_2050_one_wide
     - ss
     - aggr1_rcv/A 2.1386 ns past max_transition 1.5000 ns
   * - met1_2050_one_wide
     - ss
     - aggr1_drv/X 2.1263 ns past max_transition 1.5123 ns

.. list-table:: The wire's own delay, OpenSTA / ngspice (ps): the path less the same path with the wire lumped, the project's Liberty
   :header-rows: 1

   * - Net
     - rise tt
     - fall tt
     - rise ss
     - fall ss
     - rise ff
     - fall ff
   * - li1_50_one
     - 12.4 / 15.1
     - 15.1 / 21.6
     - 17.7 / 22.1
     - 21.3 / 31.6
     - 9.5 / 11.1
     - 11.7 / 15.9
   * - li1_200_two
     - 125.0 / 144.3
     - 226.8 / 221.3
     - 180.4 / 213.7
     - 329.5 / 318.4
     - 88.4 / 108.7
     - 178.2 / 171.8
   * - met1_2_one
     - 0.0 / 0.0
     - 0.0 / -0.0
     - 0.0 / 0.0
     - 0.0 / -0.0
     - 0.0 / -0.0
     - 0.0 / -0.0
   * - met1_100_one_2x
     - -0.5 / 0.5
     - 0.2 / 0.6
     - -1.0 / 0.7
     - -0.1 / 0.8
     - -0.0 / 0.4
     - 0.0 / 0.5
   * - met1_1000_one
     - 39.7 / 43.7
     - 53.5 / 60.3
     - 56.2 / 61.5
     - 72.8 / 84.1
     - 33.8 / 36.7
     - 48.8 / 49.9
   * - met1_500_two
     - 15.5 / 16.9
     - 20.1 / 23.2
     - 21.9 / 23.6
     - 26.3 / 32.7
     - 14.1 / 14.7
     - 17.6 / 19.9
   * - met4_2000_two_2x
     - 25.3 / 27.1
     - 31.2 / 37.2
     - 30.1 / 32.7
     - 36.0 / 45.6
     - 15.7 / 16.7
     - 19.8 / 23.5
   * - met1_2050_one_wide
     - 185.4 / 206.5
     - 331.8 / 318.3
     - 259.7 / 292.6
     - 439.6 / 435.7
     - 145.0 / 167.6
     - 282.6 / 267.4
   * - met2_500_one
     - refused
     - -
     - refused
     - -
     - refused
     - -
   * - met3_1000_two_2x
     - refused
     - -
     - refused
     - -
     - refused
     - -

Worst |error| at tt: 3.88% with the project's Liberty, 10.40% with the kit's.

Worst |error| at ss: 5.08% with the project's Liberty, 31.76% with the kit's over the nets it timed, which exclude met1_2050_one_wide.

Worst |error| at ff: 4.67% with the project's Liberty, 21.67% with the kit's.


.. end generated

With the project's Liberty every path lies within 10% of ngspice at every corner, and the spec row ``path_delay`` judges the bench at tt, ss and ff. That reference holds every aggressor on an ideal rail. A quiet aggressor held by its own driver follows the victim's edge, so OpenSTA's delay lies above that of the same path with the aggressors' drivers in ngspice. With the aggressors held high by their buf_4 drivers at tt, met1_1000_one, met1_2050_one_wide and met4_2000_two_2x fail 10% that way, and so does a net whose aggressors are driven by buf_1. The kit's Liberty misses at every corner, by up to 10.40% at tt, 31.76% at ss and 21.67% at ff, and nearly all of that error is the buffers' own: met1_2_one, a 2 um wire whose own delay is under a picosecond, is off by -6% to -9% at tt, +10% to +13% at ss and -17% to -21% at ff with the kit's tables and within 2.6% with the project's. At ss the kit's Liberty refuses met1_2050_one_wide, whose aggressor's buf_4 drives 0.4993 pF past its ``max_capacitance`` of 0.3534 pF (second table), while the project's times that net within 3.44%. The models are those that signoff supplies (libs.tech/combined). A fresh review found that the kit's Liberty follows the older models of libs.tech/ngspice more closely for buf_1 and buf_4, while buf_8's tables miss its netlist by 8% to 32% under both model sets. Those figures came from decks outside the repository and are recorded in the design review (P13).

The wire's own share, in the third table, is what the SPEF decides. OpenSTA's share lies within 21.2 ps of ngspice's at tt, 33.3 ps at ss and 22.5 ps at ff, the largest on met1_2050_one_wide rising at tt and ff and on li1_200_two rising at ss. These figures come from the bench tables of the study at commit 4bf880a.

The arnoldi delay calculator was tried and dropped. It brought the worst whole-path error at tt to 9.96%, under the bound, but its own wire share missed ngspice's by 37 ps on met1_1000_one (falling) and by 20 ps on li1_200_two, where the default calculator misses by at most 15 ps at tt. The agreement at 9.96% rested on errors of opposite sign in buf_1's tables and in buf_4's and buf_8's, not on the SPEF. These figures came from ``signoff sim signoff/anrc.toml paths --corner tt`` on commit 29169fd with ``set_delay_calculator arnoldi`` added to sta/path.tcl, and the 9.96% also stands in the study at commit 2e4de26.
