use anyhow::{bail, Context, Result};
use std::path::Path;

pub const LIMITS: &str = "signoff/anrc.limits.toml";

/// The locked limits hold a configuration only where it is named anrc, so every other configuration
/// that CI runs is held here to include them and to add no more than a library to a corner.
pub fn check(file: &str, text: &str, limits: &str) -> Result<()> {
    let table: toml::Table = toml::from_str(text).with_context(|| format!("{file}: not TOML"))?;
    let locked: toml::Table = toml::from_str(limits).with_context(|| format!("{LIMITS}: not TOML"))?;
    let includes: Vec<&str> = match table.get("include") {
        Some(toml::Value::String(include)) => vec![include.as_str()],
        Some(toml::Value::Array(includes)) => includes.iter().filter_map(|include| include.as_str()).collect(),
        Some(other) => bail!("{file}: include is {other}, not a path"),
        None => bail!("{file}: no include, so the locked limits {LIMITS} do not hold"),
    };
    if !includes.contains(&LIMITS) {
        bail!("{file}: include names {}, not the locked {LIMITS}", includes.join(", "));
    }
    let corners: Vec<&str> = locked
        .get("corner")
        .and_then(|corners| corners.as_array())
        .map(|corners| corners.iter().filter_map(|corner| corner.get("name").and_then(|name| name.as_str())).collect())
        .unwrap_or_default();
    for corner in table.get("corner").and_then(|corners| corners.as_array()).map(Vec::as_slice).unwrap_or_default() {
        let name = corner.get("name").and_then(|name| name.as_str()).with_context(|| format!("{file}: a [[corner]] has no name"))?;
        if !corners.contains(&name) {
            bail!("{file}: corner {name} is not one of the locked corners {}", corners.join(", "));
        }
        let keys: Vec<&String> = corner.as_table().map(|keys| keys.keys().collect()).unwrap_or_default();
        if let Some(key) = keys.iter().find(|key| !matches!(key.as_str(), "name" | "lib")) {
            bail!("{file}: corner {name} sets {key}, which only the locked {LIMITS} may set");
        }
    }
    Ok(())
}

/// every configuration under signoff/ but the locked limits
pub fn check_all(folder: &Path) -> Result<usize> {
    let limits = std::fs::read_to_string(LIMITS).with_context(|| format!("cannot read {LIMITS}"))?;
    let mut count = 0;
    for entry in std::fs::read_dir(folder).with_context(|| format!("cannot read {}", folder.display()))? {
        let path = entry?.path();
        let name = path.display().to_string();
        if path.extension().is_some_and(|extension| extension == "toml") && !name.ends_with(".limits.toml") {
            check(&name, &std::fs::read_to_string(&path).with_context(|| format!("cannot read {name}"))?, &limits)?;
            count += 1;
        }
    }
    Ok(count)
}
