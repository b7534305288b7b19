use std::sync::Arc;

use anyhow::{bail, Context, Result};

use crate::devices::interp::Interpolant;
use crate::devices::table::CellTables;

/// a cell's tables at one corner, read with the C1 interpolant
#[derive(Clone, Debug)]
pub struct TableCell {
    pub name: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub extrapolated: bool,
    current: Interpolant,
    q_in: Interpolant,
    q_out: Interpolant,
}

/// values and partial derivatives (d/dvin, d/dvout) at one point
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Terminal {
    pub value: f64,
    pub by_in: f64,
    pub by_out: f64,
}

/// output current (A, into the out port) and the charges on both ports (C)
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Evaluation {
    pub current: Terminal,
    pub q_in: Terminal,
    pub q_out: Terminal,
}

impl TableCell {
    pub fn new(tables: &CellTables) -> Result<TableCell> {
        let context = || format!("cell {} at {}", tables.cell, tables.corner);
        let cell = TableCell {
            name: tables.cell.clone(),
            corner: tables.corner.clone(),
            vdd: tables.vdd,
            temp: tables.temp,
            extrapolated: tables.extrapolated,
            current: Interpolant::new(&tables.current).with_context(context)?,
            q_in: Interpolant::new(&tables.q_in).with_context(context)?,
            q_out: Interpolant::new(&tables.q_out).with_context(context)?,
        };
        if !cell.current.same_grid(&cell.q_in) || !cell.current.same_grid(&cell.q_out) {
            bail!("cell {} at {}: the current and charge tables are on different grids", tables.cell, tables.corner);
        }
        Ok(cell)
    }

    pub fn shared(tables: &CellTables) -> Result<Arc<TableCell>> {
        Ok(Arc::new(TableCell::new(tables)?))
    }

    /// voltages from the cell's vss; a query outside the tables names the cell, the terminal and the voltage
    pub fn evaluate(&self, vin: f64, vout: f64) -> Result<Evaluation> {
        if !vin.is_finite() || !vout.is_finite() {
            bail!("cell {}: in = {vin} V, out = {vout} V is not a finite point", self.name);
        }
        let point = self.current.point(vin, vout)?;
        let terminal = |table: &Interpolant| {
            let (value, by_in, by_out) = table.gradient_at(&point);
            Terminal { value, by_in, by_out }
        };
        Ok(Evaluation { current: terminal(&self.current), q_in: terminal(&self.q_in), q_out: terminal(&self.q_out) })
    }
}
