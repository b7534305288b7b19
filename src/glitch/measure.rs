use super::State;
use crate::devices::characterise::extrapolated;
use crate::line::net::PerLength;
use anyhow::{bail, Result};
use serde::Serialize;

/// least propagated peak that times a delay (V)
pub const FLOOR_V: f64 = 20e-3;

/// floor as a multiple of the excursion against the glitch
pub const FLOOR_AGAINST: f64 = 3.0;

/// figures of one waveform pair
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Figures {
    pub state: State,
    pub quiet_in_v: f64,
    pub quiet_out_v: f64,
    /// toward the other rail
    pub peak_v: f64,
    pub width_s: Option<f64>,
    /// input's first half-peak crossing
    pub onset_s: Option<f64>,
    /// output toward the other rail
    pub propagated_peak_v: f64,
    /// output against the glitch
    pub against_v: f64,
}

impl Figures {
    pub fn floor_v(&self) -> f64 {
        FLOOR_V.max(FLOOR_AGAINST * self.against_v)
    }

    pub fn reaches_floor(&self) -> bool {
        self.propagated_peak_v >= self.floor_v()
    }
}

/// receiver input and output of one run
#[derive(Clone, Debug)]
pub struct Glitch {
    time: Vec<f64>,
    output: Vec<f64>,
    figures: Figures,
}

impl Glitch {
    pub fn new(time: Vec<f64>, input: Vec<f64>, output: Vec<f64>, state: State) -> Result<Glitch> {
        if time.is_empty() {
            bail!("the waveform has no samples");
        }
        if input.len() != time.len() || output.len() != time.len() {
            bail!("the waveform has {} times, {} input and {} output samples, which must be equal", time.len(), input.len(), output.len());
        }
        for (trace, values) in [("time", &time), ("input", &input), ("output", &output)] {
            if let Some(index) = values.iter().position(|value| !value.is_finite()) {
                bail!("the {trace} trace holds {} at sample {index}", values[index]);
            }
        }
        if let Some(index) = time.windows(2).position(|pair| pair[1] < pair[0]) {
            bail!("time runs backwards at sample {} ({} s after {} s)", index + 1, time[index + 1], time[index]);
        }

        let sign = state.sign();
        let (quiet_in_v, quiet_out_v) = (input[0], output[0]);
        let rise: Vec<f64> = input.iter().map(|value| sign * (value - quiet_in_v)).collect();
        let fall: Vec<f64> = output.iter().map(|value| -sign * (value - quiet_out_v)).collect();

        let top = first_largest(&rise);
        let peak_v = rise[top];
        let (onset_s, width_s) = if peak_v > 0.0 {
            let half = peak_v / 2.0;
            let onset = away(&time, &rise, half);
            let end = back(&time, &rise, half, top);
            (onset, onset.zip(end).map(|(start, end)| end - start))
        } else {
            (None, None)
        };
        let propagated_peak_v = fall[first_largest(&fall)];
        let against_v = fall.iter().fold(0.0, |largest: f64, value| largest.max(-value));

        let figures = Figures { state, quiet_in_v, quiet_out_v, peak_v, width_s, onset_s, propagated_peak_v, against_v };
        Ok(Glitch { time, output, figures })
    }

    pub fn figures(&self) -> &Figures {
        &self.figures
    }

    /// output's first crossing of the level, toward the other rail (s)
    pub fn output_crossing_s(&self, level_v: f64) -> Result<Option<f64>> {
        if !(level_v > 0.0 && level_v.is_finite()) {
            bail!("the output level {level_v} V is not a positive number");
        }
        let sign = self.figures.state.sign();
        let fall: Vec<f64> = self.output.iter().map(|value| -sign * (value - self.figures.quiet_out_v)).collect();
        Ok(away(&self.time, &fall, level_v))
    }

    /// from the input's half peak to the output's level (s)
    pub fn delay_s(&self, level_v: f64) -> Result<Option<f64>> {
        let end = self.output_crossing_s(level_v)?;
        Ok(self.figures.onset_s.zip(end).map(|(start, end)| end - start))
    }

    /// delay at half its own propagated peak, None below the floor
    pub fn propagated_delay_s(&self) -> Result<Option<f64>> {
        if !self.figures.reaches_floor() {
            return Ok(None);
        }
        self.delay_s(self.figures.propagated_peak_v / 2.0)
    }
}

fn first_largest(values: &[f64]) -> usize {
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[best] {
            best = index;
        }
    }
    best
}

fn at(time: &[f64], values: &[f64], index: usize, level: f64) -> f64 {
    let (from, to) = (values[index], values[index + 1]);
    time[index] + (level - from) / (to - from) * (time[index + 1] - time[index])
}

/// first upward crossing of a deviation
fn away(time: &[f64], deviation: &[f64], level: f64) -> Option<f64> {
    let index = deviation.windows(2).position(|pair| pair[0] < level && pair[1] >= level)?;
    Some(at(time, deviation, index, level))
}

/// first downward crossing after a sample
fn back(time: &[f64], deviation: &[f64], level: f64, after: usize) -> Option<f64> {
    let index = deviation[after..].windows(2).position(|pair| pair[0] >= level && pair[1] < level)? + after;
    Some(at(time, deviation, index, level))
}

/// lecture notes' charge sharing, Cxy/(Cx+Cxy)*V
pub fn charge_sharing_v(coupling_f: f64, ground_f: f64, swing_v: f64) -> Result<f64> {
    for (what, value) in [("coupling", coupling_f), ("ground capacitance", ground_f), ("swing", swing_v)] {
        if !(value >= 0.0 && value.is_finite()) {
            bail!("charge sharing: the {what} {value} is not a number of at least 0");
        }
    }
    if coupling_f + ground_f == 0.0 {
        bail!("charge sharing: the victim has no capacitance");
    }
    Ok(coupling_f / (ground_f + coupling_f) * swing_v)
}

/// charge sharing of a net, victim first, every aggressor switching
pub fn net_charge_sharing_v(per_length: &PerLength, length_um: f64, receiver_f: f64, swing_v: f64) -> Result<f64> {
    let wires = per_length.names.len();
    if wires < 2 {
        bail!("charge sharing at {}: the net has no aggressor", per_length.corner);
    }
    if per_length.ground.len() != wires || per_length.coupling.first().is_none_or(|row| row.len() != wires) {
        bail!("charge sharing at {}: the figures do not match the {wires} wires", per_length.corner);
    }
    if !(length_um > 0.0 && length_um.is_finite()) {
        bail!("charge sharing at {}: the length {length_um} um is not a positive number", per_length.corner);
    }
    if !(receiver_f >= 0.0) {
        bail!("charge sharing at {}: the receiver's input capacitance {receiver_f} F is not a number of at least 0", per_length.corner);
    }
    let coupling_f = per_length.coupling[0][1..].iter().sum::<f64>() * length_um * 1e-18;
    let ground_f = per_length.ground[0] * length_um * 1e-18 + receiver_f;
    charge_sharing_v(coupling_f, ground_f, swing_v)
}

/// word for every row outside the models' range
pub fn temperature_label(temp_c: f64) -> Result<Option<&'static str>> {
    if temp_c.is_nan() {
        bail!("the temperature is not a number");
    }
    Ok(extrapolated(temp_c).then_some("extrapolated"))
}
