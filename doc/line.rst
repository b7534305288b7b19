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

The drive resistances and input capacitances of the sample come from ``decks/thevenin.sp``, run at tt with the kit's plain netlists and a 100 ps input (``ngspice -b decks/thevenin.sp`` with PDK_ROOT set). The drive resistance is the slope of the 50% delay between 10 fF and 50 fF loads, R = Δt50/(ln 2·ΔC), and the sample takes the mean of the rising and falling figures. The input capacitance is the charge drawn at pin A over the swing.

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

src/transient solves R, C and voltage sources with DC or PWL values by modified nodal analysis, from the DC operating point at t = 0. It integrates by the trapezoidal rule, with one backward-Euler step at t = 0 and after every PWL corner, and every corner is a point of the time grid. The step is at most the smallest of the caller's maximum, one hundredth of the shortest PWL edge and 2 ps. A flat hold between PWL points is not an edge, because it would shorten the step with no change to follow. The network is ordered by reverse Cuthill-McKee, which interleaves the wires' nodes along the line, and G + aC is factorised by a banded LU with partial pivoting once for each distinct step size. A 200-segment line with two aggressors (606 unknowns, a band of 6 on each side) runs 2500 steps in about 50 ms.

The core is tested against the exact response of an RC to a ramp at t = RC (within 0.1%), by halving the step on a 20-segment ladder (the far-end waveform changes by 61 uV and then 15 uV, second order), and against nalgebra's dense LU on a band with a zero diagonal.

SPEF and SPICE
--------------

The SPEF follows IEEE 1481 with ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF`` and ``*R_UNIT 1 OHM``. It has one ``*D_NET`` a wire, whose ``*CONN`` names the driver's pin X and the receiver's pin A (instances WIRE_drv and WIRE_rcv), and whose end nodes are those pins. Each coupling capacitor is listed in both nets, because OpenSTA grounds the coupling capacitors of a net from that net's own ``*CAP`` section only. OpenSTA also needs every header line, down to ``*DATE``, in order. The subcircuit (``line_NET``) has the ends of each wire as its ports, victim first. A test reads the SPEF back and sums the subcircuit's elements: each holds Cg·L, Cc·L and R·L within 0.1% at K = 1, 7 and 200.

Timed paths
-----------

Each net of the paths sample (tests/cases/paths_sample.toml) becomes a Verilog module of kit buffers. An input port drives the victim's driver, the victim ends at its receiver, and the receiver drives an output port with a 10 fF load. The aggressors have their own drivers and receivers, whose inputs are ports that are not timed. sta/path.tcl reads the corner's Liberty (tt_025C_1v80, ss_100C_1v60 or ff_n40C_1v95), the Verilog and the SPEF, sets a 100 ps input transition and the load, and prints the input-to-output delay of a rising and a falling input. It uses the arnoldi delay calculator, which reduces each net's RC tree from the SPEF, where the default calculator takes Elmore wire delays. Any line of OpenSTA's output that begins with Warning or Error fails the bench, so every SPEF written is read with no warning.

ngspice runs the same path with the buffers that signoff supplies in $SIGNOFF_NETLIST, extracted from the kit's layout with their capacitors, and the same subcircuit. OpenSTA without crosstalk analysis grounds every coupling capacitor, so every aggressor node of the deck is held at 0 V by an ideal source, its internal nodes through their flattened names (``xline.aggr1_3``). The input ramp runs from 0 to VDD in the Liberty's 20 to 80% slew divided by 0.6. Delay is measured between the 50% points, and the bench prints the worst absolute error of OpenSTA against ngspice over the sample's nets and both edges as ``worst_delay_error_pct``.

The sample holds li1, met1, met2, met3 and met4 nets from 2 um to 2 mm, with one or two aggressors at minimum and twice minimum spacing. The met2 and met3 nets are refused for their layer and stand in signoff/pending as ``miss:path-NET``. A net's driver is buf_1 where its load lies within buf_1's ``max_capacitance`` at every corner (81 fF at ss), and buf_4 or buf_8 otherwise.

Results
-------

.. begin generated by target/release/anrc study paths

The table below is generated by ``target/release/anrc study paths`` at commit 2e4de26, which runs ``signoff sim signoff/anrc.toml paths --corner C`` at each corner. Edit the generator, not the table.

.. list-table:: Delay error of OpenSTA against ngspice (%), and K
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
     - -8.58
     - -8.55
     - 2
     - +9.04
     - +8.21
     - 2
     - -19.51
     - -17.82
   * - li1_200_two
     - 3
     - -5.26
     - -2.32
     - 4
     - +12.53
     - +9.90
     - 2
     - -17.26
     - -2.77
   * - met1_2_one
     - 1
     - -6.39
     - -8.54
     - 1
     - +12.58
     - +10.24
     - 1
     - -17.48
     - -20.49
   * - met1_100_one_2x
     - 1
     - -9.96
     - -8.70
     - 1
     - +8.31
     - +9.98
     - 1
     - -21.14
     - -17.80
   * - met1_1000_one
     - 3
     - +0.26
     - +1.33
     - 3
     - +22.31
     - +13.33
     - 3
     - -16.61
     - -8.91
   * - met1_500_two
     - 3
     - +0.08
     - -5.03
     - 3
     - +22.83
     - +12.38
     - 3
     - -15.98
     - -12.63
   * - met4_2000_two_2x
     - 3
     - +9.07
     - +3.85
     - 2
     - +32.16
     - +18.55
     - 2
     - -8.28
     - -2.18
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

Worst |error| at tt: 9.96%.

Worst |error| at ss: 32.16%.

Worst |error| at ff: 21.14%.


.. end generated

The spec row ``path_delay`` is judged at tt only. At ss and ff the kit's Liberty misses transistor-level ngspice on the buffers alone: met1_2_one, a 2 um wire whose own delay is under a picosecond, is off by more than 10% at both, OpenSTA slow at ss and fast at ff. No wire model can bring those paths within the bound, so the two corners are left out of what the paths bench supports and stand in signoff/pending as ``miss:paths-ss`` and ``miss:paths-ff`` with their measured errors. With OpenSTA's default delay calculator (dmp_ceff_elmore) in place of arnoldi, the worst error at tt was 10.40% (on li1_200_two, rising) at commit 7e0eb23, run by ``signoff sim signoff/anrc.toml paths --corner tt``.
