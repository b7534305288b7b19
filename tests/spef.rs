use anrc::rcx::spef::{parse, read, NetCaps, Spef};
use std::path::Path;

const FIXTURE: &str = "tests/fixtures/rcx/met1_sections_100.spef";

// five lines, so the first body line is line 6
const HEADER: &str = "*SPEF \"ieee 1481-1999\"\n*DELIMITER :\n*C_UNIT 1 FF\n*NAME_MAP\n*1 a\n";

fn close(value: f64, expected: f64) -> bool {
    ((value - expected) / expected).abs() <= 1e-9
}

fn coupling(caps: &NetCaps, other: &str) -> f64 {
    *caps.coupling.get(other).unwrap_or_else(|| panic!("no coupling to {other} in {caps:?}"))
}

fn fails(text: &str) -> String {
    parse("bad.spef", text).unwrap_err().to_string()
}

fn fixture() -> Spef {
    read(Path::new(FIXTURE)).unwrap()
}

#[test]
fn fixture_sums_match_the_cap_lines() {
    let spef = fixture();
    assert_eq!(spef.file, FIXTURE);
    assert_eq!(spef.nets.keys().collect::<Vec<_>>(), ["a0", "b0", "b1", "c0", "c1", "c2"]);

    // port node and internal node of each line
    for (net, ground) in [("a0", 4670.16 + 4670.16), ("b0", 2811.95 + 2811.95), ("b1", 2811.95 + 2811.95), ("c0", 2811.95 + 2811.95), ("c1", 953.75 + 953.75), ("c2", 2811.95 + 2811.95)] {
        let caps = spef.net(net).unwrap();
        assert!(close(caps.ground, ground), "{net}: ground {} aF, expected {ground}", caps.ground);
    }

    for (net, others) in [("a0", vec![]), ("b0", vec!["b1"]), ("b1", vec!["b0"]), ("c0", vec!["c1"]), ("c1", vec!["c0", "c2"]), ("c2", vec!["c1"])] {
        let caps = spef.net(net).unwrap();
        assert_eq!(caps.coupling.keys().collect::<Vec<_>>(), others, "{net}");
        for other in others {
            assert!(close(coupling(caps, other), 10563.9), "{net} to {other}: {caps:?}");
        }
    }
}

#[test]
fn fixture_sums_match_the_net_totals() {
    let spef = fixture();
    for (net, total) in [("a0", 0.00934032), ("b0", 0.0161878), ("c1", 0.0230352)] {
        let caps = spef.net(net).unwrap();
        let sum = caps.ground + caps.coupling.values().sum::<f64>();
        assert!(((sum - total * 1e6) / sum).abs() < 1e-5, "{net}: {sum} aF against a total of {total} pF");
    }
}

#[test]
fn couplings_agree_in_both_nets() {
    let spef = fixture();
    let mut pairs = 0;
    for (net, caps) in &spef.nets {
        for (other, value) in &caps.coupling {
            let back = coupling(spef.net(other).unwrap(), net);
            assert_eq!(*value, back, "{net} and {other}");
            pairs += 1;
        }
    }
    assert_eq!(pairs, 6);
}

#[test]
fn name_map_resolves_nets_and_nodes() {
    let text = "*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 FF\n\n*NAME_MAP\n*7 victim\n*8 aggressor\n*9 u1\n\n\
                *D_NET *7 9\n*CONN\n*P in I\n*I *9:A I *C 1.0 2.0\n*CAP\n1 in 1\n2 *7:3 2\n3 *9:A 0.5\n4 *7:3 *8:3 4\n5 *8:2 *7:1 1.5\n*RES\n1 in *7:3 10\n*END\n\n\
                *D_NET *8 4\n*CONN\n*P out O\n*CAP\n1 *8:3 *7:3 4\n2 out *9:A 0.25\n*END\n";
    let spef = parse("mapped.spef", text).unwrap();
    assert_eq!(spef.nets.keys().collect::<Vec<_>>(), ["aggressor", "victim"]);

    let victim = spef.net("victim").unwrap();
    assert!(close(victim.ground, 3500.0), "{victim:?}");
    assert!(close(coupling(victim, "aggressor"), 5500.0), "{victim:?}");

    // *9:A is the pin of instance u1 that *CONN of victim lists
    let aggressor = spef.net("aggressor").unwrap();
    assert!(close(coupling(aggressor, "victim"), 4250.0), "{aggressor:?}");
    assert!(spef.net("*7").is_err());
}

#[test]
fn port_nodes_follow_the_conn_entries() {
    let body = "*D_NET a 3\n*CONN\n*P pad I\n*CAP\n1 pad 1\n2 pad b 2\n*END\n*D_NET b 2\n*CAP\n1 b:1 pad 2\n*END\n";
    let spef = parse("ports.spef", &format!("{HEADER}{body}")).unwrap();
    assert!(close(spef.net("a").unwrap().ground, 1000.0));
    assert!(close(coupling(spef.net("a").unwrap(), "b"), 2000.0));
    assert!(close(coupling(spef.net("b").unwrap(), "a"), 2000.0));
}

#[test]
fn coupling_to_a_net_without_its_own_d_net_is_kept() {
    let spef = parse("partial.spef", &format!("{HEADER}*D_NET *1 3\n*CAP\n1 *1:1 1\n2 *1:1 outside:4 2\n*END\n")).unwrap();
    let caps = spef.net("a").unwrap();
    assert!(close(coupling(caps, "outside"), 2000.0), "{caps:?}");
    let error = spef.net("outside").unwrap_err().to_string();
    assert!(error.contains("partial.spef") && error.contains("outside"), "{error}");
}

#[test]
fn units_convert_to_attofarads() {
    let body = "*NAME_MAP\n*1 a\n*D_NET *1 1.5\n*CAP\n1 *1:1 1.5\n2 *1:1 b:1 0.25\n*END\n";
    for (unit, scale) in [("1 FF", 1e3), ("1 PF", 1e6), ("10 FF", 1e4), ("100 PF", 1e8), ("1 ff", 1e3)] {
        let spef = parse("units.spef", &format!("*C_UNIT {unit}\n{body}")).unwrap();
        let caps = spef.net("a").unwrap();
        assert!(close(caps.ground, 1.5 * scale), "{unit}: {caps:?}");
        assert!(close(coupling(caps, "b"), 0.25 * scale), "{unit}: {caps:?}");
    }

    for unit in ["1 NF", "2 PF", "1", "1 PF extra"] {
        let error = fails(&format!("*C_UNIT {unit}\n{body}"));
        assert!(error.contains("bad.spef") && error.contains("line 1:"), "{unit}: {error}");
    }
}

#[test]
fn garbled_cap_lines_name_the_line() {
    for line in ["1 *1:1", "1 *1:1 *1:2 b:1 3", "1 *1:1 1.2x", "1 *1:1 inf", "1 *1:1 b:1 NaN", "1 *1:1 0.1:0.2:0.3", "1 nowhere 1", "1 *1:1 u1:A 1", "1 *2:1 1"] {
        let error = fails(&format!("{HEADER}*D_NET *1 3\n*CAP\n{line}\n*END\n"));
        assert!(error.contains("bad.spef") && error.contains("line 8:"), "{line}: {error}");
    }
}

#[test]
fn ground_node_on_another_net_fails() {
    let error = fails(&format!("{HEADER}*D_NET *1 3\n*CAP\n1 b:1 1\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 8:") && error.contains("net b"), "{error}");
}

#[test]
fn coupling_within_one_net_fails() {
    let error = fails(&format!("{HEADER}*D_NET *1 3\n*CAP\n1 *1:1 1\n2 *1:1 *1:2 2\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 9:") && error.contains("net a"), "{error}");

    let error = fails(&format!("{HEADER}*D_NET *1 3\n*CAP\n1 b:1 c:1 2\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 8:"), "{error}");
}

#[test]
fn d_net_before_c_unit_fails() {
    let error = fails("*SPEF \"ieee 1481-1999\"\n*D_NET a 1\n*CAP\n1 a:1 1\n*END\n*C_UNIT 1 PF\n");
    assert!(error.contains("bad.spef") && error.contains("line 2:") && error.contains("*C_UNIT"), "{error}");
}

#[test]
fn d_net_without_end_fails() {
    let error = fails(&format!("{HEADER}*D_NET *1 1\n*CAP\n1 *1:1 1\n"));
    assert!(error.contains("bad.spef") && error.contains("line 6:") && error.contains("*END"), "{error}");

    let error = fails(&format!("{HEADER}*D_NET *1 1\n*CAP\n1 *1:1 1\n*D_NET b 1\n*CAP\n1 b:1 1\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 6:") && error.contains("line 9") && error.contains("*END"), "{error}");
}

#[test]
fn duplicated_d_net_fails() {
    let error = fails(&format!("{HEADER}*D_NET *1 1\n*CAP\n1 *1:1 1\n*END\n*D_NET a 1\n*CAP\n1 a:2 1\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 10:") && error.contains("line 6") && error.contains("net a"), "{error}");
}

#[test]
fn unmapped_index_fails() {
    let error = fails(&format!("{HEADER}*D_NET *1 1\n*CAP\n1 *1:1 *4:1 1\n*END\n"));
    assert!(error.contains("bad.spef") && error.contains("line 8") && error.contains("*4"), "{error}");
}

#[test]
fn missing_net_names_the_file_and_the_net() {
    let error = fixture().net("d0").unwrap_err().to_string();
    assert!(error.contains(FIXTURE) && error.contains("d0"), "{error}");
}

#[test]
fn missing_file_names_the_path() {
    let error = read(Path::new("tests/fixtures/rcx/absent.spef")).unwrap_err().to_string();
    assert!(error.contains("absent.spef"), "{error}");
}
