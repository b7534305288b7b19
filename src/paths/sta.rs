use crate::cache;
use crate::corner::Corner;
use crate::liberty::read::{read_liberty, Group};
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const READ_SPEF_SCRIPT: &str = "sta/read_spef.tcl";
pub const PATH_SCRIPT: &str = "sta/path.tcl";

/// One sample net for OpenSTA
#[derive(Clone, Debug)]
pub struct StaInput {
    /// for messages, e.g. net met1_1000_one at tt
    pub title: String,
    pub liberty: PathBuf,
    pub verilog: PathBuf,
    pub top: String,
    pub spef: PathBuf,
    /// 20 to 80 percent
    pub input_slew_ps: f64,
    pub load_ff: f64,
}

/// Victim input-to-output delays
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Delays {
    pub rise_ps: f64,
    pub fall_ps: f64,
}

/// A pin past its Liberty's max_capacitance or max_transition
#[derive(Clone, Debug, PartialEq)]
pub struct Violation {
    pub check: Check,
    /// instance/pin
    pub pin: String,
    pub input: bool,
    /// pF or ns
    pub value: f64,
    pub limit: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    MaxCapacitance,
    MaxSlew,
}

/// What path.tcl printed
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub delays: Delays,
    pub violations: Vec<Violation>,
}

/// The project's Liberty of the paths' cells at the corner.
pub fn own_liberty(corner: &Corner) -> Result<PathBuf> {
    own_liberty_in(&cache::build_dir(), corner)
}

/// the same, under a given build folder
pub fn own_liberty_in(build: &Path, corner: &Corner) -> Result<PathBuf> {
    let path = crate::liberty::library_path_in(build, corner.name);
    if !path.is_file() {
        bail!(
            "corner {}: the project's Liberty {} is missing, and `signoff sim signoff/anrc.toml characterise --corner {}` writes it",
            corner.name,
            path.display(),
            corner.name
        );
    }
    Ok(path)
}

/// The kit's sky130_fd_sc_hd Liberty at the corner's supply and temperature.
pub fn liberty(kit: &Kit, corner: &Corner) -> Result<PathBuf> {
    crate::liberty::cells::kit_liberty(kit, corner)
}

/// Reads the Liberty, the netlist and the SPEF, and fails on any warning.
pub fn read_spef(input: &StaInput, run: &Path) -> Result<()> {
    run_sta(READ_SPEF_SCRIPT, input, run)?;
    Ok(())
}

/// victim_in to victim_out delays, or every pin past a limit
pub fn path_timing(input: &StaInput, run: &Path) -> Result<Timing> {
    let timed = || -> Result<Timing> {
        let (printed, log) = run_sta(PATH_SCRIPT, input, run)?;
        let report = parse_report(&log.display().to_string(), &printed)?;
        if report.violations.is_empty() {
            return Ok(Timing::Timed(report.delays));
        }
        let verilog = fs::read_to_string(&input.verilog).with_context(|| format!("cannot read {}", input.verilog.display()))?;
        let liberty = fs::read_to_string(&input.liberty).with_context(|| format!("cannot read {}", input.liberty.display()))?;
        let refusals = check_limits(&report.violations, &verilog, &input.verilog, &liberty, &input.liberty)?;
        Ok(Timing::Refused(refusals))
    };
    timed().with_context(|| input.title.clone())
}

/// The delays and limit violations that path.tcl printed, with the name of its log for messages.
pub fn parse_report(log: &str, text: &str) -> Result<Report> {
    let delays = Delays { rise_ps: figure(log, text, "rise")?, fall_ps: figure(log, text, "fall")? };
    let mut violations = Vec::new();
    let mut count = None;
    for (name, value) in text.lines().filter_map(|line| line.split_once('=')) {
        match name.trim() {
            "limit_violation" => violations.push(violation(log, value.trim())?),
            "limit_violations" if count.is_some() => bail!("{log}: two limit_violations lines"),
            "limit_violations" => count = Some(value.trim().parse::<usize>().with_context(|| format!("{log}: limit_violations {:?} is no count", value.trim()))?),
            _ => {}
        }
    }
    let Some(count) = count else {
        bail!("{log}: no limit_violations line, so the report was cut short");
    };
    // the count forgives a load less than 1 fF past max_capacitance, which path.tcl lists, so only a shorter list is garbled
    if violations.len() < count {
        bail!("{log}: OpenSTA counts {count} max_capacitance and max_slew violations, but path.tcl listed {}", violations.len());
    }
    Ok(Report { delays, violations })
}

/// one line as path.tcl prints it: check, pin, direction, value, limit
fn violation(log: &str, line: &str) -> Result<Violation> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let [check, pin, direction, value, limit] = words.as_slice() else {
        bail!("{log}: limit_violation {line:?} does not hold a check, a pin, a direction, a value and a limit");
    };
    let check = match *check {
        "max_capacitance" => Check::MaxCapacitance,
        "max_slew" => Check::MaxSlew,
        _ => bail!("{log}: limit_violation {line:?} names the check {check}, not max_capacitance or max_slew"),
    };
    let input = match *direction {
        "input" => true,
        "output" => false,
        _ => bail!("{log}: limit_violation {line:?} gives the direction {direction}"),
    };
    if !pin.contains('/') {
        bail!("{log}: limit_violation {line:?} names {pin}, which is no instance pin");
    }
    let number = |text: &str| match text.parse::<f64>() {
        Ok(number) if number.is_finite() => Ok(number),
        _ => bail!("{log}: limit_violation {line:?} holds {text}, which is no number"),
    };
    let (value, limit) = (number(value)?, number(limit)?);
    if value < limit {
        bail!("{log}: limit_violation {line:?} lies within its limit");
    }
    Ok(Violation { check, pin: pin.to_string(), input, value, limit })
}

/// each violation with its cell, its limit read against the cell's tables
pub fn check_limits(violations: &[Violation], verilog: &str, verilog_file: &Path, liberty: &str, liberty_file: &Path) -> Result<Vec<Refusal>> {
    let mut refusals = Vec::new();
    if violations.is_empty() {
        return Ok(refusals);
    }
    let file = liberty_file.display().to_string();
    let library = read_liberty(&file, liberty)?;
    for violation in violations {
        let (instance, pin) = violation.pin.split_once('/').context("a violation names no instance")?;
        let cell = crate::paths::verilog::instance_cell(verilog, instance)
            .with_context(|| format!("OpenSTA reports a limit on {}, whose instance {instance} is not in {}", violation.pin, verilog_file.display()))?;
        let ends = cell_table_ends(&library, &file, &cell)?;
        let last_indices = match violation.check {
            Check::MaxCapacitance => &ends.loads_pf,
            Check::MaxSlew => &ends.transitions_ns,
        };
        let last_index = last_indices.iter().any(|end| (violation.limit - end).abs() <= LAST_INDEX_TOLERANCE * end.abs());
        refusals.push(Refusal { cell, instance: instance.to_string(), pin: pin.to_string(), violation: violation.clone(), last_index });
    }
    Ok(refusals)
}

/// relative, because OpenSTA prints six digits and the kit's tables of one cell differ in the seventh
pub const LAST_INDEX_TOLERANCE: f64 = 1e-5;

/// a pin past a limit, with its cell
#[derive(Clone, Debug, PartialEq)]
pub struct Refusal {
    pub cell: String,
    pub instance: String,
    /// pin of the instance, e.g. X
    pub pin: String,
    pub violation: Violation,
    /// the limit is the end of the cell's tables
    pub last_index: bool,
}

impl Refusal {
    /// the limit passed, with its unit
    fn past(&self) -> String {
        let Violation { check, limit, .. } = self.violation;
        match (check, self.last_index) {
            (Check::MaxCapacitance, true) => format!("past the last index {limit:.4} pF of its tables"),
            (Check::MaxCapacitance, false) => format!("past max_capacitance {limit:.4} pF"),
            (Check::MaxSlew, true) => format!("past the last index {limit:.4} ns of its tables"),
            (Check::MaxSlew, false) => format!("past max_transition {limit:.4} ns"),
        }
    }

    /// pin, value and limit without a comma, for the bench's table
    pub fn brief(&self) -> String {
        let unit = match self.violation.check {
            Check::MaxCapacitance => "pF",
            Check::MaxSlew => "ns",
        };
        format!("{} {:.4} {unit} {}", self.violation.pin, self.violation.value, self.past())
    }
}

impl std::fmt::Display for Refusal {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        let Refusal { cell, instance, pin, .. } = self;
        let value = self.violation.value;
        let what = match (self.violation.check, self.violation.input) {
            (Check::MaxCapacitance, _) => format!("drives {value:.4} pF on {pin}"),
            (Check::MaxSlew, true) => format!("sees a transition of {value:.4} ns on {pin}"),
            (Check::MaxSlew, false) => format!("gives a transition of {value:.4} ns on {pin}"),
        };
        write!(formatter, "{cell} (instance {instance}) {what}, {}", self.past())
    }
}

/// one path on one Liberty
#[derive(Clone, Debug, PartialEq)]
pub enum Timing {
    Timed(Delays),
    /// every pin past a limit
    Refused(Vec<Refusal>),
}

impl Timing {
    pub fn delays(&self) -> Option<Delays> {
        match self {
            Timing::Timed(delays) => Some(*delays),
            Timing::Refused(_) => None,
        }
    }
}

/// last index values of a cell's timing tables
#[derive(Clone, Debug, PartialEq)]
pub struct TableEnds {
    /// index_1, input transition
    pub transitions_ns: Vec<f64>,
    /// index_2, output load
    pub loads_pf: Vec<f64>,
}

const TIMING_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// last index_1 and index_2 of every timing table of the cell
pub fn table_ends(liberty: &str, file: &str, cell: &str) -> Result<TableEnds> {
    cell_table_ends(&read_liberty(file, liberty)?, file, cell)
}

fn cell_table_ends(library: &Group, file: &str, cell: &str) -> Result<TableEnds> {
    let group = library.groups_of("cell").find(|group| group.arguments == [cell]).with_context(|| format!("{file} has no cell {cell}"))?;

    // tables sit in the cell's pin groups, under timing
    let mut ends = TableEnds { transitions_ns: Vec::new(), loads_pf: Vec::new() };
    let mut open = vec![group];
    while let Some(group) = open.pop() {
        for inner in &group.groups {
            let kind = inner.kind.as_str();
            if !TIMING_TABLES.contains(&kind) {
                open.push(inner);
                continue;
            }
            for (index, list) in [("index_1", &mut ends.transitions_ns), ("index_2", &mut ends.loads_pf)] {
                let values = inner.attribute(index).with_context(|| format!("{file}: cell {cell}: a {kind} table has no {index}"))?;
                let last = values.last().and_then(|list| list.rsplit(',').next()).unwrap_or("").trim();
                match last.parse::<f64>() {
                    Ok(value) if value.is_finite() && value > 0.0 => list.push(value),
                    _ => bail!("{file}: cell {cell}: the {index} of a {kind} table ends in {last:?}, which is no positive number"),
                }
            }
        }
    }
    if ends.transitions_ns.is_empty() {
        bail!("{file}: cell {cell} has no cell_rise, cell_fall, rise_transition or fall_transition table");
    }
    Ok(ends)
}

fn figure(log: &str, text: &str, edge: &str) -> Result<f64> {
    one_figure(text, &format!("delay_{edge}_ps"), &format!("{edge} path from victim_in to victim_out")).map_err(|error| anyhow::anyhow!("{log}: {error}"))
}

/// the one `LABEL = number` line that an OpenSTA script printed
pub fn one_figure(text: &str, label: &str, path: &str) -> Result<f64> {
    let values: Vec<&str> = text
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(name, _)| name.trim() == label)
        .map(|(_, value)| value.trim())
        .collect();
    let value = match values.as_slice() {
        [value] => *value,
        [] if text.contains("No paths found.") => bail!("OpenSTA found no {path}"),
        [] => bail!("no {label} line"),
        _ => bail!("{} {label} lines", values.len()),
    };
    match value.parse::<f64>() {
        Ok(delay) if delay.is_finite() => Ok(delay),
        _ => bail!("{label} has the value {value}, which is no number"),
    }
}

fn run_sta(script: &str, input: &StaInput, run: &Path) -> Result<(String, PathBuf)> {
    let script = fs::canonicalize(script).with_context(|| format!("cannot find {script} below the working folder"))?;
    for (what, value) in [("input slew", input.input_slew_ps), ("load", input.load_ff)] {
        if !value.is_finite() || value < 0.0 {
            bail!("{}: the {what} is {value}", input.top);
        }
    }

    // the tool runs in the run folder, so every file goes by its full path
    let mut command = Command::new("sta");
    command
        .args(["-no_init", "-no_splash", "-threads", "1", "-exit"])
        .arg(&script)
        .env("LIBERTY", absolute(&input.liberty)?)
        .env("VERILOG", absolute(&input.verilog)?)
        .env("TOP", &input.top)
        .env("SPEF", absolute(&input.spef)?)
        .env("INPUT_SLEW", (input.input_slew_ps / 1e3).to_string())
        .env("LOAD", (input.load_ff / 1e3).to_string());
    let (status, printed, log) = cache::run_logged("sta", &mut command, run)?;

    if let Some(line) = printed.lines().find(|line| line.starts_with("Warning") || line.starts_with("Error")) {
        bail!("sta on {}: {line} (see {})", input.spef.display(), log.display());
    }
    if !status.success() {
        bail!("sta exited with {status} on {} (see {}): {}", input.spef.display(), log.display(), cache::last_line(&printed));
    }
    Ok((printed, log))
}

fn absolute(path: &Path) -> Result<PathBuf> {
    fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()))
}
