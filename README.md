# anrc

anrc tells the designer of a memory or I/O macro how much coupling noise a wire near one of the macro's pins can inject, and whether the pin's receiver rejects it. Its field part reads the sky130A stack from the installed kit and solves wire cross-sections by finite differences, giving the capacitance matrix per unit length at each wire corner. The line, device and transient parts are not built yet.

## Requirements

| Tool | Use |
|---|---|
| Rust (stable) and cargo | builds the crate |
| `PDK_ROOT` | must name a folder that holds sky130A, whose Magic tech file and technology LEF give the stack |
| Magic on PATH | extracts the reference lines for the capacitance bench |
| `signoff` | the project's sign-off |

## Quick start

On a fresh machine, these two commands run the main job on its built-in example and pass the tests:

    cargo run --release -- cap --allow-unsupported
    cargo test --release

The first is a stand-in for the main job, `anrc noise`, which is not built yet. It solves the built-in met1 minimum pair (minimum width at minimum spacing) and prints its capacitance matrix at tt, ss and ff. met1 missed its Cc gate against Magic at ss (`miss:met1` in signoff/pending, figures in doc/capacitance.rst), so it is not a supported layer. Without `--allow-unsupported` the command refuses the pair with that reason, and with it the reason is printed above each matrix.

## Commands

| Command | Does |
|---|---|
| `anrc stack [--corner C]` | prints the stack read from the kit per corner, with its permittivity bands and the non-adjacent overlap predictions against the tech file |
| `anrc cap [SECTION] [--corner C] [--halvings N] [--allow-unsupported]` | prints the capacitance matrix of the cross-section in the TOML file SECTION, or of the met1 minimum pair when none is given, and refuses a matrix whose balance or symmetry is off by more than 1 ppm |
| `anrc bench capacitance [--corner C]` | the signoff bench that compares the sample's lines with Magic and prints its figures as `name = number`; signoff gives the corner through its environment, and `--corner` runs it by hand |

A cross-section file is TOML. Dimensions are in um, and every conductor of a layer spans that layer's thickness in the stack (tests/cases/sections/met1_pair.toml is an example).

| Key | Meaning |
|---|---|
| `kit` | optional, must name the kit read (sky130A) |
| `region_um` | optional, the region beyond the outermost edges and above the highest top, 16 times the lowest conductor's height when absent |
| `[[conductor]]` `name`, `layer`, `left`, `width` | one rectangular line, its layer (li1, met1 to met5), left edge and width |

Wire corners follow the Magic extraction variants: the nominal variant at tt, (hrhc) at ss and (lrlc) at ff. Lateral permittivity fits and Magic results are cached under build/ by the hash of what made them.

## Sign-off

CI runs .ci/run, which builds with `cargo build --release`, runs the tests and then `signoff run signoff/anrc.toml`. The configuration includes signoff/anrc.limits.toml, which is locked and must be kept equal to the specification's copy. Only a run whose last line is SIGNOFF PASS is signed off.

signoff/pending holds what is not built or not met yet, one row each:

| Row | Means |
|---|---|
| `brief:PART` | a part, layer, corner or fault of the specification that is not built yet |
| `miss:NAME` | a layer, cell, corner or case that missed its gate and is left out, with its measured error and the command that measured it |
| `anrc:CHECK:ITEM` | an item where signoff itself cannot serve, whose reason starts with `tool:` |

signoff ignores the `brief:` and `miss:` rows, so SIGNOFF PASS covers what is built and supported so far. No release is cut while any row stands.
