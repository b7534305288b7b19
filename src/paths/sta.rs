use crate::cache;
use crate::corner::Corner;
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

/// The kit's sky130_fd_sc_hd Liberty at the corner's supply and temperature.
pub fn liberty(kit: &Kit, corner: &Corner) -> Result<PathBuf> {
    let temp = corner.temp.round() as i64;
    let temp = if temp < 0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
    let centivolts = (corner.vdd * 100.0).round() as i64;
    let name = format!("sky130_fd_sc_hd__{}_{temp}C_{}v{:02}.lib", corner.name, centivolts / 100, centivolts % 100);
    let path = kit.root.join("libs.ref/sky130_fd_sc_hd/lib").join(name);
    if !path.is_file() {
        bail!("corner {}: {} is missing", corner.name, path.display());
    }
    Ok(path)
}

/// Reads the Liberty, the netlist and the SPEF, and fails on any warning.
pub fn read_spef(input: &StaInput, run: &Path) -> Result<()> {
    run_sta(READ_SPEF_SCRIPT, input, run)?;
    Ok(())
}

/// Rise and fall delays from victim_in to victim_out.
pub fn path_delays(input: &StaInput, run: &Path) -> Result<Delays> {
    let (printed, log) = run_sta(PATH_SCRIPT, input, run)?;
    parse_delays(&log.display().to_string(), &printed)
}

/// The delays that path.tcl printed, with the name of its log for messages.
pub fn parse_delays(log: &str, text: &str) -> Result<Delays> {
    let delays = Delays { rise_ps: figure(log, text, "rise")?, fall_ps: figure(log, text, "fall")? };
    let violations = text.lines().filter_map(|line| line.split_once('=')).find(|(name, _)| name.trim() == "limit_violations");
    match violations.map(|(_, value)| value.trim().parse::<u32>()) {
        Some(Ok(0)) => Ok(delays),
        Some(Ok(count)) => bail!("{log}: OpenSTA reports {count} max_capacitance or max_slew violations on the path, so its delay lies outside the Liberty's tables"),
        Some(Err(_)) => bail!("{log}: limit_violations is no count"),
        None => bail!("{log}: no limit_violations line"),
    }
}

fn figure(log: &str, text: &str, edge: &str) -> Result<f64> {
    let label = format!("delay_{edge}_ps");
    let values: Vec<&str> = text
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(name, _)| name.trim() == label)
        .map(|(_, value)| value.trim())
        .collect();
    let value = match values.as_slice() {
        [value] => *value,
        [] if text.contains("No paths found.") => bail!("{log}: OpenSTA found no {edge} path from victim_in to victim_out"),
        [] => bail!("{log}: no {label} line"),
        _ => bail!("{log}: {} {label} lines", values.len()),
    };
    match value.parse::<f64>() {
        Ok(delay) if delay.is_finite() => Ok(delay),
        _ => bail!("{log}: {label} has the value {value}, which is no number"),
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
