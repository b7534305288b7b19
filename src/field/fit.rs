use super::mesh::Mesh;
use super::section::{Section, SectionInput};
use super::solve::Stencil;
use crate::cache;
use crate::corner::Variant;
use crate::kit::Kit;
use crate::sample::{snap, Geometry};
use crate::stack::{Stack, LAYER_NAMES};
use anyhow::{bail, Context, Result};
use rayon::prelude::*;

/// The sources that decide a fit, so that an entry made by other code is not used.
const FIT_SOURCES: [&str; 5] = [
    include_str!("fit.rs"),
    include_str!("mesh.rs"),
    include_str!("solve.rs"),
    include_str!("section.rs"),
    include_str!("../stack/mod.rs"),
];

const SECANT_LIMIT: usize = 20;
const SECANT_TOLERANCE: f64 = 1e-6;
const SWEEP_LIMIT: usize = 10;
const SWEEP_TOLERANCE: f64 = 1e-5;

/// The pair that fixes a layer's lateral permittivity: minimum width at 1.5 times minimum spacing.
pub fn fit_geometry(stack: &Stack, layer: &str) -> Result<Geometry> {
    let layer = stack.layer(layer)?;
    Ok(Geometry::pair(&layer.name, snap(layer.min_width), snap(1.5 * layer.min_spacing)))
}

/// The nominal stack with every lateral permittivity fitted, from the cache when it holds it.
/// Every corner is solved on it and scaled by the tech file's ratios.
pub fn fitted(kit: &Kit) -> Result<Stack> {
    let variant = Variant::Nominal;
    let tech = std::fs::read(kit.tech_file()).with_context(|| format!("cannot read {}", kit.tech_file().display()))?;
    let lef = std::fs::read(kit.tech_lef()).with_context(|| format!("cannot read {}", kit.tech_lef().display()))?;
    let mut parts: Vec<&[u8]> = vec![&tech, &lef, variant.label().as_bytes()];
    parts.extend(FIT_SOURCES.iter().map(|source| source.as_bytes()));
    let key = cache::sha256_hex(&parts);
    if let Some(stack) = cache::load::<Stack>("stack", &key) {
        if stack.lateral_fitted && stack.variant == variant {
            return Ok(stack);
        }
    }
    let stack = fit(Stack::read(kit, variant)?)?;
    cache::store("stack", &key, &stack)?;
    Ok(stack)
}

/// Fits every layer's lateral permittivity, all layers of a sweep side by side, until no value moves.
/// A layer with no root between 1 and 10 takes the bound nearest to its target and is recorded with its residual.
pub fn fit(mut stack: Stack) -> Result<Stack> {
    for _ in 0..SWEEP_LIMIT {
        let outcomes: Vec<(String, Fit)> = LAYER_NAMES
            .par_iter()
            .map(|layer| fit_layer(&stack, layer).map(|outcome| (layer.to_string(), outcome)))
            .collect::<Result<_>>()?;
        let mut change: f64 = 0.0;
        stack.unfitted.clear();
        for (layer, outcome) in outcomes {
            match outcome {
                Fit::Root(eps) => {
                    change = change.max(((eps - stack.lateral(&layer)) / eps).abs());
                    stack.set_lateral(&layer, eps);
                }
                Fit::NoRoot(bound, reason) => {
                    change = change.max(((bound - stack.lateral(&layer)) / bound).abs());
                    stack.set_lateral(&layer, bound);
                    stack.unfitted.push((layer, reason));
                }
            }
        }
        stack.check_range()?;
        if change < SWEEP_TOLERANCE {
            stack.lateral_fitted = true;
            return Ok(stack);
        }
    }
    bail!("variant {}: the lateral permittivities still moved after {SWEEP_LIMIT} sweeps", stack.variant.label())
}

#[derive(Clone, Debug, PartialEq)]
pub enum Fit {
    Root(f64),
    /// the bound that comes nearest to the target, and why there is no root
    NoRoot(f64, String),
}

/// The lateral permittivity of one layer for which the fit pair's Cc equals the tech file's sidewall value,
/// found by regula falsi (Illinois) inside 1 to 10.
pub fn fit_layer(stack: &Stack, layer: &str) -> Result<Fit> {
    let geometry = fit_geometry(stack, layer)?;
    let spacing = geometry.spacing.expect("the fit uses a pair");
    let target = stack.layer(layer)?.sidewall_coupling(spacing);
    let section = SectionInput::from_geometry(&geometry).build(&format!("fit pair of {layer}"), stack)?;
    let mesh = Mesh::build(&section, stack, 0)?;

    let mut trial = stack.clone();
    let mut error_at = |eps: f64| -> Result<f64> {
        trial.set_lateral(layer, eps);
        Ok(pair_coupling(&mesh, &section, &trial)? - target)
    };

    let (mut low, mut high) = (1.0, 10.0);
    let (mut low_error, mut high_error) = (error_at(low)?, error_at(high)?);
    if low_error * high_error > 0.0 {
        let (nearest, residual) = if low_error.abs() <= high_error.abs() { (low, low_error) } else { (high, high_error) };
        return Ok(Fit::NoRoot(
            nearest,
            format!(
                "no lateral permittivity between 1 and 10 gives the tech file's {target:.2} aF/um at w={:.3} s={spacing:.3} um in variant {} (Cc is {:.2} at 1 and {:.2} at 10), so it takes {nearest} with a residual of {:+.2} aF/um",
                geometry.width,
                stack.variant.label(),
                low_error + target,
                high_error + target,
                residual
            ),
        ));
    }
    let mut side = 0;
    for _ in 0..SECANT_LIMIT {
        let eps = (low * high_error - high * low_error) / (high_error - low_error);
        let error = error_at(eps)?;
        if (error / target).abs() < SECANT_TOLERANCE {
            return Ok(Fit::Root(eps));
        }
        if error * high_error > 0.0 {
            high = eps;
            high_error = error;
            if side == -1 {
                low_error *= 0.5;
            }
            side = -1;
        } else {
            low = eps;
            low_error = error;
            if side == 1 {
                high_error *= 0.5;
            }
            side = 1;
        }
    }
    bail!("variant {}: the lateral fit of {layer} did not reach {SECANT_TOLERANCE} in {SECANT_LIMIT} steps", stack.variant.label())
}

/// Cc of a pair from one solve, with the first line driven.
fn pair_coupling(mesh: &Mesh, section: &Section, stack: &Stack) -> Result<f64> {
    let stencil = Stencil::new(mesh, section, stack)?;
    let (potential, _) = stencil.solve(0, stencil.iteration_limit())?;
    let (charges, _) = stencil.charges(&potential, 2);
    Ok(-charges[1])
}
