use super::characterise::SLEW_SPAN;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// relative part of the between-points bound
pub const ERROR_FRACTION: f64 = 0.05;

/// absolute part of the between-points bound (ns)
pub const ERROR_NS: f64 = 0.002;

/// Share of the allowed error past which a point between grid points splits its cell. An error that peaks between
/// the quarter lines lies at most an eighth of the cell from the nearest point along each axis, and if it falls off as
/// a bump as wide as the cell, as the h²/8 of a bend does, that point keeps 1 - 4/64 - 4/64 = 7/8 of the peak. A grid
/// line lies a quarter of the cell from the nearest point and is not covered.
pub const SPLIT_SHARE: f64 = 0.875;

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

/// Shares of the way across a grid cell, along index_1 and along index_2, at which it is judged: every pair of a
/// quarter, a half and three quarters, because a table that bends unevenly across a cell misses off its centre.
/// A midpoint split keeps the quarter lines, which become the centre lines of the halves.
pub const BETWEEN_SHARES: [(f64, f64); 9] = [
    (0.25, 0.25),
    (0.25, 0.5),
    (0.25, 0.75),
    (0.5, 0.25),
    (0.5, 0.5),
    (0.5, 0.75),
    (0.75, 0.25),
    (0.75, 0.5),
    (0.75, 0.75),
];

/// one simulated point between grid points, its figures in the order of the tables
#[derive(Clone, Debug, PartialEq)]
pub struct Between {
    /// grid cell (index_1 interval, index_2 interval)
    pub cell: (usize, usize),
    /// share of the way across it along each axis
    pub share: (f64, f64),
    pub simulated: Vec<f64>,
}

impl Between {
    /// input transition and load of the point on a table's axes
    pub fn at(&self, table: &Table) -> (f64, f64) {
        (along(&table.index_1, self.cell.0, self.share.0), along(&table.index_2, self.cell.1, self.share.1))
    }

    /// interpolated against simulated over the allowed error, per table
    pub fn ratios(&self, tables: &[&Table]) -> Result<Vec<f64>> {
        let (row, column) = self.cell;
        if self.simulated.len() != tables.len() {
            bail!("cell ({row}, {column}) has {} figures for {} tables", self.simulated.len(), tables.len());
        }
        let mut ratios = Vec::new();
        for (table, value) in tables.iter().zip(&self.simulated) {
            let (transition, load) = self.at(table);
            let ratio = error_ratio(table.at(transition, load)?, *value);
            if ratio.is_nan() {
                bail!("cell ({row}, {column}) at shares {:.3} and {:.3}: the error is not a number", self.share.0, self.share.1);
            }
            ratios.push(ratio);
        }
        Ok(ratios)
    }
}

/// the value a share of the way across an interval
pub fn along(axis: &[f64], interval: usize, share: f64) -> f64 {
    axis[interval] + share * (axis[interval + 1] - axis[interval])
}

/// largest error between grid points over the allowed error; a NaN or no point fails
pub fn worst_between(tables: &[&Table], points: &[Between]) -> Result<f64> {
    let mut ratios = Vec::new();
    for point in points {
        ratios.extend(point.ratios(tables)?);
    }
    crate::bench::worst("the error between grid points", &ratios)
}

/// Intervals of each axis that gain their midpoint, for every grid cell where a point between grid points, simulated,
/// lies past SPLIT_SHARE of the allowed error from any table. A failing cell splits the axis along which the table bends most,
/// judged by second differences on the grid, and both axes where they bend within a factor of 2 or an axis has
/// too few points to tell.
pub fn intervals_to_split(tables: &[&Table], points: &[Between]) -> Result<(Vec<usize>, Vec<usize>)> {
    let mut rows = Vec::new();
    let mut columns = Vec::new();
    for point in points {
        let (row, column) = point.cell;
        let (mut split_rows, mut split_columns) = (false, false);
        for (table, ratio) in tables.iter().zip(point.ratios(tables)?) {
            if ratio <= SPLIT_SHARE {
                continue;
            }
            match (bend_along_index_1(table, row, column), bend_along_index_2(table, row, column)) {
                (Some(first), Some(second)) if first > 2.0 * second => split_rows = true,
                (Some(first), Some(second)) if second > 2.0 * first => split_columns = true,
                _ => {
                    split_rows = true;
                    split_columns = true;
                }
            }
        }
        if split_rows {
            rows.push(row);
        }
        if split_columns {
            columns.push(column);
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
