pub mod fit;
pub mod matrix;
pub mod mesh;
pub mod section;
pub mod solve;

use crate::stack::Stack;
use anyhow::{Context, Result};
use matrix::CapMatrix;
use mesh::Mesh;
use nalgebra::DMatrix;
use rayon::prelude::*;
use section::Section;
use solve::Stencil;

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum Solver {
    #[default]
    ConjugateGradient,
    Relaxation,
}

#[derive(Clone, Copy, Debug, Default)]
pub struct Options {
    pub halvings: u32,
    /// iterations or sweeps of the chosen solver
    pub iteration_limit: Option<usize>,
    pub solver: Solver,
}

/// The capacitance matrix of a section, one solve per conductor.
pub fn capacitance(section: &Section, stack: &Stack, options: &Options) -> Result<CapMatrix> {
    let mesh = Mesh::build(section, stack, options.halvings)?;
    let stencil = Stencil::new(&mesh, section, stack)?;
    let limit = options.iteration_limit.unwrap_or_else(|| match options.solver {
        Solver::ConjugateGradient => stencil.iteration_limit(),
        Solver::Relaxation => stencil.relaxation_limit(),
    });
    let omega = stencil.relaxation_omega();
    let count = section.conductors.len();

    let solves: Vec<(Vec<f64>, f64, usize)> = (0..count)
        .into_par_iter()
        .map(|driven| -> Result<(Vec<f64>, f64, usize)> {
            let name = &section.conductors[driven].name;
            let (potential, iterations) = match options.solver {
                Solver::ConjugateGradient => stencil.solve(driven, limit),
                Solver::Relaxation => stencil.relax(driven, limit, omega),
            }
            .with_context(|| format!("conductor {name} at 1 V"))?;
            let (charges, ground) = stencil.charges(&potential, count);
            Ok((charges, ground, iterations))
        })
        .collect::<Result<_>>()?;

    let mut maxwell = DMatrix::zeros(count, count);
    let mut ground = Vec::with_capacity(count);
    for (driven, (charges, ground_charge, _)) in solves.iter().enumerate() {
        for (other, charge) in charges.iter().enumerate() {
            maxwell[(driven, other)] = *charge;
        }
        ground.push(*ground_charge);
    }
    let iterations = solves.iter().map(|solve| solve.2).max().unwrap_or(0);
    let names = section.conductors.iter().map(|conductor| conductor.name.clone()).collect();
    Ok(matrix::assemble(names, &maxwell, &ground, iterations, stencil.nodes.len()))
}
