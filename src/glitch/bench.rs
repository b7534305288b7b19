use std::collections::HashMap;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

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
    /// no K up to the cap met the reduction's tolerances
    pub capped: bool,
    pub slew_ps: f64,
    pub comparison: Comparison,
    /// ngspice's peak on the 200-segment line (V)
    pub distributed_peak_v: f64,
    /// ngspice's propagated peak on the 200-segment line (V)
    pub distributed_propagated_v: f64,
    /// the lecture notes' estimate (V)
    pub charge_sharing_v: f64,
    pub anrc_seconds: f64,
    /// the case's K search, shared by its two states
    pub search_seconds: f64,
    pub ngspice_seconds: f64,
}

impl Outcome {
    pub fn state(&self) -> State {
        self.comparison.anrc.state
    }

    pub fn reduction_error_mv(&self) -> f64 {
        (self.comparison.ngspice.peak_v - self.distributed_peak_v).abs() * 1e3
    }

    pub fn reduction_propagated_error_mv(&self) -> f64 {
        (self.comparison.ngspice.propagated_peak_v - self.distributed_propagated_v).abs() * 1e3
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
    /// the device tables' cache key, which the K of a case is cached by
    pub tables_key: &'a str,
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

/// reduced glitch within the distributed line's: 2 mV on the peak and the propagated peak, 1% on the width and, where
/// the distributed line's propagated peak reaches its floor, on the propagated delay at half of it
pub fn reduction_meets(reduced: &Glitch, distributed: &Glitch) -> Result<bool> {
    let (ours, theirs) = (reduced.figures(), distributed.figures());
    let within = |ours: Option<f64>, theirs: Option<f64>| match (ours, theirs) {
        (Some(ours), Some(theirs)) => (ours - theirs).abs() <= RELATIVE_TOLERANCE * theirs.abs(),
        _ => false,
    };
    let mut meets = (ours.peak_v - theirs.peak_v).abs() <= PEAK_TOLERANCE_V
        && (ours.propagated_peak_v - theirs.propagated_peak_v).abs() <= PEAK_TOLERANCE_V
        && within(ours.width_s, theirs.width_s);
    if theirs.reaches_floor() {
        let level = theirs.propagated_peak_v / 2.0;
        meets &= within(reduced.delay_s(level)?, distributed.delay_s(level)?);
    }
    Ok(meets)
}

/// K of a case with the cells' tables, and whether the cap was taken
#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq)]
struct Sections {
    sections: usize,
    capped: bool,
}

const CACHE_KIND: &str = "glitch";

fn cache_key(setting: &Setting, net: &Net, per: &PerLength, slew_ps: f64) -> Result<String> {
    let net_text = serde_json::to_string(net)?;
    let per_text = serde_json::to_string(per)?;
    Ok(cache::sha256_hex(&[
        b"glitch sections 2",
        net_text.as_bytes(),
        per_text.as_bytes(),
        setting.corner.name.as_bytes(),
        &setting.corner.vdd.to_le_bytes(),
        &slew_ps.to_le_bytes(),
        setting.tables_key.as_bytes(),
        case::TEMPLATE.as_bytes(),
    ]))
}

/// lines of a case, K raised from the linear drivers' choice until anrc's glitch on the reduced line, with the
/// cells' tables, meets the distributed line's in both states (`reduction_meets`); cached by net, corner, slew and tables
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

    let key = cache_key(setting, net, &prepared.per, slew_ps)?;
    if let Some(cached) = cache::load::<Sections>(CACHE_KIND, &key).filter(|cached| (1..=MAX_SECTIONS).contains(&cached.sections)) {
        prepared.resize(net, cached.sections)?;
        prepared.capped = cached.capped;
        return Ok(prepared);
    }

    let mut references = Vec::new();
    for state in State::BOTH {
        let case = Case { network: &whole, line: &prepared.distributed, ..prepared.case(setting, net, state, slew_ps) };
        references.push(prepared.run(setting, &case, &format!("{}.whole", state.label()))?.1);
    }
    let mut chosen = Sections { sections: MAX_SECTIONS, capped: true };
    for sections in prepared.linear_sections..=MAX_SECTIONS {
        prepared.resize(net, sections)?;
        let mut meets = true;
        for (state, reference) in State::BOTH.into_iter().zip(&references) {
            let (_, glitch, _) = prepared.run(setting, &prepared.case(setting, net, state, slew_ps), state.label())?;
            meets &= reduction_meets(&glitch, reference)?;
        }
        if meets {
            chosen = Sections { sections, capped: false };
            break;
        }
    }
    prepared.resize(net, chosen.sections)?;
    prepared.capped = chosen.capped;
    cache::store(CACHE_KIND, &key, &chosen)?;
    Ok(prepared)
}

impl Prepared {
    pub fn sections(&self) -> usize {
        self.network.sections
    }

    /// the reduced line at K sections, its subcircuit and SPEF rewritten
    fn resize(&mut self, net: &Net, sections: usize) -> Result<()> {
        if sections != self.network.sections {
            self.network = Network::ladder(net, &self.per, sections)?;
            write_new(&self.line, &line::write::spice(&self.network, &self.subcircuit))?;
            write_new(&self.spef, &line::write::spef(&self.network, &format!("path_{}", net.name)))?;
        }
        Ok(())
    }

    pub fn case<'a>(&'a self, setting: &'a Setting, net: &'a Net, state: State, slew_ps: f64) -> Case<'a> {
        Case { net, network: &self.network, line: &self.line, subcircuit: &self.subcircuit, state, corner: setting.corner, slew_ps }
    }

    /// a case deck written as NAME.sp and run in anrc, with its run time (s)
    fn run(&self, setting: &Setting, case: &Case, name: &str) -> Result<(case::CaseText, Glitch, f64)> {
        let rendered = case::render(case)?;
        let deck = self.folder.join(format!("{name}.sp"));
        write_new(&deck, &rendered.text)?;
        let start = Instant::now();
        let trace = solve(&deck, setting.models, &rendered.options())?;
        let seconds = start.elapsed().as_secs_f64();
        let glitch = Glitch::new(trace.time, trace.input, trace.output, case.state).with_context(|| format!("anrc's waveform of {}", deck.display()))?;
        Ok((rendered, glitch, seconds))
    }

    /// the case deck rendered, written and run in anrc
    pub fn solve(&self, setting: &Setting, net: &Net, state: State, slew_ps: f64) -> Result<Solved> {
        let (rendered, glitch, seconds) = self.run(setting, &self.case(setting, net, state, slew_ps), state.label())?;
        let receiver = setting.models.get(&net.victim.receiver).with_context(|| format!("net {}: no tables for receiver {}", net.name, net.victim.receiver))?;
        let charge_sharing_v = measure::net_charge_sharing_v(&self.per, net.length_um, receiver_capacitance(receiver, state)?, setting.corner.vdd)?;
        Ok(Solved { state, rendered, glitch, charge_sharing_v, seconds })
    }
}

/// anrc's side of a case: its lines, K and both states
pub struct Ours {
    pub prepared: Prepared,
    pub solved: Vec<Solved>,
    pub search_seconds: f64,
}

pub fn anrc_case(setting: &Setting, net: &Net, slew_ps: f64, folder: &Path) -> Result<Ours> {
    let start = Instant::now();
    let prepared = prepare(setting, net, slew_ps, folder)?;
    let search_seconds = start.elapsed().as_secs_f64();
    let solved = State::BOTH.into_iter().map(|state| prepared.solve(setting, net, state, slew_ps)).collect::<Result<Vec<_>>>()?;
    Ok(Ours { prepared, solved, search_seconds })
}

/// ngspice on the reduced deck and on the 200-segment line, compared with anrc's runs
pub fn ngspice_case(setting: &Setting, net: &Net, slew_ps: f64, label: &str, ours: Ours) -> Result<Vec<Outcome>> {
    let sources = setting.sources.context("the glitch bench needs ngspice's models and cells")?;
    let netlists: Vec<&Path> = sources.netlists.iter().map(PathBuf::as_path).collect();
    let Ours { prepared, solved, search_seconds } = ours;
    let mut outcomes = Vec::new();
    for solved in solved {
        let state = solved.state;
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
            capped: prepared.capped,
            slew_ps,
            comparison,
            distributed_peak_v: whole.figures().peak_v,
            distributed_propagated_v: whole.figures().propagated_peak_v,
            charge_sharing_v: solved.charge_sharing_v,
            anrc_seconds: solved.seconds,
            search_seconds,
            ngspice_seconds,
        });
    }
    Ok(outcomes)
}

/// the four figures of each state that a case anrc cannot solve leaves undefined
pub const UNSOLVED_FIGURES: usize = 8;

fn picoseconds(seconds: Option<f64>) -> String {
    seconds.map_or("-".to_string(), |seconds| format!("{:.2}", seconds * 1e12))
}

fn ratio(value: Option<f64>) -> String {
    value.map_or("-".to_string(), |value| format!("{value:.3}"))
}

pub const TABLE_HEADER: &str = "case,state,corner,temp_c,extrapolated,sections,capped,slew_ps,\
peak_anrc_mv,peak_ngspice_mv,peak_error_mv,width_anrc_ps,width_ngspice_ps,width_ratio,\
propagated_anrc_mv,propagated_ngspice_mv,propagated_error_mv,against_ngspice_mv,floor_mv,\
delay_level_mv,delay_anrc_ps,delay_ngspice_ps,delay_ratio,undefined,\
peak_distributed_mv,reduction_error_mv,propagated_distributed_mv,reduction_propagated_error_mv,\
charge_sharing_mv,anrc_s,search_s,ngspice_s,speed_ratio";

/// one corner's table, every figure of every case; a refused or unsolved case has a row with its state so named
pub fn table(corner: &Corner, temp: f64, outcomes: &[Outcome], refused: &[(String, String)], unsolved: &[String]) -> Result<String> {
    let label = measure::temperature_label(temp)?.unwrap_or("");
    let mut text = format!("{TABLE_HEADER}\n");
    for outcome in outcomes {
        let comparison = &outcome.comparison;
        let (ours, theirs) = (&comparison.anrc, &comparison.ngspice);
        let (level, anrc_delay, ngspice_delay) = match &comparison.delay {
            Delay::Timed { level_v, anrc_s, ngspice_s } => (format!("{:.2}", level_v * 1e3), picoseconds(*anrc_s), picoseconds(*ngspice_s)),
            Delay::BelowFloor => ("below floor".to_string(), "-".to_string(), "-".to_string()),
        };
        let fields = [
            outcome.case.clone(),
            outcome.state().label().to_string(),
            corner.name.to_string(),
            format!("{temp}"),
            label.to_string(),
            outcome.sections.to_string(),
            if outcome.capped { "capped" } else { "no" }.to_string(),
            format!("{}", outcome.slew_ps),
            format!("{:.3}", ours.peak_v * 1e3),
            format!("{:.3}", theirs.peak_v * 1e3),
            format!("{:.3}", comparison.peak_error_mv),
            picoseconds(ours.width_s),
            picoseconds(theirs.width_s),
            ratio(comparison.width_ratio),
            format!("{:.3}", ours.propagated_peak_v * 1e3),
            format!("{:.3}", theirs.propagated_peak_v * 1e3),
            format!("{:.3}", comparison.propagated_peak_error_mv),
            format!("{:.3}", theirs.against_v * 1e3),
            format!("{:.3}", theirs.floor_v() * 1e3),
            level,
            anrc_delay,
            ngspice_delay,
            ratio(comparison.delay_ratio()),
            comparison.undefined_figures().to_string(),
            format!("{:.3}", outcome.distributed_peak_v * 1e3),
            format!("{:.3}", outcome.reduction_error_mv()),
            format!("{:.3}", outcome.distributed_propagated_v * 1e3),
            format!("{:.3}", outcome.reduction_propagated_error_mv()),
            format!("{:.3}", outcome.charge_sharing_v * 1e3),
            format!("{:.4}", outcome.anrc_seconds),
            format!("{:.4}", outcome.search_seconds),
            format!("{:.4}", outcome.ngspice_seconds),
            format!("{:.1}", outcome.ngspice_seconds / outcome.anrc_seconds),
        ];
        let _ = writeln!(text, "{}", fields.join(","));
    }
    let columns = TABLE_HEADER.split(',').count();
    let blank = |case: &str, state: &str, undefined: usize| {
        let mut fields = vec![String::new(); columns];
        fields[0] = case.to_string();
        fields[1] = state.to_string();
        fields[2] = corner.name.to_string();
        fields[3] = format!("{temp}");
        fields[4] = label.to_string();
        fields[23] = undefined.to_string();
        fields.join(",")
    };
    for (case, _) in refused {
        let _ = writeln!(text, "{}", blank(case, "refused", 0));
    }
    for case in unsolved {
        let _ = writeln!(text, "{}", blank(case, "unsolved", UNSOLVED_FIGURES));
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
    let setting = Setting { kit: &kit, stack: &stack, corner: &corner, models: &models, tables_key: &characterised.key, sources: Some(&sources) };

    let folder = cache::build_dir().join("glitch").join(corner.name);
    let mut outcomes = Vec::new();
    let mut refused = Vec::new();
    let mut unsolved = Vec::new();
    for entry in &sample.case {
        let label = entry.label();
        if let Some(reason) = crate::paths::refusal(&entry.net, &support)? {
            let stem = entry.net.file_stem().and_then(|stem| stem.to_str()).unwrap_or("net");
            eprintln!("anrc: refused case {label}: {reason} (miss:glitch-{stem} in signoff/pending)");
            refused.push((label, reason));
            continue;
        }
        let net = Net::load(&entry.net, &kit, &support)?;
        // a case that anrc cannot solve leaves its figures undefined, and every other case is still compared
        match anrc_case(&setting, &net, entry.slew_ps, &folder.join(&label)) {
            Ok(ours) => outcomes.extend(ngspice_case(&setting, &net, entry.slew_ps, &label, ours).with_context(|| format!("case {label} at {}", corner.name))?),
            Err(error) => {
                eprintln!("anrc: case {label} at {}: anrc did not solve it, so its {UNSOLVED_FIGURES} figures count as undefined: {error:#}", corner.name);
                unsolved.push(label);
            }
        }
    }

    eprint!("{}", report(&corner, temp, &outcomes)?);
    let text = table(&corner, temp, &outcomes, &refused, &unsolved)?;
    let file = cache::build_dir().join("glitch").join(format!("glitch_{}.csv", corner.name));
    fs::write(&file, text).with_context(|| format!("cannot write {}", file.display()))?;
    eprintln!("# table in {}", file.display());
    print_figures(&outcomes, unsolved.len(), &sample.swap_victim)
}

/// every figure printed before a missing worst stops the bench
pub fn print_figures(outcomes: &[Outcome], unsolved: usize, swap_victim: &str) -> Result<()> {
    let comparisons: Vec<Comparison> = outcomes.iter().map(|outcome| outcome.comparison.clone()).collect();
    let reductions: Vec<(String, f64)> = outcomes.iter().map(|outcome| (outcome.comparison.label.clone(), outcome.reduction_error_mv())).collect();
    let propagated: Vec<(String, f64)> =
        outcomes.iter().map(|outcome| (outcome.comparison.label.clone(), outcome.reduction_propagated_error_mv())).collect();
    let figures = [
        ("worst_peak_error_mv", compare::worst_peak_error_mv(&comparisons).map(Some)),
        ("worst_width_ratio", compare::worst_width_ratio(&comparisons)),
        ("worst_propagated_peak_error_mv", compare::worst_propagated_peak_error_mv(&comparisons).map(Some)),
        ("worst_propagated_delay_ratio", compare::worst_propagated_delay_ratio(&comparisons)),
        ("worst_reduction_peak_error_mv", compare::worst("reduction peak error", reductions.iter().map(|(label, value)| (label.as_str(), *value))).map(Some)),
        (
            "worst_reduction_propagated_peak_error_mv",
            compare::worst("reduction propagated peak error", propagated.iter().map(|(label, value)| (label.as_str(), *value))).map(Some),
        ),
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
    println!("undefined_figures = {}", compare::undefined_figures(&comparisons) + unsolved * UNSOLVED_FIGURES);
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
    let search: f64 = outcomes.iter().map(|outcome| outcome.search_seconds / 2.0).sum();
    eprintln!(
        "# run time over {} runs: anrc {anrc:.3} s, ngspice {ngspice:.3} s on the reduced decks, ngspice/anrc {:.1}; anrc's K search {search:.3} s, ngspice/(anrc with its search) {:.1}",
        outcomes.len(),
        ngspice / anrc,
        ngspice / (anrc + search)
    );
    match failure {
        Some(error) => Err(error),
        None => Ok(()),
    }
}

/// per-case text table
pub fn report(corner: &Corner, temp: f64, outcomes: &[Outcome]) -> Result<String> {
    let flag = measure::temperature_label(temp)?.map_or(String::new(), |label| format!(", {label}"));
    let mut text = format!(
        "glitch at {} ({} V, {temp} C{flag}), anrc / ngspice, the 200-segment line's peak / propagated peak in ngspice, K marked c where capped\n",
        corner.name, corner.vdd
    );
    let _ = writeln!(
        text,
        "{:<32} {:>4} {:>3} {:>17} {:>19} {:>17} {:>21} {:>17} {:>8} {:>9}",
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
            "{:<32} {:>4} {:>3} {:>17} {:>19} {:>17} {:>21} {:>17} {:>8.1} {:>9.0}{flag}",
            outcome.case,
            outcome.state().label(),
            format!("{}{}", outcome.sections, if outcome.capped { "c" } else { "" }),
            format!("{:.2} / {:.2}", ours.peak_v * 1e3, theirs.peak_v * 1e3),
            format!("{} / {}", picoseconds(ours.width_s), picoseconds(theirs.width_s)),
            format!("{:.2} / {:.2}", ours.propagated_peak_v * 1e3, theirs.propagated_peak_v * 1e3),
            delay,
            format!("{:.2} / {:.2}", outcome.distributed_peak_v * 1e3, outcome.distributed_propagated_v * 1e3),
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
        let characterised = characterise::characterise(&cell::catalogue(), corner, &sources.header)?;
        let tables = characterised.tables;
        let temp = tables.first().context("no cell was characterised")?.temp;
        let label = measure::temperature_label(temp)?.unwrap_or("");
        let flag = if label.is_empty() { String::new() } else { format!(", {label}") };
        let models = models(&tables)?;
        let setting = Setting { kit: &kit, stack: &stack, corner, models: &models, tables_key: &characterised.key, sources: None };
        let prepared = prepare(&setting, &net, slew_ps, &folder.join(corner.name))?;

        let capped = if prepared.capped { " (the cap, as no count met the distributed line)" } else { "" };
        println!("{} at {} ({} V, {temp} C{flag}), {} pi sections{capped}, {slew_ps} ps aggressor slew", net.name, corner.name, corner.vdd, prepared.sections());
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
