use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize, PartialOrd, Ord)]
pub enum Variant {
    Nominal,
    Hrhc,
    Lrlc,
}

impl Variant {
    pub fn magic_name(self) -> &'static str {
        match self {
            Variant::Nominal => "",
            Variant::Hrhc => "hrhc",
            Variant::Lrlc => "lrlc",
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            Variant::Nominal => "()",
            Variant::Hrhc => "(hrhc)",
            Variant::Lrlc => "(lrlc)",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub variant: Variant,
    pub vdd: f64,
    pub temp: f64,
    pub signoff_level: &'static str,
}

pub const CORNERS: [Corner; 3] = [
    Corner { name: "tt", variant: Variant::Nominal, vdd: 1.8, temp: 25.0, signoff_level: "typ" },
    Corner { name: "ss", variant: Variant::Hrhc, vdd: 1.6, temp: 100.0, signoff_level: "high" },
    Corner { name: "ff", variant: Variant::Lrlc, vdd: 1.95, temp: -40.0, signoff_level: "low" },
];

impl Corner {
    pub fn named(name: &str) -> Result<Corner> {
        match CORNERS.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(*corner),
            None => bail!("corner {name} is not one of tt, ss, ff"),
        }
    }

    /// A bench's corner: the one named by hand, else signoff's.
    pub fn for_bench(name: Option<&str>) -> Result<Corner> {
        match name {
            Some(name) => Corner::named(name),
            None => Corner::from_signoff_env(),
        }
    }

    /// The corner of a signoff bench run, checked against the header it was given.
    pub fn from_signoff_env() -> Result<Corner> {
        let Ok(name) = std::env::var("SIGNOFF_CORNER") else { bail!("SIGNOFF_CORNER is not set: run under signoff sim, or name a corner with --corner") };
        let corner = Corner::named(&name)?;
        for key in ["SIGNOFF_RES", "SIGNOFF_CAP"] {
            let level = std::env::var(key).with_context(|| format!("{key} is not set"))?;
            if level != corner.signoff_level {
                bail!("{key} is {level}, but corner {name} uses the {} wire variant", corner.variant.label());
            }
        }
        let header = std::env::var("SIGNOFF_HEADER").context("SIGNOFF_HEADER is not set")?;
        let text = std::fs::read_to_string(&header).with_context(|| format!("cannot read {header}"))?;
        corner.check_header(&header, &text)?;
        Ok(corner)
    }

    pub fn check_header(&self, path: &str, text: &str) -> Result<()> {
        let mut temp = None;
        let mut vdd = None;
        let mut rescap = None;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                [".temp", value] => temp = Some(parse_number(path, ".temp", value)?),
                [".param", assignment] if assignment.starts_with("vdd=") => {
                    vdd = Some(parse_number(path, ".param vdd", &assignment[4..])?)
                }
                [".include", file] if file.contains("/rescap/") && !file.ends_with("__lin.spice") => {
                    rescap = file.rsplit('/').next().map(|name| name.trim_end_matches(".spice").to_string())
                }
                _ => {}
            }
        }
        let temp = temp.with_context(|| format!("{path}: no .temp line"))?;
        let vdd = vdd.with_context(|| format!("{path}: no .param vdd line"))?;
        let rescap = rescap.with_context(|| format!("{path}: no rescap model include"))?;
        if (temp - self.temp).abs() > 1e-9 || (vdd - self.vdd).abs() > 1e-9 {
            bail!("{path}: corner {} is {} V at {} C, but the header gives {vdd} V at {temp} C", self.name, self.vdd, self.temp);
        }
        let expected = match self.variant {
            Variant::Nominal => "res_typical__cap_typical",
            Variant::Hrhc => "res_high__cap_high",
            Variant::Lrlc => "res_low__cap_low",
        };
        if rescap != expected {
            bail!("{path}: corner {} needs {expected}, but the header includes {rescap}", self.name);
        }
        Ok(())
    }
}

fn parse_number(path: &str, what: &str, text: &str) -> Result<f64> {
    text.parse::<f64>().with_context(|| format!("{path}: {what} has the value {text}, which is no number"))
}
