use std::collections::HashMap;

use anyhow::{bail, Result};

pub mod band;
pub mod cells;
pub mod deck;
pub mod measure;
pub mod newton;
mod network;
mod order;

use std::sync::Arc;

pub use cells::TableCell;
pub use network::{Factor, Factors, Instance, Network, Sparse};
pub use newton::Limits;
pub use order::reverse_cuthill_mckee;

/// Step ceiling (s)
pub const STEP_CEILING: f64 = 2e-12;

/// Least steps per PWL edge
pub const STEPS_PER_EDGE: f64 = 100.0;

/// Most steps in one run
pub const STEP_COUNT_LIMIT: usize = 10_000_000;

pub const GROUND: &str = "0";

/// Source value; a PWL holds its first value before its start and its last after its end.
#[derive(Clone, Debug, PartialEq)]
pub enum Wave {
    Dc(f64),
    Pwl(Vec<(f64, f64)>),
}

impl Wave {
    pub fn at(&self, time: f64) -> f64 {
        let points = match self {
            Wave::Dc(volts) => return *volts,
            Wave::Pwl(points) => points,
        };
        let (Some(first), Some(last)) = (points.first(), points.last()) else {
            return 0.0;
        };
        if time <= first.0 {
            return first.1;
        }
        if time >= last.0 {
            return last.1;
        }
        let index = points.partition_point(|point| point.0 <= time);
        let ((start, from), (end, to)) = (points[index - 1], points[index]);
        from + (to - from) * (time - start) / (end - start)
    }

    /// Shortest PWL interval over which the value changes (s); a flat hold is no edge
    pub fn shortest_edge(&self) -> Option<f64> {
        match self {
            Wave::Dc(_) => None,
            Wave::Pwl(points) => points
                .windows(2)
                .filter(|pair| pair[1].1 != pair[0].1)
                .map(|pair| pair[1].0 - pair[0].0)
                .filter(|edge| *edge > 0.0)
                .reduce(f64::min),
        }
    }

    fn corners(&self) -> &[(f64, f64)] {
        match self {
            Wave::Dc(_) => &[],
            Wave::Pwl(points) => points,
        }
    }
}

#[derive(Clone, Debug)]
enum Kind {
    Resistor(f64),
    Capacitor(f64),
    Source(Wave),
    Cell(Arc<TableCell>),
}

impl Kind {
    fn label(&self) -> &'static str {
        match self {
            Kind::Resistor(_) => "resistor",
            Kind::Capacitor(_) => "capacitor",
            Kind::Source(_) => "source",
            Kind::Cell(_) => "cell",
        }
    }
}

/// an element as read back; a cell's first node is its input and its second its output
#[derive(Clone, Copy, Debug)]
pub enum Part<'a> {
    Resistor(f64),
    Capacitor(f64),
    Source(&'a Wave),
    Cell(&'a TableCell),
}

/// Node indices exclude ground, which is `None`
#[derive(Clone, Debug)]
struct Element {
    name: String,
    kind: Kind,
    first: Option<usize>,
    second: Option<usize>,
}

/// R, C and V elements, checked when run
#[derive(Clone, Debug, Default)]
pub struct Circuit {
    nodes: Vec<String>,
    lookup: HashMap<String, usize>,
    elements: Vec<Element>,
}

impl Circuit {
    pub fn new() -> Circuit {
        Circuit::default()
    }

    pub fn resistor(&mut self, name: &str, a: &str, b: &str, ohms: f64) {
        self.push(name, Kind::Resistor(ohms), a, b);
    }

    pub fn capacitor(&mut self, name: &str, a: &str, b: &str, farads: f64) {
        self.push(name, Kind::Capacitor(farads), a, b);
    }

    /// Holds `plus` at `wave` volts above `minus`
    pub fn source(&mut self, name: &str, plus: &str, minus: &str, wave: Wave) {
        self.push(name, Kind::Source(wave), plus, minus);
    }

    /// table cell from `input` to `output`, its vss on ground and its vdd at the tables' supply
    pub fn cell(&mut self, name: &str, model: Arc<TableCell>, input: &str, output: &str) {
        self.push(name, Kind::Cell(model), input, output);
    }

    /// elements in the order given: name, part, first node, second node
    pub fn parts(&self) -> impl Iterator<Item = (&str, Part<'_>, &str, &str)> + '_ {
        self.elements.iter().map(move |element| {
            let part = match &element.kind {
                Kind::Resistor(ohms) => Part::Resistor(*ohms),
                Kind::Capacitor(farads) => Part::Capacitor(*farads),
                Kind::Source(wave) => Part::Source(wave),
                Kind::Cell(model) => Part::Cell(model),
            };
            (element.name.as_str(), part, self.node_name(element.first), self.node_name(element.second))
        })
    }

    /// Nodes other than ground
    pub fn node_count(&self) -> usize {
        self.nodes.len()
    }

    pub fn nodes(&self) -> &[String] {
        &self.nodes
    }

    fn push(&mut self, name: &str, kind: Kind, a: &str, b: &str) {
        let first = self.node(a);
        let second = self.node(b);
        self.elements.push(Element { name: name.to_string(), kind, first, second });
    }

    fn node(&mut self, name: &str) -> Option<usize> {
        if name == GROUND {
            return None;
        }
        if let Some(&index) = self.lookup.get(name) {
            return Some(index);
        }
        self.nodes.push(name.to_string());
        self.lookup.insert(name.to_string(), self.nodes.len() - 1);
        Some(self.nodes.len() - 1)
    }

    fn node_name(&self, node: Option<usize>) -> &str {
        node.map_or(GROUND, |index| &self.nodes[index])
    }

    /// Element checks
    pub fn check(&self) -> Result<()> {
        if self.elements.is_empty() {
            bail!("the circuit has no elements");
        }
        let mut names = HashMap::new();
        for element in &self.elements {
            let name = &element.name;
            let label = element.kind.label();
            if name.is_empty() {
                bail!("a {label} between {} and {} has no name", self.node_name(element.first), self.node_name(element.second));
            }
            if let Some(other) = names.insert(name.as_str(), label) {
                bail!("element {name} is defined twice (a {other} and a {label})");
            }
            if element.first == element.second {
                bail!("{label} {name} has both ends on node {}", self.node_name(element.first));
            }
            match &element.kind {
                Kind::Resistor(ohms) if !(ohms.is_finite() && *ohms > 0.0) => {
                    bail!("resistor {name} is {ohms} ohms; a resistance must be positive and finite")
                }
                Kind::Capacitor(farads) if !(farads.is_finite() && *farads > 0.0) => {
                    bail!("capacitor {name} is {farads} F; a capacitance must be positive and finite")
                }
                Kind::Source(Wave::Dc(volts)) if !volts.is_finite() => bail!("source {name} is {volts} V; a DC value must be finite"),
                Kind::Source(Wave::Pwl(points)) => check_pwl(name, points)?,
                _ => {}
            }
        }
        Ok(())
    }
}

fn check_pwl(name: &str, points: &[(f64, f64)]) -> Result<()> {
    if points.is_empty() {
        bail!("source {name} has a PWL with no points; it needs at least one");
    }
    for (time, volts) in points {
        if !(time.is_finite() && volts.is_finite()) {
            bail!("source {name} has a PWL point ({time} s, {volts} V) that is not finite");
        }
    }
    for pair in points.windows(2) {
        if pair[1].0 <= pair[0].0 {
            bail!("source {name} has PWL times that do not increase: {} s follows {} s", pair[1].0, pair[0].0);
        }
    }
    Ok(())
}

/// Stop time and largest step (s)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Options {
    pub stop: f64,
    pub max_step: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Method {
    Euler,
    Trapezoidal,
}

/// One time step; `size` is the nominal step that selects the matrix, and can differ from `end - start` by rounding.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub start: f64,
    pub end: f64,
    pub size: f64,
    pub method: Method,
}

impl Step {
    /// The a of G + aC
    pub fn scale(&self) -> f64 {
        match self.method {
            Method::Euler => 1.0 / self.size,
            Method::Trapezoidal => 2.0 / self.size,
        }
    }
}

/// Step limit (s)
pub fn largest_step(circuit: &Circuit, options: &Options) -> f64 {
    circuit
        .elements
        .iter()
        .filter_map(|element| match &element.kind {
            Kind::Source(wave) => wave.shortest_edge(),
            _ => None,
        })
        .fold(options.max_step.min(STEP_CEILING), |limit, edge| limit.min(edge / STEPS_PER_EDGE))
}

/// Time grid with backward-Euler restarts
pub fn schedule(circuit: &Circuit, options: &Options) -> Result<Vec<Step>> {
    circuit.check()?;
    let Options { stop, max_step } = *options;
    if !(stop.is_finite() && stop > 0.0) {
        bail!("stop time {stop} s must be positive and finite");
    }
    if !(max_step.is_finite() && max_step > 0.0) {
        bail!("maximum step {max_step} s must be positive and finite");
    }
    let limit = largest_step(circuit, options);

    let mut breakpoints = vec![0.0, stop];
    for element in &circuit.elements {
        if let Kind::Source(wave) = &element.kind {
            breakpoints.extend(wave.corners().iter().map(|point| point.0).filter(|time| *time > 0.0 && *time < stop));
        }
    }
    breakpoints.sort_by(f64::total_cmp);
    breakpoints.dedup();

    // a count within rounding of a whole number is taken as that number, so that 2.3 ns at
    // 1 ps is 2300 steps and not 2301 slightly shorter ones
    let counts: Vec<f64> = breakpoints.windows(2).map(|pair| ((pair[1] - pair[0]) / limit - 1e-9).ceil().max(1.0)).collect();
    let total: f64 = counts.iter().sum();
    if total > STEP_COUNT_LIMIT as f64 {
        bail!("stop time {stop} s at a step of {limit} s needs {total} steps, more than the limit of {STEP_COUNT_LIMIT}");
    }

    let mut steps = Vec::with_capacity(total as usize);
    for (pair, count) in breakpoints.windows(2).zip(counts) {
        let (start, end) = (pair[0], pair[1]);
        let count = count as usize;
        let size = (end - start) / count as f64;
        let mut previous = start;
        for index in 1..=count {
            let time = if index == count { end } else { start + index as f64 * size };
            let method = if index == 1 { Method::Euler } else { Method::Trapezoidal };
            steps.push(Step { start: previous, end: time, size, method });
            previous = time;
        }
    }
    Ok(steps)
}

/// Probed voltages, `values[probe][point]`
#[derive(Clone, Debug, Default)]
pub struct Waveforms {
    pub time: Vec<f64>,
    pub names: Vec<String>,
    pub values: Vec<Vec<f64>>,
}

impl Waveforms {
    pub fn node(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|probe| probe == name) {
            Some(index) => Ok(&self.values[index]),
            None => bail!("node {name} was not probed (probes: {})", self.names.join(", ")),
        }
    }
}

/// Transient from the DC operating point
pub fn run(circuit: &Circuit, options: &Options, probes: &[&str]) -> Result<Waveforms> {
    run_with(circuit, options, &Limits::default(), probes)
}

/// transient with Newton's counts given
pub fn run_with(circuit: &Circuit, options: &Options, limits: &Limits, probes: &[&str]) -> Result<Waveforms> {
    let network = Network::build(circuit)?;
    let mut slots = Vec::with_capacity(probes.len());
    for &probe in probes {
        if probe == GROUND {
            slots.push(None);
            continue;
        }
        match network.position(probe) {
            Some(position) => slots.push(Some(position)),
            None => bail!("probe node {probe} is not in the circuit"),
        }
    }
    let steps = schedule(circuit, options)?;

    let mut engine = newton::Engine::new(&network, *limits);
    let mut state = engine.operating_point()?;
    let mut point = engine.start(&state)?;
    let mut waveforms = Waveforms {
        time: Vec::with_capacity(steps.len() + 1),
        names: probes.iter().map(|probe| probe.to_string()).collect(),
        values: vec![Vec::with_capacity(steps.len() + 1); probes.len()],
    };
    let mut record = |time: f64, state: &[f64]| {
        waveforms.time.push(time);
        for (values, slot) in waveforms.values.iter_mut().zip(&slots) {
            values.push(slot.map_or(0.0, |position| state[position]));
        }
    };
    record(0.0, &state);

    for step in &steps {
        state = engine.step(step, &state, &mut point)?;
        record(step.end, &state);
    }
    Ok(waveforms)
}
