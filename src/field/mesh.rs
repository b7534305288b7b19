use super::section::Section;
use crate::stack::Stack;
use anyhow::{bail, Result};

/// Largest ratio of neighbouring steps outside the fine zones.
pub const GROWTH: f64 = 1.2;

/// Slope of the size function, kept below the growth limit so that the fix-up pass has little to do.
const GRADE: f64 = 0.15;

const FIX_UP_LIMIT: usize = 100_000;

/// Steps across a sloped side's thickness, at the least.
pub const STAIR_STEPS: f64 = 20.0;

/// Most lines an axis may hold before the section is refused.
pub const LINE_LIMIT: usize = 20_000;

/// Tensor-product grid lines in um, with the limits it was built to.
#[derive(Clone, Debug)]
pub struct Mesh {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    pub fine_step: f64,
    pub below_step: f64,
    pub cap: f64,
    pub height: f64,
    pub fine_x: Vec<(f64, f64)>,
    pub fine_y: Vec<(f64, f64)>,
    pub fixed_x: Vec<f64>,
    pub fixed_y: Vec<f64>,
    pub halvings: u32,
}

struct Sizer<'a> {
    zones: &'a [(f64, f64)],
    fine: f64,
    cap: f64,
    below: Option<(f64, f64)>,
}

impl Sizer<'_> {
    fn size(&self, at: f64) -> f64 {
        let reach = 2.0 * self.fine;
        let distance = self
            .zones
            .iter()
            .map(|(low, high)| (low - reach - at).max(at - high - reach).max(0.0))
            .fold(f64::INFINITY, f64::min);
        let mut size = self.cap.min(self.fine + GRADE * distance);
        if let Some((height, step)) = self.below {
            size = size.min(step + GRADE * (at - height).max(0.0));
        }
        size
    }
}

fn merge(mut values: Vec<f64>) -> Vec<f64> {
    values.sort_by(f64::total_cmp);
    let mut merged: Vec<f64> = Vec::with_capacity(values.len());
    for value in values {
        match merged.last() {
            Some(last) if (value - last).abs() <= 1e-9 => {}
            _ => merged.push(value),
        }
    }
    merged
}

/// Enough samples of the size function that its smallest value spans eight of them.
fn sample_count(low: f64, high: f64, sizer: &Sizer) -> usize {
    ((8.0 * (high - low) / sizer.fine).ceil() as usize).max(64)
}

/// Cells of one interval placed so that each holds the same integral of 1/size.
fn equidistribute(low: f64, high: f64, count: usize, sizer: &Sizer) -> Vec<f64> {
    let samples = sample_count(low, high, sizer);
    let step = (high - low) / samples as f64;
    let mut cumulative = vec![0.0; samples + 1];
    for index in 0..samples {
        let middle = low + (index as f64 + 0.5) * step;
        cumulative[index + 1] = cumulative[index] + step / sizer.size(middle);
    }
    let total = cumulative[samples];
    let mut points = Vec::with_capacity(count + 1);
    points.push(low);
    let mut sample = 0;
    for cell in 1..count {
        let target = total * cell as f64 / count as f64;
        while cumulative[sample + 1] < target {
            sample += 1;
        }
        let fraction = (target - cumulative[sample]) / (cumulative[sample + 1] - cumulative[sample]);
        points.push(low + (sample as f64 + fraction) * step);
    }
    points.push(high);
    points
}

fn integral(low: f64, high: f64, sizer: &Sizer) -> f64 {
    let samples = sample_count(low, high, sizer);
    let step = (high - low) / samples as f64;
    (0..samples).map(|index| step / sizer.size(low + (index as f64 + 0.5) * step)).sum()
}

fn build_axis(fixed: &[f64], sizer: &Sizer) -> Result<Vec<f64>> {
    let intervals: Vec<(f64, f64)> = fixed.windows(2).map(|pair| (pair[0], pair[1])).collect();
    let mut counts: Vec<usize> = intervals
        .iter()
        .map(|(low, high)| ((integral(*low, *high, sizer) - 1e-6).ceil() as usize).max(1))
        .collect();
    let total: usize = counts.iter().sum();
    if total > LINE_LIMIT {
        bail!("the mesh would need {total} lines on one axis, more than {LINE_LIMIT}");
    }
    let lines = |counts: &[usize]| -> Vec<Vec<f64>> {
        intervals.iter().zip(counts).map(|((low, high), count)| equidistribute(*low, *high, *count, sizer)).collect()
    };

    // raise the count of an interval whose edge cell outgrows its neighbour across a fixed line
    let mut pieces = lines(&counts);
    for _ in 0..FIX_UP_LIMIT {
        let mut raised = false;
        for index in 0..intervals.len().saturating_sub(1) {
            let left = &pieces[index];
            let right = &pieces[index + 1];
            let left_step = left[left.len() - 1] - left[left.len() - 2];
            let right_step = right[1] - right[0];
            if left_step <= sizer.fine && right_step <= sizer.fine {
                continue;
            }
            if left_step > GROWTH * right_step * (1.0 - 1e-9) {
                counts[index] += 1;
                pieces[index] = equidistribute(intervals[index].0, intervals[index].1, counts[index], sizer);
                raised = true;
            } else if right_step > GROWTH * left_step * (1.0 - 1e-9) {
                counts[index + 1] += 1;
                pieces[index + 1] = equidistribute(intervals[index + 1].0, intervals[index + 1].1, counts[index + 1], sizer);
                raised = true;
            }
        }
        if !raised {
            let mut axis = vec![fixed[0]];
            for piece in &pieces {
                axis.extend_from_slice(&piece[1..]);
            }
            return Ok(axis);
        }
    }
    bail!("the mesh did not meet its growth limit after {FIX_UP_LIMIT} passes")
}

impl Mesh {
    /// The default mesh of a section, each step then split `halvings` times.
    pub fn build(section: &Section, stack: &Stack, halvings: u32) -> Result<Mesh> {
        let height = section.height();
        let gap = section.smallest_gap();
        let thickness = section.conductors.iter().map(|conductor| conductor.top - conductor.bottom).fold(f64::INFINITY, f64::min);
        // a sloped side is staircased, so its zone also takes steps of at most T/20
        let mut fine_step = section.smallest_width().min(gap).min(thickness) / 16.0;
        for conductor in section.conductors.iter().filter(|conductor| !conductor.is_rectangle()) {
            fine_step = fine_step.min(conductor.thickness() / STAIR_STEPS);
        }
        let below_step = height / 10.0;
        let cap = height / 2.0;
        if !(height > 0.0) {
            bail!("the lowest conductor is at {height} um, not above the substrate");
        }

        let left = section.conductors.iter().map(|conductor| conductor.extent().0).fold(f64::INFINITY, f64::min);
        let right = section.conductors.iter().map(|conductor| conductor.extent().1).fold(f64::NEG_INFINITY, f64::max);
        let top = section.conductors.iter().map(|conductor| conductor.top).fold(f64::NEG_INFINITY, f64::max);
        let lateral = section.region.lateral.unwrap_or(section.region.multiple * height);
        let above = section.region.above.unwrap_or(section.region.multiple * height);
        let (x_low, x_high, y_high) = (left - lateral, right + lateral, top + above);

        // fixed lines
        let mut fixed_x = vec![x_low, x_high];
        let mut fixed_y = vec![0.0, y_high];
        for conductor in &section.conductors {
            let (top_left, top_right) = conductor.edges_at(conductor.top);
            fixed_x.extend([conductor.left, conductor.right, top_left, top_right]);
            fixed_y.extend([conductor.bottom, conductor.top]);
        }
        fixed_y.extend(stack.bands.iter().map(|band| band.bottom).filter(|y| *y > 0.0 && *y < y_high));
        let fixed_x = merge(fixed_x);
        let fixed_y = merge(fixed_y);

        // fine zones
        let clip = |low: f64, high: f64, from: f64, to: f64| (low.max(from), high.min(to));
        let fine_x: Vec<(f64, f64)> =
            section.conductors.iter().map(|conductor| clip(conductor.extent().0 - gap, conductor.extent().1 + gap, x_low, x_high)).collect();
        let fine_y: Vec<(f64, f64)> =
            section.conductors.iter().map(|conductor| clip(conductor.bottom - gap, conductor.top + gap, 0.0, y_high)).collect();

        let sizer_x = Sizer { zones: &fine_x, fine: fine_step, cap, below: None };
        let sizer_y = Sizer { zones: &fine_y, fine: fine_step, cap, below: Some((height, below_step)) };
        let mut x = build_axis(&fixed_x, &sizer_x)?;
        let mut y = build_axis(&fixed_y, &sizer_y)?;
        let mesh_default = Mesh {
            x: x.clone(),
            y: y.clone(),
            fine_step,
            below_step,
            cap,
            height,
            fine_x: fine_x.clone(),
            fine_y: fine_y.clone(),
            fixed_x: fixed_x.clone(),
            fixed_y: fixed_y.clone(),
            halvings: 0,
        };
        mesh_default.check()?;
        if halvings == 0 {
            return Ok(mesh_default);
        }

        for _ in 0..halvings {
            x = split(&x);
            y = split(&y);
        }
        let scale = 0.5f64.powi(halvings as i32);
        let mesh = Mesh {
            x,
            y,
            fine_step: fine_step * scale,
            below_step: below_step * scale,
            cap: cap * scale,
            halvings,
            ..mesh_default
        };
        mesh.check()?;
        Ok(mesh)
    }

    /// The mesh rules, asserted on every mesh built.
    pub fn check(&self) -> Result<()> {
        for (name, axis, fixed, zones) in [("x", &self.x, &self.fixed_x, &self.fine_x), ("y", &self.y, &self.fixed_y, &self.fine_y)] {
            if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("mesh: the {name} lines are not increasing");
            }
            for line in fixed {
                if !axis.iter().any(|value| (value - line).abs() <= 1e-9) {
                    bail!("mesh: no {name} line at the edge {line} um");
                }
            }
            let steps: Vec<f64> = axis.windows(2).map(|pair| pair[1] - pair[0]).collect();
            let tolerance = 1.0 + 1e-6;
            for (index, step) in steps.iter().enumerate() {
                let (low, high) = (axis[index], axis[index + 1]);
                if *step > self.cap * tolerance {
                    bail!("mesh: {name} step {step} um at {low} um exceeds the cap {} um", self.cap);
                }
                let fine = zones.iter().any(|(zone_low, zone_high)| high > *zone_low + 1e-12 && low < *zone_high - 1e-12);
                if fine && *step > self.fine_step * tolerance {
                    bail!("mesh: {name} step {step} um at {low} um lies within a spacing of a conductor and exceeds {} um", self.fine_step);
                }
                if name == "y" && low < self.height - 1e-12 && *step > self.below_step * tolerance {
                    bail!("mesh: y step {step} um at {low} um lies below the lowest conductor and exceeds {} um", self.below_step);
                }
            }
            for (index, pair) in steps.windows(2).enumerate() {
                let (small, large) = if pair[0] < pair[1] { (pair[0], pair[1]) } else { (pair[1], pair[0]) };
                if large <= self.fine_step * tolerance {
                    continue;
                }
                if large > GROWTH * small * tolerance {
                    bail!("mesh: {name} steps {} and {} um at {} um grow by more than {GROWTH}", pair[0], pair[1], axis[index + 1]);
                }
            }
        }
        Ok(())
    }

    pub fn nx(&self) -> usize {
        self.x.len() - 1
    }

    pub fn ny(&self) -> usize {
        self.y.len() - 1
    }
}

fn split(axis: &[f64]) -> Vec<f64> {
    let mut lines = Vec::with_capacity(2 * axis.len());
    for pair in axis.windows(2) {
        lines.push(pair[0]);
        lines.push(0.5 * (pair[0] + pair[1]));
    }
    lines.push(*axis.last().expect("an axis has lines"));
    lines
}
