use crate::corner::Corner;
use crate::paths::spice::cell_ports;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// supply class
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Supply {
    /// 1.8 V, at the corner's vdd
    Core,
    /// 3.3 V, pad side
    Pad,
}

impl Supply {
    pub fn vdd(self, corner: &Corner) -> Result<f64> {
        match self {
            Supply::Core => Ok(corner.vdd),
            Supply::Pad => match corner.name {
                "tt" => Ok(3.3),
                "ss" => Ok(3.0),
                "ff" => Ok(3.6),
                other => bail!("corner {other} has no 3.3 V supply"),
            },
        }
    }
}

/// project cell, ports in, out, vdd and vss
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub file: PathBuf,
    pub supply: Supply,
}

pub const CATALOGUE: [(&str, Supply); 5] = [
    ("drv_x1", Supply::Core),
    ("drv_x4", Supply::Core),
    ("rx_lvt", Supply::Core),
    ("drv_hv", Supply::Pad),
    ("rx_hv", Supply::Pad),
];

pub const PORTS: [&str; 4] = ["in", "out", "vdd", "vss"];

/// cells/, relative to the repository root that anrc runs from
pub fn folder() -> PathBuf {
    PathBuf::from("cells")
}

pub fn catalogue() -> Vec<Cell> {
    CATALOGUE.iter().map(|(name, supply)| Cell::new(name, &folder().join(format!("{name}.sp")), *supply)).collect()
}

pub fn named(name: &str) -> Result<Cell> {
    match catalogue().into_iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(cell),
        None => bail!("cell {name} is not one of {}", CATALOGUE.map(|(name, _)| name).join(", ")),
    }
}

impl Cell {
    pub fn new(name: &str, file: &Path, supply: Supply) -> Cell {
        Cell { name: name.to_string(), file: file.to_path_buf(), supply }
    }

    pub fn vdd(&self, corner: &Corner) -> Result<f64> {
        self.supply.vdd(corner).with_context(|| format!("cell {}", self.name))
    }

    /// absolute cell file, ports checked
    pub fn checked_file(&self) -> Result<PathBuf> {
        let file = self
            .file
            .canonicalize()
            .with_context(|| format!("cell {}: cannot find {} (anrc runs from the repository root)", self.name, self.file.display()))?;
        let ports = cell_ports(&file, &self.name)?;
        if ports.iter().map(|port| port.to_ascii_lowercase()).ne(PORTS.iter().map(|port| port.to_string())) {
            bail!("cell {} in {} has ports {}, not {}", self.name, file.display(), ports.join(" "), PORTS.join(" "));
        }
        Ok(file)
    }
}
