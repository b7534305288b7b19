use std::collections::HashMap;

use anyhow::{bail, Context, Result};
use nalgebra::{DMatrix, DVector};

use super::cells::Evaluation;
use super::network::{Factor, Network};
use super::{Method, Step};

/// Newton's voltage tolerance (V)
pub const VOLTAGE_TOLERANCE: f64 = 1e-6;

/// Newton's current tolerance (A)
pub const CURRENT_TOLERANCE: f64 = 1e-9;

/// Newton iterations and step halvings, both counts
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Limits {
    pub iterations: usize,
    pub halvings: usize,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits { iterations: 50, halvings: 10 }
    }
}

/// first pseudo-transient step of the operating point (s)
const SETTLE_FIRST: f64 = 1e-12;

/// largest pseudo-transient step (s)
const SETTLE_LONGEST: f64 = 1e-6;

/// pseudo-transient steps before the operating point fails
const SETTLE_STEPS: usize = 200;

/// one cell's terminals among the coupled nodes
#[derive(Clone, Debug)]
struct Terminals {
    input: Option<usize>,
    output: Option<usize>,
}

/// factor of G + aC with its columns for the coupled nodes
struct Prepared {
    factor: Factor,
    /// (G + aC)^-1 on a unit current at each coupled node
    columns: DMatrix<f64>,
    /// the coupled nodes' rows of `columns`
    block: DMatrix<f64>,
}

/// cell currents and charges at one state
#[derive(Clone, Debug)]
struct Charges {
    evaluations: Vec<Evaluation>,
}

/// band LU of the network, Newton on the cells' nodes
pub struct Engine<'a> {
    network: &'a Network,
    limits: Limits,
    coupled: Vec<usize>,
    terminals: Vec<Terminals>,
    prepared: HashMap<u64, Prepared>,
}

/// why a Newton solve stopped short: its count ran out, or an iterate left the tables or gave no solution
enum Stalled {
    Count { node: usize, moved: f64, iterations: usize },
    Failed(anyhow::Error),
}

impl<'a> Engine<'a> {
    pub fn new(network: &'a Network, limits: Limits) -> Engine<'a> {
        let mut coupled: Vec<usize> = network.cells().iter().flat_map(|cell| [cell.input, cell.output]).flatten().collect();
        coupled.sort_unstable();
        coupled.dedup();
        let slot = |node: Option<usize>| node.map(|node| coupled.binary_search(&node).expect("every cell node is coupled"));
        let terminals = network.cells().iter().map(|cell| Terminals { input: slot(cell.input), output: slot(cell.output) }).collect();
        Engine { network, limits, coupled, terminals, prepared: HashMap::new() }
    }

    fn prepare(&mut self, scale: f64) -> Result<()> {
        if self.prepared.contains_key(&scale.to_bits()) {
            return Ok(());
        }
        let factor = self.network.factor(scale)?;
        let size = self.network.size();
        let mut columns = DMatrix::zeros(size, self.coupled.len());
        for (column, &node) in self.coupled.iter().enumerate() {
            columns[(node, column)] = 1.0;
        }
        factor.solve_columns(&mut columns);
        let block = DMatrix::from_fn(self.coupled.len(), self.coupled.len(), |row, column| columns[(self.coupled[row], column)]);
        self.prepared.insert(scale.to_bits(), Prepared { factor, columns, block });
        Ok(())
    }

    fn voltages(&self, state: &[f64]) -> Vec<f64> {
        self.coupled.iter().map(|&node| state[node]).collect()
    }

    fn evaluate(&self, coupled: &[f64]) -> Result<Charges> {
        let value = |slot: Option<usize>| slot.map_or(0.0, |slot| coupled[slot]);
        let evaluations = self
            .network
            .cells()
            .iter()
            .zip(&self.terminals)
            .map(|(cell, terminals)| {
                cell.model.evaluate(value(terminals.input), value(terminals.output)).with_context(|| format!("instance {}", cell.name))
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(Charges { evaluations })
    }

    /// current leaving each coupled node into the cells, a·Q + I, and its Jacobian
    fn injection(&self, charges: &Charges, scale: f64) -> (DVector<f64>, DMatrix<f64>) {
        let count = self.coupled.len();
        let mut current = DVector::zeros(count);
        let mut jacobian = DMatrix::zeros(count, count);
        for (evaluation, terminals) in charges.evaluations.iter().zip(&self.terminals) {
            let rows = [
                (terminals.input, scale * evaluation.q_in.value, scale * evaluation.q_in.by_in, scale * evaluation.q_in.by_out),
                (
                    terminals.output,
                    evaluation.current.value + scale * evaluation.q_out.value,
                    evaluation.current.by_in + scale * evaluation.q_out.by_in,
                    evaluation.current.by_out + scale * evaluation.q_out.by_out,
                ),
            ];
            for (row, value, by_in, by_out) in rows {
                let Some(row) = row else { continue };
                current[row] += value;
                if let Some(column) = terminals.input {
                    jacobian[(row, column)] += by_in;
                }
                if let Some(column) = terminals.output {
                    jacobian[(row, column)] += by_out;
                }
            }
        }
        (current, jacobian)
    }

    /// what the previous point leaves on the right-hand side: a·Q, less I under the trapezoidal rule
    fn history(&self, charges: &Charges, step: &Step) -> DVector<f64> {
        let scale = step.scale();
        let mut history = DVector::zeros(self.coupled.len());
        for (evaluation, terminals) in charges.evaluations.iter().zip(&self.terminals) {
            if let Some(row) = terminals.input {
                history[row] += scale * evaluation.q_in.value;
            }
            if let Some(row) = terminals.output {
                history[row] += scale * evaluation.q_out.value;
                if step.method == Method::Trapezoidal {
                    history[row] -= evaluation.current.value;
                }
            }
        }
        history
    }

    /// one step from `state`, halved where Newton does not converge
    fn advance(&mut self, step: &Step, state: &[f64], charges: &Charges, depth: usize) -> Result<(Vec<f64>, Charges)> {
        match self.solve(step, state, charges)? {
            Ok(result) => Ok(result),
            Err(_) if depth < self.limits.halvings => {
                let middle = step.start + 0.5 * (step.end - step.start);
                let first = Step { start: step.start, end: middle, size: 0.5 * step.size, method: step.method };
                let second = Step { start: middle, end: step.end, size: 0.5 * step.size, method: Method::Trapezoidal };
                let (state, charges) = self.advance(&first, state, charges, depth + 1)?;
                self.advance(&second, &state, &charges, depth + 1)
            }
            Err(Stalled::Count { node, moved, iterations }) => bail!(
                "Newton did not converge at {:.6e} s (a step of {:.3e} s after {depth} halvings): node {} still moved by {:.3e} V after {iterations} iterations",
                step.end,
                step.size,
                self.network.unknown_name(self.coupled[node]),
                moved
            ),
            Err(Stalled::Failed(error)) => {
                Err(error.context(format!("at {:.6e} s, with a step of {:.3e} s after {depth} halvings", step.end, step.size)))
            }
        }
    }

    fn solve(&mut self, step: &Step, state: &[f64], charges: &Charges) -> Result<std::result::Result<(Vec<f64>, Charges), Stalled>> {
        let scale = step.scale();
        self.prepare(scale)?;
        let mut rhs = vec![0.0; self.network.size()];
        self.network.step_rhs(step, state, &mut rhs);
        let prepared = &self.prepared[&scale.to_bits()];
        if self.coupled.is_empty() {
            prepared.factor.solve(&mut rhs);
            return Ok(Ok((rhs, Charges { evaluations: Vec::new() })));
        }

        let history = self.history(charges, step);
        for (slot, &node) in self.coupled.iter().enumerate() {
            rhs[node] += history[slot];
        }
        prepared.factor.solve(&mut rhs);
        let open = DVector::from_iterator(self.coupled.len(), self.coupled.iter().map(|&node| rhs[node]));

        let mut voltages = DVector::from_vec(self.voltages(state));
        let mut previous: Option<DVector<f64>> = None;
        let mut stalled = Stalled::Count { node: 0, moved: f64::INFINITY, iterations: 0 };
        for iteration in 1..=self.limits.iterations {
            let present = match self.evaluate(voltages.as_slice()) {
                Ok(present) => present,
                Err(error) => return Ok(Err(Stalled::Failed(error))),
            };
            let (current, jacobian) = self.injection(&present, scale);
            let residual = &voltages - &open + &prepared.block * &current;
            let matrix = DMatrix::identity(self.coupled.len(), self.coupled.len()) + &prepared.block * &jacobian;
            let Some(update) = matrix.lu().solve(&residual) else {
                return Ok(Err(Stalled::Failed(anyhow::anyhow!("the Newton matrix is singular"))));
            };
            let current_moved = previous.as_ref().map_or(f64::INFINITY, |previous| (&current - previous).amax());
            let (node, moved) = update.iter().enumerate().fold((0, 0.0), |worst, (node, value)| if value.abs() > worst.1 { (node, value.abs()) } else { worst });
            if !moved.is_finite() {
                return Ok(Err(Stalled::Failed(anyhow::anyhow!("Newton diverged at node {}", self.network.unknown_name(self.coupled[node])))));
            }
            voltages -= &update;
            stalled = Stalled::Count { node, moved, iterations: iteration };
            if moved <= VOLTAGE_TOLERANCE && current_moved <= CURRENT_TOLERANCE {
                let settled = match self.evaluate(voltages.as_slice()) {
                    Ok(settled) => settled,
                    Err(error) => return Ok(Err(Stalled::Failed(error))),
                };
                let (current, _) = self.injection(&settled, scale);
                let mut next = rhs.clone();
                let correction = &prepared.columns * &current;
                for (value, change) in next.iter_mut().zip(correction.iter()) {
                    *value -= change;
                }
                for (slot, &node) in self.coupled.iter().enumerate() {
                    next[node] = voltages[slot];
                }
                return Ok(Ok((next, settled)));
            }
            previous = Some(current);
        }
        Ok(Err(stalled))
    }

    /// DC solution: the linear network alone, or with cells a backward-Euler walk at the sources' starting values
    /// whose steps grow to a microsecond until no node moves by more than the voltage tolerance
    pub fn operating_point(&mut self) -> Result<Vec<f64>> {
        if self.coupled.is_empty() {
            return self.network.operating_point(0.0);
        }
        let mut state = vec![0.0; self.network.size()];
        let mut charges = self.evaluate(&self.voltages(&state)).context("the operating point's starting state")?;
        let mut size = SETTLE_FIRST;
        for _ in 0..SETTLE_STEPS {
            let step = Step { start: 0.0, end: 0.0, size, method: Method::Euler };
            let (next, settled) = self.advance(&step, &state, &charges, 0).context("the operating point")?;
            let moved = next.iter().zip(&state).map(|(next, now)| (next - now).abs()).fold(0.0, f64::max);
            state = next;
            charges = settled;
            if size >= SETTLE_LONGEST && moved <= VOLTAGE_TOLERANCE {
                return Ok(state);
            }
            size = (2.0 * size).min(SETTLE_LONGEST);
        }
        bail!("the operating point did not settle within {SETTLE_STEPS} pseudo-transient steps")
    }

    pub fn start(&self, state: &[f64]) -> Result<Point> {
        Ok(Point { charges: self.evaluate(&self.voltages(state))? })
    }

    /// the state at the step's end
    pub fn step(&mut self, step: &Step, state: &[f64], point: &mut Point) -> Result<Vec<f64>> {
        let (next, charges) = self.advance(step, state, &point.charges, 0).with_context(|| format!("the step to {:.6e} s", step.end))?;
        point.charges = charges;
        Ok(next)
    }
}

/// cell charges and currents at the last accepted state
pub struct Point {
    charges: Charges,
}
