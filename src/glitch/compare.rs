use super::measure::{Figures, Glitch};
use anyhow::{bail, Result};
use serde::Serialize;

/// |anrc - ngspice| over the larger of 5% of ngspice and 2 ps, the playback's rule
pub use crate::devices::playback::ratio as time_ratio;

#[derive(Clone, Debug, PartialEq, Serialize)]
pub enum Delay {
    /// both sides at half of ngspice's propagated peak
    Timed { level_v: f64, anrc_s: Option<f64>, ngspice_s: Option<f64> },
    /// ngspice's propagated peak below its floor
    BelowFloor,
}

/// one case, anrc against ngspice
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Comparison {
    pub label: String,
    pub anrc: Figures,
    pub ngspice: Figures,
    pub peak_error_mv: f64,
    pub width_ratio: Option<f64>,
    pub propagated_peak_error_mv: f64,
    pub delay: Delay,
}

impl Comparison {
    pub fn delay_ratio(&self) -> Option<f64> {
        match self.delay {
            Delay::Timed { anrc_s: Some(anrc), ngspice_s: Some(ngspice), .. } => Some(time_ratio(anrc, ngspice)),
            _ => None,
        }
    }

    /// width or delay missing on either side
    pub fn undefined_figures(&self) -> usize {
        let width = usize::from(self.width_ratio.is_none());
        let delay = usize::from(matches!(self.delay, Delay::Timed { .. }) && self.delay_ratio().is_none());
        width + delay
    }

    pub fn below_floor(&self) -> bool {
        self.delay == Delay::BelowFloor
    }
}

pub fn compare(label: &str, anrc: &Glitch, ngspice: &Glitch) -> Result<Comparison> {
    let (ours, theirs) = (anrc.figures(), ngspice.figures());
    if ours.state != theirs.state {
        bail!("case {label}: anrc's victim is held {} and ngspice's {}", ours.state.label(), theirs.state.label());
    }

    let width_ratio = ours.width_s.zip(theirs.width_s).map(|(ours, theirs)| time_ratio(ours, theirs));
    let delay = if theirs.reaches_floor() {
        let level_v = theirs.propagated_peak_v / 2.0;
        Delay::Timed { level_v, anrc_s: anrc.delay_s(level_v)?, ngspice_s: ngspice.delay_s(level_v)? }
    } else {
        Delay::BelowFloor
    };

    Ok(Comparison {
        label: label.to_string(),
        anrc: ours.clone(),
        ngspice: theirs.clone(),
        peak_error_mv: (ours.peak_v - theirs.peak_v).abs() * 1e3,
        width_ratio,
        propagated_peak_error_mv: (ours.propagated_peak_v - theirs.propagated_peak_v).abs() * 1e3,
        delay,
    })
}

/// largest figure and its case, first of equals
pub fn worst<'a>(what: &str, figures: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(String, f64)> {
    let mut largest: Option<(&str, f64)> = None;
    for (label, value) in figures {
        if value.is_nan() {
            bail!("{what}: case {label} gives {value}");
        }
        if largest.is_none_or(|(_, best)| value > best) {
            largest = Some((label, value));
        }
    }
    match largest {
        Some((label, value)) => Ok((label.to_string(), value)),
        None => bail!("{what}: no case defines it, so there is no worst"),
    }
}

pub fn worst_peak_error_mv(comparisons: &[Comparison]) -> Result<(String, f64)> {
    worst("worst_peak_error_mv", comparisons.iter().map(|case| (case.label.as_str(), case.peak_error_mv)))
}

/// None where ngspice defines widths and anrc none of them; an error where ngspice defines none
pub fn worst_width_ratio(comparisons: &[Comparison]) -> Result<Option<(String, f64)>> {
    let compared: Vec<&Comparison> = comparisons.iter().filter(|case| case.ngspice.width_s.is_some()).collect();
    defined("worst_width_ratio", &compared, |case| case.width_ratio)
}

pub fn worst_propagated_peak_error_mv(comparisons: &[Comparison]) -> Result<(String, f64)> {
    worst("worst_propagated_peak_error_mv", comparisons.iter().map(|case| (case.label.as_str(), case.propagated_peak_error_mv)))
}

/// None where ngspice times delays and anrc none of them; an error where ngspice times none
pub fn worst_propagated_delay_ratio(comparisons: &[Comparison]) -> Result<Option<(String, f64)>> {
    let compared: Vec<&Comparison> =
        comparisons.iter().filter(|case| matches!(case.delay, Delay::Timed { ngspice_s: Some(_), .. })).collect();
    defined("worst_propagated_delay_ratio", &compared, Comparison::delay_ratio)
}

/// worst over the cases that both sides define, of a set that ngspice defines
fn defined(what: &str, compared: &[&Comparison], figure: impl Fn(&Comparison) -> Option<f64>) -> Result<Option<(String, f64)>> {
    if compared.is_empty() {
        bail!("{what}: no case where ngspice defines it, so there is no worst");
    }
    let values: Vec<(&str, f64)> = compared.iter().filter_map(|case| Some((case.label.as_str(), figure(case)?))).collect();
    if values.is_empty() {
        return Ok(None);
    }
    worst(what, values).map(Some)
}

pub fn undefined_figures(comparisons: &[Comparison]) -> usize {
    comparisons.iter().map(Comparison::undefined_figures).sum()
}
