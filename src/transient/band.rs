use std::fmt;

/// A pivot this small against its column's largest entry counts as zero.
pub const SINGULAR: f64 = 1e-13;

/// Band matrix with room for pivoting fill
///
/// Row `i` holds columns `i - lower ..= i + lower + upper`, as LAPACK gbtrf keeps them.
#[derive(Clone, Debug)]
pub struct Band {
    size: usize,
    lower: usize,
    upper: usize,
    width: usize,
    data: Vec<f64>,
}

/// LU factors and row interchanges
#[derive(Clone, Debug)]
pub struct BandLu {
    size: usize,
    lower: usize,
    width: usize,
    data: Vec<f64>,
    pivots: Vec<usize>,
    ends: Vec<usize>,
    inverses: Vec<f64>,
}

/// Column whose pivot vanished
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Singular {
    pub column: usize,
}

impl fmt::Display for Singular {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "singular band matrix at column {}", self.column)
    }
}

impl std::error::Error for Singular {}

impl Band {
    pub fn new(size: usize, lower: usize, upper: usize) -> Band {
        let width = 2 * lower + upper + 1;
        Band { size, lower, upper, width, data: vec![0.0; size * width] }
    }

    pub fn size(&self) -> usize {
        self.size
    }

    fn offset(&self, row: usize, column: usize) -> usize {
        assert!(
            row < self.size && column < self.size && column + self.lower >= row && column <= row + self.upper,
            "entry ({row}, {column}) lies outside the band"
        );
        row * self.width + column + self.lower - row
    }

    pub fn get(&self, row: usize, column: usize) -> f64 {
        self.data[self.offset(row, column)]
    }

    pub fn add(&mut self, row: usize, column: usize, value: f64) {
        let offset = self.offset(row, column);
        self.data[offset] += value;
    }

    pub fn factor(self) -> Result<BandLu, Singular> {
        let Band { size, lower, upper, width, mut data } = self;
        let at = |row: usize, column: usize| row * width + column + lower - row;

        // column scale for the singular test
        let mut scale = vec![0.0f64; size];
        for row in 0..size {
            for column in row.saturating_sub(lower)..size.min(row + upper + 1) {
                scale[column] = scale[column].max(data[at(row, column)].abs());
            }
        }

        let mut pivots = vec![0; size];
        for column in 0..size {
            let last = (size - 1).min(column + lower);
            let end = (size - 1).min(column + lower + upper);

            // partial pivoting
            let mut pivot = column;
            let mut largest = data[at(column, column)].abs();
            for row in column + 1..=last {
                let magnitude = data[at(row, column)].abs();
                if magnitude > largest {
                    pivot = row;
                    largest = magnitude;
                }
            }
            if !(largest > SINGULAR * scale[column]) {
                return Err(Singular { column });
            }
            pivots[column] = pivot;
            if pivot != column {
                for other in column..=end {
                    data.swap(at(column, other), at(pivot, other));
                }
            }

            // eliminate below the pivot
            let diagonal = data[at(column, column)];
            let length = end - column;
            for row in column + 1..=last {
                let multiplier = data[at(row, column)] / diagonal;
                data[at(row, column)] = multiplier;
                if multiplier == 0.0 {
                    continue;
                }
                let (head, tail) = data.split_at_mut(row * width);
                let source = &head[at(column, column + 1)..][..length];
                let target = &mut tail[at(row, column + 1) - row * width..][..length];
                for (entry, value) in target.iter_mut().zip(source) {
                    *entry -= multiplier * value;
                }
            }
        }

        // last nonzero of each U row
        let ends = (0..size)
            .map(|row| {
                let end = (size - 1).min(row + lower + upper);
                (row + 1..=end).rev().find(|&column| data[at(row, column)] != 0.0).unwrap_or(row)
            })
            .collect();
        let inverses = (0..size).map(|row| 1.0 / data[at(row, row)]).collect();
        Ok(BandLu { size, lower, width, data, pivots, ends, inverses })
    }
}

impl BandLu {
    pub fn size(&self) -> usize {
        self.size
    }

    /// Solves in place
    pub fn solve(&self, rhs: &mut [f64]) {
        assert_eq!(rhs.len(), self.size, "right-hand side length");
        let size = self.size;

        // forward with interchanges
        for column in 0..size {
            let pivot = self.pivots[column];
            if pivot != column {
                rhs.swap(column, pivot);
            }
            let value = rhs[column];
            if value != 0.0 {
                let last = (size - 1).min(column + self.lower);
                for (row, target) in (column + 1..).zip(&mut rhs[column + 1..=last]) {
                    *target -= self.data[row * self.width + column + self.lower - row] * value;
                }
            }
        }

        // backward
        for row in (0..size).rev() {
            let end = self.ends[row];
            let start = row * self.width + self.lower;
            let sum = dot(&self.data[start + 1..=start + end - row], &rhs[row + 1..=end]);
            rhs[row] = (rhs[row] - sum) * self.inverses[row];
        }
    }
}

/// Dot product over four running sums, which breaks the chain of dependent adds.
fn dot(first: &[f64], second: &[f64]) -> f64 {
    let mut sums = [0.0; 4];
    let mut first_chunks = first.chunks_exact(4);
    let mut second_chunks = second.chunks_exact(4);
    for (left, right) in (&mut first_chunks).zip(&mut second_chunks) {
        for lane in 0..4 {
            sums[lane] += left[lane] * right[lane];
        }
    }
    let tail: f64 = first_chunks.remainder().iter().zip(second_chunks.remainder()).map(|(left, right)| left * right).sum();
    (sums[0] + sums[1]) + (sums[2] + sums[3]) + tail
}
