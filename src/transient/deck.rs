use std::collections::{BTreeMap, HashMap};
use std::path::Path;
use std::sync::Arc;

use anyhow::{anyhow, bail, Context, Result};

use super::{Circuit, TableCell, Wave, GROUND};

/// project cell supply against its tables (V)
pub const SUPPLY_TOLERANCE_V: f64 = 1e-6;

/// case deck as read
#[derive(Clone, Debug)]
pub struct CaseDeck {
    pub title: String,
    pub params: BTreeMap<String, f64>,
    pub circuit: Circuit,
}

/// continuation lines joined
#[derive(Clone, Debug)]
struct Card {
    file: Arc<str>,
    line: usize,
    text: String,
}

impl Card {
    fn error(&self, reason: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{}: {reason} (card: {})", self.file, self.line, self.text)
    }

    fn words(&self) -> Vec<&str> {
        self.text.split_whitespace().collect()
    }

    fn keyword(&self) -> String {
        self.text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }
}

#[derive(Clone, Debug)]
struct Passive {
    name: String,
    capacitor: bool,
    nodes: [String; 2],
    value: f64,
}

#[derive(Clone, Debug)]
struct Subcircuit {
    ports: Vec<String>,
    body: Vec<Passive>,
}

/// DC source as the supply check sees it
struct Held {
    name: String,
    plus: String,
    minus: String,
    volts: f64,
}

pub fn read(path: &Path, cells: &dyn Fn(&str) -> Option<Arc<TableCell>>) -> Result<CaseDeck> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read deck {}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    parse(&path.display().to_string(), &text, folder, cells)
}

/// relative includes from `folder`
pub fn parse(source: &str, text: &str, folder: &Path, cells: &dyn Fn(&str) -> Option<Arc<TableCell>>) -> Result<CaseDeck> {
    let title = text.lines().next().with_context(|| format!("{source} is empty, and a deck starts with its title line"))?;
    let title = title.trim_end().to_string();

    // cards by kind
    let mut settings = Vec::new();
    let mut includes = Vec::new();
    let mut elements = Vec::new();
    let mut end: Option<usize> = None;
    for card in cards(source, text, 1)? {
        if let Some(line) = end {
            return Err(card.error(format!("the card follows .end on line {line}")));
        }
        let keyword = card.keyword();
        match keyword.as_str() {
            ".param" => settings.push(card),
            ".include" => includes.push(card),
            ".end" if card.words().len() == 1 => end = Some(card.line),
            _ if keyword.starts_with('.') => return Err(card.error(format!("{keyword} is not a card of the deck subset"))),
            _ if matches!(keyword.chars().next(), Some('r' | 'c' | 'v' | 'x')) => elements.push(card),
            _ => return Err(card.error(format!("element {keyword} is not in the deck subset, which takes R, C, V and X"))),
        }
    }

    let mut params = BTreeMap::new();
    for card in &settings {
        param(card, &mut params)?;
    }
    let mut subcircuits = HashMap::new();
    for card in &includes {
        include(card, folder, &params, &mut subcircuits)?;
    }

    let mut circuit = Circuit::new();
    let mut held = Vec::new();
    let mut supplied = Vec::new();
    for card in &elements {
        let words = card.words();
        let name = words[0].to_ascii_lowercase();
        match name.as_bytes()[0] {
            b'r' | b'c' => {
                let passive = passive(card, &params)?;
                add(&mut circuit, &passive, &passive.name, &passive.nodes);
            }
            b'v' => {
                if words.len() < 4 {
                    return Err(card.error(format!("source {name} needs two nodes and a value")));
                }
                let plus = node(card, words[1])?;
                let minus = node(card, words[2])?;
                let wave = wave(card, &words[3..], &params)?;
                if let Wave::Dc(volts) = wave {
                    held.push(Held { name: name.clone(), plus: plus.clone(), minus: minus.clone(), volts });
                }
                circuit.source(&name, &plus, &minus, wave);
            }
            _ => {
                if let Some(supply) = instance(card, &subcircuits, cells, &mut circuit)? {
                    supplied.push(supply);
                }
            }
        }
    }

    // project cell supplies
    for (card, name, node, cell) in supplied {
        let holds = held.iter().any(|source| source.plus == node && source.minus == GROUND && (source.volts - cell.vdd).abs() <= SUPPLY_TOLERANCE_V);
        if !holds {
            let found: Vec<String> = held
                .iter()
                .filter(|source| source.plus == node || source.minus == node)
                .map(|source| format!("{} holds {} at {} V above {}", source.name, source.plus, source.volts, source.minus))
                .collect();
            let found = if found.is_empty() { "no DC source touches it".to_string() } else { found.join(", ") };
            return Err(card.error(format!(
                "instance {name} of {} has vdd on node {node}, which must be held by a DC source to ground at the tables' {} V ({found})",
                cell.name, cell.vdd
            )));
        }
    }

    circuit.check().with_context(|| format!("{source}: the circuit read from the deck"))?;
    Ok(CaseDeck { title, params, circuit })
}

fn cards(source: &str, text: &str, skip: usize) -> Result<Vec<Card>> {
    let file: Arc<str> = source.into();
    let mut cards: Vec<Card> = Vec::new();
    for (index, line) in text.lines().enumerate().skip(skip) {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some(card) = cards.last_mut() else { bail!("{source}:{}: a continuation line with no card before it", index + 1) };
            card.text.push(' ');
            card.text.push_str(rest.trim());
            continue;
        }
        cards.push(Card { file: file.clone(), line: index + 1, text: trimmed.to_string() });
    }
    Ok(cards)
}

fn identifier(name: &str) -> bool {
    name.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
}

fn param(card: &Card, params: &mut BTreeMap<String, f64>) -> Result<()> {
    let body = card.text.split_once(char::is_whitespace).map_or("", |(_, rest)| rest);
    let body = body.split('=').map(str::trim).collect::<Vec<_>>().join("=");
    let mut count = 0;
    for word in body.split_whitespace() {
        let Some((name, text)) = word.split_once('=') else {
            return Err(card.error(format!("{word} is not of the form name=value")));
        };
        let name = name.to_ascii_lowercase();
        if !identifier(&name) {
            return Err(card.error(format!("param name {name} is not a plain name")));
        }
        let value = value(card, text, params)?;
        if params.insert(name.clone(), value).is_some() {
            return Err(card.error(format!("param {name} is defined twice")));
        }
        count += 1;
    }
    if count == 0 {
        return Err(card.error(".param sets nothing"));
    }
    Ok(())
}

fn include(card: &Card, folder: &Path, params: &BTreeMap<String, f64>, subcircuits: &mut HashMap<String, Subcircuit>) -> Result<()> {
    let rest = card.text.split_once(char::is_whitespace).map_or("", |(_, rest)| rest.trim());
    let name = match rest.strip_prefix('"') {
        Some(quoted) => quoted.strip_suffix('"').filter(|inner| !inner.is_empty() && !inner.contains('"')),
        None => Some(rest).filter(|bare| !bare.is_empty() && !bare.contains(char::is_whitespace) && !bare.contains(['"', '\''])),
    };
    let Some(name) = name else { return Err(card.error(".include takes one file, bare or in double quotes")) };
    let path = folder.join(name);
    let text = std::fs::read_to_string(&path).map_err(|error| card.error(format!("cannot read {}: {error}", path.display())))?;
    let source = path.display().to_string();

    let mut open: Option<(Card, String, Subcircuit)> = None;
    for inner in cards(&source, &text, 0)? {
        let keyword = inner.keyword();
        let words = inner.words();
        match (keyword.as_str(), &mut open) {
            (".subckt", None) => {
                if words.len() < 2 {
                    return Err(inner.error(".subckt needs a name"));
                }
                let name = words[1].to_ascii_lowercase();
                let mut ports: Vec<String> = Vec::new();
                for word in &words[2..] {
                    if word.contains('=') || word.eq_ignore_ascii_case("params:") {
                        return Err(inner.error(format!("subcircuit {name} has parameters, which the deck subset leaves out")));
                    }
                    let port = node(&inner, word)?;
                    if port == GROUND || ports.contains(&port) {
                        return Err(inner.error(format!("subcircuit {name} lists port {port} twice or as ground")));
                    }
                    ports.push(port);
                }
                open = Some((inner.clone(), name, Subcircuit { ports, body: Vec::new() }));
            }
            (".subckt", Some((_, name, _))) => return Err(inner.error(format!(".subckt inside subcircuit {name}"))),
            (".ends", Some((_, name, _))) => {
                if words.len() > 2 || words.get(1).is_some_and(|given| !given.eq_ignore_ascii_case(name)) {
                    return Err(inner.error(format!(".ends does not close subcircuit {name}")));
                }
                let (start, name, subcircuit) = open.take().expect("a subcircuit is open");
                if subcircuits.insert(name.clone(), subcircuit).is_some() {
                    return Err(start.error(format!("subcircuit {name} is defined twice")));
                }
            }
            (_, Some((_, _, subcircuit))) if matches!(keyword.chars().next(), Some('r' | 'c')) => subcircuit.body.push(passive(&inner, params)?),
            (_, Some((_, name, _))) => return Err(inner.error(format!("{keyword} in subcircuit {name} is not in the deck subset, which takes R and C there"))),
            _ => return Err(inner.error(format!("{keyword} is not in the deck subset, which takes only subcircuits in an included file"))),
        }
    }
    if let Some((start, name, _)) = open {
        return Err(start.error(format!("subcircuit {name} has no .ends")));
    }
    Ok(())
}

fn node(card: &Card, word: &str) -> Result<String> {
    let name = word.to_ascii_lowercase();
    if name == "gnd" {
        return Err(card.error("node gnd is ground to ngspice, and the deck subset writes ground as 0"));
    }
    if name.contains(['{', '}', '(', ')', '=', '"', '\'', ',']) {
        return Err(card.error(format!("{word} is not a node name")));
    }
    Ok(name)
}

fn passive(card: &Card, params: &BTreeMap<String, f64>) -> Result<Passive> {
    let words = card.words();
    let name = words[0].to_ascii_lowercase();
    if words.len() != 4 {
        return Err(card.error(format!("{name} needs two nodes and a value, and has {} fields", words.len())));
    }
    Ok(Passive {
        capacitor: name.starts_with('c'),
        nodes: [node(card, words[1])?, node(card, words[2])?],
        value: value(card, words[3], params)?,
        name,
    })
}

fn add(circuit: &mut Circuit, passive: &Passive, name: &str, nodes: &[String; 2]) {
    if passive.capacitor {
        circuit.capacitor(name, &nodes[0], &nodes[1], passive.value);
    } else {
        circuit.resistor(name, &nodes[0], &nodes[1], passive.value);
    }
}

fn wave(card: &Card, words: &[&str], params: &BTreeMap<String, f64>) -> Result<Wave> {
    let spec = words.join(" ").to_ascii_lowercase();
    if let Some(rest) = spec.strip_prefix("pwl") {
        let inner = rest.trim_start().strip_prefix('(').and_then(|rest| rest.strip_suffix(')')).filter(|inner| !inner.contains(['(', ')']));
        let Some(inner) = inner else { return Err(card.error("pwl takes its points in one pair of parentheses")) };
        let numbers = inner.replace(',', " ").split_whitespace().map(|word| value(card, word, params)).collect::<Result<Vec<f64>>>()?;
        if numbers.is_empty() || numbers.len() % 2 == 1 {
            return Err(card.error(format!("pwl has {} values, and takes time and value pairs", numbers.len())));
        }
        return Ok(Wave::Pwl(numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()));
    }
    let words = match words.first() {
        Some(first) if first.eq_ignore_ascii_case("dc") => &words[1..],
        _ => words,
    };
    if words.len() != 1 {
        return Err(card.error("a source takes one DC value, with or without dc, or a pwl"));
    }
    Ok(Wave::Dc(value(card, words[0], params)?))
}

/// supply to check, for a project cell
fn instance(
    card: &Card,
    subcircuits: &HashMap<String, Subcircuit>,
    cells: &dyn Fn(&str) -> Option<Arc<TableCell>>,
    circuit: &mut Circuit,
) -> Result<Option<(Card, String, String, Arc<TableCell>)>> {
    let words = card.words();
    let name = words[0].to_ascii_lowercase();
    if words.len() < 3 {
        return Err(card.error(format!("instance {name} needs nodes and a subcircuit")));
    }
    if words.iter().any(|word| word.contains('=') || word.eq_ignore_ascii_case("params:")) {
        return Err(card.error(format!("instance {name} has parameters, which the deck subset leaves out")));
    }
    let model = words[words.len() - 1].to_ascii_lowercase();
    let nodes = words[1..words.len() - 1].iter().map(|word| node(card, word)).collect::<Result<Vec<String>>>()?;
    match (subcircuits.get(&model), cells(&model)) {
        (Some(_), Some(_)) => Err(card.error(format!("{model} is both an included subcircuit and a project cell"))),
        (Some(subcircuit), None) => {
            if nodes.len() != subcircuit.ports.len() {
                return Err(card.error(format!("instance {name} gives {} nodes, and subcircuit {model} has {} ports", nodes.len(), subcircuit.ports.len())));
            }
            let ports: HashMap<&str, &str> = subcircuit.ports.iter().map(String::as_str).zip(nodes.iter().map(String::as_str)).collect();
            for passive in &subcircuit.body {
                let inner = passive.nodes.clone().map(|inner| match ports.get(inner.as_str()) {
                    Some(outer) => outer.to_string(),
                    None if inner == GROUND => inner,
                    None => format!("{name}.{inner}"),
                });
                add(circuit, passive, &format!("{name}.{}", passive.name), &inner);
            }
            Ok(None)
        }
        (None, Some(cell)) => {
            let [input, output, vdd, vss] = nodes.as_slice() else {
                return Err(card.error(format!("instance {name} of {model} gives {} nodes, and a project cell has in out vdd vss", nodes.len())));
            };
            if vss != GROUND {
                return Err(card.error(format!("instance {name} of {model} has vss on node {vss}, and a project cell's vss must be ground 0")));
            }
            circuit.cell(&name, cell.clone(), input, output);
            Ok(Some((card.clone(), name, vdd.clone(), cell)))
        }
        (None, None) => Err(card.error(format!("subcircuit {model} of instance {name} is neither included nor a project cell"))),
    }
}

fn value(card: &Card, word: &str, params: &BTreeMap<String, f64>) -> Result<f64> {
    if let Some(inner) = word.strip_prefix('{') {
        let Some(name) = inner.strip_suffix('}').filter(|name| identifier(name)) else {
            return Err(card.error(format!("{word} is an expression, and the deck subset takes only {{name}} of a .param")));
        };
        return params.get(&name.to_ascii_lowercase()).copied().ok_or_else(|| card.error(format!("{word} names no .param")));
    }
    number(word).map_err(|error| card.error(error))
}

/// number with its SPICE scale suffix
pub fn number(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let digits = |from: usize| from + bytes[from..].iter().take_while(|byte| byte.is_ascii_digit()).count();

    let start = usize::from(matches!(bytes.first(), Some(b'+' | b'-')));
    let mut end = digits(start);
    let mut count = end - start;
    if bytes.get(end) == Some(&b'.') {
        let fraction = digits(end + 1);
        count += fraction - end - 1;
        end = fraction;
    }
    if count == 0 {
        bail!("{word} is not a number");
    }
    if bytes.get(end) == Some(&b'e') {
        let sign = end + 1 + usize::from(matches!(bytes.get(end + 1), Some(b'+' | b'-')));
        let exponent = digits(sign);
        if exponent == sign {
            bail!("{word} has an exponent with no digits");
        }
        end = exponent;
    }
    let mantissa: f64 = lower[..end].parse().with_context(|| format!("{word} is not a number"))?;

    let suffix = &lower[end..];
    if !suffix.chars().all(|character| character.is_ascii_alphabetic()) {
        bail!("{word} has {suffix} after its number");
    }
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        bail!("{word}: mil is read as 25.4u on an element and as milli in a .param, so the deck subset refuses it");
    } else {
        match suffix.chars().next() {
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => bail!("{word}: ngspice reads a as atto, which the deck subset leaves out"),
            _ => 1.0,
        }
    };
    let value = mantissa * scale;
    if !value.is_finite() {
        bail!("{word} is {value}");
    }
    Ok(value)
}
