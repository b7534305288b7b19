use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::fs;
use std::path::Path;

/// Capacitances of one net in aF.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct NetCaps {
    pub ground: f64,
    pub coupling: BTreeMap<String, f64>,
}

/// The nets of one SPEF, by their real names.
#[derive(Clone, Debug, Default)]
pub struct Spef {
    pub file: String,
    pub nets: BTreeMap<String, NetCaps>,
}

impl Spef {
    pub fn net(&self, name: &str) -> Result<&NetCaps> {
        self.nets.get(name).with_context(|| format!("{}: no *D_NET for net {name}", self.file))
    }
}

struct Block {
    name: String,
    line: usize,
    entries: Vec<Entry>,
}

struct Entry {
    line: usize,
    nodes: Vec<String>,
    value: f64,
}

#[derive(Clone, Copy, PartialEq)]
enum Section {
    NameMap,
    Conn,
    Cap,
    Other,
}

#[derive(Clone, Copy)]
enum Open {
    Nothing,
    Net(usize),
    Skipped(usize),
}

pub fn read(path: &Path) -> Result<Spef> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&path.display().to_string(), &text)
}

pub fn parse(file: &str, text: &str) -> Result<Spef> {
    let mut names: HashMap<String, String> = HashMap::new();
    let mut pins: HashMap<String, String> = HashMap::new();
    let mut blocks: Vec<Block> = Vec::new();
    let mut declared: HashMap<String, usize> = HashMap::new();
    let mut scale: Option<f64> = None;
    let mut delimiter = ':';
    let mut section = Section::Other;
    let mut open = Open::Nothing;

    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.split("//").next().unwrap_or("");
        let fields: Vec<&str> = line.split_whitespace().collect();
        let Some(&first) = fields.first() else { continue };

        // keywords
        if is_keyword(first) {
            match first {
                "*C_UNIT" => {
                    let value = cap_scale(&fields).with_context(|| format!("{file}: line {number}: *C_UNIT needs 1, 10 or 100 and PF or FF"))?;
                    scale = Some(value);
                }
                "*DELIMITER" => {
                    let mut characters = fields.get(1).copied().unwrap_or("").chars();
                    delimiter = match (characters.next(), characters.next()) {
                        (Some(character), None) => character,
                        _ => bail!("{file}: line {number}: *DELIMITER needs exactly one character"),
                    };
                }
                "*NAME_MAP" => section = Section::NameMap,
                "*D_NET" | "*R_NET" | "*D_PNET" | "*R_PNET" => {
                    let start = match open {
                        Open::Net(block) => Some(blocks[block].line),
                        Open::Skipped(line) => Some(line),
                        Open::Nothing => None,
                    };
                    if let Some(start) = start {
                        bail!("{file}: line {start}: the net has no *END before the next one at line {number}");
                    }
                    section = Section::Other;
                    if first != "*D_NET" {
                        open = Open::Skipped(number);
                        continue;
                    }
                    if scale.is_none() {
                        bail!("{file}: line {number}: *D_NET comes before any *C_UNIT");
                    }
                    let field = fields.get(1).with_context(|| format!("{file}: line {number}: *D_NET names no net"))?;
                    let name = unmap(field, &names, file, number)?;
                    if let Some(earlier) = declared.insert(name.clone(), number) {
                        bail!("{file}: line {number}: net {name} already has a *D_NET at line {earlier}");
                    }
                    blocks.push(Block { name, line: number, entries: Vec::new() });
                    open = Open::Net(blocks.len() - 1);
                }
                "*END" => {
                    open = Open::Nothing;
                    section = Section::Other;
                }
                "*CONN" => section = Section::Conn,
                "*CAP" => section = Section::Cap,
                "*P" | "*I" | "*N" if section == Section::Conn => {
                    if let (Open::Net(block), "*P" | "*I") = (open, first) {
                        let field = fields.get(1).with_context(|| format!("{file}: line {number}: {first} names no pin"))?;
                        let pin = unmap(field, &names, file, number)?;
                        pins.entry(pin).or_insert_with(|| blocks[block].name.clone());
                    }
                }
                _ => section = Section::Other,
            }
            continue;
        }

        // entries
        match (section, open) {
            (Section::NameMap, Open::Nothing) if first.starts_with('*') => {
                let name = fields.get(1).with_context(|| format!("{file}: line {number}: {first} maps to no name"))?;
                names.insert(first.to_string(), name.to_string());
            }
            (Section::Cap, Open::Net(block)) => {
                let (nodes, value) = match fields.as_slice() {
                    [_, node, value] => (vec![*node], *value),
                    [_, node, other, value] => (vec![*node, *other], *value),
                    _ => bail!("{file}: line {number}: a *CAP entry needs an id, one or two nodes and a value, not {} fields", fields.len()),
                };
                // rust also reads inf and nan, which no extractor writes
                let value: f64 = value.parse().ok().filter(|value: &f64| value.is_finite()).with_context(|| format!("{file}: line {number}: the value {value} is no finite number"))?;
                let nodes = nodes.iter().map(|node| unmap(node, &names, file, number)).collect::<Result<Vec<_>>>()?;
                let value = value * scale.unwrap_or_default();
                blocks[block].entries.push(Entry { line: number, nodes, value });
            }
            _ => {}
        }
    }
    match open {
        Open::Net(block) => bail!("{file}: line {}: *D_NET {} has no *END", blocks[block].line, blocks[block].name),
        Open::Skipped(line) => bail!("{file}: line {line}: the net has no *END"),
        Open::Nothing => {}
    }

    // owners of the nodes
    let mut nets = BTreeMap::new();
    for block in &blocks {
        let mut caps = NetCaps::default();
        for entry in &block.entries {
            let number = entry.line;
            let owners = entry
                .nodes
                .iter()
                .map(|node| owner(node, &pins, &declared, delimiter).with_context(|| format!("{file}: line {number}: node {node} belongs to no net that can be found")))
                .collect::<Result<Vec<_>>>()?;
            match owners.as_slice() {
                [net] if *net == block.name => caps.ground += entry.value,
                [net] => bail!("{file}: line {number}: the ground capacitor of net {} sits on node {} of net {net}", block.name, entry.nodes[0]),
                [one, other] if *one == block.name && *other == block.name => {
                    bail!("{file}: line {number}: both nodes of the coupling capacitor belong to net {}", block.name)
                }
                [one, other] if *one == block.name || *other == block.name => {
                    let partner = if *one == block.name { other } else { one };
                    *caps.coupling.entry(partner.clone()).or_default() += entry.value;
                }
                [one, other] => bail!("{file}: line {number}: the coupling capacitor joins nets {one} and {other}, neither of them {}", block.name),
                _ => unreachable!("a *CAP entry holds one or two nodes"),
            }
        }
        nets.insert(block.name.clone(), caps);
    }
    Ok(Spef { file: file.to_string(), nets })
}

fn is_keyword(field: &str) -> bool {
    field.strip_prefix('*').and_then(|rest| rest.chars().next()).is_some_and(|character| character.is_ascii_alphabetic() || character == '_')
}

/// aF per unit of a *C_UNIT line.
fn cap_scale(fields: &[&str]) -> Option<f64> {
    let [_, multiplier, unit] = fields else { return None };
    let multiplier = match *multiplier {
        "1" => 1.0,
        "10" => 10.0,
        "100" => 100.0,
        _ => return None,
    };
    let unit = match unit.to_ascii_uppercase().as_str() {
        "PF" => 1e6,
        "FF" => 1e3,
        _ => return None,
    };
    Some(multiplier * unit)
}

/// A name with its *NAME_MAP index, if any, replaced by the mapped name.
fn unmap(field: &str, names: &HashMap<String, String>, file: &str, number: usize) -> Result<String> {
    let Some(rest) = field.strip_prefix('*') else { return Ok(field.to_string()) };
    let digits = rest.chars().take_while(|character| character.is_ascii_digit()).count();
    if digits == 0 {
        return Ok(field.to_string());
    }
    let index = &field[..digits + 1];
    let name = names.get(index).with_context(|| format!("{file}: line {number}: {index} is not in the *NAME_MAP"))?;
    Ok(format!("{name}{}", &field[digits + 1..]))
}

/// The net of a node: a listed pin first, then NET:INDEX, then a net of that exact name.
fn owner(node: &str, pins: &HashMap<String, String>, declared: &HashMap<String, usize>, delimiter: char) -> Option<String> {
    if let Some(net) = pins.get(node) {
        return Some(net.clone());
    }
    if let Some((net, index)) = node.rsplit_once(delimiter) {
        let numbered = !net.is_empty() && !index.is_empty() && index.bytes().all(|byte| byte.is_ascii_digit());
        return numbered.then(|| net.to_string());
    }
    declared.contains_key(node).then(|| node.to_string())
}
