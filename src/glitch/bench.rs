use std::collections::HashMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use super::case::{self, Case};
use super::compare::{self, Comparison, Delay};
use super::measure::{self, Glitch};
use super::spice::{self, Trace, PROBES};
use super::State;
use crate::cache;
use crate::corner::Corner;
use crate::devices::cell::{self, Cell};
use crate::devices::characterise;
use crate::devices::playback::{self, Sources};
use crate::devices::table::CellTables;
use crate::field::fit;
use crate::kit::{Kit, DEFAULT_KIT};
use crate::line::net::{Net, PerLength};
use crate::line::reduce::{MAX_SECTIONS, PEAK_TOLERANCE_V, RELATIVE_TOLERANCE};
use crate::line::network::Network;
use crate::line::{self, write_new};
use crate::stack::Stack;
use crate::support::Support;
use crate::transient::{self, Options, TableCell};

pub const SAMPLE_PATH: &str = "tests/cases/glitch_sample.toml";

/// the cells a case deck instantiates
pub const CELLS: [&str; 3] = ["drv_x1", "drv_x4", "rx_lvt"];

/// the glitch bench's fixed sample
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    /// the case whose hold-low and hold-high peaks differ most, for the aggressor_edge_swapped fault
    pub swap_victim: String,
    pub case: Vec<Entry>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub net: PathBuf,
    /// 20 to 80% aggressor edge
    pub slew_ps: f64,
}

impl Entry {
    pub fn label(&self) -> String {
        let stem = self.net.file_stem().and_then(|stem| stem.to_str()).unwrap_or("net");
        format!("{stem}_{}ps", self.slew_ps)
    }
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let source = path.display().to_string();
        let text = fs::read_to_string(path).with_context(|| format!("cannot read the glitch sample {source}"))?;
        let sample: Sample = toml::from_str(&text).with_context(|| format!("{source}: not a glitch sample"))?;
        if sample.case.is_empty() {
            bail!("{source}: the sample holds no case");
        }
        let mut labels = Vec::new();
        for entry in &sample.case {
            if !(entry.slew_ps > 0.0 && entry.slew_ps.is_finite()) {
                bail!("{source}: case {}: slew_ps {} is not a positive time", entry.net.display(), entry.slew_ps);
            }
            let label = entry.label();
            if labels.contains(&label) {
                bail!("{source}: case {label} is listed twice");
            }
            labels.push(label);
        }
        if !labels.contains(&sample.swap_victim) {
            bail!("{source}: swap_victim {} is none of the cases ({})", sample.swap_victim, labels.join(", "));
        }
        Ok(sample)
    }
}

/// one case and state, both solvers and the distributed line
#[derive(Clone, Debug)]
pub struct Outcome {
    pub case: String,
    pub sections: usize,
    pub slew_ps: f64,
    pub comparison: Comparison,
    /// ngspice's peak on the 200-segment line (V)
    pub distributed_peak_v: f64,
    /// the lecture notes' estimate (V)
    pub charge_sharing_v: f64,
    pub anrc_seconds: f64,
    pub ngspice_seconds: f64,
}

impl Outcome {
    pub fn state(&self) -> State {
        self.comparison.anrc.state
    }

    pub fn reduction_error_mv(&self) -> f64 {
        (self.comparison.ngspice.peak_v - self.distributed_peak_v).abs() * 1e3
    }
}

/// tables of one corner as the solver reads them
pub fn models(tables: &[CellTables]) -> Result<HashMap<String, Arc<TableCell>>> {
    tables.iter().map(|tables| Ok((tables.cell.clone(), TableCell::shared(tables)?))).collect()
}

/// what one corner's runs share
pub struct Setting<'a> {
    pub kit: &'a Kit,
    pub stack: &'a Stack,
    pub corner: &'a Corner,
    pub models: &'a HashMap<String, Arc<TableCell>>,
    /// ngspice's side; None runs anrc alone
    pub sources: Option<&'a Sources>,
}

/// anrc's run of a case deck
pub fn solve(deck: &Path, models: &HashMap<String, Arc<TableCell>>, options: &Options) -> Result<Trace> {
    let parsed = transient::deck::read(deck, &|name| models.get(name).cloned())?;
    let waves = transient::run(&parsed.circuit, options, &PROBES).with_context(|| format!("anrc on {}", deck.display()))?;
    let input = waves.node(PROBES[0])?.to_vec();
    let output = waves.node(PROBES[1])?.to_vec();
    Ok(Trace { time: waves.time, input, output })
}

/// the receiver's input capacitance at its quiet point (F)
pub fn receiver_capacitance(receiver: &TableCell, state: State) -> Result<f64> {
    let (vin, vout) = match state {
        State::Low => (0.0, receiver.vdd),
        State::High => (receiver.vdd, 0.0),
    };
    let capacitance = receiver.evaluate(vin, vout)?.q_in.by_in;
    if !(capacitance > 0.0) {
        bail!("cell {}: the input capacitance at its quiet point is {capacitance} F", receiver.name);
    }
    Ok(capacitance)
}

/// a case's lines written at one corner and slew
pub struct Prepared {
    pub folder: PathBuf,
    pub per: PerLength,
    /// the reduced line, K pi sections
    pub network: Network,
    pub line: PathBuf,
    /// the same network as SPEF, rewritten with the line
    pub spef: PathBuf,
    pub subcircuit: String,
    /// K of the linear drivers (Line), where the choice with the cells' tables starts
    pub linear_sections: usize,
    /// no K up to the cap met the tolerances
    pub capped: bool,
    /// the 200-segment line, as a subcircuit of the same name
    pub distributed: PathBuf,
}

/// one state in anrc
pub struct Solved {
    pub state: State,
    pub rendered: case::CaseText,
    pub glitch: Glitch,
    pub charge_sharing_v: f64,
    pub seconds: f64,
}

/// lines of a case, K raised from the linear drivers' choice until anrc's glitch on the reduced line, with the
/// cells' tables, lies within 2 mV on the peak and 1% on the width of the distributed line's in both states
pub fn prepare(setting: &Setting, net: &Net, slew_ps: f64, folder: &Path) -> Result<Prepared> {
    let corner = setting.corner;
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let folder = folder.canonicalize().with_context(|| format!("cannot find {}", folder.display()))?;
    let reduced = line::reduce(setting.kit, setting.stack, net, std::slice::from_ref(corner), slew_ps, &folder)?.remove(0);
    let distributed = folder.join(format!("{}.{}.distributed.sp", net.name, corner.name));
    let whole = Network::ladder(net, &reduced.per, net.segments)?;
    write_new(&distributed, &line::write::spice(&whole, &reduced.subcircuit))?;
    let mut prepared = Prepared {
        folder,
        per: reduced.per,
        network: reduced.network,
        line: reduced.spice,
        spef: reduced.spef,
        subcircuit: reduced.subcircuit,
        linear_sections: reduced.choice.sections,
        capped: false,
        distributed,
    };

    let mut references = Vec::new();
    for state in State::BOTH {
        let case = Case { network: &whole, line: &prepared.distributed, ..prepared.case(setting, net, state, slew_ps) };
        references.push(prepared.run(setting, &case, &format!("{}.whole", state.label()))?);
    }
    for sections in prepared.linear_sections..=MAX_SECTIONS {
        if sections != prepared.network.sections {
            prepared.network = Network::ladder(net, &prepared.per, sections)?;
            write_new(&prepared.line, &line::write::spice(&prepared.network, &prepared.subcircuit))?;
            write_new(&prepared.spef, &line::write::spef(&prepared.network, &format!("path_{}", net.name)))?;
        }
        let mut meets = true;
        for (state, reference) in State::BOTH.into_iter().zip(&references) {
            let glitch = prepared.run(setting, &prepared.case(setting, net, state, slew_ps), state.label())?;
            let (ours, theirs) = (glitch.figures(), reference.figures());
            let width = match (ours.width_s, theirs.width_s) {
                (Some(ours), Some(theirs)) => (ours - theirs).abs() <= RELATIVE_TOLERANCE * theirs,
                _ => false,
            };
            meets &= width && (ours.peak_v - theirs.peak_v).abs() <= PEAK_TOLERANCE_V;
        }
        if meets {
            return Ok(prepared);
        }
    }
    prepared.capped = true;
    Ok(prepared)
}

impl Prepared {
    pub fn sections(&self) -> usize {
        self.network.sections
    }

    pub fn case<'a>(&'a self, setting: &'a Setting, net: &'a Net, state: State, slew_ps: f64) -> Case<'a> {
        Case { net, network: &self.network, line: &self.line, subcircuit: &self.subcircuit, state, corner: setting.corner, slew_ps }
    }

    /// a case deck written as NAME.sp and run in anrc
    fn run(&self, setting: &Setting, case: &Case, name: &str) -> Result<Glitch> {
        let rendered = case::render(case)?;
        let deck = self.folder.join(format!("{name}.sp"));
        write_new(&deck, &rendered.text)?;
        let trace = solve(&deck, setting.models, &rendered.options())?;
        Glitch::new(trace.time, trace.input, trace.output, case.state).with_context(|| format!("anrc's waveform of {}", deck.display()))
    }

    /// the case deck rendered, written and run in anrc
    pub fn solve(&self, setting: &Setting, net: &Net, state: State, slew_ps: f64) -> Result<Solved> {
        let rendered = case::render(&self.case(setting, net, state, slew_ps))?;
        let deck = self.folder.join(format!("{}.sp", state.label()));
        write_new(&deck, &rendered.text)?;
        let start = Instant::now();
        let trace = solve(&deck, setting.models, &rendered.options())?;
        let seconds = start.elapsed().as_secs_f64();
        let glitch = Glitch::new(trace.time, trace.input, trace.output, state).with_context(|| format!("anrc's waveform of {}", deck.display()))?;
        let receiver = setting.models.get(&net.victim.receiver).with_context(|| format!("net {}: no tables for receiver {}", net.name, net.victim.receiver))?;
        let charge_sharing_v = measure::net_charge_sharing_v(&self.per, net.length_um, receiver_capacitance(receiver, state)?, setting.corner.vdd)?;
        Ok(Solved { state, rendered, glitch, charge_sharing_v, seconds })
    }
}

/// both states of one case in `folder`, in anrc and in ngspice
pub fn run_case(setting: &Setting, net: &Net, slew_ps: f64, label: &str, folder: &Path) -> Result<Vec<Outcome>> {
    let sources = setting.sources.context("the glitch bench needs ngspice's models and cells")?;
    let netlists: Vec<&Path> = sources.netlists.iter().map(PathBuf::as_path).collect();
    let prepared = prepare(setting, net, slew_ps, folder)?;
    let mut outcomes = Vec::new();
    for state in State::BOTH {
        let solved = prepared.solve(setting, net, state, slew_ps)?;
        let options = solved.rendered.options();

        let control = spice::control(options.stop, options.max_step, &format!("{}.ngspice.txt", state.label()));
        let text = case::run_deck(&solved.rendered.text, &sources.header, &netlists, &control)?;
        let (theirs, ngspice_seconds) = spice::run(&text, &prepared.folder, &format!("{}.ngspice", state.label()))?;
        let ngspice = Glitch::new(theirs.time, theirs.input, theirs.output, state).context("ngspice's waveform")?;

        let whole = case::render(&Case { line: &prepared.distributed, ..prepared.case(setting, net, state, slew_ps) })?;

        let control = spice::control(options.stop, options.max_step, &format!("{}.distributed.txt", state.label()));
        let text = case::run_deck(&whole.text, &sources.header, &netlists, &control)?;
        let (line_trace, _) = spice::run(&text, &prepared.folder, &format!("{}.distributed", state.label()))?;
        let whole = Glitch::new(line_trace.time, line_trace.input, line_trace.output, state).context("ngspice on the 200-segment line")?;

        let comparison = compare::compare(&format!("{label} held {}", state.label()), &solved.glitch, &ngspice)?;
        outcomes.push(Outcome {
            case: label.to_string(),
            sections: prepared.sections(),
            slew_ps,
            comparison,
            distributed_peak_v: whole.figures().peak_v,
            charge_sharing_v: solved.charge_sharing_v,
            anrc_seconds: solved.seconds,
            ngspice_seconds,
        });
    }
    Ok(outcomes)
}

fn picoseconds(seconds: Option<f64>) -> String {
    seconds.map_or("-".to_string(), |seconds| format!("{:.2}", seconds * 1e12))
}

fn ratio(value: Option<f64>) -> String {
    value.map_or("-".to_string(), |value| format!("{value:.3}"))
}

pub const TABLE_HEADER: &str = "case,state,corner,temp_c,extrapolated,sections,slew_ps,\
peak_anrc_mv,peak_ngspice_mv,peak_error_mv,width_anrc_ps,width_ngspice_ps,width_ratio,\
propagated_anrc_mv,propagated_ngspice_mv,propagated_error_mv,against_ngspice_mv,floor_mv,\
delay_level_mv,delay_anrc_ps,delay_ngspice_ps,delay_ratio,undefined,\
peak_distributed_mv,reduction_error_mv,charge_sharing_mv,anrc_s,ngspice_s,speed_ratio";

/// one corner's table, every figure of every case
pub fn table(corner: &Corner, temp: f64, outcomes: &[Outcome], refused: &[(String, String)]) -> Result<String> {
    let label = measure::temperature_label(temp)?.unwrap_or("");
    let mut text = format!("{TABLE_HEADER}\n");
    for outcome in outcomes {
        let comparison = &outcome.comparison;
        let (ours, theirs) = (&comparison.anrc, &comparison.ngspice);
        let (level, anrc_delay, ngspice_delay) = match &comparison.delay {
            Delay::Timed { level_v, anrc_s, ngspice_s } => (format!("{:.2}", level_v * 1e3), picoseconds(*anrc_s), picoseconds(*ngspice_s)),
            Delay::BelowFloor => ("below floor".to_string(), "-".to_string(), "-".to_string()),
        };
        let _ = writeln!(
            text,
            "{},{},{},{temp},{label},{},{},{:.3},{:.3},{:.3},{},{},{},{:.3},{:.3},{:.3},{:.3},{:.3},{level},{anrc_delay},{ngspice_delay},{},{},{:.3},{:.3},{:.3},{:.4},{:.4},{:.1}",
            outcome.case,
            outcome.state().label(),
            corner.name,
            outcome.sections,
            outcome.slew_ps,
            ours.peak_v * 1e3,
            theirs.peak_v * 1e3,
            comparison.peak_error_mv,
            picoseconds(ours.width_s),
            picoseconds(theirs.width_s),
            ratio(comparison.width_ratio),
            ours.propagated_peak_v * 1e3,
            theirs.propagated_peak_v * 1e3,
            comparison.propagated_peak_error_mv,
            theirs.against_v * 1e3,
            theirs.floor_v() * 1e3,
            ratio(comparison.delay_ratio()),
            comparison.undefined_figures(),
            outcome.distributed_peak_v * 1e3,
            outcome.reduction_error_mv(),
            outcome.charge_sharing_v * 1e3,
            outcome.anrc_seconds,
            outcome.ngspice_seconds,
            outcome.ngspice_seconds / outcome.anrc_seconds,
        );
    }
    let empty = ",".repeat(TABLE_HEADER.split(',').count() - 5);
    for (case, _) in refused {
        let _ = writeln!(text, "{case},refused,{},{temp},{label}{empty}", corner.name);
    }
    Ok(text)
}

/// hold-low peak less hold-high peak of one case, by ngspice (mV)
pub fn state_difference_mv(outcomes: &[Outcome], case: &str) -> Result<f64> {
    let peak = |state: State| -> Result<f64> {
        outcomes
            .iter()
            .find(|outcome| outcome.case == case && outcome.state() == state)
            .map(|outcome| outcome.comparison.ngspice.peak_v * 1e3)
            .with_context(|| format!("case {case} held {} was not run", state.label()))
    };
    Ok(peak(State::Low)? - peak(State::High)?)
}

/// the glitch bench at signoff's corner, or at a named corner by hand
pub fn bench(corner: Option<&str>) -> Result<()> {
    let corner = Corner::for_bench(corner)?;
    let kit = Kit::from_env(DEFAULT_KIT)?;
    characterise::check_corner(&kit, &corner)?;
    let cells = CELLS.iter().map(|name| cell::named(name)).collect::<Result<Vec<Cell>>>()?;
    let sources = playback::sources(&kit, &corner, &cells)?;
    let characterised = characterise::characterise(&cell::catalogue(), &corner, &sources.header)?;
    let temp = characterised.tables.first().context("no cell was characterised")?.temp;
    let models = models(&characterised.tables)?;
    let sample = Sample::load(Path::new(SAMPLE_PATH))?;
    let support = Support::committed()?;
    let stack = fit::fitted(&kit)?;
    let setting = Setting { kit: &kit, stack: &stack, corner: &corner, models: &models, sources: Some(&sources) };

    let folder = cache::build_dir().join("glitch").join(corner.name);
    let mut outcomes = Vec::new();
    let mut refused = Vec::new();
    for entry in &sample.case {
        let label = entry.label();
        if let Some(reason) = crate::paths::refusal(&entry.net, &support)? {
            let stem = entry.net.file_stem().and_then(|stem| stem.to_str()).unwrap_or("net");
            eprintln!("anrc: refused case {label}: {reason} (miss:glitch-{stem} in signoff/pending)");
            refused.push((label, reason));
            continue;
        }
        let net = Net::load(&entry.net, &kit, &support)?;
        outcomes.extend(run_case(&setting, &net, entry.slew_ps, &label, &folder.join(&label)).with_context(|| format!("case {label} at {}", corner.name))?);
    }

    eprint!("{}", report(&corner, temp, &outcomes)?);
    let text = table(&corner, temp, &outcomes, &refused)?;
    let file = cache::build_dir().join("glitch").join(format!("glitch_{}.csv", corner.name));
    fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
    eprintln!("# table in {}", file.display());
    print_figures(&outcomes, &sample.swap_victim)
}

/// every figure printed before a missing worst stops the bench
pub fn print_figures(outcomes: &[Outcome], swap_victim: &str) -> Result<()> {
    let comparisons: Vec<Comparison> = outcomes.iter().map(|outcome| outcome.comparison.clone()).collect();
    let reductions: Vec<(String, f64)> = outcomes.iter().map(|outcome| (outcome.comparison.label.clone(), outcome.reduction_error_mv())).collect();
    let figures = [
        ("worst_peak_error_mv", compare::worst_peak_error_mv(&comparisons).map(Some)),
        ("worst_width_ratio", compare::worst_width_ratio(&comparisons)),
        ("worst_propagated_peak_error_mv", compare::worst_propagated_peak_error_mv(&comparisons).map(Some)),
        ("worst_propagated_delay_ratio", compare::worst_propagated_delay_ratio(&comparisons)),
        ("worst_reduction_peak_error_mv", compare::worst("reduction peak error", reductions.iter().map(|(label, value)| (label.as_str(), *value))).map(Some)),
    ];
    let mut failure = None;
    for (name, figure) in figures {
        match figure {
            Ok(Some((label, value))) => {
                eprintln!("# {name} on {label}");
                println!("{name} = {value:.4}");
            }
            // every case that ngspice defines is undefined in anrc, and undefined_figures counts them
            Ok(None) => eprintln!("# {name} is not printed: anrc defines it in none of the cases that ngspice defines it in"),
            Err(error) => {
                eprintln!("# {name}: {error:#}");
                failure.get_or_insert(error.context(format!("{name} has no value")));
            }
        }
    }
    println!("undefined_figures = {}", compare::undefined_figures(&comparisons));
    match state_difference_mv(outcomes, swap_victim) {
        Ok(difference) => println!("swap_victim_state_difference_mv = {difference:.4}"),
        Err(error) => {
            failure.get_or_insert(error);
        }
    }
    let below: Vec<String> = outcomes.iter().filter(|outcome| outcome.comparison.below_floor()).map(|outcome| outcome.comparison.label.clone()).collect();
    eprintln!("# below the floor, no delay compared: {}", if below.is_empty() { "none".to_string() } else { below.join(", ") });
    let anrc: f64 = outcomes.iter().map(|outcome| outcome.anrc_seconds).sum();
    let ngspice: f64 = outcomes.iter().map(|outcome| outcome.ngspice_seconds).sum();
    eprintln!("# run time over {} runs: anrc {anrc:.3} s, ngspice {ngspice:.3} s on the reduced decks, ngspice/anrc {:.1}", outcomes.len(), ngspice / anrc);
    match failure {
        Some(error) => Err(error),
        None => Ok(()),
    }
}

/// per-case text table
pub fn report(corner: &Corner, temp: f64, outcomes: &[Outcome]) -> Result<String> {
    let flag = measure::temperature_label(temp)?.map_or(String::new(), |label| format!(", {label}"));
    let mut text = format!("glitch at {} ({} V, {temp} C{flag}), anrc / ngspice\n", corner.name, corner.vdd);
    let _ = writeln!(
        text,
        "{:<32} {:>4} {:>2} {:>17} {:>19} {:>17} {:>21} {:>8} {:>8} {:>9}",
        "case", "held", "K", "peak mV", "width ps", "propagated mV", "delay ps", "line mV", "est. mV", "speed"
    );
    for outcome in outcomes {
        let comparison = &outcome.comparison;
        let (ours, theirs) = (&comparison.anrc, &comparison.ngspice);
        let delay = match &comparison.delay {
            Delay::Timed { anrc_s, ngspice_s, .. } => format!("{} / {}", picoseconds(*anrc_s), picoseconds(*ngspice_s)),
            Delay::BelowFloor => "below floor".to_string(),
        };
        let _ = writeln!(
            text,
            "{:<32} {:>4} {:>2} {:>17} {:>19} {:>17} {:>21} {:>8.2} {:>8.1} {:>9.0}{flag}",
            outcome.case,
            outcome.state().label(),
            outcome.sections,
            format!("{:.2} / {:.2}", ours.peak_v * 1e3, theirs.peak_v * 1e3),
            format!("{} / {}", picoseconds(ours.width_s), picoseconds(theirs.width_s)),
            format!("{:.2} / {:.2}", ours.propagated_peak_v * 1e3, theirs.propagated_peak_v * 1e3),
            delay,
            outcome.distributed_peak_v * 1e3,
            outcome.charge_sharing_v * 1e3,
            outcome.ngspice_seconds / outcome.anrc_seconds,
        );
    }
    Ok(text)
}

/// a net's glitch in anrc at each corner
pub fn command(path: &Path, corner: Option<&str>, slew_ps: Option<f64>) -> Result<()> {
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let support = Support::committed()?;
    let net = Net::load(path, &kit, &support)?;
    let slew_ps = line::slew_ps(&net, slew_ps)?;
    let corners = match corner {
        Some(name) => vec![Corner::named(name)?],
        None => net.corners.iter().map(|name| Corner::named(name)).collect::<Result<Vec<_>>>()?,
    };
    let stack = fit::fitted(&kit)?;
    let cells = CELLS.iter().map(|name| cell::named(name)).collect::<Result<Vec<Cell>>>()?;
    let folder = cache::build_dir().join("glitch").join(&net.name);

    let mut csv = String::from(
        "net,corner,temp_c,extrapolated,state,sections,slew_ps,peak_mv,width_ps,propagated_mv,against_mv,floor_mv,delay_ps,charge_sharing_mv\n",
    );
    for corner in &corners {
        characterise::check_corner(&kit, corner)?;
        let sources = playback::sources(&kit, corner, &cells)?;
        let tables = characterise::characterise(&cell::catalogue(), corner, &sources.header)?.tables;
        let temp = tables.first().context("no cell was characterised")?.temp;
        let label = measure::temperature_label(temp)?.unwrap_or("");
        let flag = if label.is_empty() { String::new() } else { format!(", {label}") };
        let models = models(&tables)?;
        let setting = Setting { kit: &kit, stack: &stack, corner, models: &models, sources: None };
        let prepared = prepare(&setting, &net, slew_ps, &folder.join(corner.name))?;

        println!("{} at {} ({} V, {temp} C{flag}), {} pi sections, {slew_ps} ps aggressor slew", net.name, corner.name, corner.vdd, prepared.sections());
        println!(
            "{:>4} {:>9} {:>9} {:>13} {:>10} {:>8} {:>11} {:>8}",
            "held", "peak mV", "width ps", "propagated mV", "against mV", "floor mV", "delay ps", "est. mV"
        );
        for state in State::BOTH {
            let solved = prepared.solve(&setting, &net, state, slew_ps)?;
            let figures = solved.glitch.figures();
            let delay = solved.glitch.propagated_delay_s()?;
            let delay_text = if figures.reaches_floor() { picoseconds(delay) } else { "below floor".to_string() };
            println!(
                "{:>4} {:>9.2} {:>9} {:>13.2} {:>10.2} {:>8.2} {:>11} {:>8.1}{flag}",
                state.label(),
                figures.peak_v * 1e3,
                picoseconds(figures.width_s),
                figures.propagated_peak_v * 1e3,
                figures.against_v * 1e3,
                figures.floor_v() * 1e3,
                delay_text,
                solved.charge_sharing_v * 1e3
            );
            let _ = writeln!(
                csv,
                "{},{},{temp},{label},{},{},{slew_ps},{:.3},{},{:.3},{:.3},{:.3},{},{:.3}",
                net.name,
                corner.name,
                state.label(),
                prepared.sections(),
                figures.peak_v * 1e3,
                picoseconds(figures.width_s),
                figures.propagated_peak_v * 1e3,
                figures.against_v * 1e3,
                figures.floor_v() * 1e3,
                delay_text,
                solved.charge_sharing_v * 1e3
            );
        }
        println!();
    }
    let file = folder.join(format!("glitch_{}.csv", net.name));
    write_new(&file, &csv)?;
    eprintln!("# table in {}", file.display());
    Ok(())
}
