use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// An evenly spaced axis (V): value(i) = start + i·step for i below count.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Axis {
    pub start: f64,
    pub step: f64,
    pub count: usize,
}

impl Axis {
    /// -VDD to 2·VDD in the fewest equal steps of at most VDD/36.
    pub fn span(vdd: f64) -> Axis {
        Axis { start: -vdd, step: vdd / 36.0, count: 109 }
    }

    pub fn value(&self, index: usize) -> f64 {
        self.start + index as f64 * self.step
    }

    pub fn end(&self) -> f64 {
        self.value(self.count - 1)
    }
}

/// One quantity of a cell over (V_in, V_out), row-major in V_in.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub cell: String,
    /// i_out (A, into the out port), q_in or q_out (C, on that port)
    pub quantity: String,
    pub vin: Axis,
    pub vout: Axis,
    pub values: Vec<f64>,
}

impl Table {
    pub fn at(&self, vin_index: usize, vout_index: usize) -> f64 {
        self.values[vin_index * self.vout.count + vout_index]
    }

    pub fn check(&self) -> Result<()> {
        if self.values.len() != self.vin.count * self.vout.count {
            bail!("cell {} {}: {} values for a {} by {} grid", self.cell, self.quantity, self.values.len(), self.vin.count, self.vout.count);
        }
        if let Some(index) = self.values.iter().position(|value| !value.is_finite()) {
            bail!("cell {} {}: value {index} is {}", self.cell, self.quantity, self.values[index]);
        }
        Ok(())
    }
}

/// A cell's three tables at one corner.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CellTables {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    /// the temperature lies outside the models' -40 to 125 C
    pub extrapolated: bool,
    pub current: Table,
    pub q_in: Table,
    pub q_out: Table,
}
