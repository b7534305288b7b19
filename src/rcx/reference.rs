use super::def;
use super::spef::Spef;
use crate::bench::{Comparison, CornerRun};
use crate::corner::{Corner, Variant};
use crate::kit::Kit;
use crate::sample::Geometry;
use crate::stack::{lef, Stack, LAYER_NAMES};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The widths that each layer's OVER table of a rules file holds, by layer name.
/// OpenRCX numbers li1 as its Metal 1, so Metal N is the N-th of li1 and met1 to met5.
pub fn rules_widths(file: &str, text: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut widths = BTreeMap::new();
    let mut over: Option<String> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["Metal", number, "OVER"] => {
                let layer = number
                    .parse::<usize>()
                    .ok()
                    .and_then(|number| number.checked_sub(1))
                    .and_then(|position| LAYER_NAMES.get(position))
                    .with_context(|| format!("{file}:{}: Metal {number} is not one of 1 to {}", index + 1, LAYER_NAMES.len()))?;
                over = Some(layer.to_string());
            }
            ["WIDTH", "Table", _, "entries:", values @ ..] => {
                let Some(layer) = over.take() else { continue };
                let parsed: Result<Vec<f64>> = values
                    .iter()
                    .map(|value| value.parse::<f64>().ok().filter(|value| *value > 0.0).with_context(|| format!("{file}:{}: width {value} of {layer} is no positive number", index + 1)))
                    .collect();
                widths.insert(layer, parsed?);
            }
            _ => over = None,
        }
    }
    if let Some(missing) = LAYER_NAMES.iter().find(|layer| !widths.contains_key(**layer)) {
        bail!("{file}: no OVER width table for {missing}");
    }
    Ok(widths)
}

/// A victim's Cg and its Cc to the right neighbour per unit length from the SPEFs of the two lengths (aF/um).
pub fn per_length(geometry: &Geometry, lengths_um: [f64; 2], spefs: [&Spef; 2]) -> Result<(f64, Option<f64>)> {
    let [short, long] = lengths_um;
    if !(short > 0.0 && long > short) {
        bail!("{}: lengths {short} and {long} um must be positive, the second longer", geometry.label());
    }
    let victim = geometry.victim();
    let mut values = Vec::new();
    for (length, spef) in lengths_um.iter().zip(spefs) {
        let names = def::net_names(geometry, *length);
        let caps = spef.net(&names[victim])?;
        let coupling = match geometry.neighbour() {
            Some(neighbour) => Some(*caps.coupling.get(&names[neighbour]).with_context(|| {
                format!("{}: net {} has no coupling to {}", spef.file, names[victim], names[neighbour])
            })?),
            None => None,
        };
        values.push((caps.ground, coupling));
    }
    let span = lengths_um[1] - lengths_um[0];
    let per = |short: f64, long: f64, what: &str| -> Result<f64> {
        let value = (long - short) / span;
        if !(value > 0.0 && value.is_finite()) {
            bail!("{}: {what} per length is {value} aF/um from the two lengths", geometry.label());
        }
        Ok(value)
    };
    let cg = per(values[0].0, values[1].0, "Cg")?;
    let cc = match (values[0].1, values[1].1) {
        (Some(short), Some(long)) => Some(per(short, long, "Cc")?),
        _ => None,
    };
    Ok((cg, cc))
}

/// One section at one corner against the Calibre-derived rules (aF/um).
#[derive(Clone, Debug)]
pub struct Point {
    pub comparison: Comparison,
    pub rules_cg: f64,
    pub rules_cc: Option<f64>,
    /// the nominal file at the rules' own width, the one like-for-like comparison
    pub like_for_like: bool,
}

/// Every section of a corner's run extracted by OpenROAD at both lengths, one DEF a length.
pub fn compare(kit: &Kit, stack: &Stack, run: &CornerRun, lengths_um: [f64; 2]) -> Result<Vec<Point>> {
    let lef_path = super::tech_lef(kit, &run.corner);
    let grid = lef::read_grid(&lef_path)?;
    let rules_path = super::rules_file(kit, &run.corner);
    let rules_text = std::fs::read_to_string(&rules_path).with_context(|| format!("cannot read {}", rules_path.display()))?;
    let widths = rules_widths(&rules_path.display().to_string(), &rules_text)?;
    let sections: Vec<Geometry> = run.comparisons.iter().map(|comparison| comparison.geometry.clone()).collect();

    let mut spefs = Vec::new();
    for length in lengths_um {
        let text = def::write(&sections, &[length], &stack.layers, &grid)?;
        spefs.push(super::extract(kit, &run.corner, &text).with_context(|| format!("OpenROAD at {} for {length} um lines", run.corner.name))?);
    }
    let mut points = Vec::new();
    for comparison in &run.comparisons {
        let geometry = &comparison.geometry;
        let (rules_cg, rules_cc) = per_length(geometry, lengths_um, [&spefs[0], &spefs[1]])?;
        let at_width = widths[&geometry.layer].iter().any(|width| (width - geometry.width).abs() < 1e-6);
        points.push(Point { comparison: comparison.clone(), rules_cg, rules_cc, like_for_like: at_width && run.corner.variant == Variant::Nominal });
    }
    Ok(points)
}

/// The kinds of value the report compares, with the picker of each.
pub fn kinds() -> [(&'static str, fn(&Point) -> Option<(f64, f64, f64)>); 4] {
    [
        ("pair Cc", |point| (point.comparison.geometry.lines == 2).then(|| Some((point.comparison.cc?, point.comparison.magic_cc?, point.rules_cc?))).flatten()),
        ("pair Cg", |point| (point.comparison.geometry.lines == 2).then_some((point.comparison.cg, point.comparison.magic_cg, point.rules_cg))),
        ("single Cg", |point| (point.comparison.geometry.lines == 1).then_some((point.comparison.cg, point.comparison.magic_cg, point.rules_cg))),
        ("centre line Cg", |point| (point.comparison.geometry.lines == 3).then_some((point.comparison.cg, point.comparison.magic_cg, point.rules_cg))),
    ]
}

/// The signed error of largest size; ties go to the first.
pub fn worst_signed(values: &[f64]) -> Option<f64> {
    if values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    values.iter().copied().fold(None, |worst: Option<f64>, value| match worst {
        Some(current) if current.abs() >= value.abs() => Some(current),
        _ => Some(value),
    })
}

/// The shielded centre lines of every layer at minimum width and spacing, at both lengths in one DEF, for the committed fixture.
pub fn write_fixture(kit: &Kit, stack: &Stack, corner: &Corner, lengths_um: [f64; 2], folder: &Path) -> Result<()> {
    let grid = lef::read_grid(&super::tech_lef(kit, corner))?;
    let sections: Vec<Geometry> = stack
        .layers
        .iter()
        .map(|layer| Geometry::three(&layer.name, crate::sample::snap(layer.min_width), crate::sample::snap(layer.min_spacing)))
        .collect();
    let text = def::write(&sections, &lengths_um, &stack.layers, &grid)?;
    let (_, spef) = super::extract_text(kit, corner, &text)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for (name, contents) in [(format!("shielded_{}.def", corner.name), &text), (format!("shielded_{}.spef", corner.name), &spef)] {
        let path = folder.join(name);
        std::fs::write(&path, contents).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}
