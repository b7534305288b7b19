use anrc::glitch::compare::{
    compare, time_ratio, undefined_figures, worst, worst_peak_error_mv, worst_propagated_delay_ratio, worst_propagated_peak_error_mv, worst_width_ratio, Comparison, Delay,
};
use anrc::glitch::measure::{charge_sharing_v, net_charge_sharing_v, temperature_label, Glitch};
use anrc::glitch::State;
use anrc::line::net::PerLength;

const PS: f64 = 1e-12;

/// corners in ps and V, held at both ends
fn pwl(points: &[(f64, f64)], time_ps: f64) -> f64 {
    if time_ps <= points[0].0 {
        return points[0].1;
    }
    for pair in points.windows(2) {
        let ((start, from), (end, to)) = (pair[0], pair[1]);
        if time_ps <= end {
            return from + (to - from) * (time_ps - start) / (end - start);
        }
    }
    points[points.len() - 1].1
}

/// sampled every 20 ps to 1 ns
fn glitch(state: State, input: &[(f64, f64)], output: &[(f64, f64)]) -> Glitch {
    let times: Vec<f64> = (0..=50).map(|index| index as f64 * 20.0).collect();
    let sample = |points: &[(f64, f64)]| times.iter().map(|time| pwl(points, *time)).collect();
    Glitch::new(times.iter().map(|time| time * PS).collect(), sample(input), sample(output), state).unwrap()
}

/// level plus sign times each excursion
fn shape(state: State, quiet: f64, points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    points.iter().map(|(time, excursion)| (*time, quiet + state.sign() * excursion)).collect()
}

fn quiet_levels(state: State) -> (f64, f64) {
    match state {
        State::Low => (0.0, 1.8),
        State::High => (1.8, 0.0),
    }
}

/// triangle in, inverted triangle out, kick of `against` first
fn case(state: State, peak: f64, fall_ps: f64, against: f64, response: f64) -> Glitch {
    let (quiet_in, quiet_out) = quiet_levels(state);
    let input = shape(state, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, peak), (fall_ps, 0.0)]);
    let output = shape(state, quiet_out, &[(0.0, 0.0), (160.0, against), (200.0, 0.0), (300.0, -response), (600.0, 0.0)]);
    glitch(state, &input, &output)
}

fn triangle(state: State) -> Glitch {
    case(state, 0.3, 500.0, 0.0, 0.2)
}

fn close(value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() <= tolerance, "{value} against {expected}");
}

fn fails<T: std::fmt::Debug>(result: anyhow::Result<T>, word: &str) {
    let message = format!("{:#}", result.unwrap_err());
    assert!(message.contains(word), "{message}");
}

#[test]
fn triangles_in_both_states() {
    for state in State::BOTH {
        let glitch = triangle(state);
        let figures = glitch.figures();
        let (quiet_in, quiet_out) = quiet_levels(state);
        close(figures.quiet_in_v, quiet_in, 1e-12);
        close(figures.quiet_out_v, quiet_out, 1e-12);
        close(figures.peak_v, 0.3, 1e-12);

        // half peak at 150 and 350 ps, between samples
        close(figures.onset_s.unwrap(), 150.0 * PS, 1e-18);
        close(figures.width_s.unwrap(), 200.0 * PS, 1e-18);
        close(figures.propagated_peak_v, 0.2, 1e-12);
        close(figures.against_v, 0.0, 1e-12);
        close(figures.floor_v(), 0.02, 1e-15);

        // output half at 250 ps
        close(glitch.propagated_delay_s().unwrap().unwrap(), 100.0 * PS, 1e-18);
        close(glitch.delay_s(0.05).unwrap().unwrap(), 75.0 * PS, 1e-18);
        assert_eq!(glitch.delay_s(0.25).unwrap(), None);
    }
}

#[test]
fn wrong_way_glitch_has_no_peak() {
    for state in State::BOTH {
        let glitch = case(state, -0.3, 500.0, 0.0, 0.2);
        let figures = glitch.figures();
        close(figures.peak_v, 0.0, 1e-12);
        assert_eq!((figures.width_s, figures.onset_s), (None, None));
        assert_eq!(glitch.propagated_delay_s().unwrap(), None);
    }
}

#[test]
fn signed_propagated_peak_takes_the_response() {
    for state in State::BOTH {
        // kick larger than the response
        let glitch = case(state, 0.3, 500.0, 0.008, 0.005);
        let figures = glitch.figures();
        close(figures.propagated_peak_v, 0.005, 1e-12);
        close(figures.against_v, 0.008, 1e-12);
        close(figures.floor_v(), 0.024, 1e-12);
        assert!(!figures.reaches_floor());
        assert_eq!(glitch.propagated_delay_s().unwrap(), None);

        // response larger than the kick
        let swapped = case(state, 0.3, 500.0, 0.005, 0.008);
        close(swapped.figures().propagated_peak_v, 0.008, 1e-12);
        close(swapped.figures().against_v, 0.005, 1e-12);
    }
}

#[test]
fn width_without_a_second_crossing() {
    let (quiet_in, quiet_out) = quiet_levels(State::Low);
    let input = shape(State::Low, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, 0.3), (1000.0, 0.2)]);
    let output = shape(State::Low, quiet_out, &[(0.0, 0.0), (180.0, 0.0), (280.0, -0.2), (580.0, 0.0)]);
    let glitch = glitch(State::Low, &input, &output);
    assert_eq!(glitch.figures().width_s, None);
    close(glitch.figures().onset_s.unwrap(), 150.0 * PS, 1e-18);
}

#[test]
fn time_ratio_at_both_bounds() {
    // 5% of 100 ps
    assert!(time_ratio(104.9 * PS, 100.0 * PS) < 1.0);
    assert!(time_ratio(105.1 * PS, 100.0 * PS) > 1.0);
    assert!(time_ratio(94.9 * PS, 100.0 * PS) > 1.0);

    // 2 ps, above 5% of 20 ps
    assert!(time_ratio(21.9 * PS, 20.0 * PS) < 1.0);
    assert!(time_ratio(22.1 * PS, 20.0 * PS) > 1.0);
    close(time_ratio(21.0 * PS, 20.0 * PS), 0.5, 1e-9);
}

#[test]
fn equal_runs_compare_to_zero() {
    for state in State::BOTH {
        let comparison = compare("same", &triangle(state), &triangle(state)).unwrap();
        assert_eq!((comparison.peak_error_mv, comparison.propagated_peak_error_mv), (0.0, 0.0));
        assert_eq!(comparison.width_ratio, Some(0.0));
        assert_eq!(comparison.delay_ratio(), Some(0.0));
        assert_eq!(comparison.undefined_figures(), 0);
        match comparison.delay {
            Delay::Timed { level_v, .. } => close(level_v, 0.1, 1e-12),
            Delay::BelowFloor => panic!("a 200 mV output is above the floor"),
        }
    }
}

#[test]
fn comparison_worked_by_hand() {
    for state in State::BOTH {
        // anrc 310 mV and 210 ps wide, output 190 mV
        let anrc = case(state, 0.31, 520.0, 0.0, 0.19);
        let ngspice = triangle(state);
        let comparison = compare("hand", &anrc, &ngspice).unwrap();
        close(comparison.peak_error_mv, 10.0, 1e-9);
        close(comparison.propagated_peak_error_mv, 10.0, 1e-9);
        close(comparison.width_ratio.unwrap(), 1.0, 1e-6);

        // anrc's output reaches 100 mV 52.63 ps past 200 ps
        let anrc_delay: f64 = 200.0 + 100.0 * 0.1 / 0.19 - 150.0;
        close(comparison.delay_ratio().unwrap(), (anrc_delay - 100.0) / 5.0, 1e-6);
    }
}

#[test]
fn width_undefined_on_either_side_is_counted() {
    let (quiet_in, quiet_out) = quiet_levels(State::Low);
    let input = shape(State::Low, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, 0.3), (1000.0, 0.2)]);
    let output = shape(State::Low, quiet_out, &[(0.0, 0.0), (180.0, 0.0), (280.0, -0.2), (580.0, 0.0)]);
    let open = glitch(State::Low, &input, &output);
    let closed = triangle(State::Low);

    for (anrc, ngspice) in [(&open, &closed), (&closed, &open)] {
        let comparison = compare("open", anrc, ngspice).unwrap();
        assert_eq!(comparison.width_ratio, None);
        assert_eq!(comparison.undefined_figures(), 1);
        assert!(comparison.delay_ratio().is_some());

        let good = compare("good", &closed, &closed).unwrap();
        let cases = vec![comparison.clone(), good];
        assert_eq!(undefined_figures(&cases), 1);
        assert_eq!(worst_width_ratio(&cases).unwrap().unwrap().0, "good");
        if comparison.ngspice.width_s.is_some() {
            assert_eq!(worst_width_ratio(&[comparison]).unwrap(), None);
        } else {
            fails(worst_width_ratio(&[comparison]), "worst_width_ratio");
        }
    }

    let both = compare("both", &open, &open).unwrap();
    assert_eq!(both.undefined_figures(), 1);
}

#[test]
fn delay_undefined_on_either_side_is_counted() {
    // anrc's 50 mV output never reaches half of ngspice's 200 mV
    let small = case(State::Low, 0.3, 500.0, 0.0, 0.05);
    let comparison = compare("small", &small, &triangle(State::Low)).unwrap();
    assert!(matches!(comparison.delay, Delay::Timed { anrc_s: None, ngspice_s: Some(_), .. }));
    assert_eq!(comparison.undefined_figures(), 1);
    assert_eq!(comparison.delay_ratio(), None);
    assert_eq!(worst_propagated_delay_ratio(&[comparison.clone()]).unwrap(), None);
    let timed = compare("timed", &triangle(State::Low), &triangle(State::Low)).unwrap();
    assert_eq!(worst_propagated_delay_ratio(&[comparison, timed]).unwrap().unwrap().0, "timed");

    // ngspice's input never moves toward the other rail
    let flat = case(State::High, -0.3, 500.0, 0.0, 0.2);
    let comparison = compare("flat", &triangle(State::High), &flat).unwrap();
    assert!(matches!(comparison.delay, Delay::Timed { anrc_s: Some(_), ngspice_s: None, .. }));
    assert_eq!(comparison.width_ratio, None);
    assert_eq!(comparison.undefined_figures(), 2);
    close(comparison.peak_error_mv, 300.0, 1e-9);
}

#[test]
fn ngspice_decides_the_floor() {
    // 20 mV part with a 5 mV kick, then 3 * 10 mV
    for (against, floor) in [(0.005, 0.020), (0.010, 0.030)] {
        for state in State::BOTH {
            let above = case(state, 0.3, 500.0, against, floor + 0.0005);
            let below = case(state, 0.3, 500.0, against, floor - 0.0005);
            close(above.figures().floor_v(), floor, 1e-12);

            let timed = compare("above", &above, &above).unwrap();
            assert!(matches!(timed.delay, Delay::Timed { .. }), "{against} {state:?}");
            assert_eq!(timed.delay_ratio(), Some(0.0));

            let quiet = compare("below", &below, &below).unwrap();
            assert!(quiet.below_floor());
            assert_eq!(quiet.delay_ratio(), None);
            assert_eq!(quiet.undefined_figures(), 0);
            close(quiet.ngspice.propagated_peak_v, floor - 0.0005, 1e-12);

            // anrc's own floor decides nothing
            let crossed = compare("crossed", &below, &above).unwrap();
            assert!(matches!(crossed.delay, Delay::Timed { anrc_s: Some(_), ngspice_s: Some(_), .. }));
            close(crossed.propagated_peak_error_mv, 1.0, 1e-9);
            let crossed = compare("crossed", &above, &below).unwrap();
            assert!(crossed.below_floor());
            close(crossed.propagated_peak_error_mv, 1.0, 1e-9);
        }
    }
}

#[test]
fn states_must_match() {
    fails(compare("mixed", &triangle(State::Low), &triangle(State::High)), "held low");
}

fn two_cases() -> (Comparison, Comparison) {
    let mut first = compare("first", &triangle(State::Low), &triangle(State::Low)).unwrap();
    let mut second = first.clone();
    second.label = "second".into();
    first.peak_error_mv = 3.0;
    second.peak_error_mv = 4.0;
    first.width_ratio = Some(0.6);
    second.width_ratio = Some(0.2);
    first.propagated_peak_error_mv = 1.0;
    second.propagated_peak_error_mv = 7.0;
    first.delay = Delay::Timed { level_v: 0.1, anrc_s: Some(90.0 * PS), ngspice_s: Some(80.0 * PS) };
    (first, second)
}

#[test]
fn pickers_in_both_orders() {
    let (first, second) = two_cases();
    for cases in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        assert_eq!(worst_peak_error_mv(&cases).unwrap(), ("second".to_string(), 4.0));
        assert_eq!(worst_width_ratio(&cases).unwrap().unwrap(), ("first".to_string(), 0.6));
        assert_eq!(worst_propagated_peak_error_mv(&cases).unwrap(), ("second".to_string(), 7.0));
        let (label, ratio) = worst_propagated_delay_ratio(&cases).unwrap().unwrap();
        assert_eq!(label, "first");
        close(ratio, 2.5, 1e-9);
    }

    for figures in [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]] {
        assert_eq!(worst("figure", figures).unwrap(), ("b".to_string(), 2.0));
    }
    assert_eq!(worst("figure", [("a", 2.0), ("b", 2.0)]).unwrap().0, "a");
}

#[test]
fn pickers_refuse_nan_and_empty() {
    let (mut first, second) = two_cases();
    first.peak_error_mv = f64::NAN;
    first.width_ratio = Some(f64::NAN);
    first.propagated_peak_error_mv = f64::NAN;
    for cases in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
        fails(worst_peak_error_mv(&cases), "case first");
        fails(worst_width_ratio(&cases), "case first");
        fails(worst_propagated_peak_error_mv(&cases), "case first");
    }

    fails(worst_peak_error_mv(&[]), "no case");
    fails(worst_width_ratio(&[]), "no case");
    fails(worst_propagated_peak_error_mv(&[]), "no case");
    fails(worst_propagated_delay_ratio(&[]), "no case");
    fails(worst("figure", []), "no case");
    assert_eq!(undefined_figures(&[]), 0);

    // every case below the floor
    let below = case(State::Low, 0.3, 500.0, 0.0, 0.01);
    fails(worst_propagated_delay_ratio(&[compare("below", &below, &below).unwrap()]), "no case");
}

#[test]
fn garbled_waveforms_fail() {
    let times = vec![0.0, 1e-12, 2e-12];
    let flat = vec![0.0, 0.0, 0.0];
    let high = vec![1.8, 1.8, 1.8];
    let build = |time: Vec<f64>, input: Vec<f64>, output: Vec<f64>| Glitch::new(time, input, output, State::Low);

    assert!(build(times.clone(), flat.clone(), high.clone()).is_ok());
    fails(build(vec![], vec![], vec![]), "no samples");
    fails(build(times.clone(), vec![0.0, 0.0], high.clone()), "must be equal");
    fails(build(times.clone(), flat.clone(), vec![1.8, 1.8, 1.8, 1.8]), "must be equal");
    fails(build(vec![0.0, 1e-12], flat.clone(), high.clone()), "must be equal");
    fails(build(times.clone(), vec![0.0, f64::NAN, 0.0], high.clone()), "input");
    fails(build(times.clone(), flat.clone(), vec![1.8, 1.8, f64::INFINITY]), "output");
    fails(build(vec![0.0, f64::NAN, 2e-12], flat.clone(), high.clone()), "time");
    fails(build(vec![0.0, 2e-12, 1e-12], flat.clone(), high.clone()), "backwards");

    let glitch = triangle(State::Low);
    fails(glitch.delay_s(0.0), "not a positive number");
    fails(glitch.delay_s(-0.1), "not a positive number");
    fails(glitch.delay_s(f64::NAN), "not a positive number");
    assert!(glitch.delay_s(1e-6).unwrap().is_some());
}

fn per_length(ground: Vec<f64>, coupling: Vec<Vec<f64>>) -> PerLength {
    let names = (0..ground.len()).map(|index| if index == 0 { "victim".to_string() } else { format!("aggr{index}") }).collect();
    let resistance = vec![0.1; ground.len()];
    PerLength { corner: "tt".into(), names, ground, coupling, resistance }
}

#[test]
fn charge_sharing_by_hand() {
    // 20 fF coupling over 50 fF of wire and 10 fF of receiver: a quarter of 1.8 V
    close(charge_sharing_v(20e-15, 60e-15, 1.8).unwrap(), 0.45, 1e-12);

    // 12 and 8 aF/um over 1 mm, 50 aF/um to ground
    let figures = per_length(vec![50.0, 40.0, 40.0], vec![vec![0.0, 12.0, 8.0], vec![12.0, 0.0, 1.0], vec![8.0, 1.0, 0.0]]);
    close(net_charge_sharing_v(&figures, 1000.0, 10e-15, 1.8).unwrap(), 0.45, 1e-12);
    let one = per_length(vec![50.0, 40.0], vec![vec![0.0, 20.0], vec![20.0, 0.0]]);
    close(net_charge_sharing_v(&one, 1000.0, 10e-15, 1.8).unwrap(), 0.45, 1e-12);
}

#[test]
fn charge_sharing_refuses_bad_numbers() {
    fails(charge_sharing_v(-1e-15, 60e-15, 1.8), "coupling");
    fails(charge_sharing_v(20e-15, f64::NAN, 1.8), "ground");
    fails(charge_sharing_v(20e-15, 60e-15, f64::INFINITY), "swing");
    fails(charge_sharing_v(0.0, 0.0, 1.8), "no capacitance");

    let good = per_length(vec![50.0, 40.0], vec![vec![0.0, 20.0], vec![20.0, 0.0]]);
    fails(net_charge_sharing_v(&per_length(vec![50.0], vec![vec![0.0]]), 1000.0, 10e-15, 1.8), "no aggressor");
    fails(net_charge_sharing_v(&per_length(vec![50.0, 40.0], vec![vec![0.0]]), 1000.0, 10e-15, 1.8), "do not match");
    fails(net_charge_sharing_v(&per_length(vec![50.0, 40.0], vec![]), 1000.0, 10e-15, 1.8), "do not match");
    fails(net_charge_sharing_v(&good, 0.0, 10e-15, 1.8), "length");
    fails(net_charge_sharing_v(&good, f64::NAN, 10e-15, 1.8), "length");
    fails(net_charge_sharing_v(&good, 1000.0, -1e-15, 1.8), "receiver");
    fails(net_charge_sharing_v(&per_length(vec![50.0, 40.0], vec![vec![0.0, f64::NAN], vec![0.0, 0.0]]), 1000.0, 10e-15, 1.8), "coupling");
}

#[test]
fn temperature_label_at_the_edges() {
    assert_eq!(temperature_label(125.0).unwrap(), None);
    assert_eq!(temperature_label(125.1).unwrap(), Some("extrapolated"));
    assert_eq!(temperature_label(-40.0).unwrap(), None);
    assert_eq!(temperature_label(-40.1).unwrap(), Some("extrapolated"));
    fails(temperature_label(f64::NAN), "not a number");
}

#[test]
fn every_row_of_an_extrapolated_corner_says_so() {
    use anrc::glitch::bench::{report, table, Outcome};
    let corner = anrc::corner::Corner::named("tt").unwrap();
    let outcomes: Vec<Outcome> = State::BOTH
        .into_iter()
        .map(|state| Outcome {
            case: "made_up_50ps".into(),
            sections: 3,
            slew_ps: 50.0,
            comparison: compare("made_up_50ps", &triangle(state), &triangle(state)).unwrap(),
            capped: false,
            distributed_peak_v: 0.3,
            distributed_propagated_v: 0.2,
            charge_sharing_v: 0.9,
            anrc_seconds: 0.01,
            search_seconds: 0.2,
            ngspice_seconds: 0.5,
        })
        .collect();
    let refused = vec![("nokit_case_50ps".to_string(), "not supported".to_string())];
    for (temp, extrapolated) in [(125.0, false), (125.1, true), (-40.0, false), (-40.1, true)] {
        let csv = table(&corner, temp, &outcomes, &refused, &["unsolved_50ps".to_string()]).unwrap();
        let lines: Vec<&str> = csv.lines().skip(1).collect();
        assert_eq!(lines.len(), 4);
        for line in &lines {
            assert_eq!(line.contains(",extrapolated,") || line.ends_with(",extrapolated"), extrapolated, "{temp} C: {line}");
        }
        let text = report(&corner, temp, &outcomes).unwrap();
        for line in text.lines().filter(|line| !line.starts_with("case")) {
            assert_eq!(line.contains("extrapolated"), extrapolated, "{temp} C: {line}");
        }
    }
}

#[test]
fn the_study_reads_back_what_the_bench_writes() {
    use anrc::glitch::bench::{table, Outcome};
    use anrc::glitch::study::parse_table;
    let corner = anrc::corner::Corner::named("ss").unwrap();
    let low = case(State::Low, 0.3, 500.0, 0.0, 0.01);
    let outcomes = vec![
        Outcome {
            case: "timed_50ps".into(),
            sections: 3,
            slew_ps: 50.0,
            comparison: compare("timed_50ps held high", &triangle(State::High), &triangle(State::High)).unwrap(),
            capped: true,
            distributed_peak_v: 0.301,
            distributed_propagated_v: 0.203,
            charge_sharing_v: 0.9,
            anrc_seconds: 0.01,
            search_seconds: 0.2,
            ngspice_seconds: 0.5,
        },
        Outcome {
            case: "below_50ps".into(),
            sections: 2,
            slew_ps: 50.0,
            comparison: compare("below_50ps held low", &low, &low).unwrap(),
            capped: false,
            distributed_peak_v: 0.302,
            distributed_propagated_v: 0.01,
            charge_sharing_v: 0.8,
            anrc_seconds: 0.02,
            search_seconds: 0.3,
            ngspice_seconds: 0.4,
        },
    ];
    let text = table(&corner, 100.0, &outcomes, &[("refused_120ps".into(), "met2".into())], &["unsolved_70ps".into()]).unwrap();
    let rows = parse_table("ss.csv", &text).unwrap();
    assert_eq!(rows.len(), 4);
    assert_eq!((rows[0].state.as_str(), rows[0].sections, rows[0].capped, rows[0].below_floor), ("high", Some(3), true, false));
    assert_eq!(rows[0].delay_ratio, Some(0.0));
    close(rows[0].reduction_error_mv.unwrap(), 1.0, 1e-3);
    close(rows[0].reduction_propagated_error_mv.unwrap(), 3.0, 1e-3);
    close(rows[0].search_s.unwrap(), 0.2, 1e-9);
    assert!(rows[1].below_floor && rows[1].delay_ratio.is_none() && !rows[1].capped);
    assert!(rows[2].refused() && rows[2].peak_ngspice_mv.is_none() && rows[2].undefined == Some(0));
    assert!(rows[3].unsolved() && !rows[3].ran() && rows[3].undefined == Some(8));

    fails(parse_table("ss.csv", ""), "empty");
    fails(parse_table("ss.csv", &text.replacen("case,", "net,", 1)), "header");
    fails(parse_table("ss.csv", &text.replacen(",high,", ",sideways,", 1)), "state");
    let garbled = text.replacen(&format!(",{:.3},", triangle(State::High).figures().peak_v * 1e3), ",nan,", 1);
    fails(parse_table("ss.csv", &garbled), "not a number");
    let short: String = text
        .lines()
        .enumerate()
        .map(|(index, line)| if index == 0 { format!("{line}\n") } else { format!("{}\n", line.rsplit_once(',').map_or(line, |(head, _)| head)) })
        .collect();
    fails(parse_table("ss.csv", &short), "fields");
}

#[test]
fn reduction_tolerances_at_their_limits() {
    use anrc::glitch::bench::reduction_meets;
    for state in State::BOTH {
        let reference = case(state, 0.3, 500.0, 0.0, 0.2);
        assert!(reduction_meets(&reference, &reference).unwrap());

        // 2 mV on the peak and on the propagated peak, in both orders
        for (inside, past) in [(0.30199, 0.30201), (0.29801, 0.29799)] {
            assert!(reduction_meets(&case(state, inside, 500.0, 0.0, 0.2), &reference).unwrap(), "{state:?} peak {inside}");
            assert!(!reduction_meets(&case(state, past, 500.0, 0.0, 0.2), &reference).unwrap(), "{state:?} peak {past}");
            assert!(reduction_meets(&case(state, 0.3, 500.0, 0.0, inside - 0.1), &reference).unwrap(), "{state:?} propagated {inside}");
            assert!(!reduction_meets(&case(state, 0.3, 500.0, 0.0, past - 0.1), &reference).unwrap(), "{state:?} propagated {past}");
        }

        // the width of 200 ps within 1%: the fall at 503.96 ps widens it by 0.99%, at 504.04 ps by 1.01%
        assert!(reduction_meets(&case(state, 0.3, 503.96, 0.0, 0.2), &reference).unwrap());
        assert!(!reduction_meets(&case(state, 0.3, 504.04, 0.0, 0.2), &reference).unwrap());
        assert!(reduction_meets(&case(state, 0.3, 496.04, 0.0, 0.2), &reference).unwrap());
        assert!(!reduction_meets(&case(state, 0.3, 495.96, 0.0, 0.2), &reference).unwrap());

        // a delay 10% late, with both peaks and the width equal
        let (quiet_in, quiet_out) = quiet_levels(state);
        let input = shape(state, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, 0.3), (500.0, 0.0)]);
        let late = glitch(state, &input, &shape(state, quiet_out, &[(0.0, 0.0), (220.0, 0.0), (320.0, -0.2), (620.0, 0.0)]));
        assert!(!reduction_meets(&late, &reference).unwrap());
        assert!(!reduction_meets(&reference, &late).unwrap());

        // no width on the reduced side
        let open = glitch(state, &shape(state, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, 0.3), (1000.0, 0.2)]), &shape(state, quiet_out, &[(0.0, 0.0), (200.0, 0.0), (300.0, -0.2), (600.0, 0.0)]));
        assert!(!reduction_meets(&open, &reference).unwrap());
    }
}

#[test]
fn the_larger_of_two_bumps_sets_the_peak() {
    for state in State::BOTH {
        let (quiet_in, quiet_out) = quiet_levels(state);
        let output = shape(state, quiet_out, &[(0.0, 0.0), (600.0, 0.0)]);
        for (first, second) in [(0.2, 0.3), (0.3, 0.2)] {
            let input = shape(state, quiet_in, &[(0.0, 0.0), (100.0, 0.0), (200.0, first), (300.0, 0.0), (500.0, 0.0), (600.0, second), (700.0, 0.0)]);
            close(glitch(state, &input, &output).figures().peak_v, 0.3, 1e-12);
        }
    }
}

#[test]
fn state_difference_needs_both_states() {
    use anrc::glitch::bench::{state_difference_mv, Outcome};
    let outcome = |state: State, peak: f64| Outcome {
        case: "swap_50ps".into(),
        sections: 2,
        capped: false,
        slew_ps: 50.0,
        comparison: compare("swap_50ps", &case(state, peak, 500.0, 0.0, 0.2), &case(state, peak, 500.0, 0.0, 0.2)).unwrap(),
        distributed_peak_v: peak,
        distributed_propagated_v: 0.2,
        charge_sharing_v: 0.9,
        anrc_seconds: 0.01,
        search_seconds: 0.2,
        ngspice_seconds: 0.5,
    };
    let both = [outcome(State::Low, 0.3), outcome(State::High, 0.5)];
    close(state_difference_mv(&both, "swap_50ps").unwrap(), -200.0, 1e-9);
    close(state_difference_mv(&[both[1].clone(), both[0].clone()], "swap_50ps").unwrap(), -200.0, 1e-9);
    fails(state_difference_mv(&both[..1], "swap_50ps"), "held high was not run");
    fails(state_difference_mv(&both, "other_50ps"), "was not run");
}
