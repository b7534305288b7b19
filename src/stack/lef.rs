use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Minimum width and spacing of each routing layer, from the first LAYER block of each name.
pub fn read_rules(path: &Path) -> Result<BTreeMap<String, (f64, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read technology LEF {}", path.display()))?;
    parse_rules(&path.display().to_string(), &text)
}

pub fn parse_rules(file: &str, text: &str) -> Result<BTreeMap<String, (f64, f64)>> {
    let mut rules = BTreeMap::new();
    let mut layer: Option<String> = None;
    let mut width = None;
    let mut spacing = None;
    let mut in_table = false;

    for (index, raw) in text.lines().enumerate() {
        let line_number = index + 1;
        let line = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |word: &str| -> Result<f64> {
            word.trim_end_matches(';').parse::<f64>().with_context(|| format!("{file}:{line_number}: {word} is no number"))
        };
        match words.as_slice() {
            ["LAYER", name] => {
                layer = Some(name.to_string());
                width = None;
                spacing = None;
                in_table = false;
            }
            ["END", name] if layer.as_deref() == Some(*name) => {
                if let (Some(width), Some(spacing)) = (width, spacing) {
                    rules.entry(name.to_string()).or_insert((width, spacing));
                }
                layer = None;
            }
            _ if layer.is_none() => {}
            ["SPACINGTABLE", ..] => in_table = true,
            ["WIDTH", threshold, value, ..] if in_table => {
                if number(threshold)? == 0.0 && spacing.is_none() {
                    spacing = Some(number(value)?);
                }
            }
            ["WIDTH", value, ..] if !in_table => width = Some(number(value)?),
            ["SPACING", value, ..] if spacing.is_none() => spacing = Some(number(value)?),
            _ => {}
        }
        if in_table && line.ends_with(';') {
            in_table = false;
        }
    }
    if rules.is_empty() {
        bail!("{file}: no LAYER with WIDTH and SPACING");
    }
    Ok(rules)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

/// Database units per micron and each routing layer's preferred direction.
#[derive(Clone, Debug)]
pub struct Grid {
    pub database_units: u32,
    pub directions: BTreeMap<String, Direction>,
}

pub fn read_grid(path: &Path) -> Result<Grid> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read technology LEF {}", path.display()))?;
    parse_grid(&path.display().to_string(), &text)
}

pub fn parse_grid(file: &str, text: &str) -> Result<Grid> {
    let mut database_units = None;
    let mut directions = BTreeMap::new();
    let mut layer: Option<String> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["DATABASE", "MICRONS", value, ..] => {
                let units = value.trim_end_matches(';').parse::<u32>().ok().filter(|units| *units > 0);
                database_units = Some(units.with_context(|| format!("{file}:{}: DATABASE MICRONS {value} is no positive whole number", index + 1))?);
            }
            ["LAYER", name] => layer = Some(name.to_string()),
            ["END", name] if layer.as_deref() == Some(*name) => layer = None,
            ["DIRECTION", value, ..] => {
                let Some(name) = &layer else { continue };
                let direction = match value.trim_end_matches(';') {
                    "HORIZONTAL" => Direction::Horizontal,
                    "VERTICAL" => Direction::Vertical,
                    other => bail!("{file}:{}: layer {name} has the direction {other}", index + 1),
                };
                directions.entry(name.clone()).or_insert(direction);
            }
            _ => {}
        }
    }
    let database_units = database_units.with_context(|| format!("{file}: no DATABASE MICRONS"))?;
    Ok(Grid { database_units, directions })
}
