use crate::cache;
use crate::corner::Variant;
use crate::kit::Kit;
use crate::sample::{Geometry, LINE_NAMES};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fs;
use std::process::Command;

pub const SCRIPT_PATH: &str = "magic/draw_lines.tcl";


/// Per-unit-length capacitances of the section's victim line in aF/um.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct MagicCaps {
    pub cg: f64,
    pub cc: Option<f64>,
}

pub fn magic_layer(layer: &str) -> Result<&'static str> {
    Ok(match layer {
        "li1" => "locali",
        "met1" => "metal1",
        "met2" => "metal2",
        "met3" => "metal3",
        "met4" => "metal4",
        "met5" => "metal5",
        _ => bail!("layer {layer} is not one of li1, met1 to met5"),
    })
}

pub fn extract(kit: &Kit, variant: Variant, geometry: &Geometry, lengths_um: [f64; 2]) -> Result<MagicCaps> {
    let paint = magic_layer(&geometry.layer)?;
    let [short, long] = lengths_um;
    if !(short > 0.0 && long > short) {
        bail!("{}: lengths {short} and {long} um must be positive, the second longer", geometry.label());
    }
    if !(geometry.width > 0.0) || geometry.spacing.is_some_and(|spacing| !(spacing > 0.0)) {
        bail!("{}: width and spacing must be positive", geometry.label());
    }
    if !(1..=LINE_NAMES.len()).contains(&geometry.lines) || (geometry.lines > 1) != geometry.spacing.is_some() {
        bail!("{}: {} lines cannot be drawn with spacing {:?}", geometry.label(), geometry.lines, geometry.spacing);
    }

    let script = fs::canonicalize(SCRIPT_PATH).with_context(|| format!("cannot find {SCRIPT_PATH} below the working folder"))?;
    let key = cache_key(kit, variant, geometry, lengths_um)?;
    if let Some(caps) = cache::load::<MagicCaps>("magic", &key) {
        return Ok(caps);
    }

    // run folder
    let run = cache::run_folder("magic", &key)?;
    let spacing = geometry.spacing.map(|spacing| spacing.to_string()).unwrap_or_default();
    let driver = format!(
        "set layer {paint}\nset width {}\nset spacing {{{spacing}}}\nset count {}\nset lengths {{{short} {long}}}\nset variant {{{}}}\nsource {{{}}}\n",
        geometry.width,
        geometry.lines,
        variant.magic_name(),
        script.display(),
    );
    fs::write(run.join("driver.tcl"), driver).with_context(|| format!("cannot write {}", run.join("driver.tcl").display()))?;

    // magic
    // the magicrc loads the tech file from $PDK_ROOT, so it is pointed at this kit to match the key
    let kit_root = fs::canonicalize(&kit.root).with_context(|| format!("cannot find {}", kit.root.display()))?;
    let pdk_root = kit_root.parent().context("the kit folder has no parent")?;
    let magicrc = fs::canonicalize(kit.magicrc()).with_context(|| format!("cannot find {}", kit.magicrc().display()))?;
    let (status, printed, log) = cache::run_logged(
        "magic",
        Command::new("magic").args(["-dnull", "-noconsole", "-rcfile"]).arg(&magicrc).arg("driver.tcl").env("PDK_ROOT", pdk_root),
        &run,
    )?;
    if !status.success() {
        bail!("magic exited with {status} for {} (see {}): {}", geometry.label(), log.display(), cache::last_line(&printed));
    }

    // netlists
    let mut netlists = Vec::new();
    for cell in ["short", "long"] {
        let path = run.join(format!("{cell}.spice"));
        let text = fs::read_to_string(&path).with_context(|| format!("magic wrote no {} (see {})", path.display(), log.display()))?;
        netlists.push((path.display().to_string(), text));
    }
    let caps = from_spice(geometry, lengths_um, (&netlists[0].0, &netlists[0].1), (&netlists[1].0, &netlists[1].1))?;
    cache::store("magic", &key, &caps)?;
    Ok(caps)
}

/// The cache key of one extraction: the script, the geometry, the lengths, the variant and the tech file.
pub fn cache_key(kit: &Kit, variant: Variant, geometry: &Geometry, lengths_um: [f64; 2]) -> Result<String> {
    let script_text = fs::read(SCRIPT_PATH).with_context(|| format!("cannot read {SCRIPT_PATH} below the working folder"))?;
    let tech_hash = cache::file_sha256(&kit.tech_file())?;
    let geometry_text = serde_json::to_string(geometry)?;
    let lengths_text = format!("{} {}", lengths_um[0], lengths_um[1]);
    Ok(cache::sha256_hex(&[&script_text, geometry_text.as_bytes(), lengths_text.as_bytes(), variant.label().as_bytes(), tech_hash.as_bytes()]))
}

/// Per-length values from the netlists of the short and the long line, each given as (path, text).
pub fn from_spice(geometry: &Geometry, lengths_um: [f64; 2], short: (&str, &str), long: (&str, &str)) -> Result<MagicCaps> {
    let [short_length, long_length] = lengths_um;
    let victim = LINE_NAMES[geometry.victim()];
    let neighbour = geometry.neighbour().map(|index| LINE_NAMES[index]);
    let mut totals = Vec::new();
    for (path, text) in [short, long] {
        let capacitors = parse_spice(path, text)?;
        let ground = between(&capacitors, victim, "VSUBS").with_context(|| format!("{path}: no capacitor between {victim} and VSUBS"))?;
        let coupling = match neighbour {
            Some(other) => Some(between(&capacitors, victim, other).with_context(|| format!("{path}: no capacitor between {victim} and {other}"))?),
            None => None,
        };
        totals.push((ground, coupling));
    }

    // farads over um to aF/um
    let per_length = |name: &str, short_value: f64, long_value: f64| -> Result<f64> {
        let value = (long_value - short_value) / (long_length - short_length) * 1e18;
        if !(value > 0.0) || !value.is_finite() {
            bail!("{}: {name} per length is {value} aF/um from {} and {}, which is not positive", geometry.label(), short.0, long.0);
        }
        Ok(value)
    };
    let cg = per_length("cg", totals[0].0, totals[1].0)?;
    let cc = match (totals[0].1, totals[1].1) {
        (Some(short_value), Some(long_value)) => Some(per_length("cc", short_value, long_value)?),
        _ => None,
    };
    Ok(MagicCaps { cg, cc })
}

/// Capacitors as (node, node, farads), with parallel capacitors between the same two nodes summed.
pub fn parse_spice(path_for_messages: &str, text: &str) -> Result<Vec<(String, String, f64)>> {
    let path = path_for_messages;
    let mut capacitors: Vec<(String, String, f64)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(name) = words.first() else { continue };
        if !name.starts_with(['C', 'c']) {
            continue;
        }
        let number = index + 1;
        let [_, first, second, value, ..] = words.as_slice() else {
            bail!("{path}: line {number}: capacitor {name} does not give two nodes and a value");
        };
        let farads = parse_value(value)
            .with_context(|| format!("{path}: line {number}: capacitor {name} has the value {value}, which does not parse"))?;
        match capacitors.iter().position(|entry| joins(entry, first, second)) {
            Some(found) => capacitors[found].2 += farads,
            None => capacitors.push((first.to_string(), second.to_string(), farads)),
        }
    }
    Ok(capacitors)
}

fn between(capacitors: &[(String, String, f64)], first: &str, second: &str) -> Option<f64> {
    capacitors.iter().find(|entry| joins(entry, first, second)).map(|entry| entry.2)
}

fn joins((one, other, _): &(String, String, f64), first: &str, second: &str) -> bool {
    (one == first && other == second) || (one == second && other == first)
}

fn parse_value(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (number, scale) = match lower.as_bytes().last()? {
        b'f' => (&lower[..lower.len() - 1], 1e-15),
        b'a' => (&lower[..lower.len() - 1], 1e-18),
        b'p' => (&lower[..lower.len() - 1], 1e-12),
        b'n' => (&lower[..lower.len() - 1], 1e-9),
        b'u' => (&lower[..lower.len() - 1], 1e-6),
        _ => (lower.as_str(), 1.0),
    };
    // rust also reads inf and nan, which no netlist should hold
    let value: f64 = number.parse().ok()?;
    value.is_finite().then_some(value * scale)
}
