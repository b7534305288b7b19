use crate::sample::{Geometry, LINE_NAMES};
use crate::stack::Stack;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

/// Conductors closer than this are taken to touch (um).
pub const SMALLEST_GAP: f64 = 1e-3;

/// The region's reach in multiples of H unless the input gives it. At 16H, doubling the region moved Cc of
/// the met5 pair at four times minimum width and spacing by 0.81%, past the 0.5% bound.
pub const REGION_MULTIPLE: f64 = 32.0;

/// Lines of an array unless the input gives another count.
pub const ARRAY_LINES: usize = 7;

/// A rectangle or a symmetric trapezoid: bottom edge from left to right, sides at the base angle.
#[derive(Clone, Debug, PartialEq)]
pub struct Conductor {
    pub name: String,
    pub layer: String,
    pub left: f64,
    pub right: f64,
    pub bottom: f64,
    pub top: f64,
    pub angle_deg: f64,
}

impl Conductor {
    /// Bottom width.
    pub fn width(&self) -> f64 {
        self.right - self.left
    }

    pub fn thickness(&self) -> f64 {
        self.top - self.bottom
    }

    pub fn is_rectangle(&self) -> bool {
        self.angle_deg == 90.0
    }

    /// How far each side moves inward from bottom to top; negative when the top is wider.
    pub fn inset(&self) -> f64 {
        if self.is_rectangle() { 0.0 } else { self.thickness() / self.angle_deg.to_radians().tan() }
    }

    pub fn top_width(&self) -> f64 {
        self.width() - 2.0 * self.inset()
    }

    /// Left and right edges at height y.
    pub fn edges_at(&self, y: f64) -> (f64, f64) {
        let inset = self.inset() * ((y - self.bottom) / self.thickness()).clamp(0.0, 1.0);
        (self.left + inset, self.right - inset)
    }

    /// Leftmost and rightmost x of the outline.
    pub fn extent(&self) -> (f64, f64) {
        let inset = self.inset().min(0.0);
        (self.left + inset, self.right - inset)
    }

    pub fn contains(&self, x: f64, y: f64) -> bool {
        if y < self.bottom - 1e-9 || y > self.top + 1e-9 {
            return false;
        }
        let (left, right) = self.edges_at(y);
        x >= left - 1e-9 && x <= right + 1e-9
    }

    pub fn area(&self) -> f64 {
        0.5 * (self.width() + self.top_width()) * self.thickness()
    }
}

/// The calculation region beyond the conductors, in multiples of H unless given in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Region {
    pub lateral: Option<f64>,
    pub above: Option<f64>,
    pub multiple: f64,
}

impl Default for Region {
    fn default() -> Self {
        Region { lateral: None, above: None, multiple: REGION_MULTIPLE }
    }
}

#[derive(Clone, Debug)]
pub struct Section {
    pub conductors: Vec<Conductor>,
    pub region: Region,
    /// the index of an array's centre line
    pub centre: Option<usize>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SectionFile {
    kit: Option<String>,
    dielectric: Option<f64>,
    #[serde(default)]
    conductor: Vec<Entry>,
    array: Option<Array>,
    region_um: Option<f64>,
}

/// One conductor of an input, dimensions in um.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub name: String,
    #[serde(default)]
    pub layer: String,
    pub left: f64,
    pub width: f64,
    #[serde(default = "right_angle")]
    pub angle_deg: f64,
    /// height and thickness, in a homogeneous dielectric only
    pub bottom: Option<f64>,
    pub thickness: Option<f64>,
}

fn right_angle() -> f64 {
    90.0
}

impl Entry {
    pub fn rectangle(name: &str, layer: &str, left: f64, width: f64) -> Entry {
        Entry { name: name.to_string(), layer: layer.to_string(), left, width, angle_deg: 90.0, bottom: None, thickness: None }
    }

    /// A rectangle in a homogeneous dielectric.
    pub fn placed(name: &str, left: f64, width: f64, bottom: f64, thickness: f64) -> Entry {
        Entry { name: name.to_string(), layer: String::new(), left, width, angle_deg: 90.0, bottom: Some(bottom), thickness: Some(thickness) }
    }
}

/// N equal lines at a pitch, N odd, the first with its left edge at zero.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Array {
    pub layer: String,
    pub width: f64,
    pub pitch: f64,
    #[serde(default = "array_lines")]
    pub count: usize,
    #[serde(default = "right_angle")]
    pub angle_deg: f64,
    /// height and thickness, in a homogeneous dielectric only
    pub bottom: Option<f64>,
    pub thickness: Option<f64>,
}

impl Array {
    pub fn on_layer(layer: &str, width: f64, pitch: f64, count: usize) -> Array {
        Array { layer: layer.to_string(), width, pitch, count, angle_deg: 90.0, bottom: None, thickness: None }
    }
}

fn array_lines() -> usize {
    ARRAY_LINES
}

pub struct SectionInput {
    pub kit: Option<String>,
    /// relative permittivity of a homogeneous dielectric in place of the kit's stack
    pub dielectric: Option<f64>,
    pub entries: Vec<Entry>,
    pub array: Option<Array>,
    pub region_um: Option<f64>,
}

impl SectionInput {
    pub fn load(path: &Path) -> Result<SectionInput> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read section {}", path.display()))?;
        let file: SectionFile = toml::from_str(&text).with_context(|| format!("{}: not a cross-section", path.display()))?;
        if file.array.is_some() && !file.conductor.is_empty() {
            bail!("{}: a section holds either [array] or [[conductor]] entries, not both", path.display());
        }
        Ok(SectionInput { kit: file.kit, dielectric: file.dielectric, entries: file.conductor, array: file.array, region_um: file.region_um })
    }

    pub fn lines(entries: Vec<Entry>) -> SectionInput {
        SectionInput { kit: None, dielectric: None, entries, array: None, region_um: None }
    }

    pub fn array(array: Array) -> SectionInput {
        SectionInput { kit: None, dielectric: None, entries: Vec::new(), array: Some(array), region_um: None }
    }

    pub fn from_geometry(geometry: &Geometry) -> SectionInput {
        let entries = LINE_NAMES
            .iter()
            .zip(geometry.lefts())
            .map(|(name, left)| Entry::rectangle(name, &geometry.layer, left, geometry.width))
            .collect();
        SectionInput::lines(entries)
    }

    /// The conductors of an array, named line1 to lineN from the left.
    fn array_entries(source: &str, array: &Array) -> Result<Vec<Entry>> {
        if array.count == 0 || array.count % 2 == 0 {
            bail!("{source}: array count {} must be odd, so that the array has a centre line", array.count);
        }
        if !(array.width > 0.0) || !array.width.is_finite() {
            bail!("{source}: array width {} um is not positive", array.width);
        }
        if !(array.pitch > array.width) || !array.pitch.is_finite() {
            bail!("{source}: array pitch {} um is not above the width {} um, so the lines would touch or overlap", array.pitch, array.width);
        }
        Ok((0..array.count)
            .map(|index| Entry {
                name: format!("line{}", index + 1),
                layer: array.layer.clone(),
                left: index as f64 * array.pitch,
                width: array.width,
                angle_deg: array.angle_deg,
                bottom: array.bottom,
                thickness: array.thickness,
            })
            .collect())
    }

    pub fn build(&self, source: &str, stack: &Stack) -> Result<Section> {
        let entries = match &self.array {
            Some(array) => SectionInput::array_entries(source, array)?,
            None => self.entries.clone(),
        };
        if entries.is_empty() {
            bail!("{source}: the section has no conductor");
        }
        let mut conductors = Vec::new();
        for Entry { name, layer: layer_name, left, width, angle_deg, bottom, thickness } in &entries {
            if !(*width > 0.0) || !width.is_finite() {
                bail!("{source}: conductor {name}: width {width} um is not positive");
            }
            if !left.is_finite() {
                bail!("{source}: conductor {name}: left edge {left} is not a number");
            }
            if !(*angle_deg > 0.0 && *angle_deg < 180.0) {
                bail!("{source}: conductor {name}: base angle {angle_deg} degrees lies outside 0 to 180, both excluded");
            }
            if conductors.iter().any(|conductor: &Conductor| &conductor.name == name) {
                bail!("{source}: conductor {name} is named twice");
            }
            let (layer_name, bottom, top) = match (stack.is_uniform(), bottom, thickness) {
                (true, Some(bottom), Some(thickness)) if layer_name.is_empty() => {
                    if !(*bottom > 0.0 && *thickness > 0.0 && (bottom + thickness).is_finite()) {
                        bail!("{source}: conductor {name}: bottom {bottom} um and thickness {thickness} um must be positive");
                    }
                    (crate::stack::DIELECTRIC.to_string(), *bottom, bottom + thickness)
                }
                (true, _, _) => bail!("{source}: conductor {name}: in a homogeneous dielectric a conductor gives bottom and thickness and no layer"),
                (false, None, None) => {
                    let layer = stack.layer(layer_name).with_context(|| format!("{source}: conductor {name}"))?;
                    (layer_name.clone(), layer.bottom, layer.top())
                }
                (false, _, _) => bail!("{source}: conductor {name}: bottom and thickness belong to a homogeneous dielectric; on the kit's stack the layer gives them"),
            };
            let conductor = Conductor { name: name.clone(), layer: layer_name, left: *left, right: left + width, bottom, top, angle_deg: *angle_deg };
            if conductor.top_width() < -1e-9 {
                bail!(
                    "{source}: conductor {name}: a bottom width of {width} um at {angle_deg} degrees over {} um of thickness gives a top width of {:.4} um, which is negative",
                    conductor.thickness(),
                    conductor.top_width()
                );
            }
            conductors.push(conductor);
        }
        // gaps below a nanometre come from rounding, and the mesh could not resolve them
        for (index, first) in conductors.iter().enumerate() {
            for second in &conductors[index + 1..] {
                let gap_x = horizontal_gap(first, second);
                let gap_y = (second.bottom - first.top).max(first.bottom - second.top);
                if gap_x >= SMALLEST_GAP || gap_y >= SMALLEST_GAP {
                    continue;
                }
                if gap_x < -SMALLEST_GAP && gap_y < -SMALLEST_GAP {
                    bail!("{source}: conductors {} and {} overlap on {}", first.name, second.name, first.layer);
                }
                bail!("{source}: conductors {} and {} touch on {} (gap {:.2e} um, below {SMALLEST_GAP} um)", first.name, second.name, first.layer, gap_x.max(gap_y));
            }
        }
        let mut region = Region::default();
        if let Some(extent) = self.region_um {
            if !(extent >= 0.0) {
                bail!("{source}: region_um {extent} is negative");
            }
            region.lateral = Some(extent);
            region.above = Some(extent);
        }
        let centre = self.array.as_ref().map(|array| array.count / 2);
        Ok(Section { conductors, region, centre })
    }
}

/// Smallest horizontal gap between two outlines, over the bottom and the top edges.
fn horizontal_gap(first: &Conductor, second: &Conductor) -> f64 {
    let mut gap = f64::INFINITY;
    for y in [first.bottom.max(second.bottom), first.top.min(second.top)] {
        let (first_left, first_right) = first.edges_at(y);
        let (second_left, second_right) = second.edges_at(y);
        gap = gap.min((second_left - first_right).max(first_left - second_right));
    }
    if first.bottom.max(second.bottom) > first.top.min(second.top) {
        let (first_left, first_right) = first.extent();
        let (second_left, second_right) = second.extent();
        return (second_left - first_right).max(first_left - second_right);
    }
    gap
}

impl Section {
    /// Height of the lowest conductor above the substrate.
    pub fn height(&self) -> f64 {
        self.conductors.iter().map(|conductor| conductor.bottom).fold(f64::INFINITY, f64::min)
    }

    pub fn smallest_width(&self) -> f64 {
        self.conductors.iter().map(Conductor::width).fold(f64::INFINITY, f64::min)
    }

    /// Smallest gap between two conductors; a lone conductor takes its width.
    pub fn smallest_gap(&self) -> f64 {
        let mut gap = f64::INFINITY;
        for (index, first) in self.conductors.iter().enumerate() {
            for second in &self.conductors[index + 1..] {
                let dx = horizontal_gap(first, second).max(0.0);
                let dy = (second.bottom - first.top).max(first.bottom - second.top).max(0.0);
                gap = gap.min(dx.hypot(dy));
            }
        }
        if gap.is_finite() { gap } else { self.smallest_width() }
    }
}
