use anrc::liberty::characterise::{predict, spans, step_for, Plan, Point, Run, BREAKPOINT_SPACING, QUIET_STEPS_PER_RAMP, RERUN_STEP_SHARE, STEPS_PER_BREAKPOINT};
use anrc::liberty::session::Session;
use std::collections::BTreeMap;

mod common;
use common::{edges, plan, printed};

fn with_line(name: &str, line: &str) -> String {
    printed().lines().map(|text| if text.starts_with(&format!("{name} =")) { line.to_string() } else { text.to_string() }).map(|text| text + "\n").collect()
}

// crossings and slews of the buf_1 run (ns)
const LOW: [f64; 2] = [0.06831815, 0.9346572];
const HIGH: [f64; 2] = [0.09218231, 0.9182237];
const SLEW: [f64; 2] = [0.02386415, 0.01643351];

/// spans whose ends lie exactly one slew outside the 20% and 80% crossings
fn limits() -> [(f64, f64); 2] {
    let starts = plan().edge_starts();
    [0, 1].map(|edge| (LOW[edge].min(HIGH[edge]) - SLEW[edge] - starts[edge], LOW[edge].max(HIGH[edge]) + SLEW[edge] - starts[edge]))
}

fn read(spans: [(f64, f64); 2]) -> Run {
    let spanned = Plan { quiet: 0.01, spans: Some(spans), ..plan() };
    edges().read(&printed(), &spanned, 0.0005).unwrap()
}

#[test]
fn the_step_is_a_twentieth_of_the_slew_within_its_limits() {
    for (slew, step) in [(0.0049, 0.25e-3), (0.0051, 0.255e-3), (0.19, 9.5e-3), (0.21, 10e-3), (5.0, 10e-3)] {
        assert!((step_for(slew) - step).abs() < 1e-15, "{slew}: {}", step_for(slew));
    }
}

#[test]
fn spans_are_used_only_where_they_save_half_the_steps() {
    // 35 ns of run at a 5 ps step, and a quiet step of 50 ps
    let plain = Plan::plain(5.0, 10.0, 0.005);
    let spacing = BREAKPOINT_SPACING * 0.005;
    let quiet = 5.0 / QUIET_STEPS_PER_RAMP;
    let limit = (0.5 * 35.0 / 0.005 - 35.0 / quiet) / (STEPS_PER_BREAKPOINT / spacing - 1.0 / quiet);
    for (covered, spanned) in [(limit * 0.999, true), (limit * 1.001, false)] {
        let plan = plain.with_spans([(0.0, covered / 2.0), (1.0, 1.0 + covered / 2.0)]);
        assert_eq!(plan.spans.is_some(), spanned, "{covered}");
        assert_eq!(plan.quiet, if spanned { quiet } else { 0.005 });
    }

    // a ramp too short for a quiet step longer than the step
    let short = Plan::plain(0.4, 10.0, 0.005).with_spans([(0.0, 0.01), (0.0, 0.01)]);
    assert_eq!((short.spans, short.quiet), (None, 0.005));
}

#[test]
fn a_span_reaches_two_slews_and_its_pad_from_the_crossing() {
    let [first, second] = spans(1.0, [0.1, -0.2], [0.05, 0.02], [0.01, 0.0]);
    assert!((first.0 - 0.49).abs() < 1e-12 && (first.1 - 0.71).abs() < 1e-12, "{first:?}");
    assert!((second.0 - 0.26).abs() < 1e-12 && (second.1 - 0.34).abs() < 1e-12, "{second:?}");
}

fn point(delay: f64, slew: f64) -> Point {
    Point { delay_rise: delay, delay_fall: 2.0 * delay, slew_rise: slew, slew_fall: 2.0 * slew, energy_rise: 0.0, energy_fall: 0.0, capacitance_rise: 0.0, capacitance_fall: 0.0 }
}

fn at(transition: f64, load: f64) -> (u64, u64) {
    (transition.to_bits(), load.to_bits())
}

#[test]
fn a_prediction_carries_the_nearest_point_along_each_axis_that_grows() {
    let mut points = BTreeMap::new();
    points.insert(at(0.1, 0.01), point(0.05, 0.02));
    points.insert(at(0.1, 0.02), point(0.07, 0.03));
    points.insert(at(0.05, 0.02), point(0.06, 0.02));

    // along load from the greater of the two loads below, 0.01 pF and not 0.005 pF, whichever bends more
    for farther in [point(0.01, 0.01), point(0.09, 0.05)] {
        points.insert(at(0.1, 0.005), farther);
        let (delays, slews, pads) = predict(&points, true, (0.1, 0.02), 0.1, 0.04).unwrap();
        assert!((delays[0] - 0.11).abs() < 1e-12 && (slews[0] - 0.05).abs() < 1e-12, "{delays:?} {slews:?}");
        assert!((pads[0] - 0.5 * (0.04 + 0.02)).abs() < 1e-12 && (pads[1] - 0.5 * (0.08 + 0.04)).abs() < 1e-12, "{pads:?}");
    }

    // along transition, and the edges swapped on an inverting arc
    let (delays, slews, _) = predict(&points, false, (0.1, 0.02), 0.2, 0.02).unwrap();
    assert!((delays[0] - 0.18).abs() < 1e-12 && (delays[1] - 0.09).abs() < 1e-12 && (slews[1] - 0.05).abs() < 1e-12, "{delays:?} {slews:?}");

    // nothing grows, so the nearest point stands with no pad
    assert_eq!(predict(&points, true, (0.1, 0.02), 0.1, 0.02).unwrap(), ([0.07, 0.14], [0.03, 0.06], [0.0, 0.0]));

    // a slew carried below half the nearest one is held there
    let falling = BTreeMap::from([(at(0.1, 0.01), point(0.05, 0.05)), (at(0.1, 0.02), point(0.07, 0.03))]);
    let (_, slews, _) = predict(&falling, true, (0.1, 0.02), 0.1, 0.04).unwrap();
    assert_eq!(slews, [0.015, 0.03]);

    assert!(predict(&points, true, (0.3, 0.02), 0.4, 0.02).is_none());
}

#[test]
fn an_edge_within_one_slew_of_its_span_end_runs_again_with_spans_where_it_was() {
    // every end 1e-6 ns inside its limit, then each in turn as far past it
    let inside = limits().map(|(from, to)| (from - 1e-6, to + 1e-6));
    assert!(matches!(read(inside), Run::Done(_)));
    for edge in 0..2 {
        for end in 0..2 {
            let mut past = inside;
            if end == 0 {
                past[edge].0 += 2e-6;
            } else {
                past[edge].1 -= 2e-6;
            }
            let Run::Finer(finer) = read(past) else { panic!("edge {edge} end {end}: the edge is not caught") };
            assert_eq!(finer.step, plan().step);
        }
    }
}

#[test]
fn a_step_too_long_within_the_edge_asks_for_a_finer_one() {
    // the faster slew is 16.4 ps, so no step over an edge may pass 0.82 ps
    let needed = 0.01643351 / 20.0;
    for (taken, done) in [(needed * 0.999, true), (needed * 1.001, false)] {
        let text = with_line("edge_step2", &format!("edge_step2 = {:e}", taken * 1e-9));
        let reading = edges().read(&text, &plan(), 0.0005).unwrap();
        assert_eq!(matches!(reading, Run::Done(_)), done, "{taken}");
        if let Run::Finer(finer) = reading {
            assert!((finer.step - RERUN_STEP_SHARE * 0.00025 * needed / taken).abs() < 1e-15, "{}", finer.step);
        }
    }

    // the longer of two long steps sets the new step, whichever edge took it
    for (first, second) in [(0.002, 0.001), (0.001, 0.002)] {
        let text = with_line("edge_step1", &format!("edge_step1 = {:e}", first * 1e-9)).replace("edge_step2 = 2.5000000000e-13", &format!("edge_step2 = {:e}", second * 1e-9));
        let Run::Finer(finer) = edges().read(&text, &plan(), 0.0005).unwrap() else { panic!("{first} {second}: no finer step") };
        assert!((finer.step - RERUN_STEP_SHARE * 0.00025 * needed / 0.002).abs() < 1e-15, "{}", finer.step);
    }
}

#[test]
fn a_repeat_settles_when_its_slew_shortens_a_little_with_the_step() {
    // a buf_4 point at ff repeated six times when each repeat took a twentieth of the slew it had just measured,
    // because the slew shortened by a few millionths each time; the repeat now plans nine tenths of it
    let slew = 0.01643351;
    let coarse = Plan { step: 0.001, quiet: 0.001, ..plan() };
    let Run::Finer(repeat) = edges().read(&printed(), &coarse, 0.0005).unwrap() else { panic!("no finer step") };
    assert!((repeat.step - 0.9 * slew / 20.0).abs() < 1e-15, "{}", repeat.step);
    assert_eq!(RERUN_STEP_SHARE, 0.9);

    let shorter = slew * (1.0 - 5e-6);
    let text = with_line("slew2", &format!("slew2               =  {:.6e} targ=  9.346572e-10 trig=  9.182237e-10", shorter * 1e-9))
        .replace("edge_step1 = 2.5000000000e-13", &format!("edge_step1 = {:e}", repeat.step * 1e-9))
        .replace("edge_step2 = 2.5000000000e-13", &format!("edge_step2 = {:e}", repeat.step * 1e-9));
    assert!(matches!(edges().read(&text, &repeat, 0.0005).unwrap(), Run::Done(_)));
}

#[test]
fn a_missing_or_garbled_step_over_an_edge_fails() {
    let missing: String = printed().lines().filter(|line| !line.starts_with("edge_step1 =")).map(|line| format!("{line}\n")).collect();
    assert!(format!("{:#}", edges().read(&missing, &plan(), 0.0005).unwrap_err()).contains("edge_step1 is missing"));
    for garbled in ["edge_step1 = nan", "edge_step1 = 0.0", "edge_step1 = -1e-12", "edge_step1 = x"] {
        assert!(edges().read(&with_line("edge_step1", garbled), &plan(), 0.0005).is_err(), "{garbled}");
    }
}

/// A sharp edge in the middle of a 5 ns ramp: a logistic of the input through 1 kohm into the load, with
/// the supply on a resistor of its own, so that every measurement of a run has something to read.
const DECK: &str = "sharp edge on a slow ramp
vsupply vpwr 0 1.8
rsupply vpwr 0 1meg
va a 0 pulse(0 0 0 1e-12 1e-12 1 2)
bsharp sharp 0 v = 1.8 / (1 + exp(-(v(a) - 0.9) * 100))
rsharp sharp x 1k
cload x 0 1e-15
vspan1 span1 0 pulse(0 0 1 1e-12 1e-12 1e-12 1 1)
vspan2 span2 0 pulse(0 0 1 1e-12 1e-12 1e-12 1 1)
.end
";

#[test]
fn in_ngspice_a_span_keeps_every_step_over_the_edge_within_the_step() {
    let folder = std::env::temp_dir().join(format!("anrc-liberty-step-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("sharp.sp"), DECK).unwrap();
    let mut session = Session::start(&folder).unwrap();
    session.send(&["set num_threads=1".to_string(), format!("source {}", folder.join("sharp.sp").display())]).unwrap();
    let mut run = |plan: &Plan| {
        let printed = session.send(&edges().commands(plan, 0.02)).unwrap();
        (edges().read(&printed, plan, 0.02).unwrap(), printed)
    };

    // a plain run finds the edge
    let ramp = 5.0 / 0.6;
    let plain = Plan::plain(ramp, 2.0, 0.002);
    let (Run::Done(found), _) = run(&plain) else { panic!("the plain run is not done") };
    let step = step_for(found.slew_rise.min(found.slew_fall));

    // spans where the edges were: done, with no step over an edge past the step
    let placed = Plan::plain(ramp, 2.0, step).with_spans(spans(ramp, [found.delay_rise, found.delay_fall], [found.slew_rise, found.slew_fall], [0.0; 2]));
    assert!(placed.spans.is_some() && placed.quiet > 10.0 * step, "{placed:?}");
    let (reading, printed) = run(&placed);
    assert!(matches!(reading, Run::Done(_)), "{reading:?}");
    for name in ["edge_step1", "edge_step2"] {
        let taken = anrc::ngspice::measure(&printed, name).unwrap() * 1e9;
        assert!(taken <= step, "{name}: {taken} ns over a step of {step} ns");
    }

    // spans half a nanosecond late: run again with spans where the edges were
    let late = Plan { spans: placed.spans.map(|pair| pair.map(|(from, to)| (from + 0.5, to + 0.5))), ..placed };
    let (Run::Finer(again), _) = run(&late) else { panic!("a late span is not caught") };
    assert!(matches!(run(&again).0, Run::Done(_)), "{again:?}");

    // a step too long for the edge, repeated at nine tenths of the step that the slew allows
    let (Run::Finer(finer), _) = run(&Plan { step: 2.0 * step, ..placed }) else { panic!("a long step is not caught") };
    assert!((finer.step - RERUN_STEP_SHARE * step).abs() < 0.01 * step, "{} {step}", finer.step);
    session.finish().unwrap();
}
