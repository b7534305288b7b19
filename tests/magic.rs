use anrc::corner::Variant;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::magic::{cache_key, extract, from_spice, magic_layer, parse_spice};
use anrc::sample::Geometry;
use std::process::{Command, Stdio};

const PAIR100: &str = "tests/cases/magic/pair100.spice";

fn met1_pair() -> Geometry {
    Geometry::pair("met1", 0.14, 0.14)
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    ((value - expected) / expected).abs() <= tolerance
}

fn find(capacitors: &[(String, String, f64)], first: &str, second: &str) -> f64 {
    capacitors
        .iter()
        .find(|(one, other, _)| one == first && other == second)
        .unwrap_or_else(|| panic!("no {first}-{second} capacitor in {capacitors:?}"))
        .2
}

#[test]
fn parses_a_magic_netlist() {
    let text = std::fs::read_to_string(PAIR100).unwrap();
    let capacitors = parse_spice(PAIR100, &text).unwrap();
    assert_eq!(capacitors.len(), 3);
    assert!(close(find(&capacitors, "a", "b"), 11.2821e-15, 1e-12));
    assert!(close(find(&capacitors, "a", "VSUBS"), 4.61539e-15, 1e-12));
    assert!(close(find(&capacitors, "b", "VSUBS"), 4.61539e-15, 1e-12));
}

#[test]
fn reads_every_suffix() {
    let text = "C0 a b 2f\nC1 a c 3000a\nc2 a d 0.004p\nC3 a e 5e-15\nC4 a f 6F\n";
    let capacitors = parse_spice("suffixes.spice", text).unwrap();
    for (node, expected) in [("b", 2e-15), ("c", 3e-15), ("d", 4e-15), ("e", 5e-15), ("f", 6e-15)] {
        assert!(close(find(&capacitors, "a", node), expected, 1e-12), "node {node}");
    }
}

#[test]
fn garbled_capacitor_names_the_file() {
    for text in ["C0 a b 11.2x8f\n", "C0 a b\n", "C0 a b inf\n"] {
        let error = parse_spice("garbled.spice", text).unwrap_err().to_string();
        assert!(error.contains("garbled.spice"), "{error}");
        assert!(error.contains("C0"), "{error}");
    }
}

#[test]
fn parallel_capacitors_sum_in_both_orders() {
    let text = "* parallel\nC0 a b 1f\nC1 b a 2.5f\nC2 a b 0.5f\nC3 VSUBS a 4f\nC4 a VSUBS 1f\n";
    let capacitors = parse_spice("parallel.spice", text).unwrap();
    assert_eq!(capacitors.len(), 2);
    assert!(close(find(&capacitors, "a", "b"), 4e-15, 1e-12));
    assert!(close(find(&capacitors, "VSUBS", "a"), 5e-15, 1e-12));
}

#[test]
fn missing_capacitors_fail() {
    let short = "C0 a b 11.2821f\nC2 b VSUBS 4.61539f\n";
    let long = "C0 a b 22.5641f\nC1 a VSUBS 9.21941f\n";
    let error = from_spice(&met1_pair(), [100.0, 200.0], ("short.spice", short), ("long.spice", long)).unwrap_err().to_string();
    assert!(error.contains("short.spice") && error.contains("VSUBS"), "{error}");

    let short = "C1 a VSUBS 4.61539f\n";
    let error = from_spice(&met1_pair(), [100.0, 200.0], ("short.spice", short), ("long.spice", long)).unwrap_err().to_string();
    assert!(error.contains("short.spice") && error.contains("between a and b"), "{error}");
}

#[test]
fn shrinking_capacitance_fails() {
    let short = "C0 a b 22.5641f\nC1 a VSUBS 9.21941f\n";
    let long = "C0 a b 11.2821f\nC1 a VSUBS 9.21941f\n";
    let error = from_spice(&met1_pair(), [100.0, 200.0], ("short.spice", short), ("long.spice", long)).unwrap_err().to_string();
    assert!(error.contains("not positive"), "{error}");
}

#[test]
fn per_length_from_the_sample() {
    let short = std::fs::read_to_string(PAIR100).unwrap();
    let long = "C0 a b 22.5641f\nC1 a VSUBS 9.21941f\nC2 b VSUBS 9.21941f\n";
    let caps = from_spice(&met1_pair(), [100.0, 200.0], (PAIR100, &short), ("long.spice", long)).unwrap();
    assert!(close(caps.cc.unwrap(), 112.82, 1e-9));
    assert!(close(caps.cg, 46.0402, 1e-9));
}

#[test]
fn layer_names() {
    assert_eq!(magic_layer("li1").unwrap(), "locali");
    assert_eq!(magic_layer("met1").unwrap(), "metal1");
    assert_eq!(magic_layer("met5").unwrap(), "metal5");
    assert!(magic_layer("poly").is_err());
}

#[test]
fn met1_pair_matches_the_tech_sidewall() {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let status = Command::new("magic").arg("--version").stdout(Stdio::null()).stderr(Stdio::null()).status();
    assert!(status.is_ok_and(|status| status.success()), "this test needs magic on PATH");

    // defaultsidewall for metal1 over spacing plus offset
    for (variant, expected) in [(Variant::Nominal, 44.0 / (0.14 + 0.25)), (Variant::Hrhc, 37.6 / (0.14 + 0.14))] {
        let caps = extract(&kit, variant, &met1_pair(), [100.0, 200.0]).unwrap();
        let cc = caps.cc.expect("a pair has a coupling capacitance");
        assert!(close(cc, expected, 1e-3), "{variant:?}: cc {cc} aF/um, expected {expected}");
        assert!(caps.cg > 0.0);

        // serde_json reads floats back to within one unit in the last place
        let cached = extract(&kit, variant, &met1_pair(), [100.0, 200.0]).unwrap();
        assert!(close(cached.cg, caps.cg, 1e-12) && close(cached.cc.unwrap(), cc, 1e-12), "{cached:?} against {caps:?}");
    }
}

#[test]
fn three_lines_report_the_centre_line() {
    let three = Geometry::three("met1", 0.14, 0.14);
    let short = "C0 a b 11.2821f\nC1 b c 11.2821f\nC2 a VSUBS 4.6f\nC3 b VSUBS 1.5f\nC4 c VSUBS 4.6f\n";
    let long = "C0 a b 22.5641f\nC1 b c 22.5641f\nC2 a VSUBS 9.2f\nC3 b VSUBS 2.5f\nC4 c VSUBS 9.2f\n";
    let caps = from_spice(&three, [100.0, 200.0], ("short.spice", short), ("long.spice", long)).unwrap();
    assert!(close(caps.cg, 10.0, 1e-9), "{caps:?}");
    assert!(close(caps.cc.unwrap(), 112.82, 1e-9), "{caps:?}");

    let error = from_spice(&three, [100.0, 200.0], ("short.spice", &short.replace("C1 b c", "C1 a c")), ("long.spice", long)).unwrap_err().to_string();
    assert!(error.contains("short.spice") && error.contains("between b and c"), "{error}");
}

#[test]
fn three_lines_in_magic_shield_the_centre() {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let pair = extract(&kit, Variant::Nominal, &met1_pair(), [100.0, 200.0]).unwrap();
    let three = extract(&kit, Variant::Nominal, &Geometry::three("met1", 0.14, 0.14), [100.0, 200.0]).unwrap();
    let sidewall = 44.0 / (0.14 + 0.25);
    assert!(close(three.cc.unwrap(), sidewall, 1e-3), "{three:?}");
    assert!(three.cg < pair.cg, "centre {three:?}, pair {pair:?}");
}

#[test]
fn a_line_count_that_cannot_be_drawn_fails() {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    for geometry in [
        Geometry { lines: 4, ..Geometry::three("met1", 0.14, 0.14) },
        Geometry { lines: 2, ..Geometry::single("met1", 0.14) },
        Geometry { lines: 0, ..Geometry::single("met1", 0.14) },
    ] {
        let error = extract(&kit, Variant::Nominal, &geometry, [100.0, 200.0]).unwrap_err().to_string();
        assert!(error.contains("cannot be drawn"), "{error}");
    }
}

#[test]
fn workers_that_miss_the_same_entry_both_extract() {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let geometry = Geometry::pair("met2", 0.14, 0.42);
    let lengths = [101.0, 203.0];
    let _ = std::fs::remove_file(anrc::cache::entry_path("magic", &cache_key(&kit, Variant::Nominal, &geometry, lengths).unwrap()));
    let results: Vec<_> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..4).map(|_| scope.spawn(|| extract(&kit, Variant::Nominal, &geometry, lengths))).collect();
        workers.into_iter().map(|worker| worker.join().unwrap()).collect()
    });
    for result in &results {
        let caps = result.as_ref().unwrap();
        assert_eq!(caps, results[0].as_ref().unwrap());
    }
}
