use crate::sample::{Geometry, LINE_NAMES};
use crate::stack::Stack;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

/// Conductors closer than this are taken to touch (um).
pub const SMALLEST_GAP: f64 = 1e-3;

#[derive(Clone, Debug, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub layer: String,
    pub left: f64,
    pub right: f64,
    pub bottom: f64,
    pub top: f64,
}

impl Conductor {
    pub fn width(&self) -> f64 {
        self.right - self.left
    }
}

/// The calculation region beyond the conductors, in multiples of H unless given in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Region {
    pub lateral: Option<f64>,
    pub above: Option<f64>,
    pub multiple: f64,
}

impl Default for Region {
    fn default() -> Self {
        Region { lateral: None, above: None, multiple: 16.0 }
    }
}

#[derive(Clone, Debug)]
pub struct Section {
    pub conductors: Vec<Conductor>,
    pub region: Region,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SectionFile {
    kit: Option<String>,
    conductor: Vec<ConductorEntry>,
    region_um: Option<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ConductorEntry {
    name: String,
    layer: String,
    left: f64,
    width: f64,
}

pub struct SectionInput {
    pub kit: Option<String>,
    pub entries: Vec<(String, String, f64, f64)>,
    pub region_um: Option<f64>,
}

impl SectionInput {
    pub fn load(path: &Path) -> Result<SectionInput> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read section {}", path.display()))?;
        let file: SectionFile = toml::from_str(&text).with_context(|| format!("{}: not a cross-section", path.display()))?;
        Ok(SectionInput {
            kit: file.kit,
            entries: file.conductor.into_iter().map(|entry| (entry.name, entry.layer, entry.left, entry.width)).collect(),
            region_um: file.region_um,
        })
    }

    pub fn from_geometry(geometry: &Geometry) -> SectionInput {
        let entries = LINE_NAMES
            .iter()
            .zip(geometry.lefts())
            .map(|(name, left)| (name.to_string(), geometry.layer.clone(), left, geometry.width))
            .collect();
        SectionInput { kit: None, entries, region_um: None }
    }

    pub fn build(&self, source: &str, stack: &Stack) -> Result<Section> {
        if self.entries.is_empty() {
            bail!("{source}: the section has no conductor");
        }
        let mut conductors = Vec::new();
        for (name, layer_name, left, width) in &self.entries {
            if !(*width > 0.0) || !width.is_finite() {
                bail!("{source}: conductor {name}: width {width} um is not positive");
            }
            if !left.is_finite() {
                bail!("{source}: conductor {name}: left edge {left} is not a number");
            }
            if conductors.iter().any(|conductor: &Conductor| &conductor.name == name) {
                bail!("{source}: conductor {name} is named twice");
            }
            let layer = stack.layer(layer_name).with_context(|| format!("{source}: conductor {name}"))?;
            conductors.push(Conductor {
                name: name.clone(),
                layer: layer_name.clone(),
                left: *left,
                right: left + width,
                bottom: layer.bottom,
                top: layer.top(),
            });
        }
        // gaps below a nanometre come from rounding, and the mesh could not resolve them
        for (index, first) in conductors.iter().enumerate() {
            for second in &conductors[index + 1..] {
                let gap_x = (second.left - first.right).max(first.left - second.right);
                let gap_y = (second.bottom - first.top).max(first.bottom - second.top);
                if gap_x >= SMALLEST_GAP || gap_y >= SMALLEST_GAP {
                    continue;
                }
                if gap_x < -SMALLEST_GAP && gap_y < -SMALLEST_GAP {
                    bail!("{source}: conductors {} and {} overlap on {}", first.name, second.name, first.layer);
                }
                bail!("{source}: conductors {} and {} touch on {} (gap {:.2e} um, below {SMALLEST_GAP} um)", first.name, second.name, first.layer, gap_x.max(gap_y));
            }
        }
        let mut region = Region::default();
        if let Some(extent) = self.region_um {
            if !(extent >= 0.0) {
                bail!("{source}: region_um {extent} is negative");
            }
            region.lateral = Some(extent);
            region.above = Some(extent);
        }
        Ok(Section { conductors, region })
    }
}

impl Section {
    /// Height of the lowest conductor above the substrate.
    pub fn height(&self) -> f64 {
        self.conductors.iter().map(|conductor| conductor.bottom).fold(f64::INFINITY, f64::min)
    }

    pub fn smallest_width(&self) -> f64 {
        self.conductors.iter().map(Conductor::width).fold(f64::INFINITY, f64::min)
    }

    /// Smallest gap between two conductors; a lone conductor takes its width.
    pub fn smallest_gap(&self) -> f64 {
        let mut gap = f64::INFINITY;
        for (index, first) in self.conductors.iter().enumerate() {
            for second in &self.conductors[index + 1..] {
                let dx = (second.left - first.right).max(first.left - second.right).max(0.0);
                let dy = (second.bottom - first.top).max(first.bottom - second.top).max(0.0);
                gap = gap.min(dx.hypot(dy));
            }
        }
        if gap.is_finite() { gap } else { self.smallest_width() }
    }
}
