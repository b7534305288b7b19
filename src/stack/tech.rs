use crate::corner::Variant;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The statements of one extract style and variant that the stack needs.
#[derive(Clone, Debug, Default)]
pub struct ExtractStatements {
    pub heights: BTreeMap<String, (f64, f64)>,
    pub area_caps: BTreeMap<String, f64>,
    pub sidewalls: BTreeMap<String, (f64, f64)>,
    pub perimeters: BTreeMap<String, f64>,
    pub overlaps: BTreeMap<(String, String), f64>,
    pub resists: BTreeMap<String, f64>,
}

pub fn read_extract(path: &Path, style: &str, variant: Variant) -> Result<ExtractStatements> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read tech file {}", path.display()))?;
    parse_extract(&path.display().to_string(), &text, style, variant)
}

pub fn parse_extract(file: &str, text: &str, style: &str, variant: Variant) -> Result<ExtractStatements> {
    let wanted = format!("({})", variant.magic_name());
    let mut in_extract = false;
    let mut in_style = false;
    let mut style_found = false;
    let mut active = true;
    let mut statements = ExtractStatements::default();

    for (index, raw) in text.lines().enumerate() {
        let line_number = index + 1;
        let line = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(&keyword) = words.first() else { continue };

        if !in_extract {
            in_extract = line == "extract";
            continue;
        }
        if keyword == "end" && words.len() == 1 {
            break;
        }
        if keyword == "style" {
            in_style = words.get(1) == Some(&style);
            if in_style {
                style_found = true;
                let listed = words.get(2) == Some(&"variants") && words.get(3).is_some_and(|list| list.split(',').any(|name| name == wanted));
                if !listed {
                    bail!("{file}:{line_number}: extract style {style} has no variant {wanted}");
                }
                active = true;
            }
            continue;
        }
        if !in_style {
            continue;
        }
        if keyword == "variants" {
            let list = words.get(1).with_context(|| format!("{file}:{line_number}: variants without a list"))?;
            active = *list == "*" || list.split(',').any(|name| name == wanted);
            continue;
        }
        if !active {
            continue;
        }

        let number = |position: usize| -> Result<f64> {
            let word = words.get(position).with_context(|| format!("{file}:{line_number}: {keyword} is missing a value"))?;
            word.parse::<f64>().with_context(|| format!("{file}:{line_number}: {keyword} has {word}, which is no number"))
        };
        match keyword {
            "height" => {
                let value = (number(2)?, number(3)?);
                insert(file, line_number, &mut statements.heights, words[1].to_string(), value)?;
            }
            // the value is last, after an optional type list and plane that shield the substrate
            "defaultareacap" => {
                if words.len() != 4 && words.len() != 6 {
                    bail!("{file}:{line_number}: defaultareacap needs types, plane, an optional shield and a value");
                }
                let value = number(words.len() - 1)?;
                insert(file, line_number, &mut statements.area_caps, words[1].to_string(), value)?;
            }
            "defaultperimeter" => {
                if words.len() != 4 && words.len() != 6 {
                    bail!("{file}:{line_number}: defaultperimeter needs types, plane, an optional shield and a value");
                }
                let value = number(words.len() - 1)?;
                insert(file, line_number, &mut statements.perimeters, words[1].to_string(), value)?;
            }
            "defaultsidewall" => {
                let offset = if words.len() > 4 { number(4)? } else { 0.0 };
                let value = (number(3)?, offset);
                insert(file, line_number, &mut statements.sidewalls, words[1].to_string(), value)?;
            }
            "defaultoverlap" => {
                let value = number(5)?;
                let key = (words[1].to_string(), words.get(3).unwrap_or(&"").to_string());
                insert(file, line_number, &mut statements.overlaps, key, value)?;
            }
            // "resist TYPES None" marks types that are no electrical node
            "resist" if words.get(2) == Some(&"None") => {}
            "resist" => {
                let types = words.get(1).and_then(|word| word.split('/').next()).unwrap_or("");
                let types = types.trim_start_matches('(').trim_end_matches(')').to_string();
                let value = number(2)?;
                insert(file, line_number, &mut statements.resists, types, value)?;
            }
            _ => {}
        }
    }

    if !in_extract {
        bail!("{file}: no extract section");
    }
    if !style_found {
        bail!("{file}: no extract style {style}");
    }
    Ok(statements)
}

fn insert<K: Ord + std::fmt::Debug, V: PartialEq + std::fmt::Debug>(
    file: &str,
    line_number: usize,
    map: &mut BTreeMap<K, V>,
    key: K,
    value: V,
) -> Result<()> {
    if let Some(previous) = map.get(&key) {
        if *previous != value {
            bail!("{file}:{line_number}: {key:?} is given twice for one variant, as {previous:?} and {value:?}");
        }
    }
    map.insert(key, value);
    Ok(())
}
