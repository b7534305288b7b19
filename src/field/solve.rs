use super::mesh::Mesh;
use super::section::Section;
use crate::stack::{Stack, EPSILON_0};
use anyhow::{bail, Result};

/// Sweeps between residual checks of the relaxation.
const RESIDUAL_INTERVAL: usize = 10;

/// What a node is held at: free, the ground plane, or a conductor by index.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Node {
    Free,
    Ground,
    Conductor(usize),
}

/// The finite-volume stencil of a mesh: one flux coefficient per grid edge, in aF/um per volt.
pub struct Stencil {
    pub nx: usize,
    pub ny: usize,
    pub east: Vec<f64>,
    pub north: Vec<f64>,
    pub nodes: Vec<Node>,
    pub diagonal: Vec<f64>,
}

impl Stencil {
    pub fn index(&self, i: usize, j: usize) -> usize {
        j * (self.nx + 1) + i
    }

    pub fn new(mesh: &Mesh, section: &Section, stack: &Stack) -> Result<Stencil> {
        let (nx, ny) = (mesh.nx(), mesh.ny());
        let columns = nx + 1;
        let count = columns * (ny + 1);
        let dx: Vec<f64> = mesh.x.windows(2).map(|pair| pair[1] - pair[0]).collect();
        let dy: Vec<f64> = mesh.y.windows(2).map(|pair| pair[1] - pair[0]).collect();

        // one permittivity per cell row, taken at the cell centre
        let mut lateral = Vec::with_capacity(ny);
        let mut vertical = Vec::with_capacity(ny);
        for j in 0..ny {
            let band = stack.band_at(0.5 * (mesh.y[j] + mesh.y[j + 1]));
            if mesh.y[j] < band.bottom - 1e-9 || mesh.y[j + 1] > band.top + 1e-9 {
                bail!("mesh: cell row {j} from {} to {} um crosses the boundary of band {}", mesh.y[j], mesh.y[j + 1], band.name);
            }
            lateral.push(band.eps_lateral);
            vertical.push(band.eps_vertical);
        }

        let mut east = vec![0.0; count];
        let mut north = vec![0.0; count];
        for j in 0..=ny {
            for i in 0..nx {
                let mut flux = 0.0;
                if j > 0 {
                    flux += lateral[j - 1] * dy[j - 1] / 2.0;
                }
                if j < ny {
                    flux += lateral[j] * dy[j] / 2.0;
                }
                east[j * columns + i] = EPSILON_0 * flux / dx[i];
            }
        }
        for j in 0..ny {
            for i in 0..=nx {
                let mut flux = 0.0;
                if i > 0 {
                    flux += dx[i - 1] / 2.0;
                }
                if i < nx {
                    flux += dx[i] / 2.0;
                }
                north[j * columns + i] = EPSILON_0 * vertical[j] * flux / dy[j];
            }
        }

        // fixed nodes
        let mut nodes = vec![Node::Free; count];
        for i in 0..=nx {
            nodes[i] = Node::Ground;
        }
        let within = |axis: &[f64], low: f64, high: f64| -> (usize, usize) {
            let first = axis.iter().position(|value| *value >= low - 1e-9).unwrap_or(axis.len());
            let last = axis.iter().rposition(|value| *value <= high + 1e-9).unwrap_or(0);
            (first, last)
        };
        for (number, conductor) in section.conductors.iter().enumerate() {
            let (extent_left, extent_right) = conductor.extent();
            let (i_first, i_last) = within(&mesh.x, extent_left, extent_right);
            let (j_first, j_last) = within(&mesh.y, conductor.bottom, conductor.top);
            if i_first > i_last || j_first > j_last {
                bail!("mesh: conductor {} holds no grid node", conductor.name);
            }
            // a sloped side is staircased through the nodes whose control volume reaches inside the outline,
            // so that the staircase straddles the side instead of lying within it
            for j in j_first..=j_last {
                for i in i_first..=i_last {
                    let inside = if conductor.is_rectangle() {
                        conductor.contains(mesh.x[i], mesh.y[j])
                    } else {
                        let (left, right) = conductor.edges_at(mesh.y[j]);
                        let west_face = if i > 0 { 0.5 * (mesh.x[i - 1] + mesh.x[i]) } else { mesh.x[i] };
                        let east_face = if i < nx { 0.5 * (mesh.x[i] + mesh.x[i + 1]) } else { mesh.x[i] };
                        west_face <= right + 1e-9 && east_face >= left - 1e-9
                    };
                    if !inside {
                        continue;
                    }
                    let node = &mut nodes[j * columns + i];
                    if *node != Node::Free {
                        bail!("mesh: conductor {} shares a node with another conductor or the ground plane", conductor.name);
                    }
                    *node = Node::Conductor(number);
                }
            }
        }

        let mut diagonal = vec![0.0; count];
        for j in 0..=ny {
            for i in 0..=nx {
                let k = j * columns + i;
                let mut sum = 0.0;
                if i < nx {
                    sum += east[k];
                }
                if i > 0 {
                    sum += east[k - 1];
                }
                if j < ny {
                    sum += north[k];
                }
                if j > 0 {
                    sum += north[k - columns];
                }
                diagonal[k] = sum;
            }
        }
        Ok(Stencil { nx, ny, east, north, nodes, diagonal })
    }

    /// Neighbours of node k as (index, coefficient), west, east, south, north.
    pub fn neighbours(&self, k: usize) -> [(usize, f64); 4] {
        let columns = self.nx + 1;
        let (i, j) = (k % columns, k / columns);
        [
            if i > 0 { (k - 1, self.east[k - 1]) } else { (k, 0.0) },
            if i < self.nx { (k + 1, self.east[k]) } else { (k, 0.0) },
            if j > 0 { (k - columns, self.north[k - columns]) } else { (k, 0.0) },
            if j < self.ny { (k + columns, self.north[k]) } else { (k, 0.0) },
        ]
    }

    pub fn iteration_limit(&self) -> usize {
        4 * (self.nx + self.ny) * 10
    }

    /// 400 sweeps per grid line, six times what the minimum pairs of li1, met1 and met5 need.
    pub fn relaxation_limit(&self) -> usize {
        400 * (self.nx + self.ny)
    }

    /// The usual estimate for the five-point stencil, 2 / (1 + sin(pi/n)), n the larger of nx and ny.
    pub fn relaxation_omega(&self) -> f64 {
        let largest = self.nx.max(self.ny).max(1) as f64;
        2.0 / (1.0 + (std::f64::consts::PI / largest).sin())
    }

    /// Free-node equations with one conductor at 1 V and every other conductor and the ground plane at 0 V.
    fn system(&self, driven: usize) -> Result<System> {
        let potential: Vec<f64> = self.nodes.iter().map(|node| if *node == Node::Conductor(driven) { 1.0 } else { 0.0 }).collect();

        // free nodes renumbered in natural order, with one spare slot that always holds zero
        let mut number = vec![u32::MAX; self.nodes.len()];
        let mut free = Vec::new();
        for (k, node) in self.nodes.iter().enumerate() {
            if *node == Node::Free {
                number[k] = free.len() as u32;
                free.push(k);
            }
        }
        let count = free.len();
        let spare = count as u32;
        let mut links = Vec::with_capacity(count);
        let mut weights = Vec::with_capacity(count);
        let mut diagonal = Vec::with_capacity(count);
        let mut rhs = vec![0.0; count + 1];
        for (row, k) in free.iter().enumerate() {
            let mut link = [spare; 4];
            let mut weight = [0.0; 4];
            for (slot, (q, g)) in self.neighbours(*k).into_iter().enumerate() {
                if q == *k || g == 0.0 {
                    continue;
                }
                if number[q] == u32::MAX {
                    rhs[row] += g * potential[q];
                } else {
                    link[slot] = number[q];
                    weight[slot] = g;
                }
            }
            if !(self.diagonal[*k] > 0.0) {
                bail!("free node {k} has no coupling to any neighbour, so the stencil is singular");
            }
            links.push(link);
            weights.push(weight);
            diagonal.push(self.diagonal[*k]);
        }
        let norm_rhs = norm(&rhs);
        if norm_rhs == 0.0 {
            bail!("the driven conductor touches no free node");
        }
        Ok(System { potential, free, links, weights, diagonal, rhs, norm_rhs })
    }

    /// Potentials by the preconditioned conjugate gradient.
    pub fn solve(&self, driven: usize, limit: usize) -> Result<(Vec<f64>, usize)> {
        let system = self.system(driven)?;
        let System { free, links, weights, diagonal, norm_rhs, .. } = &system;
        let (count, norm_rhs) = (free.len(), *norm_rhs);
        let apply = |vector: &[f64], out: &mut [f64]| system.apply(vector, out);

        // modified incomplete cholesky of the five-point stencil, with the usual damping and safety factors
        const DAMPING: f64 = 0.97;
        const SAFETY: f64 = 0.25;
        let mut pivot = vec![0.0; count + 1];
        for row in 0..count {
            let link = &links[row];
            let weight = &weights[row];
            let (west, south) = (link[0] as usize, link[2] as usize);
            let mut value = diagonal[row] - (weight[0] * pivot[west]).powi(2) - (weight[2] * pivot[south]).powi(2);
            if west < count {
                value -= DAMPING * weight[0] * weights[west][3] * pivot[west] * pivot[west];
            }
            if south < count {
                value -= DAMPING * weight[2] * weights[south][1] * pivot[south] * pivot[south];
            }
            if value < SAFETY * diagonal[row] {
                value = diagonal[row];
            }
            if !(value > 0.0 && value.is_finite()) {
                bail!("free node {} has no coupling to any neighbour, so the stencil is singular", free[row]);
            }
            pivot[row] = 1.0 / value.sqrt();
        }
        let precondition = |residual: &[f64], out: &mut [f64]| {
            for row in 0..count {
                let link = &links[row];
                let weight = &weights[row];
                let (west, south) = (link[0] as usize, link[2] as usize);
                out[row] = (residual[row] + weight[0] * pivot[west] * out[west] + weight[2] * pivot[south] * out[south]) * pivot[row];
            }
            for row in (0..count).rev() {
                let link = &links[row];
                let weight = &weights[row];
                out[row] = (out[row] + pivot[row] * (weight[1] * out[link[1] as usize] + weight[3] * out[link[3] as usize])) * pivot[row];
            }
        };

        let mut solution = vec![0.0; count + 1];
        let mut residual = system.rhs.clone();
        let mut preconditioned = vec![0.0; count + 1];
        precondition(&residual, &mut preconditioned);
        let mut direction = preconditioned.clone();
        let mut product = vec![0.0; count + 1];
        let mut rho = dot(&residual, &preconditioned);
        let tolerance = 1e-10 * norm_rhs;
        for iteration in 1..=limit {
            apply(&direction, &mut product);
            let curvature = dot(&direction, &product);
            if !(curvature > 0.0 && rho.is_finite()) {
                bail!("the conjugate gradient broke down at iteration {iteration} (p.Ap = {curvature:e}, rho = {rho:e})");
            }
            let alpha = rho / curvature;
            for row in 0..count {
                solution[row] += alpha * direction[row];
                residual[row] -= alpha * product[row];
            }
            if norm(&residual) <= tolerance {
                return Ok((system.potential(&solution), iteration));
            }
            precondition(&residual, &mut preconditioned);
            let next = dot(&residual, &preconditioned);
            let beta = next / rho;
            rho = next;
            for row in 0..count {
                direction[row] = preconditioned[row] + beta * direction[row];
            }
        }
        bail!(
            "the conjugate gradient reached its limit of {limit} iterations on a {}x{} mesh with the residual at {:.3e} of the right-hand side",
            self.nx,
            self.ny,
            norm(&residual) / norm_rhs
        )
    }

    /// Potentials by successive over-relaxation of the same equations, free nodes updated in place in natural order.
    /// Omega 1 is the plain weighted average of the neighbours.
    pub fn relax(&self, driven: usize, limit: usize, omega: f64) -> Result<(Vec<f64>, usize)> {
        if !(omega > 0.0 && omega < 2.0) {
            bail!("the relaxation factor {omega} is outside (0, 2), where over-relaxation converges");
        }
        let system = self.system(driven)?;
        let count = system.free.len();
        let tolerance = 1e-10 * system.norm_rhs;
        let scale: Vec<f64> = system.diagonal.iter().map(|diagonal| omega / diagonal).collect();
        let mut solution = vec![0.0; count + 1];
        let mut residual = system.norm_rhs;
        for sweep in 1..=limit {
            for row in 0..count {
                let link = &system.links[row];
                let weight = &system.weights[row];

                // west node last, so only one multiply-add waits on the value set just before
                let rest = (1.0 - omega) * solution[row]
                    + scale[row]
                        * (system.rhs[row]
                            + weight[1] * solution[link[1] as usize]
                            + weight[2] * solution[link[2] as usize]
                            + weight[3] * solution[link[3] as usize]);
                solution[row] = rest + scale[row] * weight[0] * solution[link[0] as usize];
            }
            if sweep % RESIDUAL_INTERVAL == 0 || sweep == limit {
                residual = system.residual_norm(&solution);
                if residual <= tolerance {
                    return Ok((system.potential(&solution), sweep));
                }
            }
        }
        bail!(
            "the relaxation reached its limit of {limit} sweeps on a {}x{} mesh with the residual at {:.3e} of the right-hand side",
            self.nx,
            self.ny,
            residual / system.norm_rhs
        )
    }

    /// Charge on each conductor and on the ground plane, by Gauss's law on the half-cell contour.
    pub fn charges(&self, potential: &[f64], conductors: usize) -> (Vec<f64>, f64) {
        let mut charges = vec![0.0; conductors];
        let mut ground = 0.0;
        for (k, node) in self.nodes.iter().enumerate() {
            let owner = match node {
                Node::Conductor(number) => *number,
                Node::Ground => {
                    for (q, g) in self.neighbours(k) {
                        if self.nodes[q] != Node::Ground {
                            ground += g * (potential[k] - potential[q]);
                        }
                    }
                    continue;
                }
                Node::Free => continue,
            };
            for (q, g) in self.neighbours(k) {
                if self.nodes[q] != Node::Conductor(owner) {
                    charges[owner] += g * (potential[k] - potential[q]);
                }
            }
        }
        (charges, ground)
    }
}

/// The equations of the free nodes, numbered in natural order, with one spare slot past them that always holds zero.
struct System {
    potential: Vec<f64>,
    free: Vec<usize>,
    links: Vec<[u32; 4]>,
    weights: Vec<[f64; 4]>,
    diagonal: Vec<f64>,
    rhs: Vec<f64>,
    norm_rhs: f64,
}

impl System {
    fn apply(&self, vector: &[f64], out: &mut [f64]) {
        for row in 0..self.free.len() {
            let link = &self.links[row];
            let weight = &self.weights[row];
            out[row] = self.diagonal[row] * vector[row]
                - weight[0] * vector[link[0] as usize]
                - weight[1] * vector[link[1] as usize]
                - weight[2] * vector[link[2] as usize]
                - weight[3] * vector[link[3] as usize];
        }
    }

    fn residual_norm(&self, solution: &[f64]) -> f64 {
        let mut product = vec![0.0; solution.len()];
        self.apply(solution, &mut product);
        self.rhs.iter().zip(&product).map(|(rhs, value)| (rhs - value).powi(2)).sum::<f64>().sqrt()
    }

    /// Potential over every node, fixed nodes at their own values.
    fn potential(&self, solution: &[f64]) -> Vec<f64> {
        let mut potential = self.potential.clone();
        for (row, k) in self.free.iter().enumerate() {
            potential[*k] = solution[row];
        }
        potential
    }
}

fn dot(first: &[f64], second: &[f64]) -> f64 {
    first.iter().zip(second).map(|(a, b)| a * b).sum()
}

fn norm(vector: &[f64]) -> f64 {
    dot(vector, vector).sqrt()
}
