use super::cell::{self, Cell};
use super::table::{Axis, CellTables, Table};
use crate::cache;
use crate::corner::Corner;
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::collections::HashSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const TEMPLATE: &str = include_str!("../../decks/devices.sp");

pub const CACHE_KIND: &str = "devices";

/// the models' temperature range (C)
pub const TEMPERATURES: [f64; 2] = [-40.0, 125.0];

/// Ramp time per grid step (s). The capacitances moved by a few tenths of a percent between 1 ps and 100 ps, so the step only sets the run time.
const STEP_TIME: f64 = 10e-12;

/// a sample must land on its breakpoint within this share of a step
const TIME_TOLERANCE: f64 = 1e-6;

/// a swept voltage must match its grid value within this (in units of vdd)
const VOLTAGE_TOLERANCE: f64 = 1e-9;

/// One corner's session, rendered
#[derive(Clone, Debug)]
pub struct Deck {
    pub text: String,
    /// every file the deck reads, nested includes too
    pub includes: Vec<PathBuf>,
    pub corner: String,
    pub temp: f64,
    pub cells: Vec<Cell>,
    /// each cell's supply (V)
    pub vdds: Vec<f64>,
}

/// Tables of one corner and where they came from
#[derive(Clone, Debug)]
pub struct Characterised {
    pub corner: String,
    pub key: String,
    pub tables: Vec<CellTables>,
    pub cache_hit: bool,
    /// wall time of the ngspice run, zero on a hit
    pub ngspice_seconds: f64,
}

/// corner models from the kit, outside signoff
pub fn kit_header(kit: &Kit, corner: &Corner) -> String {
    crate::paths::spice::header(kit, corner)
}

/// header of a signoff bench
pub fn signoff_header(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("cannot read the signoff header {}", path.display()))
}

pub fn signoff_header_from_env() -> Result<String> {
    let path = std::env::var_os("SIGNOFF_HEADER").context("SIGNOFF_HEADER is not set")?;
    signoff_header(Path::new(&path))
}

pub fn extrapolated(temp: f64) -> bool {
    temp < TEMPERATURES[0] || temp > TEMPERATURES[1]
}

/// header .temp (C)
pub fn header_temperature(header: &str) -> Result<f64> {
    header_value(header, |words| match words {
        [keyword, value] if keyword.eq_ignore_ascii_case(".temp") => Some(value.to_string()),
        _ => None,
    })?
    .context("the header has no .temp line")
}

/// header .param vdd (V)
pub fn header_vdd(header: &str) -> Result<f64> {
    header_value(header, |words| match words {
        [keyword, assignment] if keyword.eq_ignore_ascii_case(".param") => {
            assignment.to_ascii_lowercase().strip_prefix("vdd=").map(str::to_string)
        }
        _ => None,
    })?
    .context("the header has no .param vdd line")
}

fn header_value(header: &str, pick: impl Fn(&[&str]) -> Option<String>) -> Result<Option<f64>> {
    let mut found = None;
    for line in header.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(text) = pick(&words) {
            found = Some(text.parse::<f64>().with_context(|| format!("the header line {} has no number", line.trim()))?);
        }
    }
    Ok(found)
}

/// catalogue tables at one corner, cached
pub fn tables(kit: &Kit, corner: &Corner, header: &str) -> Result<Vec<CellTables>> {
    check_corner(kit, corner)?;
    Ok(characterise(&cell::catalogue(), corner, header)?.tables)
}

pub fn check_corner(kit: &Kit, corner: &Corner) -> Result<()> {
    let file = kit.root.join(format!("libs.tech/combined/corners/{}.spice", corner.name));
    if !file.is_file() {
        bail!("kit {} has no corner {} ({} is missing)", kit.name, corner.name, file.display());
    }
    Ok(())
}

pub fn characterise(cells: &[Cell], corner: &Corner, header: &str) -> Result<Characterised> {
    let deck = render(cells, corner, header)?;
    let version = ngspice_version()?;
    let key = cache_key(&deck, &version)?;
    if let Some(tables) = cache::load::<Vec<CellTables>>(CACHE_KIND, &key) {
        if fits(&tables, &deck) {
            return Ok(Characterised { corner: deck.corner, key, tables, cache_hit: true, ngspice_seconds: 0.0 });
        }
        let _ = fs::remove_file(cache::entry_path(CACHE_KIND, &key));
    }

    let folder = cache::run_folder(CACHE_KIND, &format!("{}.{}", deck.corner, &key[..16]))?;
    let start = Instant::now();
    let tables = run(&deck, &folder)?;
    let ngspice_seconds = start.elapsed().as_secs_f64();
    cache::store(CACHE_KIND, &key, &tables)?;
    Ok(Characterised { corner: deck.corner, key, tables, cache_hit: false, ngspice_seconds })
}

fn fits(tables: &[CellTables], deck: &Deck) -> bool {
    tables.len() == deck.cells.len()
        && tables.iter().zip(&deck.cells).all(|(cell_tables, cell)| {
            cell_tables.cell == cell.name
                && cell_tables.corner == deck.corner
                && [&cell_tables.current, &cell_tables.q_in, &cell_tables.q_out].iter().all(|table| table.check().is_ok())
        })
}

/// Normalised ramp with one breakpoint per grid value. It runs from one step below the grid to one step above it and back,
/// so that every grid value is met once each way and never at the turn.
struct Ramp {
    grid: Axis,
}

impl Ramp {
    fn new() -> Ramp {
        Ramp { grid: Axis::span(1.0) }
    }

    /// breakpoint p of the ramp, counted from its start
    fn value(&self, point: usize) -> f64 {
        let top = self.grid.count + 1;
        let position = if point <= top { point } else { 2 * top - point };
        self.grid.value(0) + (position as f64 - 1.0) * self.grid.step
    }

    fn points(&self) -> usize {
        2 * (self.grid.count + 1) + 1
    }

    /// time of breakpoint p (s), after one step held at the start
    fn time(&self, point: usize) -> f64 {
        (point + 1) as f64 * STEP_TIME
    }

    fn up(&self, index: usize) -> usize {
        index + 1
    }

    fn down(&self, index: usize) -> usize {
        2 * (self.grid.count + 1) - 1 - index
    }

    fn pwl(&self) -> String {
        let mut pairs = vec![format!("0 {}", self.value(0))];
        pairs.extend((0..self.points()).map(|point| format!("{}p {}", picoseconds(self.time(point)), self.value(point))));
        pairs.chunks(4).map(|chunk| format!("+ {}", chunk.join(" "))).collect::<Vec<_>>().join("\n")
    }
}

fn picoseconds(seconds: f64) -> String {
    format!("{}", (seconds * 1e12 * 1e6).round() / 1e6)
}

pub fn render(cells: &[Cell], corner: &Corner, header: &str) -> Result<Deck> {
    if cells.is_empty() {
        bail!("corner {}: no cells to characterise", corner.name);
    }
    let temp = header_temperature(header).with_context(|| format!("corner {}", corner.name))?;
    let vdd = header_vdd(header).with_context(|| format!("corner {}", corner.name))?;
    if (vdd - corner.vdd).abs() > 1e-9 {
        bail!("corner {} runs at {} V, but its header sets vdd to {vdd} V", corner.name, corner.vdd);
    }
    check_header_includes(corner, header)?;

    let mut files = Vec::new();
    let mut vdds = Vec::new();
    for cell in cells {
        files.push(cell.checked_file()?);
        vdds.push(cell.vdd(corner)?);
    }
    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    if let Some(name) = names.iter().enumerate().find_map(|(index, name)| names[..index].contains(name).then_some(name)) {
        bail!("cell {name} is listed twice");
    }

    let ramp = Ramp::new();
    let grid = &ramp.grid;
    let benches: Vec<String> = cells.iter().zip(&vdds).map(|(cell, vdd)| bench(&cell.name, *vdd)).collect();
    let mut dc_vectors = Vec::new();
    let mut ramp_vectors = Vec::new();
    for cell in cells {
        dc_vectors.push(format!("i(v{}_a_out)", cell.name));
        for copy in ["a", "b"] {
            for port in ["in", "out"] {
                ramp_vectors.push(format!("i(v{}_{copy}_{port})", cell.name));
            }
        }
    }
    let includes: Vec<String> = files.iter().map(|file| format!(".include \"{}\"", file.display())).collect();
    let fields = [
        ("cells", names.join(", ")),
        ("corner", corner.name.to_string()),
        ("header", header.trim_end().to_string()),
        ("includes", includes.join("\n")),
        ("ramp", ramp.pwl()),
        ("benches", benches.join("\n\n")),
        ("start", format!("{}", grid.start)),
        ("end", format!("{}", grid.end())),
        ("step", format!("{}", grid.step)),
        ("count", grid.count.to_string()),
        ("print_step", format!("{}p", picoseconds(STEP_TIME / 10.0))),
        ("max_step", format!("{}p", picoseconds(STEP_TIME / 4.0))),
        ("stop", format!("{}p", picoseconds(ramp.time(ramp.points() - 1)))),
        ("dc_vectors", dc_vectors.join(" ")),
        ("ramp_vectors", ramp_vectors.join(" ")),
    ];
    let text = crate::deck::fill("decks/devices.sp", TEMPLATE, &fields)?;
    let includes = included_files(&text)?;
    Ok(Deck { text, includes, corner: corner.name.to_string(), temp, cells: cells.to_vec(), vdds })
}

/// copy a ramps the input, copy b the output
fn bench(name: &str, vdd: f64) -> String {
    let mut lines = vec![format!("* {name} at {vdd} V"), format!("v{name}_vdd {name}_vdd 0 {vdd}")];
    for (copy, input, output) in [("a", "ramp", "hold"), ("b", "hold", "ramp")] {
        for (port, source) in [("in", input), ("out", output)] {
            lines.push(format!("e{name}_{copy}_{port} {name}_{copy}_{port}_drive 0 {source} 0 {vdd}"));
            lines.push(format!("v{name}_{copy}_{port} {name}_{copy}_{port}_drive {name}_{copy}_{port} 0"));
        }
        lines.push(format!("x{name}_{copy} {name}_{copy}_in {name}_{copy}_out {name}_vdd 0 {name}"));
    }
    lines.join("\n")
}

fn check_header_includes(corner: &Corner, header: &str) -> Result<()> {
    for line in header.lines() {
        let Some(file) = include_target(line) else { continue };
        let path = Path::new(&file);
        if !path.is_absolute() {
            bail!("corner {}: the header includes {file}, which is not an absolute path", corner.name);
        }
        if !path.is_file() {
            bail!("corner {}: the header includes {file}, which the kit does not have", corner.name);
        }
    }
    Ok(())
}

/// file of an .include, .inc or .lib line
fn include_target(line: &str) -> Option<String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let keyword = words.first()?.to_ascii_lowercase();
    let file = match (keyword.as_str(), words.len()) {
        (".include" | ".inc", 2..) => words[1],
        (".lib", 3..) => words[1],
        _ => return None,
    };
    Some(file.trim_matches(|c| c == '"' || c == '\'').to_string())
}

/// files the deck reads, nested ones too
pub fn included_files(text: &str) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    let mut seen = HashSet::new();
    visit(text, None, &mut files, &mut seen)?;
    Ok(files)
}

fn visit(text: &str, folder: Option<&Path>, files: &mut Vec<PathBuf>, seen: &mut HashSet<PathBuf>) -> Result<()> {
    for line in text.lines() {
        let Some(target) = include_target(line) else { continue };
        let path = match folder {
            Some(folder) if Path::new(&target).is_relative() => folder.join(&target),
            None if Path::new(&target).is_relative() => bail!("the deck includes {target}, which is not an absolute path"),
            _ => PathBuf::from(&target),
        };
        // nested paths follow the including file as named, as ngspice does, and only the check takes the real path
        let real = path.canonicalize().with_context(|| format!("the deck reads {}, which is missing", path.display()))?;
        if !seen.insert(real.clone()) {
            continue;
        }
        files.push(real.clone());
        let nested = fs::read(&real).with_context(|| format!("cannot read {}", real.display()))?;
        visit(&String::from_utf8_lossy(&nested), path.parent(), files, seen)?;
    }
    Ok(())
}

/// SHA-256 of the deck, the files it reads and the ngspice version line
pub fn cache_key(deck: &Deck, version: &str) -> Result<String> {
    // signoff's own .spiceinit sets ngbehavior, which moves the results, so the user init file is part of the key
    cache_key_with(deck, version, &user_init()?)
}

pub fn cache_key_with(deck: &Deck, version: &str, init: &[u8]) -> Result<String> {
    let mut contents = Vec::new();
    for file in &deck.includes {
        contents.push(fs::read(file).with_context(|| format!("cannot read {}", file.display()))?);
    }
    let mut parts: Vec<&[u8]> = vec![deck.text.as_bytes(), version.as_bytes(), init];
    for (file, content) in deck.includes.iter().zip(&contents) {
        parts.push(file.as_os_str().as_encoded_bytes());
        parts.push(content);
    }
    Ok(cache::sha256_hex(&parts))
}

/// The .spiceinit that ngspice reads: the one in SPICE_USERINIT_DIR when that is set, else the one in HOME.
pub fn user_init() -> Result<Vec<u8>> {
    let folder = std::env::var_os("SPICE_USERINIT_DIR").or_else(|| std::env::var_os("HOME"));
    let Some(folder) = folder else { return Ok(Vec::new()) };
    let file = Path::new(&folder).join(".spiceinit");
    if !file.exists() {
        return Ok(Vec::new());
    }
    fs::read(&file).with_context(|| format!("cannot read {}", file.display()))
}

/// The first line of `ngspice --version` that names the release. It is kept per ngspice binary,
/// so that a run that finds every table in the cache starts no ngspice at all.
pub fn ngspice_version() -> Result<String> {
    let binary = std::env::var_os("PATH")
        .and_then(|paths| std::env::split_paths(&paths).map(|folder| folder.join("ngspice")).find(|file| file.is_file()))
        .context("ngspice is not on PATH")?;
    let binary_key = cache::file_sha256(&binary)?;
    if let Some(line) = cache::load::<String>("ngspice", &binary_key) {
        return Ok(line);
    }
    let output = Command::new(&binary).arg("--version").output().with_context(|| format!("cannot start {}", binary.display()))?;
    let printed = String::from_utf8_lossy(&output.stdout);
    let line = version_line(&printed).with_context(|| format!("{} --version printed no line with ngspice-", binary.display()))?;
    cache::store("ngspice", &binary_key, &line)?;
    Ok(line)
}

pub fn version_line(printed: &str) -> Option<String> {
    printed.lines().find(|line| line.contains("ngspice-")).map(|line| line.trim().to_string())
}

/// one session in its run folder
pub fn run(deck: &Deck, folder: &Path) -> Result<Vec<CellTables>> {
    let folder = folder.canonicalize().with_context(|| format!("cannot find {}", folder.display()))?;
    let deck_file = folder.join("devices.sp");
    fs::write(&deck_file, &deck.text).with_context(|| format!("cannot write {}", deck_file.display()))?;
    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg(&deck_file), &folder)?;
    let context = || format!("ngspice on {}, see {}", deck_file.display(), log.display());
    if !status.success() {
        let reason = crate::ngspice::complaint(&printed).unwrap_or_else(|| cache::last_line(&printed).to_string());
        bail!("{} failed ({status}): {reason}", context());
    }
    check_log(&printed).with_context(context)?;
    let dc = fs::read_to_string(folder.join("dc.txt")).with_context(|| format!("{}: no dc.txt", context()))?;
    let ramps_file = folder.join("ramps.txt");
    let ramps = fs::read_to_string(&ramps_file).with_context(|| format!("{}: no ramps.txt", context()))?;
    let tables = build(deck, &dc, &ramps).with_context(context)?;

    // every time point of every ramp is some 90 MB a corner, so it goes once the tables are read
    fs::remove_file(&ramps_file).with_context(|| format!("cannot remove {}", ramps_file.display()))?;
    Ok(tables)
}

/// log problems and thread count
pub fn check_log(printed: &str) -> Result<()> {
    if let Some(line) = crate::ngspice::complaint(printed) {
        bail!("ngspice reported: {line}");
    }
    if !printed.lines().any(|line| line.trim() == "num_threads=1") {
        bail!("ngspice did not report num_threads=1, so the run may have used more than one thread");
    }
    Ok(())
}


/// Columns of one wrdata block
struct Block {
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
}

impl Block {
    fn column(&self, name: &str) -> Result<usize> {
        self.names.iter().position(|column| column == name).with_context(|| format!("no vector {name}"))
    }
}

/// wrdata blocks, one per analysis
fn blocks(text: &str, file: &str) -> Result<Vec<Block>> {
    let mut blocks: Vec<Block> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if words[0].parse::<f64>().is_err() {
            blocks.push(Block { names: words.iter().map(|word| word.to_ascii_lowercase()).collect(), rows: Vec::new() });
            continue;
        }
        let block = blocks.last_mut().with_context(|| format!("{file} line {}: values before any vector names", number + 1))?;
        let row = words
            .iter()
            .map(|word| word.parse::<f64>())
            .collect::<Result<Vec<_>, _>>()
            .with_context(|| format!("{file} line {}: {line}", number + 1))?;
        if row.len() != block.names.len() {
            bail!("{file} line {}: {} values for {} vectors", number + 1, row.len(), block.names.len());
        }
        block.rows.push(row);
    }
    Ok(blocks)
}

/// tables from dc.txt and ramps.txt
pub fn build(deck: &Deck, dc: &str, ramps: &str) -> Result<Vec<CellTables>> {
    let ramp = Ramp::new();
    let grid = &ramp.grid;
    let count = grid.count;
    // the output junctions conduct outside the rails, where the out charge depends on the path taken,
    // so the rows are tied together at mid-rail to keep both output capacitances right inside the rails.
    let anchor = (count - 1) / 2;

    let dc_blocks = blocks(dc, "dc.txt")?;
    let [sweep] = dc_blocks.as_slice() else { bail!("dc.txt holds {} sweeps, not one", dc_blocks.len()) };
    if sweep.rows.len() != count * count {
        bail!("the dc sweep is short: {} points, the grid has {}", sweep.rows.len(), count * count);
    }
    let (ramp_column, hold_column) = (sweep.column("v(ramp)")?, sweep.column("v(hold)")?);
    for (index, row) in sweep.rows.iter().enumerate() {
        let (expected_in, expected_out) = (grid.value(index / count), grid.value(index % count));
        if (row[ramp_column] - expected_in).abs() > VOLTAGE_TOLERANCE || (row[hold_column] - expected_out).abs() > VOLTAGE_TOLERANCE {
            bail!("dc point {index} is at ({}, {}), off the grid point ({expected_in}, {expected_out})", row[ramp_column], row[hold_column]);
        }
    }

    let ramp_blocks = blocks(ramps, "ramps.txt")?;
    if ramp_blocks.len() != count {
        bail!("the charge ramps are short: {} rows, the grid has {count}", ramp_blocks.len());
    }
    let samples = ramp_blocks
        .iter()
        .enumerate()
        .map(|(row, block)| Samples::of(block, row, &ramp))
        .collect::<Result<Vec<_>>>()?;

    let mut tables = Vec::new();
    for (cell, vdd) in deck.cells.iter().zip(&deck.vdds) {
        let name = &cell.name;
        let current_column = sweep.column(&format!("i(v{name}_a_out)"))?;
        let current: Vec<f64> = sweep.rows.iter().map(|row| row[current_column]).collect();

        // displacement currents per held row
        let displacement = |copy: &str, port: &str| -> Result<Vec<Vec<f64>>> {
            samples.iter().map(|sample| sample.half_difference(&format!("i(v{name}_{copy}_{port})"))).collect()
        };
        let in_by_in = displacement("a", "in")?;
        let out_by_in = displacement("a", "out")?;
        let in_by_out = displacement("b", "in")?;
        let out_by_out = displacement("b", "out")?;

        // rows anchored at mid-rail along the other axis
        let anchor_in = integrate(&in_by_out[anchor], anchor);
        let anchor_out = integrate(&out_by_in[anchor], anchor);
        let mut q_in = vec![0.0; count * count];
        let mut q_out = vec![0.0; count * count];
        for held in 0..count {
            let along_in = integrate(&in_by_in[held], anchor);
            let along_out = integrate(&out_by_out[held], anchor);
            for swept in 0..count {
                q_in[swept * count + held] = anchor_in[held] + along_in[swept];
                q_out[held * count + swept] = anchor_out[held] + along_out[swept];
            }
        }

        let axis = Axis::span(*vdd);
        let table = |quantity: &str, values: Vec<f64>| -> Result<Table> {
            let table = Table { cell: name.clone(), quantity: quantity.to_string(), vin: axis.clone(), vout: axis.clone(), values };
            table.check()?;
            Ok(table)
        };
        tables.push(CellTables {
            cell: name.clone(),
            corner: deck.corner.clone(),
            vdd: *vdd,
            temp: deck.temp,
            extrapolated: extrapolated(deck.temp),
            current: table("i_out", current)?,
            q_in: table("q_in", q_in)?,
            q_out: table("q_out", q_out)?,
        });
    }
    Ok(tables)
}

/// charge along a ramp (C), zero at the anchor
fn integrate(displacement: &[f64], anchor: usize) -> Vec<f64> {
    let mut charge = vec![0.0; displacement.len()];
    for index in 1..displacement.len() {
        charge[index] = charge[index - 1] + 0.5 * (displacement[index - 1] + displacement[index]) * STEP_TIME;
    }
    let offset = charge[anchor];
    charge.iter().map(|value| value - offset).collect()
}

/// One held row's samples at the ramp's breakpoints, up and down
struct Samples<'a> {
    block: &'a Block,
    up: Vec<usize>,
    down: Vec<usize>,
}

impl<'a> Samples<'a> {
    fn of(block: &'a Block, row: usize, ramp: &Ramp) -> Result<Samples<'a>> {
        let grid = &ramp.grid;
        let context = || format!("charge ramp row {row}");
        let time = block.column("time").with_context(context)?;
        let ramp_column = block.column("v(ramp)").with_context(context)?;
        let hold_column = block.column("v(hold)").with_context(context)?;
        let held = grid.value(row);
        if let Some(sample) = block.rows.iter().find(|sample| (sample[hold_column] - held).abs() > VOLTAGE_TOLERANCE) {
            bail!("charge ramp row {row} holds {} instead of {held}", sample[hold_column]);
        }
        let find = |point: usize, index: usize| -> Result<usize> {
            let target = ramp.time(point);
            let position = block.rows.partition_point(|sample| sample[time] < target);
            let nearest = [position.saturating_sub(1), position]
                .into_iter()
                .filter(|&candidate| candidate < block.rows.len())
                .min_by(|&a, &b| (block.rows[a][time] - target).abs().total_cmp(&(block.rows[b][time] - target).abs()));
            match nearest {
                Some(found) if (block.rows[found][time] - target).abs() <= TIME_TOLERANCE * STEP_TIME => {
                    let value = block.rows[found][ramp_column];
                    if (value - grid.value(index)).abs() > VOLTAGE_TOLERANCE {
                        bail!("charge ramp row {row} is at {value} at {target:e} s, not at {}", grid.value(index));
                    }
                    Ok(found)
                }
                _ => bail!("charge ramp row {row} is short: no sample at {target:e} s (grid point {index})"),
            }
        };
        let up = (0..grid.count).map(|index| find(ramp.up(index), index)).collect::<Result<Vec<_>>>()?;
        let down = (0..grid.count).map(|index| find(ramp.down(index), index)).collect::<Result<Vec<_>>>()?;
        Ok(Samples { block, up, down })
    }

    /// Half the up-minus-down difference at each grid point, which cancels the static current.
    fn half_difference(&self, vector: &str) -> Result<Vec<f64>> {
        let column = self.block.column(vector)?;
        Ok(self.up.iter().zip(&self.down).map(|(&up, &down)| 0.5 * (self.block.rows[up][column] - self.block.rows[down][column])).collect())
    }
}

/// grid point nearest a voltage
pub fn nearest_index(axis: &Axis, volts: f64) -> usize {
    (((volts - axis.start) / axis.step).round().max(0.0) as usize).min(axis.count - 1)
}

/// per-cell report: I_out at a few biases (uA), the span and the temperature flag
pub fn report(corner: &Characterised) -> String {
    let mut text = String::new();
    for tables in &corner.tables {
        let axis = &tables.current.vin;
        let flag = if tables.extrapolated { "extrapolated" } else { "within the models' range" };
        text.push_str(&format!(
            "{} at {} ({} V, {} C, {flag}), span {:.4} to {:.4} V in {} steps of {:.4} V\n",
            tables.cell,
            tables.corner,
            tables.vdd,
            tables.temp,
            axis.start,
            axis.end(),
            axis.count - 1,
            axis.step
        ));
        let fractions = [0.0, 0.5, 1.0];
        text.push_str(&format!("{:>14}", "I_out (uA)"));
        for vout in fractions {
            text.push_str(&format!("{:>14}", format!("V_out {:.3}", vout * tables.vdd)));
        }
        text.push('\n');
        for vin in fractions {
            text.push_str(&format!("{:>14}", format!("V_in {:.3}", vin * tables.vdd)));
            for vout in fractions {
                let value = tables.current.at(nearest_index(axis, vin * tables.vdd), nearest_index(axis, vout * tables.vdd));
                text.push_str(&format!("{:>14.3}", value * 1e6));
            }
            text.push('\n');
        }
    }
    text
}
