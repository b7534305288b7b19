use anrc::bench::run_sample;
use anrc::corner::CORNERS;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::sample::{Sample, SAMPLE_PATH};
use std::path::Path;

/// Both medians of one layer at every corner, on the fixed sample.
fn medians_within_ten_percent(layer: &str) {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let mut sample = Sample::load(Path::new(SAMPLE_PATH)).unwrap();
    sample.layers = vec![layer.to_string()];
    let mut misses = Vec::new();
    for run in run_sample(&kit, &sample, &CORNERS).unwrap() {
        for (name, coupling, ground) in &run.medians {
            if *coupling > 10.0 || *ground > 10.0 {
                misses.push(format!("{name} at {}: Cc {coupling:.2}%, Cg {ground:.2}%", run.corner.name));
            }
        }
    }
    assert!(misses.is_empty(), "{misses:?}");
}

#[test]
#[ignore = "listed miss: miss:met2 in signoff/pending"]
fn met2_medians_within_ten_percent_at_every_corner() {
    medians_within_ten_percent("met2");
}

#[test]
#[ignore = "listed miss: miss:met3 in signoff/pending"]
fn met3_medians_within_ten_percent_at_every_corner() {
    medians_within_ten_percent("met3");
}

#[test]
#[ignore = "listed miss: miss:met5 in signoff/pending"]
fn met5_medians_within_ten_percent_at_every_corner() {
    medians_within_ten_percent("met5");
}
