use crate::cache;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const DESIGN: &str = "tests/cases/yosys/adder4.v";
pub const TOP: &str = "adder4";
pub const MAP_SCRIPT: &str = "yosys/map.tcl";
pub const TIME_SCRIPT: &str = "sta/mapped.tcl";
pub const LIBRARY_FOLDER: &str = "build/lib";

/// 20 to 80 percent, with the load inside the kit's index of every cell
pub const INPUT_SLEW_PS: f64 = 50.0;
pub const LOAD_FF: f64 = 5.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Mapped {
    pub cells: BTreeMap<String, usize>,
    pub delay_ps: f64,
}

/// the adder mapped and timed with one Liberty
pub fn map(liberty: &Path, run: &Path) -> Result<Mapped> {
    map_design(liberty, Path::new(DESIGN), TOP, run)
}

pub fn map_design(liberty: &Path, design: &Path, top: &str, run: &Path) -> Result<Mapped> {
    let text = fs::read_to_string(liberty).with_context(|| format!("cannot read Liberty {}", liberty.display()))?;
    let library = liberty_cells(&text).with_context(|| liberty.display().to_string())?;

    // the tools run in the run folder, so every file goes by its full path
    let liberty = absolute(liberty)?;
    let design = absolute(design)?;
    let run = absolute(run)?;
    let mapped = run.join(format!("{top}.mapped.v"));

    // TMPDIR points at the run folder, because ABC caches a Liberty's SCL there by path and
    // whole-second mtime, and would map a library rewritten within that second with its old tables.
    // TERM is set because yosys keeps one yosys-abc on a pipe, whose readline never answers
    // without a terminal type it knows, and the run hangs.
    let mut yosys = Command::new("yosys");
    yosys
        .arg("-c")
        .arg(absolute(Path::new(MAP_SCRIPT))?)
        .env("LIBERTY", &liberty)
        .env("DESIGN", &design)
        .env("TOP", top)
        .env("MAPPED", &mapped)
        .env("TMPDIR", &run)
        .env("TERM", "xterm");
    let (status, printed, log) = cache::run_logged("yosys", &mut yosys, &run)?;
    judge("yosys", status.success(), &printed, &log, &liberty, &text)?;

    let netlist = fs::read_to_string(&mapped).with_context(|| format!("yosys wrote no netlist {} (see {})", mapped.display(), log.display()))?;
    let cells = cell_counts(&netlist, &library).with_context(|| format!("{} mapped with {}", mapped.display(), liberty.display()))?;

    let delay_ps = time_netlist(&liberty, &mapped, top, &run)?;

    Ok(Mapped { cells, delay_ps })
}

fn judge(tool: &str, success: bool, printed: &str, log: &Path, liberty: &Path, text: &str) -> Result<()> {
    let skipped = without_function(printed);
    if !skipped.is_empty() {
        let after = complaint(printed).map(|line| format!(", and then: {line}")).unwrap_or_default();
        bail!("{tool} with {}: ABC skipped {}, which has no function{after} (see {})", liberty.display(), skipped.join(", "), log.display());
    }
    if let Some(line) = complaint(printed) {
        let source = liberty_line(line, liberty, text).map(|(number, quoted)| format!("line {number} is \"{quoted}\", ")).unwrap_or_default();
        bail!("{tool} with {}: {line} ({source}see {})", liberty.display(), log.display());
    }
    if !success {
        bail!("{tool} failed with {} (see {}): {}", liberty.display(), log.display(), cache::last_line(printed));
    }
    Ok(())
}

/// first error, else first warning
pub fn complaint(printed: &str) -> Option<&str> {
    // ABC's own notes begin with "ABC: ", and its "network is combinational" on every adder is no fault
    let mut lines = printed.lines();
    lines
        .clone()
        .find(|line| line.starts_with("ERROR") || line.starts_with("Error"))
        .or_else(|| lines.find(|line| line.starts_with("Warning")))
}

/// cells that ABC's Liberty reader skipped for want of a function, in order and once each
pub fn without_function(printed: &str) -> Vec<String> {
    let mut cells = Vec::new();
    for line in printed.lines() {
        let Some(rest) = line.split_once("skipped cell \"").map(|(_, rest)| rest) else { continue };
        let Some((cell, reason)) = rest.split_once('"') else { continue };
        if reason.contains("without logic function") && !cells.iter().any(|other| other == cell) {
            cells.push(cell.to_string());
        }
    }
    cells
}

/// the Liberty line that a complaint points at
pub fn liberty_line<'a>(complaint: &str, liberty: &Path, text: &'a str) -> Option<(usize, &'a str)> {
    let yosys = "liberty file on line ";
    let sta = format!("{} line ", liberty.display());
    let after = [yosys, sta.as_str()].into_iter().find_map(|marker| complaint.find(marker).map(|at| &complaint[at + marker.len()..]))?;
    let digits: String = after.chars().take_while(char::is_ascii_digit).collect();
    let number = digits.parse::<usize>().ok()?;
    let line = text.lines().nth(number.checked_sub(1)?)?;
    Some((number, line.trim()))
}

/// names of every cell group
pub fn liberty_cells(text: &str) -> Result<Vec<String>> {
    let mut cells = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.trim_start().strip_prefix("cell") else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('(') else { continue };
        let Some((name, _)) = rest.split_once(')') else { bail!("cell group with no closing parenthesis: {}", line.trim()) };
        let name = name.trim().trim_matches('"').trim();
        if name.is_empty() {
            bail!("cell group with no name: {}", line.trim());
        }
        cells.push(name.to_string());
    }
    if cells.is_empty() {
        bail!("the Liberty declares no cell");
    }
    Ok(cells)
}

/// instances by cell type in Yosys's mapped Verilog
pub fn cell_counts(netlist: &str, library: &[String]) -> Result<BTreeMap<String, usize>> {
    if !netlist.lines().any(|line| line.starts_with("module ")) {
        bail!("no module");
    }
    let mut counts = BTreeMap::new();

    // write_verilog puts each statement of a module two spaces in and continues it further in
    for line in netlist.lines() {
        let Some(statement) = line.strip_prefix("  ") else { continue };
        if statement.starts_with(char::is_whitespace) || statement.starts_with(')') {
            continue;
        }
        let Some(first) = statement.split_whitespace().next() else { continue };
        match first {
            "input" | "output" | "inout" | "wire" | "assign" => continue,
            "reg" | "always" | "initial" => bail!("{first} statement left in the netlist, so some logic was not mapped: {}", statement.trim()),
            _ => {}
        }
        let cell = first.trim_start_matches('\\');
        if cell.starts_with('$') {
            bail!("internal or generic cell {cell} was not mapped");
        }
        if !library.iter().any(|name| name == cell) {
            bail!("cell {cell} is not a cell of the Liberty");
        }
        *counts.entry(cell.to_string()).or_insert(0) += 1;
    }

    if counts.is_empty() {
        bail!("no cell");
    }
    Ok(counts)
}

/// the delay_ps line that mapped.tcl printed
pub fn delay_ps(printed: &str) -> Result<f64> {
    let delay = crate::paths::sta::one_figure(printed, "delay_ps", "path from an input to an output")?;
    if !(delay > 0.0) {
        bail!("delay_ps has the value {delay}, which is no positive delay");
    }
    Ok(delay)
}

/// every build/lib/*/*.lib, in order
pub fn libraries(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    if folder.is_dir() {
        for corner in fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))? {
            let corner = corner?.path();
            if !corner.is_dir() {
                continue;
            }
            for file in fs::read_dir(&corner).with_context(|| format!("cannot list {}", corner.display()))? {
                let file = file?.path();
                if file.is_file() && file.extension().is_some_and(|extension| extension == "lib") {
                    found.push(file);
                }
            }
        }
    }
    if found.is_empty() {
        bail!("no Liberty matches {}/*/*.lib", folder.display());
    }
    found.sort();
    Ok(found)
}

/// one line per library
pub fn summary(liberty: &Path, mapped: &Mapped) -> String {
    let cells: Vec<String> = mapped.cells.iter().map(|(name, count)| format!("{name}={count}")).collect();
    format!("{}: {} delay_ps={:.3}", liberty.display(), cells.join(" "), mapped.delay_ps)
}

fn absolute(path: &Path) -> Result<PathBuf> {
    fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()))
}

/// adder on both libraries
#[derive(Clone, Debug, PartialEq)]
pub struct Both {
    pub cells: BTreeMap<String, usize>,
    pub own_ps: f64,
    pub kit_ps: f64,
}

pub fn map_both(own: &Path, kit: &Path, run: &Path) -> Result<Both> {
    let mapped = map(own, run)?;
    let netlist = run.join(format!("{TOP}.mapped.v"));

    // the kit's timing gets a folder of its own, so that the own library's sta.log stays
    let kit_run = run.join("kit");
    fs::create_dir_all(&kit_run).with_context(|| format!("cannot create {}", kit_run.display()))?;
    let kit_ps = time_netlist(kit, &netlist, TOP, &kit_run)?;
    Ok(Both { cells: mapped.cells, own_ps: mapped.delay_ps, kit_ps })
}

/// mapped netlist timed with another Liberty
pub fn time_netlist(liberty: &Path, netlist: &Path, top: &str, run: &Path) -> Result<f64> {
    let text = fs::read_to_string(liberty).with_context(|| format!("cannot read Liberty {}", liberty.display()))?;
    let library = liberty_cells(&text).with_context(|| liberty.display().to_string())?;
    let verilog = fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?;
    cell_counts(&verilog, &library).with_context(|| format!("{} timed with {}", netlist.display(), liberty.display()))?;

    let liberty = absolute(liberty)?;
    let netlist = absolute(netlist)?;
    let run = absolute(run)?;
    let mut sta = Command::new("sta");
    sta.args(["-no_init", "-no_splash", "-threads", "1", "-exit"])
        .arg(absolute(Path::new(TIME_SCRIPT))?)
        .env("LIBERTY", &liberty)
        .env("MAPPED", &netlist)
        .env("TOP", top)
        .env("INPUT_SLEW", (INPUT_SLEW_PS / 1e3).to_string())
        .env("LOAD", (LOAD_FF / 1e3).to_string());
    let (status, printed, log) = cache::run_logged("sta", &mut sta, &run)?;
    judge("sta", status.success(), &printed, &log, &liberty, &text)?;
    delay_ps(&printed).with_context(|| format!("sta on {} with {} (see {})", netlist.display(), liberty.display(), log.display()))
}
