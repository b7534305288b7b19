use anyhow::{bail, Context, Result};

/// .meas result (SI)
pub fn measure(printed: &str, name: &str) -> Result<f64> {
    let mut found = None;
    let key = name.to_ascii_lowercase();
    for line in printed.lines() {
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split(|c: char| c.is_whitespace() || c == '(' || c == ')').collect();
        if words.contains(&key.as_str()) && lower.contains("failed") {
            bail!("measurement {name} failed: {}", line.trim());
        }
        let Some((left, right)) = line.split_once('=') else { continue };
        if !left.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        let text = right.split_whitespace().next().unwrap_or("");
        let value = text.parse::<f64>().with_context(|| format!("measurement {name} gave {text:?}, which is no number: {}", line.trim()))?;
        if !value.is_finite() {
            bail!("measurement {name} gave {value}");
        }
        if found.replace(value).is_some() {
            bail!("measurement {name} is printed twice");
        }
    }
    found.with_context(|| format!("measurement {name} is missing from the ngspice output"))
}

const SIGNS: [&str; 9] = [
    "error",
    "unknown model",
    "unknown subckt",
    "could not find",
    "unable to find",
    "not found",
    "too small",
    "aborted",
    "singular matrix",
];

/// first problem line, with the instance at fault
pub fn complaint(printed: &str) -> Option<String> {
    let lines: Vec<&str> = printed.lines().map(str::trim).collect();
    for (index, line) in lines.iter().enumerate() {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with("circuit:") {
            continue;
        }
        let failed_measure = lower.split_once('=').is_some_and(|(_, value)| value.trim().starts_with("failed"))
            || (lower.starts_with(".meas") && lower.contains("failed"));
        if !failed_measure && !SIGNS.iter().any(|sign| lower.contains(sign)) {
            continue;
        }
        if lower.starts_with("error on line") {
            let instance = lines.get(index + 1).map_or("", |next| next.split_whitespace().next().unwrap_or(""));
            let sizes: Vec<&str> = lines
                .get(index + 1)
                .map(|next| next.split_whitespace().collect::<Vec<_>>())
                .unwrap_or_default()
                .windows(2)
                .filter(|pair| matches!(pair[0], "l=" | "w="))
                .flat_map(|pair| pair.to_vec())
                .collect();
            let reason = lines[index + 1..].iter().skip(1).find(|next| !next.is_empty()).copied().unwrap_or(line);
            return Some(format!("{reason} for {instance} ({})", sizes.join(" ")));
        }
        return Some(line.to_string());
    }
    None
}
