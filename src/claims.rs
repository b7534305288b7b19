use crate::field::matrix::CapMatrix;
use crate::field::section::{Array, Entry, Section, SectionInput};
use crate::field::{self, Options};
use crate::plot::{self, Plot, Series, Stroke};
use crate::stack::{Stack, EPSILON_0};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write;
use std::path::Path;

pub const DOC_PATH: &str = "doc/claims.md";
pub const PLOT_DIR: &str = "build/claims";
pub const FIGURES_PATH: &str = "build/fastcap/figures.txt";

/// Relative permittivity of every run.
pub const PERMITTIVITY: f64 = 3.9;

/// Height of the lines over the ground plane (um), the unit of every other dimension.
pub const HEIGHT: f64 = 1.0;

/// Single line thicknesses, in multiples of H.
pub const SINGLE_THICKNESSES: [f64; 3] = [0.5, 1.0, 2.0];

/// Log-spaced single line widths from 0.1H to 10H, joined by the widths of the error table.
pub const SINGLE_POINTS: usize = 15;
pub const ERROR_WIDTHS: [f64; 4] = [0.1, 0.3, 0.5, 1.0];
pub const FORMULA_WIDTHS: [f64; 4] = [0.1, 0.5, 1.0, 10.0];

/// Array thicknesses and pitches, in multiples of H.
pub const ARRAY_THICKNESSES: [f64; 2] = [0.5, 1.0];
pub const PITCHES: [f64; 2] = [2.0, 3.0];

/// Widths at a fixed pitch, as fractions of the pitch.
/// The ends stay off 0.1P and 0.9P because the mesh is fine over a spacing around every line at a step of
/// the smallest of width, spacing and thickness over 16, which made those sections take a minute each.
pub const PITCH_FRACTIONS: [f64; 5] = [0.25, 0.375, 0.5, 0.625, 0.75];

/// Spacing over width of the line-and-space arrays, and the range of their log-spaced pitches.
/// The pitch stays below 4H because a section's time grows about as the cube of its pitch.
pub const SPACING_RATIOS: [f64; 2] = [1.0, 2.0];
pub const LINE_AND_SPACE_PITCHES: (f64, f64) = (0.6, 4.0);
pub const LINE_AND_SPACE_POINTS: usize = 10;

/// Array sizes tried for the centre line, and the move of its Ct that is accepted from one to the next.
pub const COUNTS: [usize; 3] = [7, 9, 11];
pub const COUNT_TOLERANCE: f64 = 0.005;

/// Trapezoids at 1:1 line and space: mean width, thicknesses and base angles.
pub const MEAN_WIDTH: f64 = 1.0;
pub const TRAPEZOID_THICKNESSES: [f64; 2] = [0.5, 1.0];
pub const ANGLES: [f64; 11] = [60.0, 70.0, 80.0, 85.0, 88.0, 90.0, 92.0, 95.0, 100.0, 110.0, 120.0];

/// Angles of the narrower range over which Cg's spread is also given.
pub const NARROW_ANGLES: (f64, f64) = (80.0, 100.0);

/// A minimum this close to 90 degrees is reported as nearly at the rectangle.
pub const NEAR_ANGLE: f64 = 3.0;

/// Angles solved again on a mesh halved once, to see the staircase of the sloped sides.
pub const MESH_CHECK_ANGLES: [f64; 3] = [88.0, 90.0, 92.0];

/// Largest spread of Cg over the angles that is read as nearly unchanged.
pub const FLAT_SPREAD: f64 = 0.05;

/// Capacitance per unit length over the permittivity, C/(ε0 εr), which is dimensionless in two dimensions.
pub fn normalised(capacitance: f64) -> f64 {
    capacitance / (EPSILON_0 * PERMITTIVITY)
}

/// Parallel-plate C/ε of a line of width W at height H.
pub fn parallel_plate(width: f64, height: f64) -> f64 {
    width / height
}

/// The lecture notes' first closed form (Fringing and Area Capacitances): area term of W - t/2 and a logarithmic fringe.
pub fn closed_form_logarithm(width: f64, thickness: f64, height: f64) -> f64 {
    let ratio = 2.0 * height / thickness;
    (width - thickness / 2.0) / height + 2.0 * std::f64::consts::PI / (1.0 + ratio + (ratio * (ratio + 2.0)).sqrt()).ln()
}

/// The lecture notes' second closed form (Fringing and Area Capacitances): area term and power-law fringe.
pub fn closed_form_power(width: f64, thickness: f64, height: f64) -> f64 {
    width / height + 0.77 + 1.06 * (width / height).powf(0.25) + 1.06 * (thickness / height).sqrt()
}

/// Vertex of the parabola through the lowest point and its two neighbours, or None when the lowest point is an end.
/// The series may run either way along x, with unequal steps.
pub fn minimum(points: &[(f64, f64)]) -> Option<(f64, f64)> {
    if points.len() < 3 || points.iter().any(|(x, y)| !x.is_finite() || !y.is_finite()) {
        return None;
    }
    let lowest = (0..points.len()).min_by(|first, second| points[*first].1.total_cmp(&points[*second].1))?;
    if lowest == 0 || lowest == points.len() - 1 {
        return None;
    }
    let ((x0, y0), (x1, y1), (x2, y2)) = (points[lowest - 1], points[lowest], points[lowest + 1]);
    let first = (y1 - y0) / (x1 - x0);
    let second = (y2 - y1) / (x2 - x1);
    let curvature = (second - first) / (x2 - x0);
    if !(curvature > 0.0) {
        return Some((x1, y1));
    }
    let x = 0.5 * (x0 + x1) - first / (2.0 * curvature);
    let y = y0 + first * (x - x0) + curvature * (x - x0) * (x - x1);
    Some((x, y))
}

/// Where a series falling with x passes a level, interpolated linearly in ln x; None when it stays on one side.
pub fn crossing(points: &[(f64, f64)], level: f64) -> Option<f64> {
    points.windows(2).rev().find(|pair| pair[0].1 > level && pair[1].1 <= level).map(|pair| {
        let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
        let fraction = (y0 - level) / (y0 - y1);
        (x0.ln() + fraction * (x1.ln() - x0.ln())).exp()
    })
}

fn log_grid(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..count).map(|index| (low.ln() + (high.ln() - low.ln()) * index as f64 / (count - 1) as f64).exp()).collect()
}

fn joined(mut grid: Vec<f64>, extra: &[f64]) -> Vec<f64> {
    grid.extend_from_slice(extra);
    grid.sort_by(f64::total_cmp);
    grid.dedup_by(|second, first| (*second - *first).abs() <= 1e-9 * first.abs());
    grid
}

fn position(grid: &[f64], value: f64) -> Result<usize> {
    grid.iter().position(|point| (point - value).abs() <= 1e-9 * value.abs()).with_context(|| format!("{value} is not on the grid"))
}

fn pct(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

fn verdict(holds: bool) -> &'static str {
    if holds {
        "Holds."
    } else {
        "Does not hold."
    }
}

fn list(values: &[String]) -> String {
    match values.len() {
        0 => String::new(),
        1 => values[0].clone(),
        count => format!("{} and {}", values[..count - 1].join(", "), values[count - 1]),
    }
}

/// A section and the times its mesh steps are halved.
struct Job {
    section: Section,
    halvings: u32,
}

impl Job {
    fn default_mesh(section: Section) -> Job {
        Job { section, halvings: 0 }
    }
}

fn solve_jobs(jobs: &[Job], stack: &Stack) -> Result<Vec<CapMatrix>> {
    jobs.par_iter().map(|job| field::capacitance(&job.section, stack, &Options { halvings: job.halvings, ..Options::default() })).collect()
}

/// A single line of width W and thickness T at height H, its left edge at zero.
pub fn single_section(width: f64, thickness: f64, height: f64, stack: &Stack) -> Result<Section> {
    SectionInput::lines(vec![Entry::placed("line", 0.0, width, height, thickness)]).build("single line", stack)
}

/// N lines at a pitch, each of bottom width W and base angle θ, at height H.
pub fn array_section(width: f64, pitch: f64, thickness: f64, angle_deg: f64, count: usize, stack: &Stack) -> Result<Section> {
    let array = Array { layer: String::new(), width, pitch, count, angle_deg, bottom: Some(HEIGHT), thickness: Some(thickness) };
    SectionInput::array(array).build(&format!("array of {count}, w = {width:.4}, p = {pitch:.4}, t = {thickness}, {angle_deg} degrees"), stack)
}

/// Bottom width of a trapezoid of the given mean width, so that its area stays the mean width times T.
pub fn trapezoid_bottom(mean_width: f64, thickness: f64, angle_deg: f64) -> f64 {
    if angle_deg == 90.0 {
        mean_width
    } else {
        mean_width + thickness / angle_deg.to_radians().tan()
    }
}

/// The centre line's Cg, Cc to one neighbour and Ct, normalised.
#[derive(Clone, Copy, Debug)]
pub struct Centre {
    pub ground: f64,
    pub coupling: f64,
    pub total: f64,
}

fn centre(matrix: &CapMatrix, section: &Section) -> Result<Centre> {
    let index = section.centre.context("an array has a centre line")?;
    Ok(Centre { ground: normalised(matrix.ground[index]), coupling: normalised(matrix.coupling[index][index + 1]), total: normalised(matrix.total[index]) })
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Spacing {
    Pitch(f64),
    Ratio(f64),
}

impl Spacing {
    fn pitch(&self, width: f64) -> f64 {
        match self {
            Spacing::Pitch(pitch) => *pitch,
            Spacing::Ratio(ratio) => width * (1.0 + ratio),
        }
    }

    fn widths(&self) -> Vec<f64> {
        match self {
            Spacing::Pitch(pitch) => PITCH_FRACTIONS.iter().map(|fraction| fraction * pitch).collect(),
            Spacing::Ratio(ratio) => log_grid(LINE_AND_SPACE_PITCHES.0, LINE_AND_SPACE_PITCHES.1, LINE_AND_SPACE_POINTS).iter().map(|pitch| pitch / (1.0 + ratio)).collect(),
        }
    }

    fn title(&self) -> String {
        match self {
            Spacing::Pitch(pitch) => format!("P = {pitch}H"),
            Spacing::Ratio(ratio) if *ratio == 1.0 => "S = W".to_string(),
            Spacing::Ratio(ratio) => format!("S = {ratio}W"),
        }
    }

    fn file(&self) -> String {
        match self {
            Spacing::Pitch(pitch) => format!("fixed_pitch_{pitch}h.png"),
            Spacing::Ratio(ratio) => format!("spacing_{ratio}w.png"),
        }
    }
}

struct Family {
    spacing: Spacing,
    thickness: f64,
    widths: Vec<f64>,
    centres: Vec<Centre>,
}

impl Family {
    fn totals(&self) -> Vec<(f64, f64)> {
        self.widths.iter().zip(&self.centres).map(|(width, centre)| (*width, centre.total)).collect()
    }

    fn minimum(&self) -> Option<(f64, f64)> {
        minimum(&self.totals())
    }

    fn rising(&self) -> bool {
        self.centres.windows(2).all(|pair| pair[1].total > pair[0].total)
    }
}

struct Single {
    thickness: f64,
    widths: Vec<f64>,
    values: Vec<f64>,
}

impl Single {
    fn at(&self, width: f64) -> Result<f64> {
        Ok(self.values[position(&self.widths, width)?])
    }

    /// (anrc - parallel plate)/parallel plate against W/H.
    fn plate_excess(&self) -> Vec<(f64, f64)> {
        self.widths.iter().zip(&self.values).map(|(width, value)| (*width, (value - parallel_plate(*width, HEIGHT)) / parallel_plate(*width, HEIGHT))).collect()
    }
}

struct Trapezoids {
    thickness: f64,
    centres: Vec<Centre>,
}

/// The least value over the angles, where it lies, and how far below the rectangle's value it is.
struct Least {
    angle: f64,
    vertex: Option<f64>,
    below_rectangle: f64,
}

impl Least {
    fn of(values: &[f64], rectangle: usize) -> Least {
        let index = (0..values.len()).min_by(|first, second| values[*first].total_cmp(&values[*second])).unwrap_or(rectangle);
        let vertex = minimum(&ANGLES.iter().copied().zip(values.iter().copied()).collect::<Vec<_>>()).map(|(angle, _)| angle);
        Least { angle: ANGLES[index], vertex, below_rectangle: (values[rectangle] - values[index]) / values[rectangle] }
    }

    fn vertex_text(&self) -> String {
        self.vertex.map(|angle| format!("{angle:.1}")).unwrap_or_else(|| "none".to_string())
    }
}

fn rectangle_verdict(leasts: &[Least], pulled_by_ground: bool) -> String {
    if leasts.iter().all(|least| least.angle == 90.0) {
        return "Holds.".to_string();
    }
    if !leasts.iter().all(|least| least.vertex.is_some_and(|angle| (angle - 90.0).abs() <= NEAR_ANGLE)) {
        return "Does not hold.".to_string();
    }
    let below = leasts.iter().map(|least| least.below_rectangle).fold(0.0, f64::max);
    let mut text = format!("Nearly holds: the minimum lies within {NEAR_ANGLE} degrees of the rectangle, and the rectangle's value is at most {:.2}% above it.", 100.0 * below);
    if pulled_by_ground {
        text.push_str(" Cg falls steadily as the wide edge moves to the top, which pulls the minimum of Ct past 90 degrees.");
    }
    text
}

/// The figures of the FastCap cross-check, `name = number` one a line, and its other lines (the summary) as they stand.
pub fn read_figures(path: &Path) -> Result<(Vec<(String, f64)>, Vec<String>)> {
    let text = match std::fs::read_to_string(path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            bail!("{} is missing: run `python3 tests/fastcap/crosscheck.py > build/fastcap/figures.txt` first, as .ci/run does", path.display())
        }
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
    };
    let mut figures = Vec::new();
    let mut notes = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let figure = line.split_once(" = ").filter(|(name, _)| !name.is_empty() && name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_'));
        match figure {
            Some((name, value)) => {
                let parsed: f64 = value
                    .trim()
                    .parse()
                    .ok()
                    .filter(|parsed: &f64| parsed.is_finite())
                    .ok_or_else(|| anyhow::anyhow!("{}: line {}: {name} = {value:?} is not a finite number", path.display(), number + 1))?;
                figures.push((name.to_string(), parsed));
            }
            None if line.is_empty() => {}
            None => notes.push(line.to_string()),
        }
    }
    if figures.is_empty() {
        bail!("{} holds no `name = number` line: run `python3 tests/fastcap/crosscheck.py` again", path.display());
    }
    Ok((figures, notes))
}

fn figure_value(value: f64) -> String {
    if value.is_finite() && value.fract() == 0.0 && value.abs() < 1e9 {
        format!("{value:.0}")
    } else {
        format!("{value:.4}")
    }
}

fn fastcap_section(figures: &[(String, f64)], notes: &[String]) -> String {
    let mut text = String::from("## Second field solution\n\n");
    text.push_str(
        "FastCap solves sections of the one-band dielectric in three dimensions as a second field solution. Its figures are taken as they stand from build/fastcap/figures.txt, which `python3 tests/fastcap/crosscheck.py` writes. Capacitances are in aF/um and errors are (anrc - FastCap)/FastCap in percent.\n\n",
    );
    let lookup = |name: &str| figures.iter().find(|(candidate, _)| candidate == name).map(|(_, value)| *value);
    let points: Vec<&str> = figures.iter().filter_map(|(name, _)| name.strip_suffix("_error_pct")).filter(|point| !point.ends_with("_refine")).collect();
    let mut shown: Vec<String> = Vec::new();
    if !points.is_empty() {
        text.push_str("| Entry | anrc | FastCap | Error (%) |\n|---|---|---|---|\n");
        for point in &points {
            let mut cell = |suffix: &str| {
                let name = format!("{point}{suffix}");
                let value = lookup(&name);
                shown.push(name);
                value.map(figure_value).unwrap_or_else(|| "-".to_string())
            };
            let (anrc, fastcap, error) = (cell("_anrc"), cell("_fastcap"), cell("_error_pct"));
            let _ = writeln!(text, "| {} | {anrc} | {fastcap} | {error} |", point.replace('_', " "));
        }
        text.push('\n');
    }
    let rest: Vec<&(String, f64)> = figures.iter().filter(|(name, _)| !shown.contains(name)).collect();
    if !rest.is_empty() {
        text.push_str("| Figure | Value |\n|---|---|\n");
        for (name, value) in rest {
            let _ = writeln!(text, "| {name} | {} |", figure_value(*value));
        }
        text.push('\n');
    }
    for note in notes {
        let _ = writeln!(text, "The cross-check also printed: {note}.\n");
    }
    text
}

fn centre_series(widths: &[f64], centres: &[Centre], stroke: Stroke) -> Vec<Series> {
    let pick: [(fn(&Centre) -> f64, [u8; 3]); 3] = [(|centre| centre.ground, plot::BLUE), (|centre| centre.coupling, plot::RED), (|centre| centre.total, plot::BLACK)];
    pick.iter()
        .map(|(value, colour)| Series { points: widths.iter().zip(centres).map(|(width, centre)| (*width, value(centre))).collect(), colour: *colour, stroke, markers: true })
        .collect()
}

fn stroke_for(thickness: f64, thicknesses: &[f64]) -> Stroke {
    if thickness == thicknesses[thicknesses.len() - 1] {
        Stroke::Solid
    } else {
        Stroke::Dashed
    }
}

fn spacings() -> Vec<Spacing> {
    PITCHES.iter().map(|pitch| Spacing::Pitch(*pitch)).chain(SPACING_RATIOS.iter().map(|ratio| Spacing::Ratio(*ratio))).collect()
}

fn families() -> Vec<Family> {
    let mut families = Vec::new();
    for spacing in spacings() {
        for thickness in ARRAY_THICKNESSES {
            families.push(Family { spacing, thickness, widths: spacing.widths(), centres: Vec::new() });
        }
    }
    families
}

/// One array of the count check: title, width, pitch, thickness and angle, in multiples of H and degrees.
struct Check {
    title: String,
    width: f64,
    pitch: f64,
    thickness: f64,
    angle_deg: f64,
}

/// The narrow end of every sweep, where the outer lines stand closest to the centre line in multiples of H,
/// and both ends of the trapezoids.
fn checks() -> Vec<Check> {
    let thickest = ARRAY_THICKNESSES[ARRAY_THICKNESSES.len() - 1];
    let mut checks = Vec::new();
    for spacing in spacings() {
        let width = spacing.widths()[0];
        checks.push(Check { title: format!("{}, T = {thickest}H, W = {width:.3}H", spacing.title()), width, pitch: spacing.pitch(width), thickness: thickest, angle_deg: 90.0 });
    }
    let thickness = TRAPEZOID_THICKNESSES[TRAPEZOID_THICKNESSES.len() - 1];
    for angle_deg in [ANGLES[0], ANGLES[ANGLES.len() - 1]] {
        let width = trapezoid_bottom(MEAN_WIDTH, thickness, angle_deg);
        checks.push(Check { title: format!("trapezoids, T = {thickness}H, {angle_deg} degrees"), width, pitch: 2.0 * MEAN_WIDTH, thickness, angle_deg });
    }
    checks
}

fn check_jobs(checks: &[Check], count: usize, stack: &Stack) -> Result<Vec<Job>> {
    checks
        .iter()
        .map(|check| array_section(check.width * HEIGHT, check.pitch * HEIGHT, check.thickness * HEIGHT, check.angle_deg, count, stack).map(Job::default_mesh))
        .collect()
}

fn trapezoid_job(thickness: f64, angle_deg: f64, count: usize, halvings: u32, stack: &Stack) -> Result<Job> {
    let section = array_section(trapezoid_bottom(MEAN_WIDTH, thickness, angle_deg) * HEIGHT, 2.0 * MEAN_WIDTH * HEIGHT, thickness * HEIGHT, angle_deg, count, stack)?;
    Ok(Job { section, halvings })
}

/// The sweeps, the trapezoids and the trapezoids on the halved mesh, in that order.
fn array_jobs(count: usize, stack: &Stack) -> Result<Vec<Job>> {
    let mut jobs = Vec::new();
    for family in families() {
        for width in &family.widths {
            jobs.push(Job::default_mesh(array_section(width * HEIGHT, family.spacing.pitch(*width) * HEIGHT, family.thickness * HEIGHT, 90.0, count, stack)?));
        }
    }
    for thickness in TRAPEZOID_THICKNESSES {
        for angle in ANGLES {
            jobs.push(trapezoid_job(thickness, angle, count, 0, stack)?);
        }
    }
    for thickness in TRAPEZOID_THICKNESSES {
        for angle in MESH_CHECK_ANGLES {
            jobs.push(trapezoid_job(thickness, angle, count, 1, stack)?);
        }
    }
    Ok(jobs)
}

struct ArrayRuns {
    families: Vec<Family>,
    trapezoids: Vec<Trapezoids>,
    /// per trapezoid thickness, the centre line at each angle of the mesh check
    halved: Vec<Vec<Centre>>,
}

fn array_results(jobs: &[Job], matrices: &[CapMatrix]) -> Result<ArrayRuns> {
    let mut results = jobs.iter().zip(matrices).map(|(job, matrix)| centre(matrix, &job.section));
    let mut next = || results.next().context("fewer results than jobs")?;
    let mut families = families();
    for family in &mut families {
        for _ in 0..family.widths.len() {
            family.centres.push(next()?);
        }
    }
    let mut trapezoids = Vec::new();
    for thickness in TRAPEZOID_THICKNESSES {
        trapezoids.push(Trapezoids { thickness, centres: (0..ANGLES.len()).map(|_| next()).collect::<Result<_>>()? });
    }
    let halved = TRAPEZOID_THICKNESSES.iter().map(|_| (0..MESH_CHECK_ANGLES.len()).map(|_| next()).collect::<Result<Vec<_>>>()).collect::<Result<_>>()?;
    Ok(ArrayRuns { families, trapezoids, halved })
}

struct Runs {
    widths: Vec<f64>,
    singles: Vec<Single>,
    checks: Vec<Check>,
    /// per check, the centre line's Ct at each count tried
    totals: Vec<Vec<f64>>,
    count: usize,
    settled: bool,
    arrays: ArrayRuns,
}

fn settles(totals: &[Vec<f64>], index: usize) -> bool {
    totals.iter().all(|row| (row[index - 1] - row[index]).abs() / row[index] < COUNT_TOLERANCE)
}

/// Every section in one parallel batch, with the arrays at the first count; they are solved again only when
/// the count check moves past the first count.
fn solve_runs(stack: &Stack) -> Result<Runs> {
    let widths = joined(log_grid(0.1, 10.0, SINGLE_POINTS), &ERROR_WIDTHS);
    let mut jobs = Vec::new();
    for thickness in SINGLE_THICKNESSES {
        for width in &widths {
            jobs.push(Job::default_mesh(single_section(width * HEIGHT, thickness * HEIGHT, HEIGHT, stack)?));
        }
    }
    let checks = checks();
    jobs.extend(check_jobs(&checks, COUNTS[0], stack)?);
    jobs.extend(check_jobs(&checks, COUNTS[1], stack)?);
    let arrays_start = jobs.len();
    jobs.extend(array_jobs(COUNTS[0], stack)?);
    let matrices = solve_jobs(&jobs, stack)?;

    let single_count = SINGLE_THICKNESSES.len() * widths.len();
    let singles = SINGLE_THICKNESSES
        .iter()
        .enumerate()
        .map(|(number, thickness)| Single {
            thickness: *thickness,
            widths: widths.clone(),
            values: matrices[number * widths.len()..(number + 1) * widths.len()].iter().map(|matrix| normalised(matrix.ground[0])).collect(),
        })
        .collect();
    let mut totals: Vec<Vec<f64>> = vec![Vec::new(); checks.len()];
    for tried in 0..2 {
        for (index, row) in totals.iter_mut().enumerate() {
            let at = single_count + tried * checks.len() + index;
            row.push(centre(&matrices[at], &jobs[at].section)?.total);
        }
    }
    let mut settled = settles(&totals, 1).then_some(0);
    for index in 2..COUNTS.len() {
        if settled.is_some() {
            break;
        }
        let extra = check_jobs(&checks, COUNTS[index], stack)?;
        for ((row, matrix), job) in totals.iter_mut().zip(solve_jobs(&extra, stack)?).zip(&extra) {
            row.push(centre(&matrix, &job.section)?.total);
        }
        if settles(&totals, index) {
            settled = Some(index - 1);
        }
    }
    let count = COUNTS[settled.unwrap_or(COUNTS.len() - 1)];
    let arrays = if count == COUNTS[0] {
        array_results(&jobs[arrays_start..], &matrices[arrays_start..])?
    } else {
        let jobs = array_jobs(count, stack)?;
        array_results(&jobs, &solve_jobs(&jobs, stack)?)?
    };
    Ok(Runs { widths, singles, checks, totals, count, settled: settled.is_some(), arrays })
}

/// Writes doc/claims.md and the plots under build/claims: the letter's Figs. 1, 3 and 4 recomputed with anrc.
pub fn study(commit: &str) -> Result<()> {
    let (figures, notes) = read_figures(Path::new(FIGURES_PATH))?;
    let stack = Stack::uniform(PERMITTIVITY)?;
    let plots = Path::new(PLOT_DIR);
    let mut claims: Vec<[String; 4]> = Vec::new();
    let mut body = String::new();

    let Runs { widths, singles, checks, totals, count, settled, arrays } = solve_runs(&stack)?;
    let ArrayRuns { families, trapezoids, halved } = arrays;

    // single line
    let colours = [plot::BLUE, plot::RED, plot::GREEN];
    let mut series = vec![Series { points: widths.iter().map(|width| (*width, parallel_plate(*width, 1.0))).collect(), colour: plot::GREY, stroke: Stroke::Solid, markers: false }];
    for (single, colour) in singles.iter().zip(colours) {
        series.push(Series { points: widths.iter().copied().zip(single.values.iter().copied()).collect(), colour, stroke: Stroke::Solid, markers: true });
        series.push(Series { points: widths.iter().map(|width| (*width, closed_form_logarithm(*width, single.thickness, 1.0))).collect(), colour, stroke: Stroke::Dashed, markers: false });
        series.push(Series { points: widths.iter().map(|width| (*width, closed_form_power(*width, single.thickness, 1.0))).collect(), colour, stroke: Stroke::Dotted, markers: false });
    }
    plot::write(&plots.join("single_line.png"), &Plot { log_x: true, log_y: true, series })?;

    let _ = writeln!(
        body,
        "## Single line over the ground plane (letter, Fig. 1)\n\nA lone line of width W and thickness T stands at height H over the ground plane. The table gives Cg/ε from anrc beside the parallel-plate value W/H and the two closed forms of the lecture notes (Fringing and Area Capacitances), read as\n\n- C/ε = (W - T/2)/H + 2π / ln(1 + 2H/T + sqrt((2H/T)(2H/T + 2))), the logarithmic form, and\n- C/ε = W/H + 0.77 + 1.06 (W/H)^0.25 + 1.06 (T/H)^0.5, the power form.\n\nThe plot build/claims/single_line.png draws C/ε against W/H on logarithmic axes: anrc with markers, the logarithmic form dashed, the power form dotted, in blue, red and green for T/H = 0.5, 1 and 2, and the parallel plate in grey.\n"
    );
    let mut header = String::from("| W/H | parallel plate |");
    let mut rule = String::from("|---|---|");
    for thickness in SINGLE_THICKNESSES {
        let _ = write!(header, " anrc T/H = {thickness} | log. | power |");
        rule.push_str("---|---|---|");
    }
    let _ = writeln!(body, "{header}\n{rule}");
    for (index, width) in widths.iter().enumerate() {
        let _ = write!(body, "| {width:.3} | {:.3} |", parallel_plate(*width, 1.0));
        for single in &singles {
            let _ = write!(body, " {:.3} | {:.3} | {:.3} |", single.values[index], closed_form_logarithm(*width, single.thickness, 1.0), closed_form_power(*width, single.thickness, 1.0));
        }
        body.push('\n');
    }

    // parallel-plate error
    let _ = writeln!(
        body,
        "\nThe parallel-plate error is given two ways. Taken against anrc, as (parallel plate - anrc)/anrc, it is negative and can never pass -100%, which it approaches as W shrinks. Taken against the parallel-plate value, as (anrc - parallel plate)/parallel plate, it grows without bound as W shrinks.\n\n| W/H | {} | {} |\n|---|{}{}",
        SINGLE_THICKNESSES.iter().map(|thickness| format!("against anrc, T/H = {thickness} (%)")).collect::<Vec<_>>().join(" | "),
        SINGLE_THICKNESSES.iter().map(|thickness| format!("against plate, T/H = {thickness} (%)")).collect::<Vec<_>>().join(" | "),
        "---|".repeat(SINGLE_THICKNESSES.len()),
        "---|".repeat(SINGLE_THICKNESSES.len()),
    );
    for width in ERROR_WIDTHS {
        let _ = write!(body, "| {width} |");
        for single in &singles {
            let _ = write!(body, " {:+.1} |", pct(parallel_plate(width, 1.0), single.at(width)?));
        }
        for single in &singles {
            let _ = write!(body, " {:+.0} |", pct(single.at(width)?, parallel_plate(width, 1.0)));
        }
        body.push('\n');
    }
    let crossings: Vec<Option<f64>> = singles.iter().map(|single| crossing(&single.plate_excess(), 1.0)).collect();
    let _ = writeln!(
        body,
        "\nThe error against the plate value passes 100% (anrc at twice the parallel plate) below W/H = {}, interpolated in ln W.\n",
        list(&singles
            .iter()
            .zip(&crossings)
            .map(|(single, crossed)| format!("{} for T/H = {}", crossed.map(|width| format!("{width:.2}")).unwrap_or_else(|| "none on the grid".to_string()), single.thickness))
            .collect::<Vec<_>>())
    );
    let below: Vec<(f64, f64, f64)> = singles
        .iter()
        .flat_map(|single| single.plate_excess().into_iter().filter(|(width, _)| *width < 1.0 - 1e-9).map(move |(width, excess)| (single.thickness, width, excess)))
        .collect();
    let least_below = below.iter().map(|(_, _, excess)| *excess).fold(f64::INFINITY, f64::min);
    let at_half: Vec<String> = singles.iter().map(|single| Ok(format!("{:+.0}%", pct(single.at(0.5)?, parallel_plate(0.5, 1.0))))).collect::<Result<_>>()?;
    let against_anrc: Vec<String> = singles.iter().map(|single| Ok(format!("{:+.0}%", pct(parallel_plate(0.5, 1.0), single.at(0.5)?)))).collect::<Result<_>>()?;
    claims.push([
        "Fig. 1, parallel plate".to_string(),
        "The parallel-plate formula errs by as much as a few hundred percent when W is below H.".to_string(),
        format!(
            "At W/H = 0.5 anrc lies {} above the plate value for T/H = 0.5, 1 and 2, and the excess passes 100% below W/H = {}. Taken against anrc, the same error is {} at W/H = 0.5 and is bounded by -100%, so no width makes its magnitude exceed 100%.",
            list(&at_half),
            list(&crossings.iter().map(|crossed| crossed.map(|width| format!("{width:.2}")).unwrap_or_else(|| "none".to_string())).collect::<Vec<_>>()),
            list(&against_anrc)
        ),
        format!(
            "{} The letter's size of error is the excess over the plate value, which is at least {:.0}% at every width below H.",
            verdict(least_below > 1.0),
            100.0 * least_below
        ),
    ]);

    // closed forms
    let _ = writeln!(body, "The closed forms against anrc, as (closed form - anrc)/anrc in percent:\n\n| W/H | {} |\n|---|{}", SINGLE_THICKNESSES.iter().map(|thickness| format!("log., T/H = {thickness} | power, T/H = {thickness}")).collect::<Vec<_>>().join(" | "), "---|---|".repeat(SINGLE_THICKNESSES.len()));
    let mut worst_logarithm: f64 = 0.0;
    let mut worst_power: f64 = 0.0;
    for width in FORMULA_WIDTHS {
        let _ = write!(body, "| {width} |");
        for single in &singles {
            let reference = single.at(width)?;
            let logarithm = pct(closed_form_logarithm(width, single.thickness, 1.0), reference);
            let power = pct(closed_form_power(width, single.thickness, 1.0), reference);
            if width >= 0.5 {
                worst_logarithm = worst_logarithm.max(logarithm.abs());
                worst_power = worst_power.max(power.abs());
            }
            let _ = write!(body, " {logarithm:+.1} | {power:+.1} |");
        }
        body.push('\n');
    }
    let _ = writeln!(
        body,
        "\nFrom W/H = 0.5 up, the logarithmic form is within {worst_logarithm:.1}% of anrc and the power form within {worst_power:.1}%. The logarithmic form's area term W - T/2 turns negative when W is below T/2, which is where it fails.\n"
    );

    // periodic lines, array size
    let spacings = spacings();
    let thickest = ARRAY_THICKNESSES[ARRAY_THICKNESSES.len() - 1];
    let trapezoid_thickest = TRAPEZOID_THICKNESSES[TRAPEZOID_THICKNESSES.len() - 1];
    let tried = &COUNTS[..totals[0].len()];

    let _ = writeln!(
        body,
        "## Periodic lines (letter, Fig. 3)\n\nOdd arrays of N equal lines at height H stand in for the letter's periodic lines, and the values are those of the centre line: Cg, Cc to one neighbour and Ct, as C/ε. N is the smallest count from which adding two lines moves the centre line's Ct by less than {:.1}%, here N = {count}. It is tried at the narrow end of every sweep, where the outer lines stand closest to the centre line in multiples of H, and at both ends of the trapezoids.\n",
        100.0 * COUNT_TOLERANCE
    );
    let _ = writeln!(body, "| Section | {} |\n|---|{}", tried.iter().map(|count| format!("Ct, N = {count}")).collect::<Vec<_>>().join(" | "), "---|".repeat(tried.len()));
    for (check, row) in checks.iter().zip(&totals) {
        let _ = writeln!(body, "| {} | {} |", check.title, row.iter().map(|total| format!("{total:.4}")).collect::<Vec<_>>().join(" | "));
    }
    if !settled {
        let _ = writeln!(body, "\nNo count tried settled to {:.1}%, so the largest, N = {count}, is used.", 100.0 * COUNT_TOLERANCE);
    }
    body.push('\n');

    // periodic lines, sweeps
    for spacing in &spacings {
        let members: Vec<&Family> = families.iter().filter(|family| family.spacing == *spacing).collect();
        let series = members.iter().flat_map(|family| centre_series(&family.widths, &family.centres, stroke_for(family.thickness, &ARRAY_THICKNESSES))).collect();
        plot::write(&plots.join(spacing.file()), &Plot { log_x: matches!(spacing, Spacing::Ratio(_)), log_y: false, series })?;
    }
    let _ = writeln!(
        body,
        "At a fixed pitch P the width runs from {}P to {}P. In the line-and-space sweeps the spacing is tied to the width (S = W and S = 2W) and the pitch runs from {}H to {}H. The plots under build/claims ({}) draw Cg in blue, Cc in red and Ct in black against W/H, solid for T/H = {thickest} and dashed for T/H = {}.\n",
        PITCH_FRACTIONS[0],
        PITCH_FRACTIONS[PITCH_FRACTIONS.len() - 1],
        LINE_AND_SPACE_PITCHES.0,
        LINE_AND_SPACE_PITCHES.1,
        list(&spacings.iter().map(Spacing::file).collect::<Vec<_>>()),
        ARRAY_THICKNESSES[0]
    );
    for spacing in &spacings {
        let members: Vec<&Family> = families.iter().filter(|family| family.spacing == *spacing).collect();
        let _ = writeln!(
            body,
            "{}, C/ε of the centre line:\n\n| W/H | {} |\n|---|{}",
            spacing.title(),
            members.iter().map(|family| format!("Cg, T/H = {0} | Cc, T/H = {0} | Ct, T/H = {0}", family.thickness)).collect::<Vec<_>>().join(" | "),
            "---|---|---|".repeat(members.len())
        );
        for (index, width) in members[0].widths.iter().enumerate() {
            let _ = write!(body, "| {width:.3} |");
            for family in &members {
                let value = family.centres[index];
                let _ = write!(body, " {:.3} | {:.3} | {:.3} |", value.ground, value.coupling, value.total);
            }
            body.push('\n');
        }
        body.push('\n');
    }
    let _ = writeln!(body, "The minimum of Ct, from a parabola through the lowest point and its neighbours:\n\n| Sweep | T/H | W/H at the minimum | S/H there | Ct there |\n|---|---|---|---|---|");
    for family in &families {
        match family.minimum() {
            Some((width, total)) => {
                let _ = writeln!(body, "| {} | {} | {width:.3} | {:.3} | {total:.3} |", family.spacing.title(), family.thickness, family.spacing.pitch(width) - width);
            }
            None => {
                let _ = writeln!(body, "| {} | {} | none, Ct is lowest at W/H = {:.3} | - | - |", family.spacing.title(), family.thickness, family.widths[family.totals().iter().enumerate().min_by(|a, b| a.1 .1.total_cmp(&b.1 .1)).map(|(index, _)| index).unwrap_or(0)]);
            }
        }
    }
    let _ = writeln!(
        body,
        "\nAt a fixed pitch, widening the lines makes the centre line larger and brings its grounded neighbours closer, and either change can only raise its Ct, so Ct has no minimum against W there. The letter's minimum is therefore read with the spacing tied to the width, as its text has C12 rising with decreasing line-and-space and recommends a 1:1 rule.\n"
    );

    // periodic lines, claims
    let fixed: Vec<&Family> = families.iter().filter(|family| matches!(family.spacing, Spacing::Pitch(_))).collect();
    let tied: Vec<&Family> = families.iter().filter(|family| matches!(family.spacing, Spacing::Ratio(_))).collect();
    let fixed_minima = fixed.iter().filter(|family| family.minimum().is_some()).count();
    let fixed_rising = fixed.iter().all(|family| family.rising());
    let describe_fixed = fixed
        .iter()
        .map(|family| match family.minimum() {
            Some((width, _)) => format!("a minimum at W/H = {width:.2} for {}, T/H = {}", family.spacing.title(), family.thickness),
            None => format!("{:.2} to {:.2} for {}, T/H = {}", family.centres[0].total, family.centres[family.centres.len() - 1].total, family.spacing.title(), family.thickness),
        })
        .collect::<Vec<_>>();
    claims.push([
        "Fig. 3, minimum at a fixed pitch".to_string(),
        "The total capacitance Ct always shows a minimum against the line width.".to_string(),
        if fixed_rising {
            format!("At a fixed pitch, Ct rises with every step of W from {}P to {}P: {}.", PITCH_FRACTIONS[0], PITCH_FRACTIONS[PITCH_FRACTIONS.len() - 1], list(&describe_fixed))
        } else {
            format!("At a fixed pitch, Ct shows {}.", list(&describe_fixed))
        },
        if fixed_minima == fixed.len() {
            "Holds.".to_string()
        } else if fixed_rising {
            "Does not hold at a fixed pitch. Widening any line, the centre one or its grounded neighbours, can only raise the centre line's Ct, so no minimum is possible there.".to_string()
        } else {
            format!("Does not hold: {} of {} fixed-pitch sweeps have a minimum.", fixed_minima, fixed.len())
        },
    ]);
    let tied_minima: Vec<String> = tied
        .iter()
        .map(|family| match family.minimum() {
            Some((width, total)) => format!("W/H = {width:.2} (Ct = {total:.2}) for {}, T/H = {}", family.spacing.title(), family.thickness),
            None => format!("none for {}, T/H = {}", family.spacing.title(), family.thickness),
        })
        .collect();
    let square: Vec<&&Family> = tied.iter().filter(|family| family.spacing == Spacing::Ratio(1.0)).collect();
    let cg_rises = square.iter().all(|family| family.centres.windows(2).all(|pair| pair[1].ground > pair[0].ground));
    let cc_falls = square.iter().all(|family| family.centres.windows(2).all(|pair| pair[1].coupling < pair[0].coupling));
    claims.push([
        "Fig. 3, Cg and Cc as line and space shrink".to_string(),
        "Cg decreases and Cc increases sharply as the line and space decrease together.".to_string(),
        format!(
            "With S = W from {}H down to {}H, Cg falls from {} and Cc rises from {}.",
            LINE_AND_SPACE_PITCHES.1 / 2.0,
            LINE_AND_SPACE_PITCHES.0 / 2.0,
            list(&square.iter().map(|family| format!("{:.2} to {:.2} (T/H = {})", family.centres[family.centres.len() - 1].ground, family.centres[0].ground, family.thickness)).collect::<Vec<_>>()),
            list(&square.iter().map(|family| format!("{:.2} to {:.2} (T/H = {})", family.centres[family.centres.len() - 1].coupling, family.centres[0].coupling, family.thickness)).collect::<Vec<_>>())
        ),
        format!("{}{}", verdict(cg_rises && cc_falls), if cg_rises && cc_falls { " Both move monotonically at every step." } else { " One of them does not move monotonically." }),
    ]);
    claims.push([
        "Fig. 3, minimum with line and space tied".to_string(),
        "Ct shows a minimum, read with the spacing tied to the width.".to_string(),
        format!("Ct has its minimum at {}.", list(&tied_minima)),
        verdict(tied.iter().all(|family| family.minimum().is_some())).to_string(),
    ]);
    let mut thinner = Vec::new();
    let mut thinner_holds = true;
    for spacing in &spacings {
        let members: Vec<&Family> = families.iter().filter(|family| family.spacing == *spacing).collect();
        if let (Some(thin), Some(thick)) = (members[0].minimum(), members[members.len() - 1].minimum()) {
            thinner_holds &= thin.0 < thick.0 && thin.1 < thick.1;
            thinner.push(format!("{} from W/H = {:.2} to {:.2} as T/H goes from {} to {} (Ct {:.2} to {:.2})", spacing.title(), thick.0, thin.0, members[members.len() - 1].thickness, members[0].thickness, thick.1, thin.1));
        }
    }
    claims.push([
        "Fig. 3, thinner lines".to_string(),
        "Thinner lines lower Ct and move its minimum to a smaller width.".to_string(),
        if thinner.is_empty() { "No sweep has minima at both thicknesses.".to_string() } else { format!("The minimum moves {}.", list(&thinner)) },
        verdict(thinner_holds && !thinner.is_empty()).to_string(),
    ]);
    let mut wider = Vec::new();
    let mut wider_holds = true;
    for thickness in ARRAY_THICKNESSES {
        let pick = |ratio: f64| families.iter().find(|family| family.spacing == Spacing::Ratio(ratio) && family.thickness == thickness).and_then(Family::minimum);
        if let (Some(narrow), Some(wide)) = (pick(SPACING_RATIOS[0]), pick(SPACING_RATIOS[SPACING_RATIOS.len() - 1])) {
            wider_holds &= wide.0 < narrow.0 && wide.1 < narrow.1;
            wider.push(format!("from W/H = {:.2} to {:.2} at T/H = {thickness} (Ct {:.2} to {:.2})", narrow.0, wide.0, narrow.1, wide.1));
        }
    }
    let pitch_lower = ARRAY_THICKNESSES.iter().all(|thickness| {
        let pick = |pitch: f64| families.iter().find(|family| family.spacing == Spacing::Pitch(pitch) && family.thickness == *thickness);
        match (pick(PITCHES[0]), pick(PITCHES[PITCHES.len() - 1])) {
            (Some(narrow), Some(wide)) => narrow.widths.iter().zip(&narrow.centres).all(|(width, centre)| {
                wide.widths.iter().position(|candidate| (candidate - width).abs() < 1e-9).map_or(true, |index| wide.centres[index].total < centre.total)
            }),
            _ => true,
        }
    });
    claims.push([
        "Fig. 3, wider spacing".to_string(),
        "Wider spacing lowers Ct and moves its minimum to a smaller width.".to_string(),
        format!(
            "Going from S = W to S = 2W moves the minimum {}. At a fixed width, the pitch of {}H gives {} Ct than {}H.",
            if wider.is_empty() { "nowhere, for want of minima".to_string() } else { list(&wider) },
            PITCHES[PITCHES.len() - 1],
            if pitch_lower { "a lower" } else { "not always a lower" },
            PITCHES[0]
        ),
        verdict(wider_holds && !wider.is_empty() && pitch_lower).to_string(),
    ]);

    // trapezoids
    let series = trapezoids.iter().flat_map(|set| centre_series(&ANGLES, &set.centres, stroke_for(set.thickness, &TRAPEZOID_THICKNESSES))).collect();
    plot::write(&plots.join("trapezoid.png"), &Plot { log_x: false, log_y: false, series })?;

    let _ = writeln!(
        body,
        "## Trapezoidal lines (letter, Fig. 4)\n\nEvery line is a symmetric trapezoid of mean width {MEAN_WIDTH}H at a pitch of {}H, which is 1:1 line and space, and the base angle θ is varied with the thickness fixed, so that the area stays at {MEAN_WIDTH}H times T. Below 90 degrees the wide edge is at the bottom. The bottom width is W + T/tan θ and the top width W - T/tan θ, so the narrowest gap is W - T/|tan θ|. The plot build/claims/trapezoid.png draws Cg in blue, Cc in red and Ct in black against θ in degrees, solid for T/H = {trapezoid_thickest} and dashed for T/H = {}.\n",
        2.0 * MEAN_WIDTH,
        TRAPEZOID_THICKNESSES[0]
    );
    let _ = writeln!(
        body,
        "| θ (degrees) | {} |\n|---|{}",
        trapezoids.iter().map(|set| format!("bottom W/H, T/H = {0} | Cg, T/H = {0} | Cc, T/H = {0} | Ct, T/H = {0}", set.thickness)).collect::<Vec<_>>().join(" | "),
        "---|---|---|---|".repeat(trapezoids.len())
    );
    for (index, angle) in ANGLES.iter().enumerate() {
        let _ = write!(body, "| {angle} |");
        for set in &trapezoids {
            let value = set.centres[index];
            let _ = write!(body, " {:.3} | {:.4} | {:.4} | {:.4} |", trapezoid_bottom(MEAN_WIDTH, set.thickness, *angle), value.ground, value.coupling, value.total);
        }
        body.push('\n');
    }
    let spread = |values: &[f64]| {
        let (low, high) = (values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max));
        (high - low) / (0.5 * (high + low))
    };
    let within_narrow: Vec<usize> = (0..ANGLES.len()).filter(|index| ANGLES[*index] >= NARROW_ANGLES.0 && ANGLES[*index] <= NARROW_ANGLES.1).collect();
    let rectangle = position(&ANGLES, 90.0)?;
    let _ = writeln!(
        body,
        "\n| T/H | Cg spread | Cg spread, {} to {} degrees | Cc spread | Ct spread | θ of least Cc | vertex of Cc | θ of least Ct | vertex of Ct |\n|---|---|---|---|---|---|---|---|---|",
        NARROW_ANGLES.0, NARROW_ANGLES.1
    );
    let mut cg_spreads = Vec::new();
    let mut cg_narrow = Vec::new();
    let mut cc_spreads = Vec::new();
    let mut cg_falls = true;
    let mut cc_least = Vec::new();
    let mut ct_least = Vec::new();
    for set in &trapezoids {
        let grounds: Vec<f64> = set.centres.iter().map(|centre| centre.ground).collect();
        let couplings: Vec<f64> = set.centres.iter().map(|centre| centre.coupling).collect();
        let totals: Vec<f64> = set.centres.iter().map(|centre| centre.total).collect();
        let narrow: Vec<f64> = within_narrow.iter().map(|index| grounds[*index]).collect();
        cg_falls &= grounds.windows(2).all(|pair| pair[1] < pair[0]);
        let (cc, ct) = (Least::of(&couplings, rectangle), Least::of(&totals, rectangle));
        let _ = writeln!(
            body,
            "| {} | {:.2}% | {:.2}% | {:.2}% | {:.2}% | {} | {} | {} | {} |",
            set.thickness,
            100.0 * spread(&grounds),
            100.0 * spread(&narrow),
            100.0 * spread(&couplings),
            100.0 * spread(&totals),
            cc.angle,
            cc.vertex_text(),
            ct.angle,
            ct.vertex_text()
        );
        cg_spreads.push(spread(&grounds));
        cg_narrow.push(spread(&narrow));
        cc_spreads.push(spread(&couplings));
        cc_least.push(cc);
        ct_least.push(ct);
    }
    let _ = writeln!(
        body,
        "\nA spread is (largest - smallest) over their mean, across θ from {} to {} degrees unless a narrower range is named. Cg is read as nearly unchanged when its spread is below {:.0}%. The vertex is that of a parabola through the least value and its neighbours, and a minimum within {NEAR_ANGLE} degrees of 90 is reported as nearly at the rectangle.\n",
        ANGLES[0],
        ANGLES[ANGLES.len() - 1],
        100.0 * FLAT_SPREAD
    );

    // staircase check
    let _ = writeln!(
        body,
        "A sloped side is drawn as a staircase on the mesh while the rectangle's sides lie on mesh lines, so the angles next to 90 degrees are solved again with every mesh step halved:\n\n| θ (degrees) | T/H | Cc | Cc, halved | Ct | Ct, halved |\n|---|---|---|---|---|---|"
    );
    let mut halved_least = Vec::new();
    for (set, rows) in trapezoids.iter().zip(&halved) {
        for (angle, fine) in MESH_CHECK_ANGLES.iter().zip(rows) {
            let coarse = set.centres[position(&ANGLES, *angle)?];
            let _ = writeln!(body, "| {angle} | {} | {:.4} | {:.4} | {:.4} | {:.4} |", set.thickness, coarse.coupling, fine.coupling, coarse.total, fine.total);
        }
        let lowest = |values: Vec<f64>| MESH_CHECK_ANGLES[(0..values.len()).min_by(|first, second| values[*first].total_cmp(&values[*second])).unwrap_or(0)];
        halved_least.push((lowest(rows.iter().map(|centre| centre.coupling).collect()), lowest(rows.iter().map(|centre| centre.total).collect())));
    }
    let _ = writeln!(
        body,
        "\nOf these three angles, the halved mesh gives the least Cc at {} and the least Ct at {} degrees, for T/H = {}.\n",
        list(&halved_least.iter().map(|(cc, _)| format!("{cc}")).collect::<Vec<_>>()),
        list(&halved_least.iter().map(|(_, ct)| format!("{ct}")).collect::<Vec<_>>()),
        list(&trapezoids.iter().map(|set| format!("{}", set.thickness)).collect::<Vec<_>>())
    );

    let flat = cg_spreads.iter().all(|spread| *spread < FLAT_SPREAD);
    let flat_narrow = cg_narrow.iter().all(|spread| *spread < FLAT_SPREAD);
    let by_thickness = |values: &[f64]| list(&trapezoids.iter().zip(values).map(|(set, value)| format!("{:.1}% at T/H = {}", 100.0 * value, set.thickness)).collect::<Vec<_>>());
    claims.push([
        "Fig. 4, Cg over θ".to_string(),
        "The grounding capacitance Cg is virtually unchanged as θ varies at constant area.".to_string(),
        format!(
            "From {} to {} degrees Cg {}spreads by {}, against {} for Cc. From {} to {} degrees it spreads by {}.",
            ANGLES[0],
            ANGLES[ANGLES.len() - 1],
            if cg_falls { "falls at every step of θ and " } else { "" },
            by_thickness(&cg_spreads),
            by_thickness(&cc_spreads),
            NARROW_ANGLES.0,
            NARROW_ANGLES.1,
            by_thickness(&cg_narrow)
        ),
        if flat {
            "Holds.".to_string()
        } else if flat_narrow {
            format!("Does not hold from {} to {} degrees. It holds from {} to {} degrees, where Cg moves by less than {:.0}%.", ANGLES[0], ANGLES[ANGLES.len() - 1], NARROW_ANGLES.0, NARROW_ANGLES.1, 100.0 * FLAT_SPREAD)
        } else {
            "Does not hold.".to_string()
        },
    ]);
    let measured = |name: &str, leasts: &[Least], halved: Vec<f64>| {
        let parts: Vec<String> = leasts
            .iter()
            .zip(&trapezoids)
            .zip(halved)
            .map(|((least, set), fine)| {
                let below = if least.angle == 90.0 { String::new() } else { format!(", {:.2}% below the rectangle", 100.0 * least.below_rectangle) };
                let mesh = if fine == least.angle { "the same on the halved mesh".to_string() } else { format!("{fine} degrees on the halved mesh") };
                format!("{} degrees at T/H = {} (vertex {}{below}, {mesh})", least.angle, set.thickness, least.vertex_text())
            })
            .collect();
        format!("{name} is least at {}.", list(&parts))
    };
    let cc_text = measured("Cc", &cc_least, halved_least.iter().map(|(cc, _)| *cc).collect());
    let ct_text = measured("Ct", &ct_least, halved_least.iter().map(|(_, ct)| *ct).collect());
    claims.push(["Fig. 4, Cc at the rectangle".to_string(), "The coupling capacitance Cc is least when the section is rectangular.".to_string(), cc_text, rectangle_verdict(&cc_least, false)]);
    claims.push([
        "Fig. 4, Ct at the rectangle".to_string(),
        "The total capacitance Ct is least when the section is rectangular.".to_string(),
        ct_text,
        rectangle_verdict(&ct_least, cg_falls && ct_least.iter().any(|least| least.vertex.is_some_and(|angle| angle > 90.0))),
    ]);
    let sharing = charge_sharing()?;
    claims.push([
        "Capacitance Crosstalk, charge sharing".to_string(),
        "The lecture notes estimate the crosstalk as ΔV = Cxy/(Cx + Cxy) V.".to_string(),
        sharing.measured,
        sharing.verdict,
    ]);

    // document
    let mut text = String::from("# Letter and lecture claims\n\n");
    let _ = writeln!(
        text,
        "This file is generated by `target/release/anrc study claims` at commit {commit}. It is not to be edited by hand. Edit the generator instead.\n\nThe claims of R. L. M. Dang and N. Shigyo, \"Coupling Capacitances for Two-Dimensional Wires\" (the letter), and of the \"Interconnect Modeling\" lecture notes are recomputed here with anrc and reported, never gated. Every run uses a one-band dielectric of ε_r = {PERMITTIVITY} over the ground plane, as the letter's figures do, with the lines at H = {HEIGHT} um and every dimension in multiples of H. Capacitances per unit length are given as C/ε = C/(ε0 ε_r), which is dimensionless in two dimensions. The default mesh and the default region of 32H are used throughout.\n"
    );
    text.push_str("| Claim | The letter says | anrc measured | Verdict |\n|---|---|---|---|\n");
    for [claim, said, measured, agreement] in &claims {
        let _ = writeln!(text, "| {claim} | {said} | {measured} | {agreement} |");
    }
    text.push('\n');
    text.push_str(&body);
    text.push_str(&fastcap_section(&figures, &notes));
    text.push_str(&sharing.section);

    let temporary = format!("{DOC_PATH}.partial");
    std::fs::write(&temporary, text).with_context(|| format!("cannot write {temporary}"))?;
    std::fs::rename(&temporary, DOC_PATH).with_context(|| format!("cannot move {temporary} to {DOC_PATH}"))?;
    eprintln!("# wrote {DOC_PATH} and the plots under {PLOT_DIR} for commit {commit}");
    Ok(())
}

/// the charge-sharing claim against the glitch sample's peaks
struct Sharing {
    measured: String,
    verdict: String,
    section: String,
}

/// estimate beside the glitch bench's peaks
fn charge_sharing() -> Result<Sharing> {
    use crate::glitch::study::{parse_table, CONFIG};
    let mut corners = Vec::new();
    for (path, text) in crate::study::signoff_tables(CONFIG, "glitch", "glitch", &crate::corner::CORNERS)? {
        corners.push(parse_table(&path, &text)?.into_iter().filter(|row| row.ran()).collect::<Vec<_>>());
    }
    sharing_text(&corners)
}

fn sharing_text(corners: &[Vec<crate::glitch::study::Row>]) -> Result<Sharing> {
    let first = corners.first().filter(|rows| !rows.is_empty()).context("the glitch bench gave no case")?;
    let mut section = String::from("## Charge sharing\n\n");
    let _ = writeln!(
        section,
        "The lecture notes (Capacitance Crosstalk) estimate the glitch on a victim whose aggressors switch as ΔV = Cxy/(Cx + Cxy) V, with Cxy the coupling to the switching aggressors, Cx the victim's ground capacitance with the receiver's input capacitance at its quiet point, and V the aggressor swing, the corner's supply. The estimate has no term for the driver that holds the victim, so it can only bound the peak from above. The table sets it beside the glitch peak at the receiver's input, from ngspice and from anrc on the same reduced deck, for every case of the glitch bench's sample and both victim states, as `signoff sim {} glitch --corner C` printed them when this file was made. Peaks and estimates are in mV, and the ratio is ngspice's peak over the estimate.\n",
        crate::glitch::study::CONFIG
    );
    let mut header = String::from("| Case | Held |");
    let mut rule = String::from("|---|---|");
    for rows in corners {
        let corner = rows.first().map_or("-", |row| row.corner.as_str());
        let _ = write!(header, " estimate {corner} | ngspice {corner} | anrc {corner} | ratio {corner} |");
        rule.push_str("---|---|---|---|");
    }
    let _ = writeln!(section, "{header}\n{rule}");
    let mut ratios: Vec<(f64, String)> = Vec::new();
    for (index, row) in first.iter().enumerate() {
        let _ = write!(section, "| {} | {} |", row.case, row.state);
        for rows in corners {
            let other = rows.get(index).filter(|other| other.case == row.case && other.state == row.state).with_context(|| format!("case {} held {} is missing at a corner", row.case, row.state))?;
            let (Some(estimate), Some(ngspice), Some(anrc)) = (other.charge_sharing_mv, other.peak_ngspice_mv, other.peak_anrc_mv) else {
                bail!("case {} held {} at {} lacks a peak or its estimate", row.case, row.state, other.corner);
            };
            let ratio = ngspice / estimate;
            ratios.push((ratio, format!("{} held {} at {}", row.case, row.state, other.corner)));
            let _ = write!(section, " {estimate:.1} | {ngspice:.1} | {anrc:.1} | {ratio:.3} |");
        }
        section.push('\n');
    }
    section.push('\n');

    let least = ratios.iter().min_by(|a, b| a.0.total_cmp(&b.0)).context("no ratio")?;
    let most = ratios.iter().max_by(|a, b| a.0.total_cmp(&b.0)).context("no ratio")?;
    let measured = format!(
        "Over {} runs of the glitch sample (both victim states at tt, ss and ff), ngspice's peak lies between {:.1}% ({}) and {:.1}% ({}) of the estimate.",
        ratios.len(),
        least.0 * 1e2,
        least.1,
        most.0 * 1e2,
        most.1
    );
    let verdict = if most.0 <= 1.0 {
        "Holds as an upper bound only. No peak exceeds the estimate, but a victim held by its driver stays well below it, so the estimate is close only for a weakly held victim under fast aggressors.".to_string()
    } else {
        format!("Does not hold as a bound: the peak of {} exceeds the estimate by {:.1}%.", most.1, (most.0 - 1.0) * 1e2)
    };
    Ok(Sharing { measured, verdict, section })
}
