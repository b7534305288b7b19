use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const SAMPLE_PATH: &str = "tests/cases/capacitance_sample.toml";

/// Conductor names, left to right.
pub const LINE_NAMES: [&str; 3] = ["a", "b", "c"];

/// One, two or three equal lines on one layer at one edge spacing, dimensions in um.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Geometry {
    pub layer: String,
    pub width: f64,
    pub spacing: Option<f64>,
    pub lines: usize,
}

impl Geometry {
    pub fn single(layer: &str, width: f64) -> Geometry {
        Geometry { layer: layer.to_string(), width, spacing: None, lines: 1 }
    }

    pub fn pair(layer: &str, width: f64, spacing: f64) -> Geometry {
        Geometry { layer: layer.to_string(), width, spacing: Some(spacing), lines: 2 }
    }

    /// A victim between two aggressors.
    pub fn three(layer: &str, width: f64, spacing: f64) -> Geometry {
        Geometry { layer: layer.to_string(), width, spacing: Some(spacing), lines: 3 }
    }

    pub fn label(&self) -> String {
        match (self.lines, self.spacing) {
            (1, _) | (_, None) => format!("{} single w={:.3}", self.layer, self.width),
            (2, Some(spacing)) => format!("{} pair w={:.3} s={spacing:.3}", self.layer, self.width),
            (lines, Some(spacing)) => format!("{} {lines} lines w={:.3} s={spacing:.3}", self.layer, self.width),
        }
    }

    /// The line whose Cg and Cc are reported: the first of a single or a pair, the centre of three.
    pub fn victim(&self) -> usize {
        (self.lines - 1) / 2
    }

    /// The neighbour on the right of the victim, when there is one.
    pub fn neighbour(&self) -> Option<usize> {
        (self.lines > 1).then(|| self.victim() + 1)
    }

    /// Left edges of the lines.
    pub fn lefts(&self) -> Vec<f64> {
        let pitch = self.width + self.spacing.unwrap_or(0.0);
        (0..self.lines).map(|index| index as f64 * pitch).collect()
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub layers: Vec<String>,
    pub width_multiples: Vec<f64>,
    pub spacing_multiples: Vec<f64>,
    pub three_line_spacing_multiples: Vec<f64>,
    pub lengths_um: [f64; 2],
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let sample: Sample = toml::from_str(&text).with_context(|| format!("{}: not a capacitance sample", path.display()))?;
        for (field, values) in [
            ("width_multiples", &sample.width_multiples),
            ("spacing_multiples", &sample.spacing_multiples),
            ("three_line_spacing_multiples", &sample.three_line_spacing_multiples),
        ] {
            if let Some(value) = values.iter().find(|value| !(**value > 0.0)) {
                bail!("{}: {field} holds {value}, which is not positive", path.display());
            }
        }
        if sample.layers.is_empty() {
            bail!("{}: layers is empty", path.display());
        }
        let [short, long] = sample.lengths_um;
        if !(short > 0.0 && long > short) {
            bail!("{}: lengths_um must be two positive lengths, the second longer", path.display());
        }
        Ok(sample)
    }

    /// Singles at every width, pairs at every width and spacing, then three lines at every width and spacing.
    pub fn sections(&self, layer: &str, min_width: f64, min_spacing: f64) -> Vec<Geometry> {
        let mut sections = Vec::new();
        for width in &self.width_multiples {
            sections.push(Geometry::single(layer, snap(width * min_width)));
        }
        for width in &self.width_multiples {
            for spacing in &self.spacing_multiples {
                sections.push(Geometry::pair(layer, snap(width * min_width), snap(spacing * min_spacing)));
            }
        }
        for width in &self.width_multiples {
            for spacing in &self.three_line_spacing_multiples {
                sections.push(Geometry::three(layer, snap(width * min_width), snap(spacing * min_spacing)));
            }
        }
        sections
    }
}

/// Rounds to Magic's 5 nm grid.
pub fn snap(value: f64) -> f64 {
    (value / 0.005).round() * 0.005
}
