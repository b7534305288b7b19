use crate::cache;
use crate::corner::Corner;
use crate::field::{self, fit, section::SectionInput, Options};
use crate::kit::{Kit, DEFAULT_KIT};
use crate::magic;
use crate::report;
use crate::sample::{Geometry, Sample, SAMPLE_PATH};
use crate::stack::Stack;
use crate::support::SUPPORTED_LAYERS;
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

pub fn compare(kit: &Kit, stack: &Stack, sample: &Sample) -> Result<Vec<Comparison>> {
    let mut sections = Vec::new();
    for layer in &sample.layers {
        let rules = stack.layer(layer).with_context(|| format!("{SAMPLE_PATH}: layer {layer}"))?;
        sections.extend(sample.sections(layer, rules.min_width, rules.min_spacing));
    }
    sections
        .par_iter()
        .map(|geometry| -> Result<Comparison> {
            let label = geometry.label();
            let reference = magic::extract(kit, stack.variant, geometry, sample.lengths_um).with_context(|| format!("magic on {label}"))?;
            let section = SectionInput::from_geometry(geometry).build(&label, stack)?;
            let matrix = field::capacitance(&section, stack, &Options::default()).with_context(|| format!("field on {label}"))?;
            let cc = geometry.spacing.map(|_| matrix.coupling[0][1]);
            if cc.is_some() != reference.cc.is_some() {
                bail!("{label}: anrc and Magic disagree on whether the section is a pair");
            }
            Ok(Comparison {
                geometry: geometry.clone(),
                cg: matrix.ground[0],
                cc,
                magic_cg: reference.cg,
                magic_cc: reference.cc,
                balance_ppm: matrix.worst_balance_ppm(),
                asymmetry_ppm: matrix.asymmetry_ppm(),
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
    let mut text = String::from("corner,layer,width_um,spacing_um,cg_anrc,cg_magic,cg_error_pct,cc_anrc,cc_magic,cc_error_pct,balance_ppm,asymmetry_ppm\n");
    let blank = |value: Option<f64>| value.map(|value| format!("{value:.4}")).unwrap_or_default();
    for comparison in comparisons {
        let geometry = &comparison.geometry;
        let _ = writeln!(
            text,
            "{},{},{:.3},{},{:.4},{:.4},{:.3},{},{},{},{:.3e},{:.3e}",
            corner.name,
            geometry.layer,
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

/// The capacitance bench at the corner signoff gives, or at a named corner when run by hand.
pub fn capacitance(corner: Option<&str>) -> Result<()> {
    let corner = match corner {
        Some(name) => Corner::named(name)?,
        None => Corner::from_signoff_env()?,
    };
    let kit = Kit::from_env(DEFAULT_KIT)?;
    let sample = Sample::load(Path::new(SAMPLE_PATH))?;
    let stack = fit::fitted(&kit, corner.variant)?;
    let comparisons = compare(&kit, &stack, &sample)?;
    let medians = medians(&sample.layers, &comparisons)?;
    // a layer without a lateral fit at this corner is left out like one that missed
    let supported: Vec<&str> = SUPPORTED_LAYERS.iter().copied().filter(|layer| stack.refusal(layer).is_none()).collect();
    let figures = figures(&medians, &supported, &comparisons)?;

    // reports under build/
    let folder = cache::build_dir().join("report");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let csv_path = folder.join(format!("capacitance_{}.csv", corner.name));
    std::fs::write(&csv_path, csv(&corner, &comparisons)).with_context(|| format!("cannot write {}", csv_path.display()))?;
    let mut histograms = Vec::new();
    for layer in &sample.layers {
        let on_layer = comparisons.iter().filter(|comparison| &comparison.geometry.layer == layer);
        histograms.push((format!("Cc {layer} at {}", corner.name), on_layer.clone().filter_map(Comparison::coupling_error_pct).collect::<Vec<_>>()));
        histograms.push((format!("Cg {layer} at {}", corner.name), on_layer.map(Comparison::ground_error_pct).collect::<Vec<_>>()));
    }
    let png_path = folder.join(format!("capacitance_{}.png", corner.name));
    report::histogram_png(&png_path, &histograms)?;

    for (title, errors) in &histograms {
        eprint!("{}", report::histogram_text(title, errors));
    }
    for (layer, coupling, ground) in &medians {
        let judged = if supported.contains(&layer.as_str()) { "judged" } else { "reported, not judged, because the layer is not supported" };
        eprintln!("# {layer} at {}: median |error| of Cc {coupling:.2}%, of Cg {ground:.2}% ({judged})", corner.name);
    }
    eprintln!("# sections in {}, histograms in {}", csv_path.display(), png_path.display());
    for (name, value) in figures {
        println!("{name} = {value:.6e}");
    }
    Ok(())
}
