use super::cells::{Arc, LibertyCell, Sense};
use super::grid::{self, Figure, Table};
use super::session::Session;
use crate::cache;
use crate::corner::Corner;
use crate::devices::characterise::{included_files, ngspice_version, user_init};
use crate::paths::spice::cell_ports;
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

const TEMPLATE: &str = include_str!("../../decks/liberty.sp");

pub const CACHE_KIND: &str = "liberty";

/// refinement rounds after the starting grid
pub const MAX_ROUNDS: usize = 4;

/// reruns of one point with a longer pulse or a shorter step
const MAX_RERUNS: usize = 6;

/// steps per output edge, at the least; the input's corners are breakpoints, so its ramp needs none
const STEPS_PER_EDGE: f64 = 20.0;

const MIN_STEP_NS: f64 = 0.25e-3;
const MAX_STEP_NS: f64 = 10e-3;

/// a repeat's step as a share of the longest that the slew allows, so that a slew that shortens a little with the step still settles
pub const RERUN_STEP_SHARE: f64 = 0.9;

/// steps over an input ramp outside the output's spans, at the least
pub const QUIET_STEPS_PER_RAMP: f64 = 100.0;

/// Breakpoints in a span are this many steps apart. ngspice starts again at a tenth of the interval after
/// each breakpoint and at most doubles its step, so no step in a span exceeds about half the spacing.
pub const BREAKPOINT_SPACING: f64 = 1.8;

/// steps that ngspice takes between two breakpoints, for the cost of a span
pub const STEPS_PER_BREAKPOINT: f64 = 5.0;

/// a span reaches this many slews either side of the output's 50% crossing
pub const SPAN_SLEWS: f64 = 2.0;

/// the 20% and 80% crossings must lie this many slews inside their span
pub const SPAN_MARGIN_SLEWS: f64 = 1.0;

/// a span widens by this share of how far its delay and slew were carried from the nearest point
const SPAN_PAD: f64 = 0.5;

/// an output is settled within this share of the supply from its rail
const SETTLED: f64 = 0.01;

/// gmin of the leakage operating points, because the default adds more current than the leakage itself
const LEAKAGE_GMIN: &str = "1e-15";

/// Liberty slews run from 20 to 80 percent
pub const SLEW_SPAN: f64 = 0.6;

/// the code that decides the cells' arcs, the runs and how they are read, for the cache key
pub const METHOD: [&str; 4] = [include_str!("characterise.rs"), include_str!("grid.rs"), include_str!("cells.rs"), include_str!("../ngspice.rs")];

/// figures of one point; edges are the output's (ns, pJ)
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub energy_rise: f64,
    pub energy_fall: f64,
    /// input charge over the swing, by the input's edge (pF)
    pub capacitance_rise: f64,
    pub capacitance_fall: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcTables {
    pub arc: Arc,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
    /// the kit's index, where the grid started
    pub start: (Vec<f64>, Vec<f64>),
    /// worst error between grid points over the allowed error, after refinement
    pub worst_between_ratio: f64,
    pub points: usize,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub rise_pf: f64,
    pub fall_pf: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Characterised {
    pub name: String,
    pub area_um2: f64,
    pub pins: Vec<PinCapacitance>,
    /// when condition and power (nW)
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcTables>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub corner: String,
    pub operating_conditions: String,
    pub vdd: f64,
    pub temp: f64,
    pub cells: Vec<Characterised>,
    pub runs: usize,
}

/// what a corner's characterisation starts from
#[derive(Clone, Debug)]
pub struct Setup {
    pub corner: Corner,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub cells: Vec<LibertyCell>,
    /// kit index per cell
    pub grids: Vec<(Vec<f64>, Vec<f64>)>,
    pub areas: Vec<f64>,
    pub operating_conditions: String,
}

impl Characterised {
    /// pins, leakage states, arcs and every table, against the catalogue's cell
    pub fn check(&self, cell: &LibertyCell) -> Result<()> {
        let what = format!("cell {}", self.name);
        if self.name != cell.name {
            bail!("{what} stands where {} should", cell.name);
        }
        if !(self.area_um2.is_finite() && self.area_um2 > 0.0) {
            bail!("{what}: the area {} um2 is not a positive number", self.area_um2);
        }

        // input pins
        let pins: Vec<&str> = self.pins.iter().map(|pin| pin.pin.as_str()).collect();
        if pins != cell.inputs {
            bail!("{what}: the pins {pins:?} are not the inputs {:?}", cell.inputs);
        }
        for pin in &self.pins {
            if !pin.rise_pf.is_finite() || !pin.fall_pf.is_finite() {
                bail!("{what} pin {}: the capacitance {} pF rising, {} pF falling is not a number", pin.pin, pin.rise_pf, pin.fall_pf);
            }
        }

        // leakage states
        let whens: Vec<String> = cell.states().iter().map(|levels| cell.when(levels)).collect();
        let found: Vec<&str> = self.leakage.iter().map(|(when, _)| when.as_str()).collect();
        if found != whens {
            bail!("{what}: the leakage states {found:?} are not {whens:?}");
        }
        if let Some((when, value)) = self.leakage.iter().find(|(_, value)| !(value.is_finite() && *value > 0.0)) {
            bail!("{what}: the leakage {value} nW at {when} is not a positive number");
        }

        // arcs and their tables
        let arcs: Vec<&Arc> = self.arcs.iter().map(|tables| &tables.arc).collect();
        if arcs != cell.arcs().iter().collect::<Vec<_>>() {
            bail!("{what}: the arcs {arcs:?} are not the function's {:?}", cell.arcs());
        }
        for arc in &self.arcs {
            let at = format!("{what} arc {}", arc.arc.pin);
            let tables = [
                ("cell_rise", Figure::Delay, &arc.cell_rise),
                ("cell_fall", Figure::Delay, &arc.cell_fall),
                ("rise_transition", Figure::Transition, &arc.rise_transition),
                ("fall_transition", Figure::Transition, &arc.fall_transition),
                ("rise_power", Figure::Energy, &arc.rise_power),
                ("fall_power", Figure::Energy, &arc.fall_power),
            ];
            grid::check_arc(&at, &tables, &arc.start)?;
            if arc.points == 0 || !(arc.worst_between_ratio <= 1.0) {
                bail!("{at}: {} points and a worst error between grid points of {} times the allowed error", arc.points, arc.worst_between_ratio);
            }
        }
        Ok(())
    }
}

impl Library {
    /// every cell and table, against the setup that asked for them
    pub fn check(&self, setup: &Setup) -> Result<()> {
        let corner = &setup.corner;
        if self.corner != corner.name || self.operating_conditions != setup.operating_conditions || self.vdd != corner.vdd || self.temp != corner.temp {
            bail!(
                "the library is of {} ({}, {} V, {} C), not of corner {} ({}, {} V, {} C)",
                self.corner,
                self.operating_conditions,
                self.vdd,
                self.temp,
                corner.name,
                setup.operating_conditions,
                corner.vdd,
                corner.temp
            );
        }
        self.check_conditions()?;
        let names: Vec<&str> = self.cells.iter().map(|cell| cell.name.as_str()).collect();
        let asked: Vec<&str> = setup.cells.iter().map(|cell| cell.name.as_str()).collect();
        if names != asked {
            bail!("the library holds the cells {names:?}, not {asked:?}");
        }
        for ((cell, catalogue), (grid, area)) in self.cells.iter().zip(&setup.cells).zip(setup.grids.iter().zip(&setup.areas)) {
            if cell.area_um2 != *area {
                bail!("cell {}: the area {} um2 is not the kit's {area}", cell.name, cell.area_um2);
            }
            if let Some(arc) = cell.arcs.iter().find(|arc| &arc.start != grid) {
                bail!("cell {} arc {}: the grid started from {:?}, not from the kit's index {grid:?}", cell.name, arc.arc.pin, arc.start);
            }
            cell.check(catalogue)?;
        }
        Ok(())
    }

    /// supply and temperature
    pub fn check_conditions(&self) -> Result<()> {
        if !(self.vdd.is_finite() && self.vdd > 0.0) || !self.temp.is_finite() {
            bail!("corner {}: the supply {} V or the temperature {} C is not a number", self.corner, self.vdd, self.temp);
        }
        Ok(())
    }
}

pub struct Outcome {
    pub library: Library,
    pub cache_hit: bool,
    pub ngspice_seconds: f64,
    pub key: String,
    /// ngspice's version line
    pub ngspice: String,
}

/// what the cache holds under a key
#[derive(Debug)]
pub enum Cached {
    Missing,
    /// removed, for the reason given
    Discarded(String),
    Hit(Library),
}

/// The corner's library from the cache of a build folder. An entry that cannot be read or fails the
/// library's check is removed, so that the corner is characterised again.
pub fn lookup(build: &Path, setup: &Setup, key: &str) -> Result<Cached> {
    let library = match cache::read_in::<Library>(build, CACHE_KIND, key) {
        Ok(None) => return Ok(Cached::Missing),
        Ok(Some(library)) => library,
        Err(reason) => return Ok(Cached::Discarded(reason)),
    };
    match library.check(setup) {
        Ok(()) => Ok(Cached::Hit(library)),
        Err(error) => {
            let path = cache::entry_path_in(build, CACHE_KIND, key);
            fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            Ok(Cached::Discarded(format!("{error:#}")))
        }
    }
}

/// one cell's bench deck
pub fn render(setup: &Setup, cell: &LibertyCell) -> Result<String> {
    super::check_capacitors(&setup.netlist, &cell.name)?;
    let ports = cell_ports(&setup.netlist, &cell.name)?;
    let mut nodes = Vec::new();
    for port in &ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            name if cell.inputs.iter().any(|pin| pin == name) || name == cell.output => name.to_ascii_lowercase(),
            _ => bail!("cell {} in {} has a port {port}, which is no pin of its function", cell.name, setup.netlist.display()),
        };
        nodes.push(node);
    }
    for pin in cell.inputs.iter().chain(std::iter::once(&cell.output)) {
        if !ports.iter().any(|port| port.eq_ignore_ascii_case(pin)) {
            bail!("cell {} in {} has no port {pin}", cell.name, setup.netlist.display());
        }
    }
    let sources: Vec<String> = cell.inputs.iter().map(|pin| format!("v{} {} 0 pulse(0 0 0 1e-12 1e-12 1 2)", pin.to_ascii_lowercase(), pin.to_ascii_lowercase())).collect();
    let fields = [
        ("cell", cell.name.clone()),
        ("corner", setup.corner.name.to_string()),
        ("header", setup.header.display().to_string()),
        ("netlist", setup.netlist.display().to_string()),
        ("vdd", format!("{}", setup.corner.vdd)),
        ("sources", sources.join("\n")),
        ("ports", nodes.join(" ")),
        ("output", cell.output.to_ascii_lowercase()),
    ];
    crate::deck::fill("decks/liberty.sp", TEMPLATE, &fields)
}

/// SHA-256 of every deck, the files they read, ngspice's version, its init file, the code that runs them and the starting grids
pub fn cache_key_with(setup: &Setup, decks: &[String], method: &[&str], version: &str, init: &[u8]) -> Result<String> {
    let mut parts: Vec<Vec<u8>> = method.iter().map(|source| source.as_bytes().to_vec()).collect();
    parts.push(version.as_bytes().to_vec());
    parts.push(init.to_vec());
    for cell in &setup.cells {
        parts.push(format!("{} {:?} {:?} {}", cell.name, cell.arcs(), cell.states(), cell.function()).into_bytes());
    }
    let mut includes = Vec::new();
    for deck in decks {
        parts.push(deck.as_bytes().to_vec());
        for file in included_files(deck)? {
            if !includes.contains(&file) {
                includes.push(file);
            }
        }
    }
    for file in includes {
        parts.push(file.as_os_str().as_encoded_bytes().to_vec());
        parts.push(fs::read(&file).with_context(|| format!("cannot read {}", file.display()))?);
    }
    parts.push(format!("{:?} {:?} {}", setup.grids, setup.areas, setup.operating_conditions).into_bytes());
    let slices: Vec<&[u8]> = parts.iter().map(Vec::as_slice).collect();
    Ok(cache::sha256_hex(&slices))
}

pub fn characterise(setup: &Setup) -> Result<Outcome> {
    let decks = setup.cells.iter().map(|cell| render(setup, cell)).collect::<Result<Vec<_>>>()?;
    let ngspice = ngspice_version()?;
    let key = cache_key_with(setup, &decks, &METHOD, &ngspice, &user_init()?)?;
    match lookup(&cache::build_dir(), setup, &key)? {
        Cached::Hit(library) => return Ok(Outcome { library, cache_hit: true, ngspice_seconds: 0.0, key, ngspice }),
        Cached::Discarded(reason) => {
            eprintln!("# discarded the cache entry {}: {reason}; characterising corner {} again", cache::entry_path(CACHE_KIND, &key).display(), setup.corner.name)
        }
        Cached::Missing => {}
    }

    let start = std::time::Instant::now();
    // a session a cell, so that the cells share the cores that the corner is given
    let done = setup
        .cells
        .par_iter()
        .zip(decks.par_iter())
        .zip(setup.grids.par_iter().zip(setup.areas.par_iter()))
        .map(|((cell, deck), (grid, area))| characterise_cell(setup, &key, cell, deck, grid, *area))
        .collect::<Result<Vec<_>>>()?;
    let runs = done.iter().map(|(_, runs)| runs).sum();
    let cells = done.into_iter().map(|(cell, _)| cell).collect();
    let library = Library {
        corner: setup.corner.name.to_string(),
        operating_conditions: setup.operating_conditions.clone(),
        vdd: setup.corner.vdd,
        temp: setup.corner.temp,
        cells,
        runs,
    };
    library.check(setup)?;
    cache::store(CACHE_KIND, &key, &library)?;
    Ok(Outcome { library, cache_hit: false, ngspice_seconds: start.elapsed().as_secs_f64(), key, ngspice })
}

/// a one-thread ngspice session in a run folder of its own
fn session_in(name: &str) -> Result<(Session, PathBuf)> {
    let run = cache::run_folder(CACHE_KIND, name)?;
    let run = run.canonicalize().with_context(|| format!("cannot find {}", run.display()))?;
    let mut session = Session::start(&run)?;
    session.send(&["set num_threads=1".to_string()])?;
    Ok((session, run))
}

/// one cell in an ngspice session and run folder of its own, checked, with its count of runs
fn characterise_cell(setup: &Setup, key: &str, cell: &LibertyCell, deck: &str, grid: &(Vec<f64>, Vec<f64>), area: f64) -> Result<(Characterised, usize)> {
    let (mut session, run) = session_in(&format!("{}.{}.{}", setup.corner.name, &key[..16], cell.name))?;
    let characterised = Bench::load(&mut session, &run, cell, deck, setup.corner.vdd)?.cell(grid, area)?;
    characterised.check(cell).with_context(|| format!("the run at {} fails the table check, so nothing is written or cached", setup.corner.name))?;
    let runs = session.runs;
    session.finish()?;
    eprintln!("# {} at {}: {runs} runs", cell.name, setup.corner.name);
    Ok((characterised, runs))
}

/// One point of a cell's first arc and its leakage states, in a session of their own, for a second simulation to check.
pub fn probe(setup: &Setup, cell: &LibertyCell, transition: f64, load: f64) -> Result<(Point, Vec<(String, f64)>)> {
    let deck = render(setup, cell)?;
    let (mut session, run) = session_in(&format!("{}.probe", setup.corner.name))?;
    let mut bench = Bench::load(&mut session, &run, cell, &deck, setup.corner.vdd)?;
    let arc = cell.arcs().into_iter().next().context("the cell has no arc")?;
    bench.hold_side(&arc)?;
    let point = bench.ensure(&arc, &mut BTreeMap::new(), transition, load)?;
    let mut leakage = Vec::new();
    for levels in cell.states() {
        leakage.push((cell.when(&levels), bench.leakage(&levels)?));
    }
    session.finish()?;
    Ok((point, leakage))
}

/// one cell loaded in the session
struct Bench<'a> {
    session: &'a mut Session,
    cell: &'a LibertyCell,
    vdd: f64,
    /// supply power by input state (nW)
    leakage: BTreeMap<String, f64>,
}

/// how one run is set up (ns)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plan {
    pub ramp: f64,
    pub width: f64,
    /// longest step over the output's edges
    pub step: f64,
    /// longest step elsewhere
    pub quiet: f64,
    /// each output edge's span after the start of its input edge; none holds the step over the whole run
    pub spans: Option<[(f64, f64); 2]>,
}

impl Plan {
    /// one step over the whole run
    pub fn plain(ramp: f64, width: f64, step: f64) -> Plan {
        Plan { ramp, width, step, quiet: step, spans: None }
    }

    /// a longer step outside the spans, where that saves half the steps
    pub fn with_spans(self, spans: [(f64, f64); 2]) -> Plan {
        let plain = Plan { quiet: self.step, spans: None, ..self };
        let quiet = (self.ramp / QUIET_STEPS_PER_RAMP).max(self.step);
        let covered: f64 = spans.iter().map(|(from, to)| (to - from).max(0.0)).sum();
        let steps = STEPS_PER_BREAKPOINT * covered / self.spacing() + (self.stop() - covered).max(0.0) / quiet;
        if steps < 0.5 * self.stop() / self.step {
            Plan { quiet, spans: Some(spans), ..plain }
        } else {
            plain
        }
    }

    pub fn delay(&self) -> f64 {
        self.ramp
    }

    pub fn second_edge(&self) -> f64 {
        self.delay() + self.ramp + self.width
    }

    pub fn stop(&self) -> f64 {
        self.delay() + 2.0 * (self.ramp + self.width)
    }

    /// start of each input edge
    pub fn edge_starts(&self) -> [f64; 2] {
        [self.delay(), self.second_edge()]
    }

    /// breakpoint spacing in the spans
    pub fn spacing(&self) -> f64 {
        BREAKPOINT_SPACING * self.step
    }
}

/// each output edge's span around its 50% crossing, by edge in run order (ns)
pub fn spans(ramp: f64, delays: [f64; 2], slews: [f64; 2], pads: [f64; 2]) -> [(f64, f64); 2] {
    [0, 1].map(|edge| {
        let centre = ramp / 2.0 + delays[edge];
        let reach = SPAN_SLEWS * slews[edge] + pads[edge];
        (centre - reach, centre + reach)
    })
}

/// delays and slews in run order, then each edge's pad
type Prediction = ([f64; 2], [f64; 2], [f64; 2]);

/// Delays and slews at a point, carried from the nearest point along a line through its neighbour below on
/// each axis that grows. The pads cover half the distance carried, because a delay bends with the ramp.
pub fn predict(points: &BTreeMap<(u64, u64), Point>, rising_first: bool, nearest: (f64, f64), transition: f64, load: f64) -> Option<Prediction> {
    let in_order = |point: &Point| {
        if rising_first {
            [point.delay_rise, point.delay_fall, point.slew_rise, point.slew_fall]
        } else {
            [point.delay_fall, point.delay_rise, point.slew_fall, point.slew_rise]
        }
    };
    let near = in_order(points.get(&key(nearest.0, nearest.1))?);
    let mut values = near;
    let mut carried = [0.0; 4];

    // neighbour below along load, then along transition
    let below_load = points
        .iter()
        .filter(|((t, c), _)| f64::from_bits(*t) == nearest.0 && f64::from_bits(*c) < nearest.1)
        .max_by(|((_, c1), _), ((_, c2), _)| f64::from_bits(*c1).total_cmp(&f64::from_bits(*c2)))
        .map(|((_, c), point)| (nearest.1 - f64::from_bits(*c), point));
    let below_transition = points
        .iter()
        .filter(|((t, c), _)| f64::from_bits(*c) == nearest.1 && f64::from_bits(*t) < nearest.0)
        .max_by(|((t1, _), _), ((t2, _), _)| f64::from_bits(*t1).total_cmp(&f64::from_bits(*t2)))
        .map(|((t, _), point)| (nearest.0 - f64::from_bits(*t), point));
    for (along, below) in [(load - nearest.1, below_load), (transition - nearest.0, below_transition)] {
        let Some((distance, point)) = below else { continue };
        if along <= 0.0 {
            continue;
        }
        let from = in_order(point);
        for figure in 0..4 {
            let step = along * (near[figure] - from[figure]) / distance;
            values[figure] += step;
            carried[figure] += step.abs();
        }
    }

    let slews = [values[2].max(0.5 * near[2]), values[3].max(0.5 * near[3])];
    let pads = [SPAN_PAD * (carried[0] + carried[2]), SPAN_PAD * (carried[1] + carried[3])];
    Some(([values[0], values[1]], slews, pads))
}

impl<'a> Bench<'a> {
    /// the cell's bench sourced into the session
    fn load(session: &'a mut Session, run: &Path, cell: &'a LibertyCell, deck: &str, vdd: f64) -> Result<Bench<'a>> {
        let file = run.join(format!("{}.sp", cell.name));
        fs::write(&file, deck).with_context(|| format!("cannot write {}", file.display()))?;
        let loaded = session.send(&[format!("source {}", file.display())])?;
        if let Some(problem) = crate::ngspice::complaint(&loaded) {
            bail!("ngspice cannot load the bench of {}, see {}: {problem}", cell.name, session.log_path.display());
        }
        Ok(Bench { session, cell, vdd, leakage: BTreeMap::new() })
    }

    /// an input source held at a rail
    fn hold(&self, pin: &str, high: bool) -> String {
        let level = if high { self.vdd } else { 0.0 };
        format!("alter @v{}[pulse] = [ {level} {level} 0 1e-12 1e-12 1 2 ]", pin.to_ascii_lowercase())
    }

    fn hold_side(&mut self, arc: &Arc) -> Result<()> {
        let commands: Vec<String> = arc.side.iter().map(|(pin, high)| self.hold(pin, *high)).collect();
        self.session.send(&commands)?;
        Ok(())
    }

    fn cell(&mut self, grid: &(Vec<f64>, Vec<f64>), area: f64) -> Result<Characterised> {
        let mut pins = Vec::new();
        let mut arcs = Vec::new();
        for arc in self.cell.arcs() {
            let (tables, capacitance) = self.arc(&arc, grid)?;
            pins.push(PinCapacitance { pin: arc.pin.clone(), rise_pf: capacitance.0, fall_pf: capacitance.1 });
            arcs.push(tables);
        }
        let mut leakage = Vec::new();
        for levels in self.cell.states() {
            leakage.push((self.cell.when(&levels), self.leakage(&levels)?));
        }
        Ok(Characterised { name: self.cell.name.clone(), area_um2: area, pins, leakage, arcs })
    }

    fn arc(&mut self, arc: &Arc, grid: &(Vec<f64>, Vec<f64>)) -> Result<(ArcTables, (f64, f64))> {
        self.hold_side(arc)?;

        let mut index_1 = grid.0.clone();
        let mut index_2 = grid.1.clone();
        let mut points: BTreeMap<(u64, u64), Point> = BTreeMap::new();
        let mut worst = 0.0;
        for round in 0..=MAX_ROUNDS {
            for &transition in &index_1 {
                for &load in &index_2 {
                    self.ensure(arc, &mut points, transition, load)?;
                }
            }
            let tables = tables_of(&index_1, &index_2, &points)?;
            let mut between = Vec::new();
            for row in 0..index_1.len() - 1 {
                for column in 0..index_2.len() - 1 {
                    for share in grid::BETWEEN_SHARES {
                        let (transition, load) = (grid::along(&index_1, row, share.0), grid::along(&index_2, column, share.1));
                        let point = self.ensure(arc, &mut points, transition, load)?;
                        between.push(grid::Between { cell: (row, column), share, simulated: vec![point.delay_rise, point.delay_fall, point.slew_rise, point.slew_fall] });
                    }
                }
            }
            let timing = [&tables.0, &tables.1, &tables.2, &tables.3];
            worst = grid::worst_between(&timing, &between)?;
            let (rows, columns) = grid::intervals_to_split(&timing, &between)?;
            if rows.is_empty() && columns.is_empty() {
                break;
            }
            if round == MAX_ROUNDS {
                bail!(
                    "cell {} arc {}: after {MAX_ROUNDS} rounds of refinement a point between grid points still lies past {} of the allowed error, the worst at {worst:.2} times it, in index_1 intervals {rows:?} and index_2 intervals {columns:?}",
                    self.cell.name,
                    arc.pin,
                    grid::SPLIT_SHARE
                );
            }
            index_1 = grid::refined(&index_1, &rows);
            index_2 = grid::refined(&index_2, &columns);
        }

        let (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power) = tables_of(&index_1, &index_2, &points)?;
        let first = points[&key(index_1[0], index_2[0])];
        let tables = ArcTables {
            arc: arc.clone(),
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
            rise_power,
            fall_power,
            start: grid.clone(),
            worst_between_ratio: worst,
            points: points.len(),
        };
        Ok((tables, (first.capacitance_rise, first.capacitance_fall)))
    }

    /// the point, simulated unless it was already
    fn ensure(&mut self, arc: &Arc, points: &mut BTreeMap<(u64, u64), Point>, transition: f64, load: f64) -> Result<Point> {
        if let Some((place, point)) = known(points, transition, load) {
            // moved, not copied, so that no point has a twin a few rounding steps away to predict from
            points.remove(&place);
            points.insert(key(transition, load), point);
            return Ok(point);
        }
        // the nearest point at no more load and no more transition gives the run its length, step and spans
        let nearest = points
            .iter()
            .filter(|((t, c), _)| f64::from_bits(*t) <= transition && f64::from_bits(*c) <= load)
            .max_by(|((t1, c1), _), ((t2, c2), _)| f64::from_bits(*c1).total_cmp(&f64::from_bits(*c2)).then(f64::from_bits(*t1).total_cmp(&f64::from_bits(*t2))))
            .map(|((t, c), point)| (f64::from_bits(*t), f64::from_bits(*c), *point));
        let ramp = transition / SLEW_SPAN;
        let (settle, slew) = match nearest {
            Some((_, near_load, point)) => {
                let scale = load / near_load;
                let settle = point.delay_rise.max(point.delay_fall) + point.slew_rise.max(point.slew_fall);
                (settle * scale, point.slew_rise.min(point.slew_fall))
            }
            None => (0.2, MIN_STEP_NS * STEPS_PER_EDGE),
        };
        let mut plan = Plan::plain(ramp, ramp + 3.0 * settle, step_for(slew));
        if let Some((delays, slews, pads)) = nearest.and_then(|(near_transition, near_load, _)| predict(points, arc.sense == Sense::PositiveUnate, (near_transition, near_load), transition, load)) {
            plan = plan.with_spans(spans(ramp, delays, slews, pads));
        }
        for _ in 0..=MAX_RERUNS {
            let outcome = self.run(arc, transition, load, &plan)?;
            match outcome {
                Run::Done(point) => {
                    points.insert(key(transition, load), point);
                    return Ok(point);
                }
                Run::Longer => plan.width *= 2.0,
                Run::Finer(finer) => plan = finer,
            }
        }
        bail!("cell {} arc {} at transition {transition} ns and load {load} pF: no run settled with a fine enough step after {MAX_RERUNS} reruns", self.cell.name, arc.pin)
    }

    fn run(&mut self, arc: &Arc, transition: f64, load: f64, plan: &Plan) -> Result<Run> {
        let at = format!("cell {} arc {} at transition {transition} ns and load {load} pF", self.cell.name, arc.pin);
        let edges = Edges {
            input: arc.pin.to_ascii_lowercase(),
            output: self.cell.output.to_ascii_lowercase(),
            vdd: self.vdd,
            rising_first: arc.sense == Sense::PositiveUnate,
        };
        let printed = self.session.send(&edges.commands(plan, load))?;
        self.session.runs += 1;
        let log = self.session.log_path.display().to_string();
        let reading = edges.read(&printed, plan, load).with_context(|| format!("{at}, see {log}"))?;
        let Run::Done(mut point) = reading else { return Ok(reading) };

        // leakage over each window, in the state after its edge
        let window_ns = plan.ramp + plan.width;
        let after_rise = self.window_leakage(arc, true)?;
        let after_fall = self.window_leakage(arc, false)?;
        let (output_rise, output_fall) = if edges.rising_first { (after_rise, after_fall) } else { (after_fall, after_rise) };
        point.energy_rise -= leakage_energy_pj(output_rise, window_ns);
        point.energy_fall -= leakage_energy_pj(output_fall, window_ns);
        Ok(Run::Done(point))
    }

    /// leakage of the state after the arc's input edge (nW), run once a state
    fn window_leakage(&mut self, arc: &Arc, input_high: bool) -> Result<f64> {
        let levels: Vec<bool> = self
            .cell
            .inputs
            .iter()
            .map(|pin| if *pin == arc.pin { input_high } else { arc.side.iter().find(|(side, _)| side == pin).map_or(false, |(_, high)| *high) })
            .collect();
        if let Some(value) = self.leakage.get(&self.cell.when(&levels)) {
            return Ok(*value);
        }
        let value = self.leakage(&levels)?;
        // the leakage run holds every input, so the arc's side inputs are set again
        self.hold_side(arc)?;
        Ok(value)
    }

    /// supply power at the operating point of one input state (nW)
    fn leakage(&mut self, levels: &[bool]) -> Result<f64> {
        let when = self.cell.when(levels);
        if let Some(value) = self.leakage.get(&when) {
            return Ok(*value);
        }
        let mut commands: Vec<String> = self.cell.inputs.iter().zip(levels).map(|(pin, high)| self.hold(pin, *high)).collect();
        commands.extend([
            format!("option gmin={LEAKAGE_GMIN}"),
            "op".to_string(),
            "let anrc_supply = -i(vsupply)".to_string(),
            "print anrc_supply".to_string(),
            "destroy all".to_string(),
            "option gmin=1e-12".to_string(),
        ]);
        let printed = self.session.send(&commands)?;
        let at = || format!("cell {} leakage at {when}, see {}", self.cell.name, self.session.log_path.display());
        if let Some(problem) = crate::ngspice::complaint(&printed) {
            bail!("{}: {problem}", at());
        }
        let current = crate::ngspice::measure(&printed, "anrc_supply").with_context(at)?;
        let power = current * self.vdd * 1e9;
        if !(power > 0.0) {
            bail!("{}: the supply power {power} nW is not positive", at());
        }
        self.leakage.insert(when, power);
        Ok(power)
    }
}

/// two readings of one crossing (s)
const SAME_CROSSING: f64 = 1e-15;

#[derive(Debug)]
pub enum Run {
    Done(Point),
    Longer,
    /// the plan to run again, with a shorter step or spans over the edges as measured
    Finer(Plan),
}

/// one run's input and output edges; the input rises first
pub struct Edges {
    pub input: String,
    pub output: String,
    pub vdd: f64,
    /// the output rises on the input's rising edge
    pub rising_first: bool,
}

impl Edges {
    pub fn commands(&self, plan: &Plan, load: f64) -> Vec<String> {
        let (vdd, input, output) = (self.vdd, &self.input, &self.output);
        let ns = |value: f64| format!("{:e}", value * 1e-9);
        let (low, half, high) = (0.2 * vdd, 0.5 * vdd, 0.8 * vdd);
        let second = plan.second_edge();
        let mut commands = vec![
            format!("alter @v{input}[pulse] = [ 0 {vdd} {} {} {} {} {} ]", ns(plan.delay()), ns(plan.ramp), ns(plan.ramp), ns(plan.width), ns(4.0 * plan.stop())),
            format!("alter cload = {:e}", load * 1e-12),
        ];

        // breakpoints every spacing over each span, from a pulse train on a node of its own
        for (index, start) in plan.edge_starts().into_iter().enumerate() {
            let pulses = match plan.spans {
                Some(spans) => {
                    let (from, to) = spans[index];
                    let spacing = plan.spacing();
                    let count = ((to - from) / (3.0 * spacing)).ceil().max(1.0);
                    format!("0 0 {} {} {} {} {} {count}", ns((start + from).max(0.0)), ns(spacing), ns(spacing), ns(spacing), ns(3.0 * spacing))
                }
                None => "0 0 1 1e-12 1e-12 1e-12 1 1".to_string(),
            };
            commands.push(format!("alter @vspan{}[pulse] = [ {pulses} ]", index + 1));
        }
        commands.push(format!("tran {} {} 0 {}", ns(plan.step), ns(plan.stop() + plan.step), ns(plan.quiet)));

        for (window, start, input_edge, output_rises) in [(1, 0.0, "rise", self.rising_first), (2, second, "fall", !self.rising_first)] {
            let td = ns(start);
            let (from, to) = if output_rises { (low, high) } else { (high, low) };
            commands.push(format!("meas tran delay{window} trig v({input}) val={half} td={td} {input_edge}=1 targ v({output}) val={half} td={td} cross=1"));
            commands.push(format!("meas tran slew{window} trig v({output}) val={from} td={td} cross=1 targ v({output}) val={to} td={td} cross=1"));
        }
        for (level, value) in [("low", low), ("half", half), ("high", high)] {
            commands.push(format!("meas tran first_{level} when v({output})={value} cross=1"));
            commands.push(format!("meas tran second_{level} when v({output})={value} cross=2"));
            commands.push(format!("meas tran later_{level} when v({output})={value} td={} cross=1", ns(second)));
            commands.push(format!("meas tran last_{level} when v({output})={value} cross=last"));
        }
        commands.extend([
            format!("meas tran end1 find v({output}) at={}", ns(second)),
            format!("meas tran end2 find v({output}) at={}", ns(plan.stop())),
            format!("meas tran supply1 integ i(vsupply) from={} to={}", ns(plan.delay()), ns(second)),
            format!("meas tran supply2 integ i(vsupply) from={} to={}", ns(second), ns(plan.stop())),
            format!("meas tran input1 integ i(v{input}) from={} to={}", ns(plan.delay()), ns(second)),
            format!("meas tran input2 integ i(v{input}) from={} to={}", ns(second), ns(plan.stop())),
        ]);

        // longest step between the 20% and 80% crossings of each edge
        commands.push("let anrc_last = length(time) - 1".to_string());
        commands.push("let anrc_step = time[1,anrc_last] - time[0,anrc_last - 1]".to_string());
        for (window, prefix, output_rises) in [(1, "first", self.rising_first), (2, "later", !self.rising_first)] {
            let (from, to) = if output_rises { ("low", "high") } else { ("high", "low") };
            commands.push(format!("let edge_step{window} = vecmax(anrc_step * (time[1,anrc_last] gt {prefix}_{from}) * (time[0,anrc_last - 1] lt {prefix}_{to}))"));
            commands.push(format!("print edge_step{window}"));
        }
        commands.push("destroy all".to_string());
        commands
    }

    /// The figures of what ngspice printed for one run, before leakage comes off the energies.
    pub fn read(&self, printed: &str, plan: &Plan, load: f64) -> Result<Run> {
        let vdd = self.vdd;
        if let Some(problem) = crate::ngspice::complaint(printed) {
            bail!("ngspice reported a problem: {problem}");
        }
        let measure = |name: &str| crate::ngspice::measure(printed, name);

        // settled at the end of each window, else a longer pulse
        let (end1, end2) = (measure("end1")?, measure("end2")?);
        let (rail1, rail2) = if self.rising_first { (vdd, 0.0) } else { (0.0, vdd) };
        if (end1 - rail1).abs() > SETTLED * vdd || (end2 - rail2).abs() > SETTLED * vdd {
            return Ok(Run::Longer);
        }

        // each level crossed once an edge
        let second = plan.second_edge() * 1e-9;
        let mut crossings = BTreeMap::new();
        for level in ["low", "half", "high"] {
            let first = measure(&format!("first_{level}"))?;
            let second_crossing = measure(&format!("second_{level}"))?;
            let later = measure(&format!("later_{level}"))?;
            let last = measure(&format!("last_{level}"))?;
            if !(first < second) || (second_crossing - later).abs() > SAME_CROSSING || (last - later).abs() > SAME_CROSSING {
                bail!("the output edge is not monotonic: it crosses the {level} threshold at {first:e} and {second_crossing:e} s, and last at {last:e} s");
            }
            crossings.insert(level, [first * 1e9, later * 1e9]);
        }

        let (delay1, delay2) = (measure("delay1")? * 1e9, measure("delay2")? * 1e9);
        let (slew1, slew2) = (measure("slew1")? * 1e9, measure("slew2")? * 1e9);
        // a slow input can bring the output through half the supply before itself, so a delay may be negative
        for value in [slew1, slew2] {
            if !(value > 0.0) {
                bail!("the slew {value} ns is not positive");
            }
        }

        // the step over each edge, planned and taken, and each edge inside its span
        let needed = step_for(slew1.min(slew2));
        let slews = [slew1, slew2];
        let mut step = if plan.step > needed * (1.0 + 1e-9) { needed } else { plan.step };
        let mut outside = false;
        for edge in 0..2 {
            let taken = measure(&format!("edge_step{}", edge + 1))? * 1e9;
            if !(taken > 0.0) {
                bail!("the longest step over output edge {} is {taken} ns", edge + 1);
            }
            if taken > needed * (1.0 + 1e-9) {
                step = step.min(plan.step * needed / taken);
            }
            let (low, high) = (crossings["low"][edge], crossings["high"][edge]);
            if let Some(spans) = plan.spans {
                let start = plan.edge_starts()[edge];
                let (from, to) = spans[edge];
                let margin = SPAN_MARGIN_SLEWS * slews[edge];
                outside |= start + from > low.min(high) - margin || start + to < low.max(high) + margin;
            }
        }
        if step < plan.step {
            step *= RERUN_STEP_SHARE;
        }
        if step < plan.step || outside {
            let delays = [delay1, delay2];
            let finer = Plan::plain(plan.ramp, plan.width, step);
            return Ok(Run::Finer(finer.with_spans(spans(plan.ramp, delays, slews, [0.0; 2]))));
        }

        // energy from the supply, less the load's charge where the output rises
        let energy = |supply: f64, rises: bool| -> f64 {
            let delivered = -supply * vdd * 1e12;
            if rises {
                delivered - load_energy_pj(load, vdd)
            } else {
                delivered
            }
        };
        let (energy1, energy2) = (energy(measure("supply1")?, self.rising_first), energy(measure("supply2")?, !self.rising_first));
        let capacitance_rise = -measure("input1")? / vdd * 1e12;
        let capacitance_fall = measure("input2")? / vdd * 1e12;
        Ok(Run::Done(if self.rising_first {
            Point { delay_rise: delay1, delay_fall: delay2, slew_rise: slew1, slew_fall: slew2, energy_rise: energy1, energy_fall: energy2, capacitance_rise, capacitance_fall }
        } else {
            Point { delay_rise: delay2, delay_fall: delay1, slew_rise: slew2, slew_fall: slew1, energy_rise: energy2, energy_fall: energy1, capacitance_rise, capacitance_fall }
        }))
    }
}

/// C_load·V² (pJ for pF and V), drawn from the supply when the output rises
pub fn load_energy_pj(load_pf: f64, vdd: f64) -> f64 {
    load_pf * vdd * vdd
}

/// leakage power (nW) over a window (ns), in pJ
pub fn leakage_energy_pj(power_nw: f64, window_ns: f64) -> f64 {
    power_nw * window_ns * 1e-6
}

fn key(transition: f64, load: f64) -> (u64, u64) {
    (transition.to_bits(), load.to_bits())
}

/// two positions this close are one point, because a quarter of an interval and half of its half differ in the last bits
const SAME_POINT: f64 = 1e-9;

/// a point already simulated at the position, to within rounding, and the key it is held under
pub fn known(points: &BTreeMap<(u64, u64), Point>, transition: f64, load: f64) -> Option<((u64, u64), Point)> {
    let near = |a: f64, b: f64| (a - b).abs() <= SAME_POINT * a.abs().max(b.abs());
    let exact = key(transition, load);
    if let Some(point) = points.get(&exact) {
        return Some((exact, *point));
    }
    points.iter().find(|((t, c), _)| near(f64::from_bits(*t), transition) && near(f64::from_bits(*c), load)).map(|(place, point)| (*place, *point))
}

/// the step for the faster output edge (ns)
pub fn step_for(slew: f64) -> f64 {
    (slew / STEPS_PER_EDGE).clamp(MIN_STEP_NS, MAX_STEP_NS)
}

type Tables = (Table, Table, Table, Table, Table, Table);

fn tables_of(index_1: &[f64], index_2: &[f64], points: &BTreeMap<(u64, u64), Point>) -> Result<Tables> {
    let pick = |figure: fn(&Point) -> f64| -> Result<Table> {
        let mut values = Vec::new();
        for &transition in index_1 {
            let mut row = Vec::new();
            for &load in index_2 {
                let point = points.get(&key(transition, load)).with_context(|| format!("no run at transition {transition} ns and load {load} pF"))?;
                row.push(figure(point));
            }
            values.push(row);
        }
        Ok(Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values })
    };
    Ok((
        pick(|point| point.delay_rise)?,
        pick(|point| point.delay_fall)?,
        pick(|point| point.slew_rise)?,
        pick(|point| point.slew_fall)?,
        pick(|point| point.energy_rise)?,
        pick(|point| point.energy_fall)?,
    ))
}
