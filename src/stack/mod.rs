pub mod lef;
pub mod ratio;
pub mod tech;

use crate::corner::Variant;
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Vacuum permittivity in aF/um.
pub const EPSILON_0: f64 = 8.854_187_8128;

/// Top of the band above met5, finite so that a cached stack reads back.
pub const OPEN_TOP: f64 = 1e6;

pub const LAYER_NAMES: [&str; 6] = ["li1", "met1", "met2", "met3", "met4", "met5"];

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Layer {
    pub name: String,
    pub bottom: f64,
    pub thickness: f64,
    pub area_cap: f64,
    pub sidewall_cap: f64,
    pub sidewall_offset: f64,
    pub perimeter_cap: f64,
    pub sheet_resistance: f64,
    pub min_width: f64,
    pub min_spacing: f64,
}

impl Layer {
    pub fn top(&self) -> f64 {
        self.bottom + self.thickness
    }

    /// Magic's same-layer coupling per unit length at spacing s (aF/um).
    pub fn sidewall_coupling(&self, spacing: f64) -> f64 {
        self.sidewall_cap / (spacing + self.sidewall_offset)
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Band {
    pub name: String,
    pub bottom: f64,
    pub top: f64,
    pub eps_vertical: f64,
    pub eps_lateral: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Overlap {
    pub upper: String,
    pub lower: String,
    pub tech_file: f64,
    pub predicted: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Stack {
    pub kit: String,
    pub variant: Variant,
    pub layers: Vec<Layer>,
    pub bands: Vec<Band>,
    pub overlaps: Vec<(String, String, f64)>,
    pub lateral_fitted: bool,
    /// Layers whose lateral fit has no root, with the reason; they take the nearer bound and are not refused for it.
    pub unfitted: Vec<(String, String)>,
}

fn tech_types(layer: &str) -> &'static str {
    match layer {
        "li1" => "allli",
        "met1" => "allm1",
        "met2" => "allm2",
        "met3" => "allm3",
        "met4" => "allm4",
        _ => "allm5",
    }
}

fn layers_from(
    tech_path: &Path,
    lef_path: &Path,
    statements: &tech::ExtractStatements,
    rules: &std::collections::BTreeMap<String, (f64, f64)>,
    variant: Variant,
) -> Result<Vec<Layer>> {
    let tech_name = tech_path.display();
    let mut layers = Vec::new();
    for name in LAYER_NAMES {
        let types = tech_types(name);
        let missing = |what: &str| format!("{tech_name}: layer {name} ({types}) has no {what} statement for variant {}", variant.label());
        let (bottom, thickness) = *statements.heights.get(types).with_context(|| missing("height"))?;
        let area_cap = *statements.area_caps.get(types).with_context(|| missing("defaultareacap"))?;
        let (sidewall_cap, sidewall_offset) = *statements.sidewalls.get(types).with_context(|| missing("defaultsidewall"))?;
        let perimeter_cap = *statements.perimeters.get(types).with_context(|| missing("defaultperimeter"))?;
        let sheet_resistance = *statements.resists.get(types).with_context(|| missing("resist"))?;
        let (min_width, min_spacing) = *rules
            .get(name)
            .with_context(|| format!("{}: layer {name} has no WIDTH and SPACING", lef_path.display()))?;
        for (what, value) in [("thickness", thickness), ("defaultareacap", area_cap), ("defaultsidewall", sidewall_cap), ("defaultperimeter", perimeter_cap), ("minimum width", min_width), ("minimum spacing", min_spacing)] {
            if !(value > 0.0) {
                bail!("layer {name}: {what} {value} is not positive");
            }
        }
        layers.push(Layer {
            name: name.to_string(),
            bottom,
            thickness,
            area_cap,
            sidewall_cap,
            sidewall_offset,
            perimeter_cap,
            sheet_resistance,
            min_width,
            min_spacing,
        });
    }
    for pair in layers.windows(2) {
        if pair[1].bottom <= pair[0].top() {
            bail!("{tech_name}: {} starts at {} um, below the top of {} at {} um", pair[1].name, pair[1].bottom, pair[0].name, pair[0].top());
        }
    }
    Ok(layers)
}

/// Name of the one band of a homogeneous dielectric and of the conductors placed in it.
pub const DIELECTRIC: &str = "dielectric";

impl Stack {
    /// One band of one relative permittivity from the ground plane up, as the letter draws it. It has no layers,
    /// so its conductors give their own height and thickness.
    pub fn uniform(eps: f64) -> Result<Stack> {
        if !(1.0..=100.0).contains(&eps) {
            bail!("a homogeneous dielectric needs a relative permittivity from 1 to 100, not {eps}");
        }
        let band = Band { name: DIELECTRIC.to_string(), bottom: 0.0, top: OPEN_TOP, eps_vertical: eps, eps_lateral: eps };
        Ok(Stack {
            kit: DIELECTRIC.to_string(),
            variant: Variant::Nominal,
            layers: Vec::new(),
            bands: vec![band],
            overlaps: Vec::new(),
            lateral_fitted: true,
            unfitted: Vec::new(),
        })
    }

    pub fn is_uniform(&self) -> bool {
        self.layers.is_empty()
    }

    /// The stack of one variant with its vertical permittivities; the lateral ones equal them until fitted.
    pub fn read(kit: &Kit, variant: Variant) -> Result<Stack> {
        Stack::from_files(&kit.name, &kit.tech_file(), &kit.tech_lef(), variant)
    }

    /// The layers of one variant without bands, for the corner ratios.
    pub fn read_layers(kit: &Kit, variant: Variant) -> Result<Vec<Layer>> {
        let statements = tech::read_extract(&kit.tech_file(), "ngspice", variant)?;
        let rules = lef::read_rules(&kit.tech_lef())?;
        layers_from(&kit.tech_file(), &kit.tech_lef(), &statements, &rules, variant)
    }

    pub fn from_files(kit: &str, tech_path: &Path, lef_path: &Path, variant: Variant) -> Result<Stack> {
        let statements = tech::read_extract(tech_path, "ngspice", variant)?;
        let rules = lef::read_rules(lef_path)?;
        let tech_name = tech_path.display();
        let layers = layers_from(tech_path, lef_path, &statements, &rules, variant)?;

        let mut overlaps = Vec::new();
        for (upper_index, upper) in layers.iter().enumerate() {
            for lower in &layers[..upper_index] {
                let key = (tech_types(&upper.name).to_string(), tech_types(&lower.name).to_string());
                if let Some(cap) = statements.overlaps.get(&key) {
                    overlaps.push((upper.name.clone(), lower.name.clone(), *cap));
                }
            }
        }
        let overlap = |upper: &str, lower: &str| -> Result<f64> {
            overlaps
                .iter()
                .find(|(u, l, _)| u == upper && l == lower)
                .map(|(_, _, cap)| *cap)
                .with_context(|| format!("{tech_name}: no defaultoverlap of {upper} over {lower} for variant {}", variant.label()))
        };

        let mut bands = Vec::new();
        let first = &layers[0];
        let eps = first.area_cap * first.bottom / EPSILON_0;
        bands.push(Band { name: format!("substrate-{}", first.name), bottom: 0.0, top: first.bottom, eps_vertical: eps, eps_lateral: eps });
        for (index, layer) in layers.iter().enumerate() {
            let Some(next) = layers.get(index + 1) else {
                let gap_eps = bands.last().expect("gap band below met5").eps_vertical;
                bands.push(Band { name: layer.name.clone(), bottom: layer.bottom, top: layer.top(), eps_vertical: gap_eps, eps_lateral: gap_eps });
                bands.push(Band { name: format!("above-{}", layer.name), bottom: layer.top(), top: OPEN_TOP, eps_vertical: gap_eps, eps_lateral: gap_eps });
                break;
            };
            let gap = next.bottom - layer.top();
            let gap_eps = overlap(&next.name, &layer.name)? * gap / EPSILON_0;
            let below: f64 = bands.iter().map(|band| (band.top - band.bottom) / band.eps_vertical).sum();
            let remaining = EPSILON_0 / next.area_cap - below - gap / gap_eps;
            if !(remaining > 0.0) {
                bail!("variant {}: the bands below {} already exceed its area capacitance, so band {} has no permittivity", variant.label(), next.name, layer.name);
            }
            let eps = layer.thickness / remaining;
            bands.push(Band { name: layer.name.clone(), bottom: layer.bottom, top: layer.top(), eps_vertical: eps, eps_lateral: eps });
            bands.push(Band { name: format!("{}-{}", layer.name, next.name), bottom: layer.top(), top: next.bottom, eps_vertical: gap_eps, eps_lateral: gap_eps });
        }

        let stack = Stack { kit: kit.to_string(), variant, layers, bands, overlaps, lateral_fitted: false, unfitted: Vec::new() };
        stack.check_range()?;
        Ok(stack)
    }

    pub fn check_range(&self) -> Result<()> {
        for band in &self.bands {
            for (direction, eps) in [("vertical", band.eps_vertical), ("lateral", band.eps_lateral)] {
                if !(1.0..=10.0).contains(&eps) {
                    bail!("variant {}: band {} has {direction} permittivity {eps:.3}, outside 1 to 10, so the stack is refused", self.variant.label(), band.name);
                }
            }
        }
        Ok(())
    }

    pub fn layer(&self, name: &str) -> Result<&Layer> {
        match self.layers.iter().find(|layer| layer.name == name) {
            Some(layer) => Ok(layer),
            None => bail!("layer {name} is not in the stack of {} (li1, met1 to met5)", self.kit),
        }
    }

    pub fn band_at(&self, y: f64) -> &Band {
        self.bands
            .iter()
            .find(|band| y >= band.bottom && y < band.top)
            .unwrap_or_else(|| self.bands.last().expect("a stack has bands"))
    }

    /// Every band boundary below the given height.
    pub fn boundaries_below(&self, height: f64) -> Vec<f64> {
        self.bands.iter().map(|band| band.bottom).filter(|y| *y < height).collect()
    }

    /// Series plate capacitance between two heights through the vertical permittivities (aF/um²).
    pub fn series_cap(&self, bottom: f64, top: f64) -> f64 {
        let resistance: f64 = self
            .bands
            .iter()
            .map(|band| {
                let low = band.bottom.max(bottom);
                let high = band.top.min(top);
                if high > low { (high - low) / band.eps_vertical } else { 0.0 }
            })
            .sum();
        EPSILON_0 / resistance
    }

    /// Overlap capacitance of layers that are not adjacent, predicted by the series model.
    pub fn overlap_predictions(&self) -> Vec<Overlap> {
        let mut predictions = Vec::new();
        for (upper, lower, cap) in &self.overlaps {
            let upper_index = LAYER_NAMES.iter().position(|name| name == upper).unwrap_or(0);
            let lower_index = LAYER_NAMES.iter().position(|name| name == lower).unwrap_or(0);
            if upper_index < lower_index + 2 {
                continue;
            }
            let (Ok(upper_layer), Ok(lower_layer)) = (self.layer(upper), self.layer(lower)) else { continue };
            predictions.push(Overlap {
                upper: upper.clone(),
                lower: lower.clone(),
                tech_file: *cap,
                predicted: self.series_cap(lower_layer.top(), upper_layer.bottom),
            });
        }
        predictions
    }

    pub fn set_lateral(&mut self, layer: &str, eps: f64) {
        let both = layer == "met5";
        for band in self.bands.iter_mut().filter(|band| band.name == layer) {
            band.eps_lateral = eps;
            if both {
                band.eps_vertical = eps;
            }
        }
    }

    pub fn lateral(&self, layer: &str) -> f64 {
        self.bands.iter().find(|band| band.name == layer).map(|band| band.eps_lateral).unwrap_or(f64::NAN)
    }
}
