use anyhow::{bail, Result};

use super::table::{Axis, Table};

/// Bicubic Hermite with finite-difference node slopes. The edge slopes are three-point
/// one-sided differences, so the slopes are second order everywhere and a polynomial of
/// degree two in each voltage is reproduced exactly.
#[derive(Clone, Debug)]
pub struct Interpolant {
    cell: String,
    quantity: String,
    vin: Axis,
    vout: Axis,
    values: Vec<f64>,
    /// d/dvin at the nodes
    slope_in: Vec<f64>,
    /// d/dvout at the nodes
    slope_out: Vec<f64>,
    /// d2/dvin dvout at the nodes
    slope_cross: Vec<f64>,
}

/// a query located on the grid, with its Hermite weights, for every table of that grid
#[derive(Clone, Debug)]
pub struct Point {
    row: usize,
    column: usize,
    along_in: Weights,
    along_out: Weights,
    across_in: Weights,
    across_out: Weights,
}

/// hermite weights on one axis
#[derive(Clone, Debug)]
struct Weights {
    value: [f64; 2],
    slope: [f64; 2],
}

impl Interpolant {
    pub fn new(table: &Table) -> Result<Interpolant> {
        table.check()?;
        for (name, axis) in [("V_in", &table.vin), ("V_out", &table.vout)] {
            if axis.count < 2 || axis.step.is_nan() || axis.step <= 0.0 || !axis.start.is_finite() || !axis.end().is_finite() {
                bail!(
                    "cell {} {}: the {name} axis (start {}, step {}, count {}) needs two or more points and a positive step",
                    table.cell,
                    table.quantity,
                    axis.start,
                    axis.step,
                    axis.count
                );
            }
        }

        let rows = table.vin.count;
        let columns = table.vout.count;
        let index = |row: usize, column: usize| row * columns + column;

        // node slopes
        let mut slope_in = vec![0.0; rows * columns];
        let mut slope_out = vec![0.0; rows * columns];
        for row in 0..rows {
            for column in 0..columns {
                slope_in[index(row, column)] = difference(|k| table.values[index(k, column)], rows, table.vin.step, row);
                slope_out[index(row, column)] = difference(|k| table.values[index(row, k)], columns, table.vout.step, column);
            }
        }
        let mut slope_cross = vec![0.0; rows * columns];
        for row in 0..rows {
            for column in 0..columns {
                slope_cross[index(row, column)] = difference(|k| slope_in[index(row, k)], columns, table.vout.step, column);
            }
        }

        Ok(Interpolant {
            cell: table.cell.clone(),
            quantity: table.quantity.clone(),
            vin: table.vin.clone(),
            vout: table.vout.clone(),
            values: table.values.clone(),
            slope_in,
            slope_out,
            slope_cross,
        })
    }

    pub fn value(&self, vin: f64, vout: f64) -> Result<f64> {
        let (row, u) = self.locate("V_in", &self.vin, vin)?;
        let (column, w) = self.locate("V_out", &self.vout, vout)?;
        Ok(self.sum(row, column, &weights(u, self.vin.step), &weights(w, self.vout.step)))
    }

    /// value and partial derivatives (d/dvin, d/dvout)
    pub fn gradient(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let (row, u) = self.locate("V_in", &self.vin, vin)?;
        let (column, w) = self.locate("V_out", &self.vout, vout)?;
        let (along_in, along_out) = (weights(u, self.vin.step), weights(w, self.vout.step));
        let (across_in, across_out) = (derivative_weights(u, self.vin.step), derivative_weights(w, self.vout.step));
        Ok((
            self.sum(row, column, &along_in, &along_out),
            self.sum(row, column, &across_in, &along_out),
            self.sum(row, column, &along_in, &across_out),
        ))
    }

    /// the query's place on this table's grid
    pub fn point(&self, vin: f64, vout: f64) -> Result<Point> {
        let (row, u) = self.locate("V_in", &self.vin, vin)?;
        let (column, w) = self.locate("V_out", &self.vout, vout)?;
        Ok(Point {
            row,
            column,
            along_in: weights(u, self.vin.step),
            along_out: weights(w, self.vout.step),
            across_in: derivative_weights(u, self.vin.step),
            across_out: derivative_weights(w, self.vout.step),
        })
    }

    /// same axes, so one point serves both
    pub fn same_grid(&self, other: &Interpolant) -> bool {
        self.vin == other.vin && self.vout == other.vout
    }

    /// value and partial derivatives at a point of this grid
    pub fn gradient_at(&self, point: &Point) -> (f64, f64, f64) {
        let (row, column) = (point.row, point.column);
        (
            self.sum(row, column, &point.along_in, &point.along_out),
            self.sum(row, column, &point.across_in, &point.along_out),
            self.sum(row, column, &point.along_in, &point.across_out),
        )
    }

    /// Interval index and local coordinate in 0..=1. The ends are widened by a few ulps
    /// so that a query at the nominal end still lands inside after rounding of start + i·step.
    fn locate(&self, name: &str, axis: &Axis, voltage: f64) -> Result<(usize, f64)> {
        if voltage.is_nan() {
            bail!("cell {} {}: {name} is NaN", self.cell, self.quantity);
        }
        let (start, end) = (axis.start, axis.end());
        let slack = 4.0 * f64::EPSILON * start.abs().max(end.abs());
        if voltage < start - slack || voltage > end + slack {
            bail!(
                "cell {} {}: {name} = {voltage} V lies outside the table's {} to {} V",
                self.cell,
                self.quantity,
                volts(start),
                volts(end)
            );
        }

        // snap onto a node within rounding so that a grid voltage returns the table value exactly
        let mut position = ((voltage - start) / axis.step).clamp(0.0, (axis.count - 1) as f64);
        if (position - position.round()).abs() * axis.step <= slack {
            position = position.round();
        }
        let index = (position.floor() as usize).min(axis.count - 2);
        Ok((index, position - index as f64))
    }

    fn sum(&self, row: usize, column: usize, along_in: &Weights, along_out: &Weights) -> f64 {
        let columns = self.vout.count;
        let mut total = 0.0;
        for a in 0..2 {
            for b in 0..2 {
                let node = (row + a) * columns + column + b;
                total += along_in.value[a] * along_out.value[b] * self.values[node]
                    + along_in.slope[a] * along_out.value[b] * self.slope_in[node]
                    + along_in.value[a] * along_out.slope[b] * self.slope_out[node]
                    + along_in.slope[a] * along_out.slope[b] * self.slope_cross[node];
            }
        }
        total
    }
}

/// second-order difference at one node of an evenly spaced run
fn difference(sample: impl Fn(usize) -> f64, count: usize, step: f64, index: usize) -> f64 {
    if count == 2 {
        return (sample(1) - sample(0)) / step;
    }
    if index == 0 {
        (-3.0 * sample(0) + 4.0 * sample(1) - sample(2)) / (2.0 * step)
    } else if index == count - 1 {
        (3.0 * sample(index) - 4.0 * sample(index - 1) + sample(index - 2)) / (2.0 * step)
    } else {
        (sample(index + 1) - sample(index - 1)) / (2.0 * step)
    }
}

fn weights(t: f64, step: f64) -> Weights {
    let (t2, t3) = (t * t, t * t * t);
    Weights {
        value: [2.0 * t3 - 3.0 * t2 + 1.0, 3.0 * t2 - 2.0 * t3],
        slope: [step * (t3 - 2.0 * t2 + t), step * (t3 - t2)],
    }
}

fn derivative_weights(t: f64, step: f64) -> Weights {
    let t2 = t * t;
    Weights {
        value: [(6.0 * t2 - 6.0 * t) / step, (6.0 * t - 6.0 * t2) / step],
        slope: [3.0 * t2 - 4.0 * t + 1.0, 3.0 * t2 - 2.0 * t],
    }
}

/// axis end for messages, without the rounding noise of start + i·step
fn volts(voltage: f64) -> String {
    let text = format!("{voltage:.9}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}
