use std::fs;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

use anyhow::{bail, Context, Result};

use crate::cache;
use crate::devices::characterise;

/// probed nodes of a case deck: the victim receiver's input and output
pub const PROBES: [&str; 2] = ["vfar", "rxout"];

/// extremes that ngspice measures beside the written waveform, as a check on the reading
const EXTREMES: [(&str, &str, &str); 4] =
    [("in_max", "max", "vfar"), ("in_min", "min", "vfar"), ("out_max", "max", "rxout"), ("out_min", "min", "rxout")];

/// waveform at the receiver (s, V)
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Trace {
    pub time: Vec<f64>,
    pub input: Vec<f64>,
    pub output: Vec<f64>,
}

/// the analysis and control lines appended to a case deck, before its .end
pub fn control(stop: f64, max_step: f64, data: &str) -> String {
    let mut lines = vec![
        ".options method=gear".to_string(),
        ".control".to_string(),
        "set num_threads=1".to_string(),
        "echo num_threads=$num_threads".to_string(),
        "set wr_singlescale".to_string(),
        "set wr_vecnames".to_string(),
        "option numdgt=15".to_string(),
        format!("tran {:e} {:e} 0 {:e}", max_step, stop, max_step),
    ];
    for (name, kind, node) in EXTREMES {
        lines.push(format!("meas tran {name} {kind} v({node})"));
    }
    lines.push(format!("wrdata {data} v({}) v({})", PROBES[0], PROBES[1]));
    lines.push(".endc".to_string());
    lines.join("\n") + "\n"
}

/// ngspice on one deck in `folder`; returns the trace and the wall time (s)
pub fn run(deck_text: &str, folder: &Path, name: &str) -> Result<(Trace, f64)> {
    let deck = folder.join(format!("{name}.sp"));
    let data = folder.join(format!("{name}.txt"));
    let _ = fs::remove_file(&data);
    fs::write(&deck, deck_text).with_context(|| format!("cannot write {}", deck.display()))?;
    let start = Instant::now();
    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg(&deck), folder)?;
    let seconds = start.elapsed().as_secs_f64();
    let context = || format!("ngspice on {}, see {}", deck.display(), log.display());
    if !status.success() {
        let reason = crate::ngspice::complaint(&printed).unwrap_or_else(|| cache::last_line(&printed).to_string());
        bail!("ngspice failed: {reason} ({})", context());
    }
    characterise::check_log(&printed).with_context(context)?;
    let text = fs::read_to_string(&data).with_context(|| format!("ngspice wrote no waveform {} ({})", data.display(), context()))?;
    let trace = parse_data(&text).with_context(|| format!("{}", data.display()))?;
    check_extremes(&trace, &printed).with_context(context)?;
    Ok((trace, seconds))
}

/// wrdata with one time column and vector names
pub fn parse_data(text: &str) -> Result<Trace> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<String> = lines.next().context("the waveform file is empty")?.split_whitespace().map(str::to_ascii_lowercase).collect();
    let expected = ["time".to_string(), format!("v({})", PROBES[0]), format!("v({})", PROBES[1])];
    if header != expected {
        bail!("the waveform file's columns are {}, not {}", header.join(" "), expected.join(" "));
    }
    let mut trace = Trace::default();
    for (index, line) in lines.enumerate() {
        let values = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .with_context(|| format!("row {} is not three finite numbers: {line}", index + 1))?;
        let [time, input, output] = values[..] else { bail!("row {} holds {} numbers, not 3: {line}", index + 1, values.len()) };
        if trace.time.last().is_some_and(|last| time <= *last) {
            bail!("row {} at {time:e} s does not follow {:e} s", index + 1, trace.time.last().unwrap());
        }
        trace.time.push(time);
        trace.input.push(input);
        trace.output.push(output);
    }
    if trace.time.len() < 2 {
        bail!("the waveform file holds {} rows", trace.time.len());
    }
    Ok(trace)
}

/// the waveform read must hold the extremes that ngspice measured
pub fn check_extremes(trace: &Trace, printed: &str) -> Result<()> {
    for (name, kind, node) in EXTREMES {
        let measured = crate::ngspice::measure(printed, name)?;
        let values = if node == PROBES[0] { &trace.input } else { &trace.output };
        let read = match kind {
            "max" => values.iter().copied().fold(f64::NEG_INFINITY, f64::max),
            _ => values.iter().copied().fold(f64::INFINITY, f64::min),
        };
        if (read - measured).abs() > 1e-6 * measured.abs().max(1.0) {
            bail!("measurement {name} is {measured} V, but the waveform read gives {read} V");
        }
    }
    Ok(())
}
