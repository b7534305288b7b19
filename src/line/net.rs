use crate::corner::{Corner, CORNERS};
use crate::field::section::{Entry, SectionInput};
use crate::field::{self, Options};
use crate::kit::Kit;
use crate::stack::ratio::Ratios;
use crate::stack::Stack;
use crate::support::Support;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const SEGMENTS: usize = 200;

/// A wire's cells: the kit buffer that drives it and the one that receives it.
#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ends {
    pub driver: String,
    /// the driver as a Thevenin resistance, for choosing K
    pub driver_ohm: f64,
    pub receiver: String,
    /// the receiver's input capacitance
    pub receiver_ff: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, Serialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    Left,
    Right,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Aggressor {
    /// edge to edge from the victim
    pub spacing_um: f64,
    pub width_um: Option<f64>,
    pub side: Option<Side>,
    #[serde(flatten)]
    pub ends: Ends,
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
struct NetFile {
    layer: String,
    width_um: Option<f64>,
    length_um: f64,
    segments: Option<usize>,
    corners: Option<Vec<String>>,
    /// 20 to 80% edge of the aggressor ramp that K is chosen at, unless the caller gives one
    slew_ps: Option<f64>,
    victim: Ends,
    #[serde(default)]
    aggressor: Vec<Aggressor>,
}

/// A net as read and checked, dimensions in um.
#[derive(Clone, Debug, Serialize, PartialEq)]
pub struct Net {
    pub name: String,
    pub layer: String,
    pub width_um: f64,
    pub length_um: f64,
    pub segments: usize,
    pub corners: Vec<String>,
    pub slew_ps: Option<f64>,
    pub victim: Ends,
    pub aggressors: Vec<Aggressor>,
}

/// One conductor of the net's cross-section, left edge and width in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub name: String,
    pub left: f64,
    pub width: f64,
}

/// Per-unit-length figures of the net's wires at one corner: names as placed, aF/um and ohm/um.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct PerLength {
    pub corner: String,
    pub names: Vec<String>,
    pub ground: Vec<f64>,
    pub coupling: Vec<Vec<f64>>,
    pub resistance: Vec<f64>,
}

impl Net {
    pub fn load(path: &Path, kit: &Kit, support: &Support) -> Result<Net> {
        let source = path.display().to_string();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read net {source}"))?;
        let name = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("net").to_string();
        Net::parse(&source, &name, &text, kit, support)
    }

    pub fn parse(source: &str, name: &str, text: &str, kit: &Kit, support: &Support) -> Result<Net> {
        let file: NetFile = toml::from_str(text).with_context(|| format!("{source}: not a net description"))?;
        let legal = name.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
            && name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_');
        if !legal {
            bail!("{source}: the net's name {name} is not a plain identifier (letters, digits and _), which Verilog and SPEF names need");
        }
        if let Some(reason) = support.refusal(&file.layer) {
            bail!("{source}: layer {}: {reason}", file.layer);
        }
        let stack = Stack::read(kit, crate::corner::Variant::Nominal)?;
        let rules = stack.layer(&file.layer).with_context(|| format!("{source}: layer {}", file.layer))?;
        let width_um = file.width_um.unwrap_or(rules.min_width);
        check_width(source, "width_um", width_um, rules.min_width)?;
        if !(file.length_um > 0.0) || !file.length_um.is_finite() {
            bail!("{source}: length_um {} is not a positive length", file.length_um);
        }
        let segments = file.segments.unwrap_or(SEGMENTS);
        if segments == 0 {
            bail!("{source}: segments is 0, and a line needs at least one");
        }
        if file.aggressor.is_empty() || file.aggressor.len() > 2 {
            bail!("{source}: a net has one or two aggressors, not {}", file.aggressor.len());
        }
        let corners = file.corners.clone().unwrap_or_else(|| CORNERS.iter().map(|corner| corner.name.to_string()).collect());
        if corners.is_empty() {
            bail!("{source}: corners is empty");
        }
        for corner in &corners {
            Corner::named(corner).with_context(|| format!("{source}: corners"))?;
        }
        if let Some(slew) = file.slew_ps {
            if !(slew > 0.0) || !slew.is_finite() {
                bail!("{source}: slew_ps {slew} is not a positive time");
            }
        }
        let cells = std::fs::read_to_string(kit.cell_netlist())
            .with_context(|| format!("cannot read the kit's cells {}", kit.cell_netlist().display()))?;
        check_ends(source, "victim", &file.victim, &cells)?;
        let mut sides = Vec::new();
        for (index, aggressor) in file.aggressor.iter().enumerate() {
            let what = format!("aggressor {}", index + 1);
            if !(aggressor.spacing_um >= rules.min_spacing - 1e-9) || !aggressor.spacing_um.is_finite() {
                bail!("{source}: {what}: spacing_um {} is below the minimum spacing of {} ({} um)", aggressor.spacing_um, file.layer, rules.min_spacing);
            }
            check_width(source, &format!("{what}: width_um"), aggressor.width_um.unwrap_or(width_um), rules.min_width)?;
            check_ends(source, &what, &aggressor.ends, &cells)?;
            sides.push(aggressor.side.unwrap_or(if index == 0 { Side::Right } else { Side::Left }));
        }
        if sides.len() == 2 && sides[0] == sides[1] {
            bail!("{source}: both aggressors are on one side of the victim, and anrc places one on each side");
        }
        let mut aggressors = file.aggressor.clone();
        for (aggressor, side) in aggressors.iter_mut().zip(&sides) {
            aggressor.side = Some(*side);
            aggressor.width_um = Some(aggressor.width_um.unwrap_or(width_um));
        }
        Ok(Net {
            name: name.to_string(),
            layer: file.layer,
            width_um,
            length_um: file.length_um,
            segments,
            corners,
            slew_ps: file.slew_ps,
            victim: file.victim,
            aggressors,
        })
    }

    /// The wires as the cross-section places them: the victim first, then each aggressor.
    pub fn placed(&self) -> Vec<Placed> {
        let mut placed = vec![Placed { name: "victim".into(), left: 0.0, width: self.width_um }];
        for (index, aggressor) in self.aggressors.iter().enumerate() {
            let width = aggressor.width_um.unwrap_or(self.width_um);
            let left = match aggressor.side.unwrap_or(Side::Right) {
                Side::Right => self.width_um + aggressor.spacing_um,
                Side::Left => -aggressor.spacing_um - width,
            };
            placed.push(Placed { name: format!("aggr{}", index + 1), left, width });
        }
        placed
    }

    pub fn wire_ends(&self) -> Vec<&Ends> {
        std::iter::once(&self.victim).chain(self.aggressors.iter().map(|aggressor| &aggressor.ends)).collect()
    }

    /// Cg, Cc and R per unit length at each corner asked for, from one nominal solve.
    pub fn per_length(&self, kit: &Kit, stack: &Stack, corners: &[Corner]) -> Result<Vec<PerLength>> {
        let placed = self.placed();
        let entries = placed.iter().map(|wire| Entry::rectangle(&wire.name, &self.layer, wire.left, wire.width)).collect();
        let section = SectionInput::lines(entries).build(&self.name, stack)?;
        let nominal = field::capacitance(&section, stack, &Options::default())?;
        nominal.check().with_context(|| format!("net {}", self.name))?;
        let mut figures = Vec::new();
        for corner in corners {
            let ratios = Ratios::read(kit, corner.variant)?;
            let matrix = ratios.scale(&section, &nominal).with_context(|| format!("net {} at {}", self.name, corner.name))?;
            let sheet = ratios.sheet_resistance(&self.layer)? * 1e-3;
            let resistance = placed.iter().map(|wire| sheet / wire.width).collect();
            figures.push(PerLength { corner: corner.name.to_string(), names: matrix.names.clone(), ground: matrix.ground.clone(), coupling: matrix.coupling.clone(), resistance });
        }
        Ok(figures)
    }
}

fn check_width(source: &str, what: &str, width: f64, minimum: f64) -> Result<()> {
    if !(width >= minimum - 1e-9) || !width.is_finite() {
        bail!("{source}: {what} {width} is below the layer's minimum width ({minimum} um)");
    }
    Ok(())
}

/// the project's drivers and receiver, for glitch cases
pub const PROJECT_DRIVERS: [&str; 2] = ["drv_x1", "drv_x4"];
pub const PROJECT_RECEIVERS: [&str; 1] = ["rx_lvt"];

/// kit buffers, or the project's own driver and receiver
fn check_ends(source: &str, what: &str, ends: &Ends, cells: &str) -> Result<()> {
    for (role, cell, own) in [("driver", &ends.driver, &PROJECT_DRIVERS[..]), ("receiver", &ends.receiver, &PROJECT_RECEIVERS[..])] {
        if own.contains(&cell.as_str()) {
            continue;
        }
        let ports = cells
            .lines()
            .find_map(|line| {
                let mut words = line.split_whitespace();
                (words.next()?.eq_ignore_ascii_case(".subckt") && words.next()? == cell.as_str()).then(|| words.map(str::to_string).collect::<Vec<_>>())
            })
            .with_context(|| format!("{source}: {what}: {role} {cell} is not a cell of the kit's sky130_fd_sc_hd library, nor the project's {}", own.join(" or ")))?;
        if !ports.iter().any(|port| port == "A") || !ports.iter().any(|port| port == "X") {
            bail!("{source}: {what}: {role} {cell} is not a buffer with pins A and X");
        }
    }
    for (field, value) in [("driver_ohm", ends.driver_ohm), ("receiver_ff", ends.receiver_ff)] {
        if !(value > 0.0) || !value.is_finite() {
            bail!("{source}: {what}: {field} {value} is not positive");
        }
    }
    Ok(())
}
