use crate::sample::{Geometry, LINE_NAMES};
use crate::stack::lef::{Direction, Grid};
use crate::stack::Layer;
use anyhow::{bail, Context, Result};
use std::fmt::Write;

/// Edge-to-edge gap between two sections, far beyond any coupling context of the rules (um).
pub const SECTION_GAP: f64 = 50.0;

/// Margin between the die edge and the wires, and between the two regions of the die (um).
const MARGIN: f64 = 10.0;

/// One drawn line: its net, layer, direction, centreline position across the wire and width, in database units.
#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    pub net: String,
    pub layer: String,
    pub direction: Direction,
    pub across: i64,
    pub width: i64,
}

/// Net names of a section's lines, left to right (or bottom to top).
pub fn net_names(geometry: &Geometry, length_um: f64) -> Vec<String> {
    let kind = match geometry.lines {
        1 => "single".to_string(),
        2 => "pair".to_string(),
        lines => format!("lines{lines}"),
    };
    let spacing = geometry.spacing.map(|spacing| format!("_s{}", nanometres(spacing))).unwrap_or_default();
    LINE_NAMES[..geometry.lines]
        .iter()
        .map(|line| format!("{}_{kind}_w{}{spacing}_l{}_{line}", geometry.layer, nanometres(geometry.width), nanometres(length_um) / 1000))
        .collect()
}

fn nanometres(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn units(um: f64, grid: &Grid) -> Result<i64> {
    let value = um * grid.database_units as f64;
    if (value - value.round()).abs() > 1e-6 {
        bail!("{um} um is off the database grid of {} units a micron", grid.database_units);
    }
    Ok(value.round() as i64)
}

/// The wires of every section at every length: horizontal layers stacked upward in one region,
/// vertical layers side by side in another, so that no two wires cross.
pub fn place(sections: &[Geometry], lengths_um: &[f64], layers: &[Layer], grid: &Grid) -> Result<(Vec<(Wire, i64, i64)>, (i64, i64))> {
    let longest = lengths_um.iter().copied().fold(0.0, f64::max);
    if !(longest > 0.0) {
        bail!("the sections need a positive length");
    }
    let start = units(MARGIN, grid)?;
    let gap = units(SECTION_GAP, grid)?;
    let vertical_start = units(2.0 * MARGIN + longest, grid)?;
    let mut next = [start, vertical_start];
    let mut placed = Vec::new();
    for length in lengths_um {
        for geometry in sections {
            let layer = layers.iter().find(|layer| layer.name == geometry.layer).with_context(|| format!("{}: no layer {}", geometry.label(), geometry.layer))?;
            let direction = *grid.directions.get(&layer.name).with_context(|| format!("{}: the LEF gives {} no direction", geometry.label(), layer.name))?;
            let slot = if direction == Direction::Horizontal { 0 } else { 1 };
            let width = units(geometry.width, grid)?;
            let pitch = width + units(geometry.spacing.unwrap_or(0.0), grid)?;
            let along = (start, start + units(*length, grid)?);
            for (index, net) in net_names(geometry, *length).into_iter().enumerate() {
                let across = next[slot] + width / 2 + index as i64 * pitch;
                if width % 2 != 0 {
                    bail!("{}: a width of {width} database units has no centreline on the grid", geometry.label());
                }
                placed.push((Wire { net, layer: layer.name.clone(), direction, across, width }, along.0, along.1));
            }
            next[slot] += width + (geometry.lines as i64 - 1) * pitch + gap;
        }
    }
    let top = next[0].max(units(2.0 * MARGIN + longest, grid)?);
    let right = next[1].max(vertical_start);
    Ok((placed, (right, top)))
}

/// A DEF of the sections at the given lengths, one net a line. A width other than the layer's LEF width
/// takes a non-default rule, which must give every routing layer a width or OpenROAD rejects it.
pub fn write(sections: &[Geometry], lengths_um: &[f64], layers: &[Layer], grid: &Grid) -> Result<String> {
    let (placed, (right, top)) = place(sections, lengths_um, layers, grid)?;

    // non-default rules, one per width a layer is drawn at
    let mut rules: Vec<(String, String, i64)> = Vec::new();
    for (wire, _, _) in &placed {
        let layer = layers.iter().find(|layer| layer.name == wire.layer).expect("placed wires have layers");
        let default = units(layer.min_width, grid)?;
        if wire.width != default && !rules.iter().any(|(_, name, width)| name == &wire.layer && *width == wire.width) {
            rules.push((format!("{}_w{}", wire.layer, wire.width), wire.layer.clone(), wire.width));
        }
    }

    let mut text = String::new();
    let _ = writeln!(text, "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN lines ;");
    let _ = writeln!(text, "UNITS DISTANCE MICRONS {} ;", grid.database_units);
    let _ = writeln!(text, "DIEAREA ( 0 0 ) ( {right} {top} ) ;");
    if !rules.is_empty() {
        let _ = writeln!(text, "NONDEFAULTRULES {} ;", rules.len());
        for (name, ruled, width) in &rules {
            let _ = write!(text, "- {name}");
            for layer in layers {
                let (layer_width, spacing) = if &layer.name == ruled { (*width, units(layer.min_spacing, grid)?) } else { (units(layer.min_width, grid)?, units(layer.min_spacing, grid)?) };
                let _ = write!(text, "\n  + LAYER {} WIDTH {layer_width} SPACING {spacing}", layer.name);
            }
            let _ = writeln!(text, " ;");
        }
        let _ = writeln!(text, "END NONDEFAULTRULES");
    }
    let _ = writeln!(text, "COMPONENTS 0 ;\nEND COMPONENTS");

    let point = |wire: &Wire, along: i64| match wire.direction {
        Direction::Horizontal => (along, wire.across),
        Direction::Vertical => (wire.across, along),
    };
    let _ = writeln!(text, "PINS {} ;", placed.len());
    for (wire, start, _) in &placed {
        let (x, y) = point(wire, *start);
        let half = wire.width / 2;
        let _ = writeln!(
            text,
            "- {net} + NET {net} + DIRECTION INPUT + USE SIGNAL\n  + LAYER {} ( {} {} ) ( {half} {half} )\n  + PLACED ( {x} {y} ) N ;",
            wire.layer,
            -half,
            -half,
            net = wire.net
        );
    }
    let _ = writeln!(text, "END PINS");
    let _ = writeln!(text, "NETS {} ;", placed.len());
    for (wire, start, end) in &placed {
        let (x1, y1) = point(wire, *start);
        let (x2, y2) = point(wire, *end);
        let _ = writeln!(text, "- {net} ( PIN {net} ) + USE SIGNAL\n  + ROUTED {} ( {x1} {y1} ) ( {x2} {y2} )", wire.layer, net = wire.net);
        if let Some((name, _, _)) = rules.iter().find(|(_, layer, width)| layer == &wire.layer && *width == wire.width) {
            let _ = writeln!(text, "  + NONDEFAULTRULE {name}");
        }
        let _ = writeln!(text, "  ;");
    }
    let _ = writeln!(text, "END NETS\nEND DESIGN");
    Ok(text)
}
