use crate::cache;
use crate::corner::Corner;
use crate::field::matrix::CapMatrix;
use crate::field::section::{Section, SectionInput};
use crate::field::{self, fit, Options};
use crate::kit::{Kit, DEFAULT_KIT};
use crate::magic;
use crate::report;
use crate::sample::{Geometry, Sample, SAMPLE_PATH};
use crate::stack::ratio::Ratios;
use crate::stack::Stack;
use crate::support::{self, Support};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;
use std::fmt::Write;
use std::path::Path;

/// One section of the sample, solved by anrc and extracted by Magic (aF/um).
#[derive(Clone, Debug)]
pub struct Comparison {
    pub geometry: Geometry,
    pub cg: f64,
    pub cc: Option<f64>,
    pub magic_cg: f64,
    pub magic_cc: Option<f64>,
    pub balance_ppm: f64,
    pub asymmetry_ppm: f64,
}

impl Comparison {
    pub fn ground_error_pct(&self) -> f64 {
        100.0 * (self.cg - self.magic_cg) / self.magic_cg
    }

    pub fn coupling_error_pct(&self) -> Option<f64> {
        Some(100.0 * (self.cc? - self.magic_cc?) / self.magic_cc?)
    }
}

/// Median of the absolute values; an empty or undecided set is an error.
pub fn median_abs(what: &str, values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("{what}: no values, so there is no median");
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        bail!("{what}: the value {value} is not a number");
    }
    let mut sorted: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Largest value; an empty or undecided set is an error.
pub fn worst(what: &str, values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("{what}: no values, so there is no worst");
    }
    if let Some(value) = values.iter().find(|value| value.is_nan()) {
        bail!("{what}: the value {value} is not a number");
    }
    Ok(values.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

/// A section of the sample solved on the nominal stack.
pub struct Solved {
    pub geometry: Geometry,
    pub section: Section,
    pub matrix: CapMatrix,
}

/// Every section of the sample, in the sample's order.
pub fn sections(stack: &Stack, sample: &Sample) -> Result<Vec<Geometry>> {
    let mut sections = Vec::new();
    for layer in &sample.layers {
        let rules = stack.layer(layer).with_context(|| format!("{SAMPLE_PATH}: layer {layer}"))?;
        sections.extend(sample.sections(layer, rules.min_width, rules.min_spacing));
    }
    Ok(sections)
}

/// The nominal matrix of every section, once for all corners.
pub fn solve(stack: &Stack, sections: &[Geometry]) -> Result<Vec<Solved>> {
    sections
        .par_iter()
        .map(|geometry| -> Result<Solved> {
            let label = geometry.label();
            let section = SectionInput::from_geometry(geometry).build(&label, stack)?;
            let matrix = field::capacitance(&section, stack, &Options::default()).with_context(|| format!("field on {label}"))?;
            Ok(Solved { geometry: geometry.clone(), section, matrix })
        })
        .collect()
}

/// The solved sections at one corner against Magic in the corner's variant.
pub fn compare(kit: &Kit, ratios: &Ratios, solved: &[Solved], lengths_um: [f64; 2]) -> Result<Vec<Comparison>> {
    solved
        .par_iter()
        .map(|solved| -> Result<Comparison> {
            let geometry = &solved.geometry;
            let label = geometry.label();
            let reference = magic::extract(kit, ratios.variant, geometry, lengths_um).with_context(|| format!("magic on {label}"))?;
            let scaled = ratios.scale(&solved.section, &solved.matrix).with_context(|| format!("{label} in variant {}", ratios.variant.label()))?;
            let victim = geometry.victim();
            let cc = geometry.neighbour().map(|neighbour| scaled.coupling[victim][neighbour]);
            if cc.is_some() != reference.cc.is_some() {
                bail!("{label}: anrc and Magic disagree on whether the section has a neighbour");
            }
            Ok(Comparison {
                geometry: geometry.clone(),
                cg: scaled.ground[victim],
                cc,
                magic_cg: reference.cg,
                magic_cc: reference.cc,
                balance_ppm: solved.matrix.worst_balance_ppm(),
                asymmetry_ppm: solved.matrix.asymmetry_ppm(),
            })
        })
        .collect()
}

/// Medians of the absolute Cc and Cg errors of every layer, in the sample's layer order (%).
pub fn medians(layers: &[String], comparisons: &[Comparison]) -> Result<Vec<(String, f64, f64)>> {
    let mut medians = Vec::new();
    for layer in layers {
        let on_layer: Vec<&Comparison> = comparisons.iter().filter(|comparison| &comparison.geometry.layer == layer).collect();
        let coupling: Vec<f64> = on_layer.iter().filter_map(|comparison| comparison.coupling_error_pct()).collect();
        let ground: Vec<f64> = on_layer.iter().map(|comparison| comparison.ground_error_pct()).collect();
        medians.push((layer.clone(), median_abs(&format!("Cc errors of {layer}"), &coupling)?, median_abs(&format!("Cg errors of {layer}"), &ground)?));
    }
    Ok(medians)
}

/// The bench's figures: medians of the supported layers only, then the worst balance and asymmetry.
pub fn figures(medians: &[(String, f64, f64)], supported: &[&str], comparisons: &[Comparison]) -> Result<Vec<(String, f64)>> {
    let mut figures = Vec::new();
    for (layer, coupling, ground) in medians {
        if supported.contains(&layer.as_str()) {
            figures.push((format!("coupling_median_pct_{layer}"), *coupling));
            figures.push((format!("ground_median_pct_{layer}"), *ground));
        }
    }
    let balances: Vec<f64> = comparisons.iter().map(|comparison| comparison.balance_ppm).collect();
    let asymmetries: Vec<f64> = comparisons.iter().map(|comparison| comparison.asymmetry_ppm).collect();
    figures.push(("worst_balance_ppm".to_string(), worst("balance", &balances)?));
    figures.push(("worst_asymmetry_ppm".to_string(), worst("asymmetry", &asymmetries)?));
    Ok(figures)
}

pub fn csv(corner: &Corner, comparisons: &[Comparison]) -> String {
    let mut text = String::from("corner,layer,lines,width_um,spacing_um,cg_anrc,cg_magic,cg_error_pct,cc_anrc,cc_magic,cc_error_pct,balance_ppm,asymmetry_ppm\n");
    let blank = |value: Option<f64>| value.map(|value| format!("{value:.4}")).unwrap_or_default();
    for comparison in comparisons {
        let geometry = &comparison.geometry;
        let _ = writeln!(
            text,
            "{},{},{},{:.3},{},{:.4},{:.4},{:.3},{},{},{},{:.3e},{:.3e}",
            corner.name,
            geometry.layer,
            geometry.lines,
            geometry.width,
            geometry.spacing.map(|spacing| format!("{spacing:.3}")).unwrap_or_default(),
            comparison.cg,
            comparison.magic_cg,
            comparison.ground_error_pct(),
            blank(comparison.cc),
            blank(comparison.magic_cc),
            comparison.coupling_error_pct().map(|error| format!("{error:.3}")).unwrap_or_default(),
            comparison.balance_ppm,
            comparison.asymmetry_ppm,
        );
    }
    text
}

/// One corner of the sample: its comparisons and the medians of every layer.
pub struct CornerRun {
    pub corner: Corner,
    pub comparisons: Vec<Comparison>,
    pub medians: Vec<(String, f64, f64)>,
}

/// Solves the sample once on the nominal stack and compares it with Magic at each corner.
pub fn run_sample(kit: &Kit, sample: &Sample, corners: &[Corner]) -> Result<Vec<CornerRun>> {
    let stack = fit::fitted(kit)?;
    let solved = solve(&stack, &sections(&stack, sample)?)?;
    let mut runs = Vec::new();
    for corner in corners {
        let ratios = Ratios::read(kit, corner.variant)?;
        let comparisons = compare(kit, &ratios, &solved, sample.lengths_um)?;
        let medians = medians(&sample.layers, &comparisons)?;
        runs.push(CornerRun { corner: *corner, comparisons, medians });
    }
    Ok(runs)
}

/// The CSV and the histograms of one corner under build/report, with the histograms also on stderr.
pub fn write_reports(run: &CornerRun, layers: &[String]) -> Result<()> {
    let folder = cache::build_dir().join("report");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let name = run.corner.name;
    let csv_path = folder.join(format!("capacitance_{name}.csv"));
    std::fs::write(&csv_path, csv(&run.corner, &run.comparisons)).with_context(|| format!("cannot write {}", csv_path.display()))?;
    let mut histograms = Vec::new();
    for layer in layers {
        let on_layer = run.comparisons.iter().filter(|comparison| &comparison.geometry.layer == layer);
        histograms.push((format!("Cc {layer} at {name}"), on_layer.clone().filter_map(Comparison::coupling_error_pct).collect::<Vec<_>>()));
        histograms.push((format!("Cg {layer} at {name}"), on_layer.map(Comparison::ground_error_pct).collect::<Vec<_>>()));
    }
    let png_path = folder.join(format!("capacitance_{name}.png"));
    report::histogram_png(&png_path, &histograms)?;
    for (title, errors) in &histograms {
        eprint!("{}", report::histogram_text(title, errors));
    }
    eprintln!("# sections in {}, histograms in {}", csv_path.display(), png_path.display());
    Ok(())
}

pub fn write_table(folder: &Path, run: &CornerRun) -> Result<std::path::PathBuf> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let path = support::table_path(folder, run.corner.name);
    std::fs::write(&path, support::table_text(run.corner.name, &run.medians)?).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

/// The capacitance bench at the corner signoff gives, or at a named corner when run by hand.
pub fn capacitance(corner: Option<&str>) -> Result<()> {
    let corner = Corner::for_bench(corner)?;
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let sample = Sample::load(Path::new(SAMPLE_PATH))?;
    let support = Support::committed()?;
    let run = run_sample(&kit, &sample, &[corner])?.pop().context("the sample ran at no corner")?;
    let supported = support.supported_layers();
    let figures = figures(&run.medians, &supported, &run.comparisons)?;

    write_reports(&run, &sample.layers)?;
    let table = write_table(Path::new(support::BUILT_DIR), &run)?;
    for (layer, coupling, ground) in &run.medians {
        let judged = if supported.contains(&layer.as_str()) { "judged" } else { "reported, not judged, because the layer is not supported" };
        eprintln!("# {layer} at {}: median |error| of Cc {coupling:.2}%, of Cg {ground:.2}% ({judged})", corner.name);
    }
    eprintln!("# support table in {}", table.display());
    for (name, value) in figures {
        println!("{name} = {value:.6e}");
    }
    Ok(())
}
