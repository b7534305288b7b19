# anrc

anrc tells the designer of a memory or I/O macro how much coupling noise a wire near one of the macro's pins can inject, and whether the pin's receiver rejects it. Its field part reads the sky130A stack from the installed kit and solves wire cross-sections by finite differences on the nominal stack, and scales the capacitance matrix to each wire corner by the tech file's own ratios. Its line part reduces a coupled RC line to pi sections with its own linear transient solver and writes it as SPEF and as a SPICE subcircuit, which OpenSTA and ngspice time on the same paths. Its device part characterises the project's driver and receiver cells in ngspice as tables of current and charge, and plays them back against the transistors. Its liberty part characterises the kit cells of the timed paths (sky130_fd_sc_hd buf_1, buf_4, buf_8, inv_1 and nand2_1) in ngspice from their extracted layout and writes an NLDM Liberty per corner, on which OpenSTA times the paths and Yosys maps a small design. Its transient part reads a glitch case deck, replaces the project's cells by their tables and solves it by Newton on the cells' nodes, and its glitch bench holds the glitch and the propagated glitch to ngspice on the same deck (doc/transient.rst). The rejection curve, the verdict and the main job, `anrc noise`, are not built yet.

## Requirements

| Tool | Use |
|---|---|
| Rust (stable) and cargo | builds the crate |
| `PDK_ROOT` | must name a folder that holds sky130A, whose Magic tech file and technology LEF give the stack |
| Magic on PATH | extracts the reference lines for the capacitance bench |
| OpenROAD on PATH | applies the kit's Calibre-derived extraction rules to the same lines, for the capacitance study's second reference and its tests |
| Python 3 with venv and pip | runs the FastCap2 cross-check (tests/fastcap), for which .ci/run installs the `fastcap2` package and pytest in build/venv |
| ngspice on PATH | runs the timed paths, the device tables and the glitch cases at transistor level |
| OpenSTA (`sta`) on PATH | reads every SPEF and Liberty written and times the same paths with the project's Liberty and the kit's |
| Yosys on PATH | maps the adder of tests/cases/yosys with every Liberty written |
| `signoff` | the project's sign-off |

## Quick start

On a fresh machine, these two commands run the main job on its built-in example and pass the tests:

    cargo run --release -- cap
    cargo test --release

The first is a stand-in for the main job, `anrc noise`, which is not built yet. It solves the built-in met1 minimum pair (minimum width at minimum spacing) and prints its capacitance matrix at tt, ss and ff. It refuses the pair with the reason whenever met1 is not a supported layer. Both run from the repository's root, where the support tables, the sample and the Magic script are read.

Supported layers are li1, met1 and met4. met2, met3 and met5 missed a median gate against Magic and stand as `miss:` rows in signoff/pending, with their figures in doc/capacitance.rst. The Liberty is declared to signoff at tt. At ss and ff its tables pass signoff's liberty, logic and arcs checks but lie 15.91% and 16.65% from the kit's own tables, past the 10% kit median, so those corners stand as `miss:liberty-ss` and `miss:liberty-ff` (doc/liberty.rst, `anrc study liberty` at commit 80b927b). The timed paths, on the project's Liberty, lie within 3.88%, 5.08% and 4.67% of ngspice at tt, ss and ff, with every aggressor node of the ngspice deck on an ideal rail, as OpenSTA grounds the coupling capacitors (doc/line.rst, `anrc study paths` at commit 80b927b).

The tests need ngspice, OpenSTA, Yosys, Magic, OpenROAD and signoff on PATH. The timed-path tests characterise a corner's Liberty under `signoff sim` when build/lib has none.

## Commands

| Command | Does |
|---|---|
| `anrc stack [--corner C]` | prints the nominal stack read from the kit, with its permittivity bands and the non-adjacent overlap predictions against the tech file, and each corner's Cc and Cg ratios per layer |
| `anrc cap [SECTION] [--corner C] [--halvings N] [--solver cg\|relax] [--json] [--allow-unsupported]` | prints the capacitance matrix of the cross-section in the TOML file SECTION, or of the met1 minimum pair when none is given, at each corner, solved by the conjugate gradient or by the letter's relaxation, as a table or with `--json` as one line of JSON a corner, and for an array the centre line's Cg, Cc to each neighbour and Ct; refuses a layer that is not supported, a nominal matrix whose balance or symmetry is off by more than 1 ppm, and a section on more than one layer at ss and ff |
| `anrc study capacitance` | runs the sample at tt, ss and ff, extracts the same lines with OpenROAD and the kit's Calibre-derived rules, and writes the committed support tables (support/capacitance_CORNER.csv), the shielded-line fixture (tests/fixtures/rcx/shielded_tt.def and .spef) and the generated tables of doc/capacitance.rst |
| `anrc study claims` | writes doc/claims.md and plots under build/claims: the letter's Figs. 1, 3 and 4 recomputed on a homogeneous dielectric of 3.9, with the FastCap2 cross-check's figures from build/fastcap/figures.txt, and the lecture notes' charge-sharing estimate beside the glitch peaks of the glitch bench, which it runs at tt, ss and ff through `signoff sim` |
| `anrc study convergence` | writes doc/convergence.md: mesh halving, region doubling, array size and the two solvers' time on one thread |
| `anrc line NET [--corner C] [--slew-ps S] [--out DIR]` | chooses K for the net in the TOML file NET at each corner and writes NET.CORNER.spef and NET.CORNER.sp (build/line by default), printing K with the far-end glitch peak, width and delay of the distributed and the reduced line |
| `anrc study paths` | runs the paths bench at tt, ss and ff through `signoff sim`, which supplies the extracted buffers, and writes the generated table of doc/line.rst |
| `anrc bench paths [--corner C]` | the signoff bench that times each net of tests/cases/paths_sample.toml in ngspice and in OpenSTA with the project's Liberty (build/lib/C/anrc_sky130_fd_sc_hd__C.lib) and prints the gated `worst_delay_error_pct`, then times the same path with the kit's Liberty and prints `worst_kit_delay_error_pct` over the nets that it timed, reported and never gated. A net that the kit's Liberty refuses is named in the kit's column of build/paths/paths_C.csv with each pin, value and limit (`past max_capacitance 0.3534 pF`, or `past the last index` where the limit ends the tables). A pin past a limit of the project's Liberty fails the bench once every net was tried, in one message that names every such pin. The bench also refuses a buffer netlist without capacitors, and outside signoff it refuses to run and asks for `signoff sim signoff/anrc.toml paths --corner C` |
| `anrc devices [--corner tt,ss,ff]` | characterises the five cells of cells/ at each corner asked, one ngspice session a corner, caches the tables under build/cache/devices and prints each corner's ngspice time, the cache's hit count and a short table a cell |
| `anrc liberty [--corner C] [--cells A,B]` | characterises sky130_fd_sc_hd buf_1, buf_4, buf_8, inv_1 and nand2_1 at one corner from the extracted netlists and the models that signoff supplies, in one ngspice session a cell with the cells at once on the cores it may use, checks every table, fresh or cached, and writes build/lib/C/anrc_sky130_fd_sc_hd__C.lib with the command, the ngspice version line and the cache key in its header; a cache entry that fails the checks is discarded with a line that says so and characterised again, and a fresh run that fails stops with the cell, arc and point; with `--cells` it characterises only the cells named and writes build/cells/C/anrc_sky130_fd_sc_hd__C__CELLS.lib, never the corner's library; it refuses to run without $SIGNOFF_NETLIST and $SIGNOFF_HEADER, so it runs as `signoff sim signoff/anrc.toml characterise [--corner C]`; with `--medians` it characterises nothing, prints each corner's kit median from the last `signoff run signoff/anrc_corners.toml --only reference` (which must come first), and fails when a corner left out of signoff/anrc.toml has no `miss:liberty-` row or a median within 10%, or a declared corner has either |
| `anrc map [LIBERTY ...]` | maps the 4-bit adder tests/cases/yosys/adder4.v in Yosys with each Liberty given, or with every build/lib/\*/\*.lib when none is given, times it in OpenSTA with the same library, and prints a line a library with its cell counts and the longest input-to-output delay (`delay_ps=`); a warning or error from either tool, a cell that ABC skips for want of a function (named in the message), a cell that is not in the library and an empty build/lib fail it at the first library |
| `anrc study playback` | runs the playback bench at tt, ss and ff through `signoff sim` and writes the generated tables of doc/devices.rst |
| `anrc glitch NET [--corner C] [--slew-ps S]` | runs the net in the TOML file NET, whose drivers must be drv_x1 or drv_x4 and whose receivers rx_lvt, as a glitch case in anrc in both victim states at each corner of the net, and prints a table a corner: peak, width, propagated peak, the output's excursion against the glitch, the floor, the propagated delay at half of its own propagated peak (or below floor) and the charge-sharing estimate, with the word extrapolated on every row at a temperature outside -40 to 125 C; it writes build/glitch/NET/glitch_NET.csv and reads the device tables from build/cache, characterising a corner that has none |
| `anrc study glitch` | runs the glitch bench at tt, ss and ff through `signoff sim` and writes the generated tables of doc/transient.rst |
| `anrc bench glitch [--corner C]` | the signoff bench that runs every case of tests/cases/glitch_sample.toml in both victim states in anrc and in ngspice on the same reduced deck, and in ngspice on the 200-segment line, and prints `worst_peak_error_mv`, `worst_width_ratio`, `worst_propagated_peak_error_mv`, `worst_propagated_delay_ratio`, `undefined_figures`, `worst_reduction_peak_error_mv`, `worst_reduction_propagated_peak_error_mv` and `swap_victim_state_difference_mv`; it names the cases below the floor and each case's run times on its error stream and writes build/glitch/glitch_C.csv; a case on a layer that is not supported is refused and named, and one that anrc cannot solve is named and its figures counted as undefined; outside signoff it uses the kit's header and cells/*.sp and says so |
| `anrc study liberty` | characterises any corner whose library build/lib lacks, runs `signoff run signoff/anrc_corners.toml --only liberty,logic,arcs,reference` on the libraries of tt, ss and ff, maps the adder once with each own library and times it with the own library and the kit's, and writes the generated tables of doc/liberty.rst: signoff's checks, grids, errors against ngspice, the own tables against the kit's by output edge, the adder on both libraries, leakage by state against the kit's and the negative energy entries of both |
| `anrc bench playback [--corner C]` | the signoff bench that plays every cell's tables back as an XSPICE model against its transistors and prints `worst_delay_ratio` and `worst_slew_ratio`; outside signoff it uses the kit's header and cells/*.sp and says so |
| `anrc bench capacitance [--corner C]` | the signoff bench that compares the sample's lines with Magic, writes its corner's support table under build/support and prints its figures as `name = number`; signoff gives the corner through its environment, and `--corner` runs it by hand |

A cross-section file is TOML. Dimensions are in um, and every conductor of a layer spans that layer's thickness in the stack (tests/cases/sections/met1_pair.toml is an example). A conductor may also give `angle_deg`, the base angle of a symmetric trapezoid (90 for a rectangle, between 0 and 180), and a file may give an `[array]` of `count` equal lines (odd, 7 when absent) with `layer`, `width`, `pitch` and `angle_deg` in place of its conductors. A file that gives `dielectric` (a relative permittivity) is solved in that homogeneous dielectric over the ground plane instead of the kit's stack, at tt only, and its conductors give `bottom` and `thickness` in place of `layer` (tests/cases/sections/dielectric_pair.toml).

| Key | Meaning |
|---|---|
| `kit` | optional, must name the kit read (sky130A) |
| `region_um` | optional, the region beyond the outermost edges and above the highest top, 32 times the lowest conductor's height when absent |
| `[[conductor]]` `name`, `layer`, `left`, `width` | one rectangular line, its layer (li1, met1 to met5), left edge and width |

Wire corners follow the Magic extraction variants: the nominal variant at tt, (hrhc) at ss and (lrlc) at ff. The field is solved on the nominal stack, and a corner scales Cc by the variant's sidewall rule over the nominal one at the lines' spacing, and Cg by the area rule for its plate part and the perimeter rule for the rest. The lateral permittivity fit and Magic results are cached under build/ by the hash of what made them.

## Sign-off

CI runs .ci/run, which builds with `cargo build --release`, characterises the Liberty at tt, ss and ff with `signoff sim signoff/anrc.toml characterise`, runs the tests, runs the FastCap2 cross-check (`python3 tests/fastcap/crosscheck.py` in build/venv, which compares anrc's Cg and Cc of a single line, a pair and a three-line array in a homogeneous dielectric with FastCap2's within 2%, and its pytest tests), runs the capacitance bench at each corner to build the support tables that signoff compares with the committed ones, maps the adder with every Liberty written (`anrc map`), and then runs three configurations:

| Configuration | Run | Judges |
|---|---|---|
| signoff/anrc.toml | whole | the Liberty at its declared corner (tt) by signoff's liberty, logic, arcs and reference checks, the committed lib/ and support tables, the capacitance and timed-path rows at every corner, and the planted faults |
| signoff/anrc_devices.toml | whole | the project's driver and receiver cells by the playback rows, the glitch bench by its seven rows at every corner, and the planted fault aggressor_edge_swapped; the cells are table models, not Liberty cells, so they have a configuration of their own |
| signoff/anrc_corners.toml | `--only liberty,logic,arcs`, which must end in SIGNOFF PARTIAL, then `--only reference` as a measurement | every corner's Liberty, declared or not; the kit medians are printed under the pending list |

Every configuration includes signoff/anrc.limits.toml, which is locked and must be kept equal to the specification's copy. signoff's lock check holds only the configuration named anrc to it, so a test (tests/configuration.rs) holds every configuration under signoff/ to include it and to add no more than a library to a corner. Only a run whose last line is SIGNOFF PASS is signed off, and CI passes only when both end so.

signoff/pending holds what is not built or not met yet, one row each:

| Row | Means |
|---|---|
| `brief:PART` | a part, layer, corner or fault of the specification that is not built yet |
| `miss:NAME` | a layer, cell, corner or case that missed its gate and is left out, with its measured error and the command that measured it |
| `anrc:CHECK:ITEM` | an item where signoff itself cannot serve, whose reason starts with `tool:` |

signoff ignores the `brief:` and `miss:` rows, so SIGNOFF PASS covers what is built and supported so far. No release is cut while any row stands.
