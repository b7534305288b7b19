fn peak_index(values: &[f64], baseline: f64) -> usize {
    assert!(!values.is_empty(), "a peak needs at least one sample");
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if (value - baseline).abs() > (values[best] - baseline).abs() {
            best = index;
        }
    }
    best
}

fn interpolate(time: &[f64], values: &[f64], index: usize, level: f64) -> f64 {
    let (start, end) = (time[index], time[index + 1]);
    let (from, to) = (values[index], values[index + 1]);
    start + (level - from) / (to - from) * (end - start)
}

/// Sample farthest from the baseline
///
/// Returns the level, not its distance from the baseline, and panics on an empty waveform.
pub fn peak(time: &[f64], values: &[f64], baseline: f64) -> (f64, f64) {
    assert_eq!(time.len(), values.len(), "time and values differ in length");
    let index = peak_index(values, baseline);
    (time[index], values[index])
}

/// First crossing at or after `after`
pub fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    assert_eq!(time.len(), values.len(), "time and values differ in length");
    for index in 0..values.len().saturating_sub(1) {
        if time[index + 1] < after {
            continue;
        }
        let (from, to) = (values[index], values[index + 1]);
        let crosses = if rising { from < level && to >= level } else { from > level && to <= level };
        if crosses {
            let at = interpolate(time, values, index, level);
            if at >= after {
                return Some(at);
            }
        }
    }
    None
}

/// Width at half the peak's height
pub fn width_at_half(time: &[f64], values: &[f64], baseline: f64) -> Option<f64> {
    assert_eq!(time.len(), values.len(), "time and values differ in length");
    if values.is_empty() {
        return None;
    }
    let peak = peak_index(values, baseline);
    let height = values[peak] - baseline;
    if height == 0.0 {
        return None;
    }
    let half = baseline + height / 2.0;
    let beyond = |value: f64| (value - half) * height.signum() > 0.0;

    let before = (0..peak).rev().find(|&index| !beyond(values[index]))?;
    let after = (peak + 1..values.len()).find(|&index| !beyond(values[index]))?;
    let rise = interpolate(time, values, before, half);
    let fall = interpolate(time, values, after - 1, half);
    Some(fall - rise)
}
