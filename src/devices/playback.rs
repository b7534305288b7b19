use super::cell::{self, Cell, PORTS};
use super::characterise;
use super::table::{CellTables, Table};
use crate::cache;
use crate::corner::Corner;
use crate::kit::{Kit, DEFAULT_KIT};
use crate::paths::spice::cell_ports;
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const TEMPLATE: &str = include_str!("../../decks/playback.sp");

/// share of the transistor figure allowed as error
pub const RELATIVE_BOUND: f64 = 0.05;

/// least allowed error (s)
pub const ABSOLUTE_BOUND: f64 = 2e-12;

/// The charges ride on internal nodes in fC, because a node near 1e-15 V lies far below ngspice's voltage tolerance.
const CHARGE_SCALE: f64 = 1e15;

/// The table2D code model crashes ngspice on a table with fewer than four points along y.
pub const LEAST_POINTS: usize = 4;

/// before the first edge (s)
const LEAD: f64 = 100e-12;

/// after each edge, for the output to settle (s)
const SETTLE: f64 = 3e-9;

/// largest time step (s)
const MAX_STEP: f64 = 0.5e-12;

/// fixed RC load and input ramp of one cell
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Load {
    /// series resistance from the output pin (ohm)
    pub resistance: f64,
    /// capacitance to ground behind the resistance (F)
    pub capacitance: f64,
    /// 20 to 80% input slew (s)
    pub slew: f64,
}

/// Loads scale with each cell's drive, so every output edge takes some 50 to 200 ps. None of these
/// values, and no fast edge at all, appears in the sweeps, which are DC points and 10 ps steps of a slow ramp.
pub fn load(cell: &str) -> Result<Load> {
    let (resistance, capacitance, slew) = match cell {
        "drv_x1" => (150.0, 23e-15, 73e-12),
        "drv_x4" => (39.0, 89e-15, 73e-12),
        "rx_lvt" => (270.0, 7e-15, 119e-12),
        "drv_hv" => (220.0, 41e-15, 131e-12),
        "rx_hv" => (330.0, 9e-15, 157e-12),
        other => bail!("cell {other} has no playback load"),
    };
    Ok(Load { resistance, capacitance, slew })
}

impl Load {
    /// input ramp from rail to rail (s)
    pub fn ramp(&self) -> f64 {
        self.slew / 0.6
    }
}

/// table2D file: x is V_in, y is V_out, one line of x values per y
pub fn table_text(table: &Table) -> Result<String> {
    table.check()?;
    for (name, axis) in [("V_in", &table.vin), ("V_out", &table.vout)] {
        if axis.count < LEAST_POINTS || axis.step.is_nan() || axis.step <= 0.0 {
            bail!(
                "cell {} {}: the {name} axis (step {}, {} points) needs a positive step and {LEAST_POINTS} points or more for table2D",
                table.cell,
                table.quantity,
                axis.step,
                axis.count
            );
        }
    }
    let row = |values: Vec<f64>| values.iter().map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" ");
    let mut text = format!("* {} {}, x V_in, y V_out\n", table.cell, table.quantity);
    let _ = writeln!(text, "{}\n{}", table.vin.count, table.vout.count);
    let _ = writeln!(text, "{}", row((0..table.vin.count).map(|index| table.vin.value(index)).collect()));
    let _ = writeln!(text, "{}", row((0..table.vout.count).map(|index| table.vout.value(index)).collect()));
    for vout_index in 0..table.vout.count {
        let _ = writeln!(text, "{}", row((0..table.vin.count).map(|vin_index| table.at(vin_index, vout_index)).collect()));
    }
    Ok(text)
}

pub fn model_name(cell: &str) -> String {
    format!("{cell}_table")
}

/// three table files and the subcircuit NAME_table (in out vdd vss), returning the model file
pub fn write_model(tables: &CellTables, folder: &Path) -> Result<PathBuf> {
    let folder = folder.canonicalize().with_context(|| format!("cannot find {}", folder.display()))?;
    let name = &tables.cell;
    let mut files = Vec::new();
    for (table, quantity) in [(&tables.current, "i_out"), (&tables.q_in, "q_in"), (&tables.q_out, "q_out")] {
        if table.cell != *name || table.quantity != quantity {
            bail!("cell {name}: the {quantity} slot holds {} {}", table.cell, table.quantity);
        }
        let file = folder.join(format!("{name}.{quantity}.table"));
        let text = table_text(table)?;
        fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
        let shown = file.display().to_string();
        if shown.contains(|c: char| c.is_whitespace() || c == '"') {
            bail!("cell {name}: the table file {shown} has a space or a quote, which a .model line cannot carry");
        }
        files.push(shown);
    }

    let model = model_name(name);
    let flag = if tables.extrapolated { ", extrapolated" } else { "" };
    let text = format!(
        "* {name} at {corner}, {vdd} V, {temp} C{flag}
.subckt {model} in out vdd vss
a_current %vd(in vss) %vd(out vss) %id(out vss) {name}_i_out

* charges in fC on inner nodes, each drawn through 1 fF into its port
a_q_in %vd(in vss) %vd(out vss) %v(q_in) {name}_q_in
c_q_in q_in q_in_sense 1f
v_q_in q_in_sense 0 0
f_q_in in vss v_q_in 1
a_q_out %vd(in vss) %vd(out vss) %v(q_out) {name}_q_out
c_q_out q_out q_out_sense 1f
v_q_out q_out_sense 0 0
f_q_out out vss v_q_out 1

* verbose=1, because a query outside the table silently keeps the last value otherwise
.model {name}_i_out table2d (file=\"{current}\" verbose=1)
.model {name}_q_in table2d (file=\"{q_in}\" gain={CHARGE_SCALE:e} verbose=1)
.model {name}_q_out table2d (file=\"{q_out}\" gain={CHARGE_SCALE:e} verbose=1)
.ends {model}
",
        corner = tables.corner,
        vdd = tables.vdd,
        temp = tables.temp,
        current = files[0],
        q_in = files[1],
        q_out = files[2],
    );
    let file = folder.join(format!("{model}.sp"));
    fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
    Ok(file)
}

/// the two sides of the comparison
pub const SIDES: [&str; 2] = ["transistor", "model"];

/// output edges
pub const EDGES: [&str; 2] = ["rise", "fall"];

/// one cell's bench, both sides on one input ramp
#[derive(Clone, Debug)]
pub struct Bench {
    pub cell: String,
    pub vdd: f64,
    pub load: Load,
    pub model_file: PathBuf,
}

/// input edges of one bench (s)
struct Schedule {
    rise_start: f64,
    rise_end: f64,
    fall_start: f64,
    fall_end: f64,
    end: f64,
}

impl Schedule {
    fn of(load: &Load) -> Schedule {
        let rise_start = LEAD;
        let rise_end = rise_start + load.ramp();
        let fall_start = rise_end + SETTLE;
        let fall_end = fall_start + load.ramp();
        Schedule { rise_start, rise_end, fall_start, fall_end, end: fall_end + SETTLE }
    }
}

fn picoseconds(seconds: f64) -> String {
    format!("{}p", (seconds * 1e12 * 1e6).round() / 1e6)
}

fn femtofarads(farads: f64) -> String {
    format!("{}f", (farads * 1e15 * 1e6).round() / 1e6)
}

/// node of a cell's output pin on one side
fn output(cell: &str, side: &str) -> String {
    format!("{cell}_{side}_out")
}

/// .meas name
pub fn measure_name(cell: &str, side: &str, figure: &str) -> String {
    format!("{cell}_{side}_{figure}")
}

/// one corner's deck, every bench in one session
pub fn render(corner: &str, header: &str, netlists: &[PathBuf], benches: &[Bench]) -> Result<String> {
    if benches.is_empty() {
        bail!("corner {corner}: no cells to play back");
    }
    let mut netlist_lines = Vec::new();
    for file in netlists {
        if !file.is_absolute() {
            bail!("the cell netlist {} is not an absolute path", file.display());
        }
        netlist_lines.push(format!(".include \"{}\"", file.display()));
    }
    let model_lines: Vec<String> = benches.iter().map(|bench| format!(".include \"{}\"", bench.model_file.display())).collect();

    let mut blocks = Vec::new();
    let mut measures = Vec::new();
    let mut stop: f64 = 0.0;
    for bench in benches {
        let Bench { cell, vdd, load, .. } = bench;
        let schedule = Schedule::of(load);
        stop = stop.max(schedule.end);
        let mut lines = vec![
            format!("* {cell} at {vdd} V into {} ohm and {}, {} input slew", load.resistance, femtofarads(load.capacitance), picoseconds(load.slew)),
            format!("v{cell}_vdd {cell}_vdd 0 {vdd}"),
            format!(
                "v{cell}_in {cell}_in 0 pwl(0 0 {} 0 {} {vdd} {} {vdd} {} 0)",
                picoseconds(schedule.rise_start),
                picoseconds(schedule.rise_end),
                picoseconds(schedule.fall_start),
                picoseconds(schedule.fall_end)
            ),
        ];
        for side in SIDES {
            let subcircuit = if side == "model" { model_name(cell) } else { cell.clone() };
            let out = output(cell, side);
            lines.push(format!("x{cell}_{side} {cell}_in {out} {cell}_vdd 0 {subcircuit}"));
            lines.push(format!("r{cell}_{side} {out} {cell}_{side}_load {}", load.resistance));
            lines.push(format!("c{cell}_{side} {cell}_{side}_load 0 {}", femtofarads(load.capacitance)));

            let volts = |fraction: f64| format!("{}", (fraction * vdd * 1e9).round() / 1e9);
            let input = format!("v({cell}_in)");
            let pin = format!("v({out})");
            let name = |figure: &str| measure_name(cell, side, figure);
            measures.push(format!(
                "meas tran {} trig {input} val={} fall=1 targ {pin} val={} rise=1",
                name("delay_rise"),
                volts(0.5),
                volts(0.5)
            ));
            measures.push(format!(
                "meas tran {} trig {input} val={} rise=1 targ {pin} val={} fall=1",
                name("delay_fall"),
                volts(0.5),
                volts(0.5)
            ));
            measures.push(format!(
                "meas tran {} trig {pin} val={} rise=1 targ {pin} val={} rise=1",
                name("slew_rise"),
                volts(0.2),
                volts(0.8)
            ));
            measures.push(format!(
                "meas tran {} trig {pin} val={} fall=1 targ {pin} val={} fall=1",
                name("slew_fall"),
                volts(0.8),
                volts(0.2)
            ));
            measures.push(format!("meas tran {} find {pin} at={}", name("level_low"), picoseconds(schedule.fall_start)));
            measures.push(format!("meas tran {} find {pin} at={}", name("level_high"), picoseconds(schedule.end)));
        }
        blocks.push(lines.join("\n"));
    }

    let names: Vec<&str> = benches.iter().map(|bench| bench.cell.as_str()).collect();
    let fields = [
        ("cells", names.join(", ")),
        ("corner", corner.to_string()),
        ("header", header.trim_end().to_string()),
        ("netlists", netlist_lines.join("\n")),
        ("models", model_lines.join("\n")),
        ("benches", blocks.join("\n\n")),
        ("print_step", picoseconds(MAX_STEP)),
        ("stop", picoseconds(stop)),
        ("max_step", picoseconds(MAX_STEP)),
        ("measures", measures.join("\n")),
    ];
    let text = crate::deck::fill("decks/playback.sp", TEMPLATE, &fields)?;
    Ok(text)
}


/// first xspice instance message
pub fn table_complaint(printed: &str) -> Option<String> {
    let line = printed.lines().map(str::trim).find(|line| line.starts_with("Instance:") && line.contains("Message:"))?;
    let (instance, message) = line.trim_start_matches("Instance:").split_once("Message:")?;
    let instance = instance.trim();
    let message = message.trim().trim_end_matches(',');
    let cell = instance.split('.').find_map(|part| part.strip_prefix('x')).and_then(|part| part.rsplit_once('_')).map(|(cell, _)| cell);
    let quantity = instance.rsplit('.').next().and_then(|part| part.strip_prefix("a_")).map(|part| match part {
        "current" => "i_out",
        other => other,
    });
    let words: Vec<&str> = message.split_whitespace().collect();
    if let ([axis, "value", value, "exceeds", ..], Some(cell), Some(quantity)) = (words.as_slice(), cell, quantity) {
        let terminal = if *axis == "x" { "V_in" } else { "V_out" };
        return Some(format!("cell {cell} {quantity}: the table model was queried at {terminal} = {value} V, outside the table ({instance})"));
    }
    Some(format!("{instance}: {message}"))
}

/// one session in the folder, log checked
pub fn run(text: &str, folder: &Path) -> Result<String> {
    let folder = folder.canonicalize().with_context(|| format!("cannot find {}", folder.display()))?;
    let deck = folder.join("playback.sp");
    fs::write(&deck, text).with_context(|| format!("cannot write {}", deck.display()))?;
    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg(&deck), &folder)?;
    check(&printed, status.success()).with_context(|| format!("ngspice on {}, see {}", deck.display(), log.display()))?;
    Ok(printed)
}

/// table messages, exit status, log problems and the thread count
pub fn check(printed: &str, succeeded: bool) -> Result<()> {
    if let Some(complaint) = table_complaint(printed) {
        bail!("{complaint}");
    }
    if !succeeded {
        let reason = crate::ngspice::complaint(printed).unwrap_or_else(|| cache::last_line(printed).to_string());
        bail!("ngspice failed: {reason}");
    }
    characterise::check_log(printed)
}

/// delay and slew of one output edge (s)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
}

/// one cell, corner and output edge on both sides
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub extrapolated: bool,
    pub edge: &'static str,
    pub load: Load,
    pub transistor: Timing,
    pub model: Timing,
}

impl Comparison {
    pub fn delay_ratio(&self) -> f64 {
        ratio(self.model.delay, self.transistor.delay)
    }

    pub fn slew_ratio(&self) -> f64 {
        ratio(self.model.slew, self.transistor.slew)
    }

    pub fn label(&self) -> String {
        format!("{} {}", self.cell, self.edge)
    }

    /// delay and slew of the transistors and the model, the error (ps) and its ratio
    pub fn figures(&self) -> [f64; 8] {
        let (transistor, model) = (&self.transistor, &self.model);
        [
            transistor.delay * 1e12,
            model.delay * 1e12,
            (model.delay - transistor.delay) * 1e12,
            self.delay_ratio(),
            transistor.slew * 1e12,
            model.slew * 1e12,
            (model.slew - transistor.slew) * 1e12,
            self.slew_ratio(),
        ]
    }
}

/// |model - transistor| over the larger of 5% of the transistor figure and 2 ps
pub fn ratio(model: f64, transistor: f64) -> f64 {
    (model - transistor).abs() / (RELATIVE_BOUND * transistor.abs()).max(ABSOLUTE_BOUND)
}

/// largest figure and its label
pub fn worst(figures: &[(String, f64)]) -> Result<(String, f64)> {
    let mut largest: Option<&(String, f64)> = None;
    for figure in figures {
        if !figure.1.is_finite() {
            bail!("{}: the figure {} is not a number", figure.0, figure.1);
        }
        if largest.is_none_or(|(_, value)| figure.1 > *value) {
            largest = Some(figure);
        }
    }
    largest.cloned().context("no figures, so there is no worst")
}

/// both sides' timing, settling checked
pub fn parse(printed: &str, corner: &str, benches: &[Bench], tables: &[&CellTables]) -> Result<Vec<Comparison>> {
    let mut comparisons = Vec::new();
    for (bench, tables) in benches.iter().zip(tables) {
        let cell = &bench.cell;
        let mut timings = Vec::new();
        for side in SIDES {
            let value = |figure: &str| crate::ngspice::measure(printed, &measure_name(cell, side, figure));
            let (low, high) = (value("level_low")?, value("level_high")?);
            if low > 0.1 * bench.vdd || high < 0.9 * bench.vdd {
                bail!(
                    "cell {cell} {side}: the output is at {low:.3} V before the input falls and at {high:.3} V at the end, so it did not settle between the edges"
                );
            }
            let mut edges = Vec::new();
            for edge in EDGES {
                let timing = Timing { delay: value(&format!("delay_{edge}"))?, slew: value(&format!("slew_{edge}"))? };
                if timing.slew <= 0.0 {
                    bail!("cell {cell} {side}: the {edge} slew is {} s", timing.slew);
                }
                edges.push(timing);
            }
            timings.push(edges);
        }
        for (index, edge) in EDGES.into_iter().enumerate() {
            comparisons.push(Comparison {
                cell: cell.clone(),
                corner: corner.to_string(),
                vdd: bench.vdd,
                temp: tables.temp,
                extrapolated: tables.extrapolated,
                edge,
                load: bench.load,
                transistor: timings[0][index],
                model: timings[1][index],
            });
        }
    }
    Ok(comparisons)
}

/// corner models and transistor cells of a run
#[derive(Clone, Debug)]
pub struct Sources {
    pub header: String,
    /// absolute files that define the transistor cells
    pub netlists: Vec<PathBuf>,
    pub signoff: bool,
}

/// signoff's header and netlist inside a bench, else anrc's own header and cells/
pub fn sources(kit: &Kit, corner: &Corner, cells: &[Cell]) -> Result<Sources> {
    let sources = match (std::env::var_os("SIGNOFF_HEADER"), std::env::var_os("SIGNOFF_NETLIST")) {
        (Some(_), Some(netlist)) => {
            let netlist = PathBuf::from(&netlist);
            let netlist = netlist.canonicalize().with_context(|| format!("cannot find SIGNOFF_NETLIST {}", netlist.display()))?;
            Sources { header: characterise::signoff_header_from_env()?, netlists: vec![netlist], signoff: true }
        }
        (None, None) => {
            eprintln!("anrc: no SIGNOFF_HEADER or SIGNOFF_NETLIST, so the models are anrc's own header of the kit and the cells are cells/*.sp");
            let netlists = cells.iter().map(Cell::checked_file).collect::<Result<Vec<_>>>()?;
            Sources { header: characterise::kit_header(kit, corner), netlists, signoff: false }
        }
        (Some(_), None) => bail!("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not, so the transistor cells are unknown"),
        (None, Some(_)) => bail!("SIGNOFF_NETLIST is set but SIGNOFF_HEADER is not, so the corner's models are unknown"),
    };
    for cell in cells {
        check_defined(&cell.name, &sources.netlists)?;
    }
    Ok(sources)
}

/// cell defined with ports in out vdd vss, includes followed
pub fn check_defined(cell: &str, netlists: &[PathBuf]) -> Result<()> {
    let mut files = Vec::new();
    for netlist in netlists {
        files.extend(characterise::included_files(&format!(".include \"{}\"", netlist.display()))?);
    }
    for file in &files {
        let Ok(ports) = cell_ports(file, cell) else { continue };
        if ports.iter().map(|port| port.to_ascii_lowercase()).ne(PORTS.iter().map(|port| port.to_string())) {
            bail!("cell {cell} in {} has ports {}, not {}", file.display(), ports.join(" "), PORTS.join(" "));
        }
        return Ok(());
    }
    let files: Vec<String> = netlists.iter().map(|file| file.display().to_string()).collect();
    bail!("cell {cell} is defined in none of {}", files.join(", "))
}

/// every cell's tables against its transistors
pub fn playback(corner: &Corner, sources: &Sources, cells: &[Cell], tables: &[CellTables], folder: &Path) -> Result<Vec<Comparison>> {
    let folder = folder.canonicalize().with_context(|| format!("cannot find {}", folder.display()))?;
    let mut benches = Vec::new();
    let mut chosen = Vec::new();
    for cell in cells {
        let cell_tables = tables
            .iter()
            .find(|tables| tables.cell == cell.name)
            .with_context(|| format!("cell {} has no tables at corner {}", cell.name, corner.name))?;
        if cell_tables.corner != corner.name {
            bail!("cell {}: the tables are of corner {}, not {}", cell.name, cell_tables.corner, corner.name);
        }
        let vdd = cell.vdd(corner)?;
        if (cell_tables.vdd - vdd).abs() > 1e-9 {
            bail!("cell {}: the tables are at {} V, but the cell runs at {vdd} V at {}", cell.name, cell_tables.vdd, corner.name);
        }
        let model_file = write_model(cell_tables, &folder)?;
        benches.push(Bench { cell: cell.name.clone(), vdd, load: load(&cell.name)?, model_file });
        chosen.push(cell_tables);
    }
    let text = render(corner.name, &sources.header, &sources.netlists, &benches)?;
    let printed = run(&text, &folder)?;
    parse(&printed, corner.name, &benches, &chosen).with_context(|| format!("playback at {}, see {}", corner.name, folder.join("ngspice.log").display()))
}

/// per-cell text table
pub fn report(comparisons: &[Comparison]) -> String {
    let mut text = String::new();
    let mut cell = "";
    for comparison in comparisons {
        if comparison.cell != cell {
            cell = &comparison.cell;
            let load = &comparison.load;
            let flag = if comparison.extrapolated { ", extrapolated" } else { "" };
            let _ = writeln!(
                text,
                "{cell} at {} ({} V, {} C{flag}), {} ohm and {} fF, input slew {:.0} ps",
                comparison.corner,
                comparison.vdd,
                comparison.temp,
                load.resistance,
                load.capacitance * 1e15,
                load.slew * 1e12
            );
            let _ = writeln!(
                text,
                "{:>6} {:>11} {:>9} {:>9} {:>7} {:>11} {:>9} {:>9} {:>7}",
                "output", "delay trans", "model", "error", "ratio", "slew trans", "model", "error", "ratio"
            );
        }
        let [delay, model_delay, delay_error, delay_ratio, slew, model_slew, slew_error, slew_ratio] = comparison.figures();
        let _ = writeln!(
            text,
            "{:>6} {delay:>11.3} {model_delay:>9.3} {delay_error:>+9.3} {delay_ratio:>7.3} {slew:>11.3} {model_slew:>9.3} {slew_error:>+9.3} {slew_ratio:>7.3}",
            comparison.edge
        );
    }
    text
}

pub fn csv(comparisons: &[Comparison]) -> String {
    let mut text = String::from(
        "cell,corner,vdd_v,temp_c,extrapolated,output_edge,resistance_ohm,capacitance_ff,input_slew_ps,\
         transistor_delay_ps,model_delay_ps,delay_error_ps,delay_ratio,transistor_slew_ps,model_slew_ps,slew_error_ps,slew_ratio\n",
    );
    for comparison in comparisons {
        let load = &comparison.load;
        let figures: Vec<String> = comparison.figures().iter().map(|figure| format!("{figure:.4}")).collect();
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{}",
            comparison.cell,
            comparison.corner,
            comparison.vdd,
            comparison.temp,
            if comparison.extrapolated { "yes" } else { "no" },
            comparison.edge,
            load.resistance,
            load.capacitance * 1e15,
            load.slew * 1e12,
            figures.join(",")
        );
    }
    text
}

/// playback bench at signoff's corner or a named one
pub fn bench(corner: Option<&str>) -> Result<()> {
    let corner = Corner::for_bench(corner)?;
    let kit = Kit::from_env(DEFAULT_KIT)?;
    characterise::check_corner(&kit, &corner)?;
    let cells = cell::catalogue();
    let sources = sources(&kit, &corner, &cells)?;

    let start = Instant::now();
    let characterised = characterise::characterise(&cells, &corner, &sources.header)?;
    let tables_seconds = start.elapsed().as_secs_f64();
    let folder = cache::run_folder("playback", corner.name)?;
    let start = Instant::now();
    let comparisons = playback(&corner, &sources, &cells, &characterised.tables, &folder)?;
    let playback_seconds = start.elapsed().as_secs_f64();

    eprint!("{}", report(&comparisons));
    let output = cache::build_dir().join("playback");
    fs::create_dir_all(&output).with_context(|| format!("cannot create {}", output.display()))?;
    let csv_file = output.join(format!("playback_{}.csv", corner.name));
    fs::write(&csv_file, csv(&comparisons)).with_context(|| format!("cannot write {}", csv_file.display()))?;

    let delays: Vec<(String, f64)> = comparisons.iter().map(|comparison| (comparison.label(), comparison.delay_ratio())).collect();
    let slews: Vec<(String, f64)> = comparisons.iter().map(|comparison| (comparison.label(), comparison.slew_ratio())).collect();
    let (delay_at, worst_delay) = worst(&delays)?;
    let (slew_at, worst_slew) = worst(&slews)?;
    let hit = if characterised.cache_hit { "from the cache" } else { "characterised" };
    let origin = if sources.signoff { "signoff's header and netlist" } else { "the kit and cells/" };
    eprintln!(
        "# corner {}, models and cells from {origin}: tables {hit} in {tables_seconds:.1} s, playback {playback_seconds:.1} s; \
         worst delay ratio on {delay_at}, slew on {slew_at}; table in {}",
        corner.name,
        csv_file.display()
    );
    println!("worst_delay_ratio = {worst_delay:.4}");
    println!("worst_slew_ratio = {worst_slew:.4}");
    Ok(())
}
