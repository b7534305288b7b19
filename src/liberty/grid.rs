use super::characterise::SLEW_SPAN;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// relative part of the between-points bound
pub const ERROR_FRACTION: f64 = 0.05;

/// absolute part of the between-points bound (ns)
pub const ERROR_NS: f64 = 0.002;

/// a table over input transition (index_1, ns) by output load (index_2, pF)
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// row per index_1 value
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self, what: &str) -> Result<()> {
        check_axis(what, "index_1", &self.index_1)?;
        check_axis(what, "index_2", &self.index_2)?;
        if self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != self.index_2.len()) {
            bail!("{what}: the values are not {} by {}", self.index_1.len(), self.index_2.len());
        }
        if let Some(value) = self.values.iter().flatten().find(|value| !value.is_finite()) {
            bail!("{what}: the value {value} is not a number");
        }
        Ok(())
    }

    /// bilinear, as OpenSTA reads a table; outside the span is an error
    pub fn at(&self, transition: f64, load: f64) -> Result<f64> {
        let (row, u) = interval(&self.index_1, transition, "transition")?;
        let (column, v) = interval(&self.index_2, load, "load")?;
        let value = |i: usize, j: usize| self.values[i][j];
        Ok((1.0 - u) * (1.0 - v) * value(row, column)
            + u * (1.0 - v) * value(row + 1, column)
            + (1.0 - u) * v * value(row, column + 1)
            + u * v * value(row + 1, column + 1))
    }
}

/// what a table holds, for its check
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Delay,
    Transition,
    Energy,
}

/// The earliest delay (ns) at an input transition: the output's 50% crossing cannot come before the
/// input ramp starts, and the full ramp lasts transition/SLEW_SPAN.
pub fn earliest_delay(transition: f64) -> f64 {
    -transition / (2.0 * SLEW_SPAN)
}

/// a table's values held to what its figure allows, each failure named by its point
pub fn check_figure(table: &Table, figure: Figure, what: &str) -> Result<()> {
    table.check(what)?;
    for (row, transition) in table.index_1.iter().enumerate() {
        for (column, load) in table.index_2.iter().enumerate() {
            let value = table.values[row][column];
            let at = || format!("{what} at index_1 {transition} ns and index_2 {load} pF");
            match figure {
                Figure::Delay if !(value > earliest_delay(*transition)) => {
                    bail!("{}: the delay {value} ns puts the output's 50% crossing before the input ramp starts, which is {} ns", at(), earliest_delay(*transition))
                }
                Figure::Transition if !(value > 0.0) => bail!("{}: the transition {value} ns is not above zero", at()),
                _ => {}
            }
            if figure != Figure::Energy && column > 0 {
                let lighter = table.values[row][column - 1];
                if value < lighter {
                    bail!("{}: {value} ns falls from {lighter} ns at index_2 {} pF as the load grows", at(), table.index_2[column - 1]);
                }
            }
        }
    }
    Ok(())
}

/// One arc's tables: each to its figure, one index for all, and an index that holds every point of `start`,
/// the kit's, from its first to its last.
pub fn check_arc(what: &str, tables: &[(&str, Figure, &Table)], start: &(Vec<f64>, Vec<f64>)) -> Result<()> {
    let Some((first_name, _, first)) = tables.first() else { bail!("{what}: no table") };
    for (name, figure, table) in tables {
        check_figure(table, *figure, &format!("{what} {name}"))?;
        if table.index_1 != first.index_1 || table.index_2 != first.index_2 {
            bail!("{what}: {name} has another index than {first_name}");
        }
    }
    for (name, axis, kit) in [("index_1", &first.index_1, &start.0), ("index_2", &first.index_2, &start.1)] {
        check_axis(&format!("{what}: the kit's start"), name, kit)?;
        if axis.first() != kit.first() || axis.last() != kit.last() {
            bail!("{what}: {name} runs from {} to {}, not over the kit's {} to {}", axis[0], axis[axis.len() - 1], kit[0], kit[kit.len() - 1]);
        }
        if let Some(missing) = kit.iter().find(|value| !axis.contains(value)) {
            bail!("{what}: {name} lacks the kit's point {missing}");
        }
    }
    Ok(())
}

pub fn check_axis(what: &str, name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("{what}: {name} has {} values, fewer than 2", axis.len());
    }
    if let Some(value) = axis.iter().find(|value| !value.is_finite() || **value <= 0.0) {
        bail!("{what}: {name} holds {value}, which is not a positive number");
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
        bail!("{what}: {name} does not rise from {} to {}", pair[0], pair[1]);
    }
    Ok(())
}

/// the interval that holds the value and the share of the way across it
fn interval(axis: &[f64], value: f64, what: &str) -> Result<(usize, f64)> {
    let last = axis.len() - 1;
    if !value.is_finite() || value < axis[0] || value > axis[last] {
        bail!("{what} {value} lies outside the table's span {} to {}", axis[0], axis[last]);
    }
    let index = axis.partition_point(|point| *point <= value).clamp(1, last) - 1;
    Ok((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
}

/// the error allowed between points, ns
pub fn allowed_ns(simulated: f64) -> f64 {
    (ERROR_FRACTION * simulated.abs()).max(ERROR_NS)
}

/// interpolated against simulated, over the allowed error
pub fn error_ratio(interpolated: f64, simulated: f64) -> f64 {
    (interpolated - simulated).abs() / allowed_ns(simulated)
}

pub fn midpoint(axis: &[f64], interval: usize) -> f64 {
    0.5 * (axis[interval] + axis[interval + 1])
}

/// Intervals of each axis that gain their midpoint, for every grid cell whose centre, simulated, lies past
/// the allowed error from any table. `centres` holds, per cell (i, j), the simulated figures in the order of
/// `tables`. A failing cell splits the axis along which the table bends most, judged by second differences
/// on the grid, and both axes where they bend within a factor of 2 or an axis has too few points to tell.
pub fn intervals_to_split(tables: &[&Table], centres: &[((usize, usize), Vec<f64>)]) -> Result<(Vec<usize>, Vec<usize>)> {
    let mut rows = Vec::new();
    let mut columns = Vec::new();
    for ((row, column), simulated) in centres {
        if simulated.len() != tables.len() {
            bail!("cell ({row}, {column}) has {} figures for {} tables", simulated.len(), tables.len());
        }
        let (mut split_rows, mut split_columns) = (false, false);
        for (table, value) in tables.iter().zip(simulated) {
            let transition = midpoint(&table.index_1, *row);
            let load = midpoint(&table.index_2, *column);
            let ratio = error_ratio(table.at(transition, load)?, *value);
            if ratio.is_nan() {
                bail!("cell ({row}, {column}): the error at the centre is not a number");
            }
            if ratio <= 1.0 {
                continue;
            }
            match (bend_along_index_1(table, *row, *column), bend_along_index_2(table, *row, *column)) {
                (Some(first), Some(second)) if first > 2.0 * second => split_rows = true,
                (Some(first), Some(second)) if second > 2.0 * first => split_columns = true,
                _ => {
                    split_rows = true;
                    split_columns = true;
                }
            }
        }
        if split_rows {
            rows.push(*row);
        }
        if split_columns {
            columns.push(*column);
        }
    }
    rows.sort_unstable();
    rows.dedup();
    columns.sort_unstable();
    columns.dedup();
    Ok((rows, columns))
}

/// Linear interpolation's error at the middle of an interval of width h is h²/8 of the second derivative,
/// estimated over three neighbouring points that hold the interval.
fn bend(axis: &[f64], values: &dyn Fn(usize) -> f64, interval: usize) -> Option<f64> {
    if axis.len() < 3 {
        return None;
    }
    let first = interval.min(axis.len() - 3);
    let (x0, x1, x2) = (axis[first], axis[first + 1], axis[first + 2]);
    let (y0, y1, y2) = (values(first), values(first + 1), values(first + 2));
    let second = 2.0 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0);
    let width = axis[interval + 1] - axis[interval];
    Some((width * width / 8.0 * second).abs())
}

fn bend_along_index_1(table: &Table, row: usize, column: usize) -> Option<f64> {
    let near = bend(&table.index_1, &|at| table.values[at][column], row)?;
    let far = bend(&table.index_1, &|at| table.values[at][column + 1], row)?;
    Some(near.max(far))
}

fn bend_along_index_2(table: &Table, row: usize, column: usize) -> Option<f64> {
    let near = bend(&table.index_2, &|at| table.values[row][at], column)?;
    let far = bend(&table.index_2, &|at| table.values[row + 1][at], column)?;
    Some(near.max(far))
}

/// the axis with the midpoints of the given intervals added
pub fn refined(axis: &[f64], intervals: &[usize]) -> Vec<f64> {
    let mut refined = Vec::new();
    for (index, value) in axis.iter().enumerate() {
        refined.push(*value);
        if intervals.contains(&index) && index + 1 < axis.len() {
            refined.push(midpoint(axis, index));
        }
    }
    refined
}
