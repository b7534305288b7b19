use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const SAMPLE_PATH: &str = "tests/cases/capacitance_sample.toml";

/// One line or a pair of equal lines on one layer, dimensions in um.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Geometry {
    pub layer: String,
    pub width: f64,
    pub spacing: Option<f64>,
}

impl Geometry {
    pub fn label(&self) -> String {
        match self.spacing {
            None => format!("{} single w={:.3}", self.layer, self.width),
            Some(spacing) => format!("{} pair w={:.3} s={:.3}", self.layer, self.width, spacing),
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub layers: Vec<String>,
    pub width_multiples: Vec<f64>,
    pub spacing_multiples: Vec<f64>,
    pub lengths_um: [f64; 2],
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let sample: Sample = toml::from_str(&text).with_context(|| format!("{}: not a capacitance sample", path.display()))?;
        for (field, values) in [("width_multiples", &sample.width_multiples), ("spacing_multiples", &sample.spacing_multiples)] {
            if let Some(value) = values.iter().find(|value| !(**value > 0.0)) {
                bail!("{}: {field} holds {value}, which is not positive", path.display());
            }
        }
        let [short, long] = sample.lengths_um;
        if !(short > 0.0 && long > short) {
            bail!("{}: lengths_um must be two positive lengths, the second longer", path.display());
        }
        Ok(sample)
    }

    /// Singles at every width, then pairs at every width and spacing.
    pub fn sections(&self, layer: &str, min_width: f64, min_spacing: f64) -> Vec<Geometry> {
        let mut sections = Vec::new();
        for width in &self.width_multiples {
            sections.push(Geometry { layer: layer.to_string(), width: snap(width * min_width), spacing: None });
        }
        for width in &self.width_multiples {
            for spacing in &self.spacing_multiples {
                sections.push(Geometry {
                    layer: layer.to_string(),
                    width: snap(width * min_width),
                    spacing: Some(snap(spacing * min_spacing)),
                });
            }
        }
        sections
    }
}

/// Rounds to Magic's 5 nm grid.
pub fn snap(value: f64) -> f64 {
    (value / 0.005).round() * 0.005
}
