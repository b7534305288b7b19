use std::collections::hash_map::Entry;
use std::collections::HashMap;

use anyhow::{bail, Result};
use nalgebra::DMatrix;

use super::band::{Band, BandLu};
use super::order::reverse_cuthill_mckee;
use super::{Circuit, Kind, Method, Step, TableCell, Wave};
use std::sync::Arc;

/// Compressed rows, repeated entries summed
#[derive(Clone, Debug, Default)]
pub struct Sparse {
    starts: Vec<usize>,
    columns: Vec<usize>,
    values: Vec<f64>,
}

impl Sparse {
    fn from_entries(size: usize, mut entries: Vec<(usize, usize, f64)>) -> Sparse {
        entries.sort_by_key(|&(row, column, _)| (row, column));
        let mut starts = vec![0; size + 1];
        let mut columns = Vec::with_capacity(entries.len());
        let mut values: Vec<f64> = Vec::with_capacity(entries.len());
        let mut previous = None;
        for (row, column, value) in entries {
            if previous == Some((row, column)) {
                *values.last_mut().unwrap() += value;
                continue;
            }
            previous = Some((row, column));
            columns.push(column);
            values.push(value);
            starts[row + 1] += 1;
        }
        for row in 0..size {
            starts[row + 1] += starts[row];
        }
        Sparse { starts, columns, values }
    }

    /// (row, column, value) in row order
    pub fn entries(&self) -> impl Iterator<Item = (usize, usize, f64)> + '_ {
        (0..self.starts.len() - 1)
            .flat_map(move |row| (self.starts[row]..self.starts[row + 1]).map(move |index| (row, self.columns[index], self.values[index])))
    }

    /// out += scale A x
    pub fn multiply_add(&self, scale: f64, x: &[f64], out: &mut [f64]) {
        for (row, target) in out.iter_mut().enumerate() {
            let range = self.starts[row]..self.starts[row + 1];
            let sum: f64 = self.columns[range.clone()].iter().zip(&self.values[range]).map(|(&column, value)| value * x[column]).sum();
            *target += scale * sum;
        }
    }
}

/// a table cell's terminals as state indices, none on ground
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub model: Arc<TableCell>,
    pub input: Option<usize>,
    pub output: Option<usize>,
}

#[derive(Clone, Debug)]
enum Unknown {
    Node(String),
    Branch(String),
}

/// MNA system G x + C dx/dt = b(t) in band order
///
/// Each source adds a current unknown, which flows from its plus node through the source to its minus node.
#[derive(Clone, Debug)]
pub struct Network {
    unknowns: Vec<Unknown>,
    nodes: HashMap<String, usize>,
    conductance: Sparse,
    capacitance: Sparse,
    sources: Vec<(usize, Wave)>,
    cells: Vec<Instance>,
    lower: usize,
    upper: usize,
}

/// LU of G + aC for one a
#[derive(Clone, Debug)]
pub struct Factor {
    scale: f64,
    lu: BandLu,
}

impl Factor {
    pub fn scale(&self) -> f64 {
        self.scale
    }

    pub fn size(&self) -> usize {
        self.lu.size()
    }

    /// Solves in place
    pub fn solve(&self, rhs: &mut [f64]) {
        self.lu.solve(rhs);
    }

    /// Solves every column in place
    pub fn solve_columns(&self, rhs: &mut DMatrix<f64>) {
        for mut column in rhs.column_iter_mut() {
            self.lu.solve(column.as_mut_slice());
        }
    }
}

/// Factors by a, each made once
#[derive(Clone, Debug, Default)]
pub struct Factors {
    cache: HashMap<u64, Factor>,
}

impl Factors {
    pub fn get(&mut self, network: &Network, scale: f64) -> Result<&Factor> {
        Ok(match self.cache.entry(scale.to_bits()) {
            Entry::Occupied(entry) => entry.into_mut(),
            Entry::Vacant(entry) => entry.insert(network.factor(scale)?),
        })
    }

    pub fn len(&self) -> usize {
        self.cache.len()
    }

    pub fn is_empty(&self) -> bool {
        self.cache.is_empty()
    }
}

fn stamp(entries: &mut Vec<(usize, usize, f64)>, first: Option<usize>, second: Option<usize>, value: f64) {
    if let Some(a) = first {
        entries.push((a, a, value));
    }
    if let Some(b) = second {
        entries.push((b, b, value));
    }
    if let (Some(a), Some(b)) = (first, second) {
        entries.push((a, b, -value));
        entries.push((b, a, -value));
    }
}

impl Network {
    pub fn build(circuit: &Circuit) -> Result<Network> {
        circuit.check()?;
        let node_count = circuit.node_count();
        let mut unknowns: Vec<Unknown> = circuit.nodes.iter().map(|name| Unknown::Node(name.clone())).collect();

        // stamps in circuit order
        let mut conductance = Vec::new();
        let mut capacitance = Vec::new();
        let mut sources = Vec::new();
        let mut cells = Vec::new();
        for element in &circuit.elements {
            let (first, second) = (element.first, element.second);
            match &element.kind {
                Kind::Resistor(ohms) => stamp(&mut conductance, first, second, 1.0 / ohms),
                Kind::Capacitor(farads) => stamp(&mut capacitance, first, second, *farads),
                Kind::Source(wave) => {
                    let branch = unknowns.len();
                    for (node, sign) in [(first, 1.0), (second, -1.0)] {
                        if let Some(node) = node {
                            conductance.push((node, branch, sign));
                            conductance.push((branch, node, sign));
                        }
                    }
                    sources.push((branch, wave.clone()));
                    unknowns.push(Unknown::Branch(element.name.clone()));
                }
                Kind::Cell(model) => cells.push((element.name.clone(), model.clone(), first, second)),
            }
        }
        let size = unknowns.len();

        // band order
        let mut adjacency = vec![Vec::new(); size];
        for &(row, column, _) in conductance.iter().chain(&capacitance) {
            if row != column {
                adjacency[row].push(column);
            }
        }
        for neighbours in &mut adjacency {
            neighbours.sort_unstable();
            neighbours.dedup();
        }
        let order = reverse_cuthill_mckee(&adjacency);
        let mut position = vec![0; size];
        for (place, &index) in order.iter().enumerate() {
            position[index] = place;
        }

        let (mut lower, mut upper) = (0, 0);
        let mut relabel = |entries: Vec<(usize, usize, f64)>| {
            let entries: Vec<_> = entries.into_iter().map(|(row, column, value)| (position[row], position[column], value)).collect();
            for &(row, column, _) in &entries {
                lower = lower.max(row.saturating_sub(column));
                upper = upper.max(column.saturating_sub(row));
            }
            Sparse::from_entries(size, entries)
        };
        let conductance = relabel(conductance);
        let capacitance = relabel(capacitance);

        let nodes = (0..node_count).map(|index| (circuit.nodes[index].clone(), position[index])).collect();
        let sources = sources.into_iter().map(|(branch, wave)| (position[branch], wave)).collect();
        let unknowns = order.iter().map(|&index| unknowns[index].clone()).collect();
        let cells = cells
            .into_iter()
            .map(|(name, model, input, output): (String, Arc<TableCell>, Option<usize>, Option<usize>)| Instance {
                name,
                model,
                input: input.map(|node| position[node]),
                output: output.map(|node| position[node]),
            })
            .collect();
        Ok(Network { unknowns, nodes, conductance, capacitance, sources, cells, lower, upper })
    }

    /// Node voltages and source currents
    pub fn size(&self) -> usize {
        self.unknowns.len()
    }

    /// State index of a node, none for ground
    pub fn position(&self, node: &str) -> Option<usize> {
        self.nodes.get(node).copied()
    }

    /// State index of a source current
    pub fn branch(&self, source: &str) -> Option<usize> {
        self.unknowns.iter().position(|unknown| matches!(unknown, Unknown::Branch(name) if name == source))
    }

    pub fn cells(&self) -> &[Instance] {
        &self.cells
    }

    /// name of the unknown at a state index
    pub fn unknown_name(&self, index: usize) -> &str {
        match &self.unknowns[index] {
            Unknown::Node(name) | Unknown::Branch(name) => name,
        }
    }

    /// Sub- and super-diagonals
    pub fn bandwidth(&self) -> (usize, usize) {
        (self.lower, self.upper)
    }

    pub fn conductance(&self) -> &Sparse {
        &self.conductance
    }

    pub fn capacitance(&self) -> &Sparse {
        &self.capacitance
    }

    /// Factor of G + aC, the DC matrix at a = 0
    pub fn factor(&self, scale: f64) -> Result<Factor> {
        let mut band = Band::new(self.size(), self.lower, self.upper);
        for (row, column, value) in self.conductance.entries() {
            band.add(row, column, value);
        }
        if scale != 0.0 {
            for (row, column, value) in self.capacitance.entries() {
                band.add(row, column, scale * value);
            }
        }
        match band.factor() {
            Ok(lu) => Ok(Factor { scale, lu }),
            Err(singular) => match (&self.unknowns[singular.column], scale == 0.0) {
                (Unknown::Node(name), true) => bail!("node {name} has no DC path to ground, so the DC matrix is singular"),
                (Unknown::Branch(name), true) => bail!("source {name} closes a loop of voltage sources, so the DC matrix is singular"),
                (Unknown::Node(name), false) => bail!("the matrix G + {scale:e} C is singular at node {name}"),
                (Unknown::Branch(name), false) => bail!("the matrix G + {scale:e} C is singular at source {name}"),
            },
        }
    }

    /// rhs += b(time)
    pub fn add_sources(&self, time: f64, rhs: &mut [f64]) {
        for (branch, wave) in &self.sources {
            rhs[*branch] += wave.at(time);
        }
    }

    /// DC solution, capacitors open
    pub fn operating_point(&self, time: f64) -> Result<Vec<f64>> {
        let mut state = vec![0.0; self.size()];
        self.add_sources(time, &mut state);
        self.factor(0.0)?.solve(&mut state);
        Ok(state)
    }

    /// Right-hand side of one step
    pub fn step_rhs(&self, step: &Step, state: &[f64], rhs: &mut [f64]) {
        rhs.fill(0.0);
        self.capacitance.multiply_add(step.scale(), state, rhs);
        self.add_sources(step.end, rhs);
        if step.method == Method::Trapezoidal {
            self.conductance.multiply_add(-1.0, state, rhs);
            self.add_sources(step.start, rhs);
        }
    }
}
