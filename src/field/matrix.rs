use anyhow::{bail, Result};
use nalgebra::DMatrix;
use serde::Serialize;

/// Largest balance and asymmetry that `anrc cap` and later parts accept (ppm).
pub const LIMIT_PPM: f64 = 1.0;

/// Capacitance per unit length in aF/um, named as the letter's C1, C11 and C12 are here.
#[derive(Clone, Debug, Serialize)]
pub struct CapMatrix {
    pub names: Vec<String>,
    pub total: Vec<f64>,
    pub ground: Vec<f64>,
    pub coupling: Vec<Vec<f64>>,
    pub iterations: usize,
    pub nodes: usize,
}

/// The matrix from one solve per conductor: `maxwell[(i, j)]` is the charge on j with i at 1 V.
pub fn assemble(names: Vec<String>, maxwell: &DMatrix<f64>, ground_charge: &[f64], iterations: usize, nodes: usize) -> CapMatrix {
    let count = names.len();
    let total = (0..count).map(|i| maxwell[(i, i)]).collect();
    let ground = ground_charge.iter().map(|charge| -charge).collect();
    let mut coupling = vec![vec![0.0; count]; count];
    for i in 0..count {
        for j in 0..count {
            if i != j {
                coupling[i][j] = -maxwell[(i, j)];
            }
        }
    }
    CapMatrix { names, total, ground, coupling, iterations, nodes }
}

impl CapMatrix {
    /// |Ct - sum of Cc - Cg| / Ct of each conductor (ppm).
    pub fn balance_ppm(&self) -> Vec<f64> {
        (0..self.names.len())
            .map(|i| {
                let mutual: f64 = self.coupling[i].iter().sum();
                (self.total[i] - mutual - self.ground[i]).abs() / self.total[i].abs() * 1e6
            })
            .collect()
    }

    /// Largest |Cc_ij - Cc_ji| over the larger of the two (ppm).
    pub fn asymmetry_ppm(&self) -> f64 {
        let mut worst: f64 = 0.0;
        for i in 0..self.names.len() {
            for j in 0..i {
                let (first, second) = (self.coupling[i][j], self.coupling[j][i]);
                let scale = first.abs().max(second.abs());
                if scale > 0.0 {
                    worst = worst.max((first - second).abs() / scale * 1e6);
                } else if first != second {
                    worst = f64::INFINITY;
                }
            }
        }
        worst
    }

    pub fn worst_balance_ppm(&self) -> f64 {
        self.balance_ppm().into_iter().fold(0.0, f64::max)
    }

    /// Refuses a matrix whose balance or symmetry is off by more than 1 ppm.
    pub fn check(&self) -> Result<()> {
        for (name, balance) in self.names.iter().zip(self.balance_ppm()) {
            if !(balance <= LIMIT_PPM) {
                bail!("conductor {name}: Ct differs from the sum of Cc and Cg by {balance:.3} ppm, more than {LIMIT_PPM} ppm, so the matrix is refused");
            }
        }
        let asymmetry = self.asymmetry_ppm();
        if !(asymmetry <= LIMIT_PPM) {
            bail!("the coupling terms are asymmetric by {asymmetry:.3} ppm, more than {LIMIT_PPM} ppm, so the matrix is refused");
        }
        Ok(())
    }

    pub fn index(&self, name: &str) -> Option<usize> {
        self.names.iter().position(|candidate| candidate == name)
    }
}
