use crate::corner::Corner;
use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

pub const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Logic {
    Buffer,
    Inverter,
    Nand2,
}

/// a kit cell of the timed paths
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyCell {
    pub name: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub logic: Logic,
}

/// one input to the output, the other inputs held where they let it through
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    /// other inputs and their levels
    pub side: Vec<(String, bool)>,
}

pub const CELLS: [&str; 5] = ["buf_1", "buf_4", "buf_8", "inv_1", "nand2_1"];

pub fn full_name(short: &str) -> String {
    format!("{LIBRARY}__{short}")
}

pub fn catalogue() -> Vec<LibertyCell> {
    CELLS.iter().map(|short| named(&full_name(short)).expect("the catalogue names known cells")).collect()
}

pub fn named(name: &str) -> Result<LibertyCell> {
    let short = name.strip_prefix(&format!("{LIBRARY}__")).unwrap_or("");
    let (inputs, output, logic) = match short.rsplit_once('_').map(|(kind, _)| kind) {
        Some("buf") if CELLS.contains(&short) => (vec!["A"], "X", Logic::Buffer),
        Some("inv") if CELLS.contains(&short) => (vec!["A"], "Y", Logic::Inverter),
        Some("nand2") if CELLS.contains(&short) => (vec!["A", "B"], "Y", Logic::Nand2),
        _ => bail!("cell {name} is not one that anrc characterises ({})", CELLS.map(full_name).join(", ")),
    };
    Ok(LibertyCell { name: name.to_string(), inputs: inputs.into_iter().map(String::from).collect(), output: output.to_string(), logic })
}

impl LibertyCell {
    pub fn output_of(&self, levels: &[bool]) -> bool {
        match self.logic {
            Logic::Buffer => levels[0],
            Logic::Inverter => !levels[0],
            Logic::Nand2 => !(levels[0] && levels[1]),
        }
    }

    pub fn function(&self) -> String {
        match self.logic {
            Logic::Buffer => format!("({})", self.inputs[0]),
            Logic::Inverter => format!("(!{})", self.inputs[0]),
            Logic::Nand2 => format!("(!{}) | (!{})", self.inputs[0], self.inputs[1]),
        }
    }

    pub fn arcs(&self) -> Vec<Arc> {
        let sense = match self.logic {
            Logic::Buffer => Sense::PositiveUnate,
            Logic::Inverter | Logic::Nand2 => Sense::NegativeUnate,
        };
        // a nand's side input is non-controlling at 1
        self.inputs
            .iter()
            .map(|pin| Arc {
                pin: pin.clone(),
                sense,
                side: self.inputs.iter().filter(|other| *other != pin).map(|other| (other.clone(), true)).collect(),
            })
            .collect()
    }

    /// every input state, first input as the highest bit
    pub fn states(&self) -> Vec<Vec<bool>> {
        let count = self.inputs.len();
        (0..1usize << count).map(|code| (0..count).map(|bit| code >> (count - 1 - bit) & 1 == 1).collect()).collect()
    }

    pub fn when(&self, levels: &[bool]) -> String {
        self.inputs.iter().zip(levels).map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
    }
}

/// the kit's Liberty at the corner's process, temperature and supply
pub fn kit_liberty(kit: &Kit, corner: &Corner) -> Result<PathBuf> {
    let path = kit.root.join(format!("libs.ref/{LIBRARY}/lib/{LIBRARY}__{}.lib", operating_conditions(corner)));
    if !path.is_file() {
        bail!("corner {}: the kit has no Liberty {}", corner.name, path.display());
    }
    Ok(path)
}

/// the kit's name for the corner's conditions, for example tt_025C_1v80
pub fn operating_conditions(corner: &Corner) -> String {
    let temp = corner.temp.round() as i64;
    let temp = if temp < 0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
    let centivolts = (corner.vdd * 100.0).round() as i64;
    format!("{}_{temp}C_{}v{:02}", corner.name, centivolts / 100, centivolts % 100)
}

/// The index_1 and index_2 of the cell's first cell_rise table in the kit's Liberty, where the grid starts.
pub fn kit_index(liberty_text: &str, file: &str, cell: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let opening = format!("cell (\"{cell}\")");
    let start = liberty_text.find(&opening).with_context(|| format!("{file} has no cell {cell}"))?;
    let rest = &liberty_text[start + opening.len()..];
    let end = rest.find("\n    cell (").unwrap_or(rest.len());
    let group = &rest[..end];
    let table = group.find("cell_rise").with_context(|| format!("{file}: cell {cell} has no cell_rise table"))?;
    let table = &group[table..];
    let axis = |name: &str| -> Result<Vec<f64>> {
        let key = format!("{name}(\"");
        let at = table.find(&key).with_context(|| format!("{file}: cell {cell} has no {name} in its cell_rise table"))?;
        let list = &table[at + key.len()..];
        let list = &list[..list.find('"').with_context(|| format!("{file}: cell {cell}: {name} is cut short"))?];
        list.split(',')
            .map(|value| value.trim().parse::<f64>().with_context(|| format!("{file}: cell {cell}: {name} holds {value:?}")))
            .collect()
    };
    let index = (axis("index_1")?, axis("index_2")?);
    super::grid::check_axis(&format!("{file}: cell {cell}"), "index_1", &index.0)?;
    super::grid::check_axis(&format!("{file}: cell {cell}"), "index_2", &index.1)?;
    Ok(index)
}

/// SIZE of the cell's MACRO in the kit's LEF (um)
pub fn lef_area(lef_text: &str, file: &str, cell: &str) -> Result<f64> {
    let opening = format!("MACRO {cell}\n");
    let start = lef_text.find(&opening).with_context(|| format!("{file} has no MACRO {cell}"))?;
    let rest = &lef_text[start..];
    let rest = &rest[..rest.find(&format!("END {cell}")).with_context(|| format!("{file}: MACRO {cell} has no END"))?];
    let line = rest.lines().find(|line| line.trim_start().starts_with("SIZE ")).with_context(|| format!("{file}: MACRO {cell} has no SIZE"))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["SIZE", width, "BY", height, ";"] => {
            let parse = |text: &str| text.parse::<f64>().with_context(|| format!("{file}: MACRO {cell}: SIZE {text:?}"));
            Ok(parse(width)? * parse(height)?)
        }
        _ => bail!("{file}: MACRO {cell}: the line {:?} is not SIZE W BY H ;", line.trim()),
    }
}

pub fn kit_lef(kit: &Kit) -> PathBuf {
    kit.root.join(format!("libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"))
}
