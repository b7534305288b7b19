use std::time::Instant;

use anrc::transient::band::Band;
use anrc::transient::measure::{crossing, peak, width_at_half};
use anrc::transient::{largest_step, run, schedule, Circuit, Method, Network, Options, Wave, STEP_CEILING, STEP_COUNT_LIMIT};
use nalgebra::{DMatrix, DVector};

fn options(stop: f64) -> Options {
    Options { stop, max_step: 1e-9 }
}

fn ladder(segments: usize, edge: f64) -> Circuit {
    let mut circuit = Circuit::new();
    circuit.source("vin", "in", "0", Wave::Pwl(vec![(0.0, 0.0), (edge, 1.8)]));
    circuit.resistor("rdrive", "in", "n0", 500.0);
    for index in 0..segments {
        circuit.resistor(&format!("r{index}"), &format!("n{index}"), &format!("n{}", index + 1), 50.0);
        circuit.capacitor(&format!("c{index}"), &format!("n{}", index + 1), "0", 5e-15);
    }
    circuit
}

/// Victim between two aggressors
fn coupled_line(segments: usize) -> Circuit {
    let (resistance, ground, coupling, load) = (500.0, 50e-15, 40e-15, 2e-15);
    let ramp = Wave::Pwl(vec![(100e-12, 0.0), (200e-12, 1.8)]);
    let mut circuit = Circuit::new();
    for (wire, wave, drive) in [("a", ramp.clone(), 500.0), ("v", Wave::Dc(0.0), 2000.0), ("b", ramp, 500.0)] {
        circuit.source(&format!("v{wire}"), &format!("{wire}in"), "0", wave);
        circuit.resistor(&format!("rd{wire}"), &format!("{wire}in"), &format!("{wire}0"), drive);
        for index in 0..segments {
            circuit.resistor(&format!("r{wire}{index}"), &format!("{wire}{index}"), &format!("{wire}{}", index + 1), resistance / segments as f64);
        }
        for index in 0..=segments {
            let share = if index == 0 || index == segments { 0.5 } else { 1.0 };
            circuit.capacitor(&format!("c{wire}{index}"), &format!("{wire}{index}"), "0", share * ground / segments as f64);
            if wire != "v" {
                circuit.capacitor(&format!("cc{wire}{index}"), &format!("{wire}{index}"), &format!("v{index}"), share * coupling / segments as f64);
            }
        }
        circuit.capacitor(&format!("cl{wire}"), &format!("{wire}{segments}"), "0", load);
    }
    circuit
}

fn fails(circuit: &Circuit, options: Options, probes: &[&str], word: &str) {
    let message = format!("{:#}", run(circuit, &options, probes).unwrap_err());
    assert!(message.contains(word), "{message:?} does not name {word}");
}

fn divider() -> Circuit {
    let mut circuit = Circuit::new();
    circuit.source("vbase", "a", "0", Wave::Dc(2.0));
    circuit.source("vstack", "b", "a", Wave::Dc(1.0));
    circuit.resistor("rtop", "b", "c", 1000.0);
    circuit.resistor("rbottom", "c", "0", 2000.0);
    circuit
}

#[test]
fn rc_step_matches_the_exact_ramp_response() {
    let (resistance, capacitance, edge) = (1000.0, 1e-12, 10e-12);
    let tau = resistance * capacitance;
    let mut circuit = Circuit::new();
    circuit.source("vin", "in", "0", Wave::Pwl(vec![(0.0, 0.0), (edge, 1.0)]));
    circuit.resistor("r1", "in", "out", resistance);
    circuit.capacitor("c1", "out", "0", capacitance);

    // a 10 ps edge moves v(RC) by 0.3%, so the reference is the ramp's own response
    let waves = run(&circuit, &options(tau), &["out"]).unwrap();
    let exact = 1.0 - (tau / edge) * ((edge / tau).exp() - 1.0) * (-1.0f64).exp();
    let value = *waves.node("out").unwrap().last().unwrap();
    assert_eq!(*waves.time.last().unwrap(), tau);
    assert!((value / exact - 1.0).abs() < 1e-3, "{value} against {exact}");
    assert!((exact / (1.0 - (-1.0f64).exp()) - 1.0).abs() > 1e-3);
}

#[test]
fn halving_the_step_converges_at_second_order() {
    let circuit = ladder(20, 400e-12);
    let solve = |max_step: f64| run(&circuit, &Options { stop: 1e-9, max_step }, &["n20"]).unwrap();
    let runs: Vec<_> = [2e-12, 1e-12, 0.5e-12].into_iter().map(solve).collect();

    let delay = |index: usize| crossing(&runs[index].time, runs[index].node("n20").unwrap(), 0.9, true, 0.0).unwrap();
    let change = |index: usize| {
        let (coarse, fine) = (&runs[index], &runs[index + 1]);
        assert_eq!(fine.time.len(), 2 * coarse.time.len() - 1);
        let (coarse, fine) = (coarse.node("n20").unwrap(), fine.node("n20").unwrap());
        coarse.iter().enumerate().map(|(point, value)| (value - fine[2 * point]).abs()).fold(0.0, f64::max)
    };

    // a tenth of the 1% delay tolerance of the line reduction, and of the 15 mV peak bound
    let moved = (delay(1) - delay(0)).abs();
    assert!(moved < 1e-3 * delay(0), "50% crossing moved {moved:e} s");
    assert!(change(0) < 1.5e-3, "far end moved {} V", change(0));
    let ratio = change(0) / change(1);
    eprintln!("50% crossing moved {moved:e} s, far end moved {:e} V then {:e} V, ratio {ratio:.3}", change(0), change(1));
    assert!((3.5..4.5).contains(&ratio), "ratio {ratio}");
}

#[test]
fn floating_source_sets_a_divider() {
    let waves = run(&divider(), &options(10e-12), &["a", "b", "c", "0"]).unwrap();
    for (node, volts) in [("a", 2.0), ("b", 3.0), ("c", 2.0), ("0", 0.0)] {
        for value in waves.node(node).unwrap() {
            assert!((value - volts).abs() < 1e-12, "{node} at {value} V");
        }
    }
    assert!(waves.node("d").is_err());
}

#[test]
fn grid_lands_on_every_corner_with_one_euler_step() {
    let mut circuit = divider();
    let corners = [0.0, 10e-12, 30e-12, 31e-12];
    circuit.source("vpulse", "p", "0", Wave::Pwl(corners.iter().map(|&time| (time, time * 1e10)).collect()));
    circuit.resistor("rpulse", "p", "0", 1000.0);
    let steps = schedule(&circuit, &Options { stop: 40e-12, max_step: 1.0 }).unwrap();
    for corner in [0.0, 10e-12, 30e-12, 31e-12] {
        let after: Vec<_> = steps.iter().filter(|step| step.start >= corner).take(2).collect();
        assert_eq!((after[0].start, after[0].method, after[1].method), (corner, Method::Euler, Method::Trapezoidal));
    }
    assert!(steps.iter().all(|step| step.size <= 1e-14 * (1.0 + 1e-9)));
    assert_eq!(steps.last().unwrap().end, 40e-12);
    let steps = schedule(&divider(), &Options { stop: 1e-9, max_step: 1.0 }).unwrap();
    assert!(steps.iter().all(|step| step.size <= STEP_CEILING * (1.0 + 1e-9)));
}

#[test]
fn a_flat_hold_is_no_edge() {
    let mut circuit = divider();
    circuit.source("vramp", "p", "0", Wave::Pwl(vec![(0.0, 0.0), (20e-12, 0.0), (1020e-12, 1.8)]));
    circuit.resistor("rramp", "p", "0", 1000.0);
    assert_eq!(largest_step(&circuit, &Options { stop: 2e-9, max_step: 1.0 }), STEP_CEILING);
    circuit.source("vfast", "q", "0", Wave::Pwl(vec![(0.0, 0.0), (20e-12, 0.0), (120e-12, 1.8)]));
    circuit.resistor("rfast", "q", "0", 1000.0);
    assert!((largest_step(&circuit, &Options { stop: 2e-9, max_step: 1.0 }) - 1e-12).abs() < 1e-24);
}

#[test]
fn band_lu_matches_dense_lu_with_a_zero_diagonal() {
    let (size, lower, upper) = (12, 2, 3);
    let mut band = Band::new(size, lower, upper);
    let mut dense = DMatrix::zeros(size, size);
    for row in 0..size {
        for column in row.saturating_sub(lower)..size.min(row + upper + 1) {
            let mut value = (1.7 * row as f64 + 0.9 * column as f64 + 0.3).sin();
            if row == column {
                value = if row == 0 || row == 7 { 0.0 } else { value + 2.0 };
            }
            band.add(row, column, value);
            dense[(row, column)] = value;
        }
    }
    let rhs = DVector::from_fn(size, |row, _| (0.7 * row as f64).cos());
    let expected = dense.clone().lu().solve(&rhs).unwrap();
    let lu = band.factor().unwrap();
    let mut solution = rhs.as_slice().to_vec();
    lu.solve(&mut solution);
    for (value, reference) in solution.iter().zip(expected.iter()) {
        assert!((value - reference).abs() < 1e-12 * expected.amax(), "{value} against {reference}");
    }

    let mut singular = Band::new(3, 1, 1);
    singular.add(0, 0, 1.0);
    singular.add(2, 2, 1.0);
    assert_eq!(singular.factor().unwrap_err().column, 1);
}

#[test]
fn measurements_on_known_shapes() {
    let time: Vec<f64> = (0..=10).map(|index| index as f64 * 0.4).collect();
    let triangle = |baseline: f64, height: f64| -> Vec<f64> {
        time.iter().map(|&at| baseline + height * (1.0 - (at - 2.0).abs()).max(0.0)).collect()
    };

    // glitches either way
    let up = triangle(0.0, 0.5);
    let down = triangle(1.5, -0.5);
    assert_eq!(peak(&time, &up, 0.0), (2.0, 0.5));
    assert_eq!(peak(&time, &down, 1.5), (2.0, 1.0));
    assert!((width_at_half(&time, &up, 0.0).unwrap() - 1.0).abs() < 1e-12);
    assert!((width_at_half(&time, &down, 1.5).unwrap() - 1.0).abs() < 1e-12);
    assert_eq!(width_at_half(&time, &triangle(0.3, 0.0), 0.3), None);
    assert_eq!(width_at_half(&time[..6], &up[..6], 0.0), None);

    // crossings on a ramp
    let ramp: Vec<f64> = time.iter().map(|at| 2.0 * at - 1.0).collect();
    assert!((crossing(&time, &ramp, 0.46, true, 0.0).unwrap() - 0.73).abs() < 1e-12);
    assert_eq!(crossing(&time, &ramp, 0.46, false, 0.0), None);
    assert_eq!(crossing(&time, &ramp, 9.0, true, 0.0), None);
    assert!((crossing(&time, &up, 0.25, false, 0.0).unwrap() - 2.5).abs() < 1e-12);
    assert!((crossing(&time, &up, 0.25, true, 0.0).unwrap() - 1.5).abs() < 1e-12);
    assert_eq!(crossing(&time, &up, 0.25, true, 1.6), None);
}

#[test]
fn bad_values_are_refused_by_name() {
    for ohms in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        let mut circuit = divider();
        circuit.resistor("rbad", "c", "0", ohms);
        fails(&circuit, options(1e-12), &["c"], "rbad");
    }
    for farads in [0.0, -1e-15, f64::NAN] {
        let mut circuit = divider();
        circuit.capacitor("cbad", "c", "0", farads);
        fails(&circuit, options(1e-12), &["c"], "cbad");
    }
    for points in [vec![], vec![(0.0, 0.0), (1e-10, 1.0), (1e-10, 0.0)], vec![(0.0, 0.0), (1e-10, f64::NAN)]] {
        let mut circuit = divider();
        circuit.source("vbad", "d", "0", Wave::Pwl(points));
        fails(&circuit, options(1e-12), &["c"], "vbad");
    }
    let mut circuit = divider();
    circuit.source("vone", "d", "0", Wave::Pwl(vec![(5e-12, 0.7)]));
    let waves = run(&circuit, &options(1e-11), &["d"]).unwrap();
    assert!(waves.node("d").unwrap().iter().all(|value| *value == 0.7));
}

#[test]
fn bad_structure_is_refused_by_name() {
    fails(&divider(), options(1e-12), &["c", "nowhere"], "nowhere");
    fails(&Circuit::new(), options(1e-12), &[], "no elements");

    let mut circuit = divider();
    circuit.resistor("rtop", "a", "c", 10.0);
    fails(&circuit, options(1e-12), &["c"], "rtop");

    let mut circuit = divider();
    circuit.capacitor("cshort", "c", "c", 1e-15);
    fails(&circuit, options(1e-12), &["c"], "cshort");
    let mut circuit = divider();
    circuit.source("vshort", "0", "0", Wave::Dc(1.0));
    fails(&circuit, options(1e-12), &["c"], "vshort");

    let mut circuit = divider();
    circuit.capacitor("cfloat", "c", "island", 1e-15);
    circuit.resistor("rfloat", "island", "far", 1e3);
    fails(&circuit, options(1e-12), &["c"], "no DC path");
    let message = run(&circuit, &options(1e-12), &["c"]).unwrap_err().to_string();
    assert!(message.contains("island") || message.contains("far"), "{message}");

    let mut circuit = divider();
    circuit.source("vparallel", "a", "0", Wave::Dc(2.0));
    fails(&circuit, options(1e-12), &["c"], "loop of voltage sources");
}

#[test]
fn bad_options_are_refused() {
    for stop in [0.0, -1e-12, f64::NAN] {
        fails(&divider(), options(stop), &["c"], "stop");
    }
    fails(&divider(), Options { stop: 1e-9, max_step: 0.0 }, &["c"], "maximum step");
    let past = STEP_CEILING * (STEP_COUNT_LIMIT + 1) as f64;
    fails(&divider(), Options { stop: past, max_step: 1e-9 }, &["c"], "limit");
    let waves = run(&divider(), &options(1e-18), &["c"]).unwrap();
    assert_eq!(waves.time, vec![0.0, 1e-18]);
}

#[test]
fn two_aggressor_line_of_200_segments() {
    let circuit = coupled_line(200);
    let network = Network::build(&circuit).unwrap();
    let (lower, upper) = network.bandwidth();
    assert!(lower <= 8 && upper <= 8, "band ({lower}, {upper})");

    let options = Options { stop: 2.5e-9, max_step: 1e-9 };
    let start = Instant::now();
    let waves = run(&circuit, &options, &["v200", "a200"]).unwrap();
    let elapsed = start.elapsed();

    let far = waves.node("v200").unwrap();
    let (at, height) = peak(&waves.time, far, 0.0);
    let width = width_at_half(&waves.time, far, 0.0).unwrap();
    eprintln!(
        "{} nodes, band ({lower}, {upper}), {} steps in {:.1} ms; far-end peak {height:.4} V at {:.1} ps, width {:.1} ps",
        circuit.node_count(),
        waves.time.len() - 1,
        elapsed.as_secs_f64() * 1e3,
        at * 1e12,
        width * 1e12
    );
    assert!(waves.time.len() > 2000);
    assert!(height > 0.05 && height < 1.8 * 80.0 / 132.0);
    assert!((waves.node("a200").unwrap().last().unwrap() - 1.8).abs() < 1e-3);
}
