use anrc::cache;
use anrc::corner::CORNERS;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::paths::sta::{
    check_limits, liberty, own_liberty_in, parse_report, path_timing, read_spef, table_ends, Check, Delays, Refusal, StaInput, Timing, Violation,
};
use anrc::paths::{check_untimed, Untimed};
use anrc::paths::verilog::{instance_cell, verilog, Wire};
use std::fs;
use std::path::{Path, PathBuf};

const CASES: &str = "tests/cases/paths";

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")
}

fn wire(net: &str, driver: &str, receiver: &str) -> Wire {
    Wire { net: net.to_string(), driver: format!("sky130_fd_sc_hd__{driver}"), receiver: format!("sky130_fd_sc_hd__{receiver}") }
}

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn pair_input(spef: PathBuf) -> StaInput {
    StaInput {
        title: "net pair at tt".to_string(),
        liberty: liberty(&kit(), &CORNERS[0]).unwrap(),
        verilog: case("pair.v"),
        top: "path_pair".to_string(),
        spef,
        input_slew_ps: 80.0,
        load_ff: 10.0,
    }
}

/// The pair SPEF with one line replaced, written to a run folder of its own.
fn garbled(key: &str, from: &str, to: &str) -> (StaInput, PathBuf) {
    let text = fs::read_to_string(case("pair.spef")).unwrap();
    assert!(text.contains(from), "pair.spef has no {from}");
    let run = cache::run_folder("sta", key).unwrap();
    let spef = run.join("garbled.spef");
    fs::write(&spef, text.replacen(from, to, 1)).unwrap();
    (pair_input(spef), run)
}

fn delays(key: &str, spef: &str) -> Delays {
    let run = cache::run_folder("sta", key).unwrap();
    path_timing(&pair_input(case(spef)), &run).unwrap().delays().unwrap()
}

/// every pin that OpenSTA found past a limit
fn refused(input: &StaInput, key: &str) -> Vec<Refusal> {
    let run = cache::run_folder("sta", key).unwrap();
    match path_timing(input, &run).unwrap() {
        Timing::Refused(refusals) => refusals,
        Timing::Timed(delays) => panic!("{key}: timed at {delays:?}"),
    }
}

#[test]
fn writer_gives_the_three_wire_netlist() {
    let wires = [wire("victim", "buf_1", "buf_4"), wire("aggr1", "buf_2", "buf_1"), wire("aggr2", "buf_8", "buf_2")];
    let expected = fs::read_to_string(case("three.v")).unwrap();
    assert_eq!(verilog("path_three", &wires), expected);
}

#[test]
fn writer_gives_the_pair_netlist() {
    let wires = [wire("victim", "buf_1", "buf_4"), wire("aggr1", "buf_2", "buf_1")];
    let expected = fs::read_to_string(case("pair.v")).unwrap();
    assert_eq!(verilog("path_pair", &wires), expected);
}

#[test]
fn every_corner_has_a_liberty() {
    let kit = kit();
    for (corner, name) in CORNERS.iter().zip(["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]) {
        let path = liberty(&kit, corner).unwrap();
        assert!(path.ends_with(format!("sky130_fd_sc_hd__{name}.lib")), "{}: {}", corner.name, path.display());
    }
}

#[test]
fn missing_liberty_is_named() {
    let kit = Kit { name: DEFAULT_KIT.to_string(), root: PathBuf::from("build/no_kit/sky130A") };
    let message = liberty(&kit, &CORNERS[1]).unwrap_err().to_string();
    assert!(message.contains("build/no_kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"), "{message}");
}

#[test]
fn pair_spef_reads_without_warning() {
    let run = cache::run_folder("sta", "pair_read").unwrap();
    read_spef(&pair_input(case("pair.spef")), &run).unwrap();
    let log = fs::read_to_string(run.join("sta.log")).unwrap();
    assert!(!log.contains("Warning") && !log.contains("Error"), "{log}");
}

#[test]
fn net_missing_from_the_design_fails() {
    let (input, run) = garbled("unknown_net", "*D_NET aggr1 42", "*D_NET aggr9 42");
    let message = format!("{:#}", read_spef(&input, &run).unwrap_err());
    assert!(message.contains("Warning") && message.contains("net aggr9 not found"), "{message}");
    assert!(message.contains("sta.log"), "{message}");
}

#[test]
fn connection_missing_from_the_netlist_fails() {
    let (input, run) = garbled("unknown_pin", "*I victim_rcv:A I", "*I victim_sink:A I");
    let message = format!("{:#}", read_spef(&input, &run).unwrap_err());
    assert!(message.contains("Warning") && message.contains("victim_sink:A not found"), "{message}");
}

#[test]
fn syntax_error_fails() {
    let (input, run) = garbled("syntax", "3 victim:2 victim_rcv:A 119", "3 victim:2 victim_rcv:A");
    let message = format!("{:#}", read_spef(&input, &run).unwrap_err());
    assert!(message.contains("Error") && message.contains("syntax error"), "{message}");
}

#[test]
fn path_timing_refuses_a_warning() {
    let (input, run) = garbled("unknown_net_path", "*D_NET aggr1 42", "*D_NET aggr9 42");
    let message = format!("{:#}", path_timing(&input, &run).unwrap_err());
    assert!(message.contains("net aggr9 not found"), "{message}");
}

#[test]
fn pair_delays_are_positive() {
    let delays = delays("pair_path", "pair.spef");
    assert!(delays.rise_ps > 0.0 && delays.fall_ps > 0.0, "{delays:?}");
    assert!(delays.rise_ps < 2000.0 && delays.fall_ps < 2000.0, "{delays:?}");
}

#[test]
fn doubled_wire_slows_the_victim() {
    let single = delays("pair_single", "pair.spef");
    let double = delays("pair_double", "pair_double.spef");
    assert!(double.rise_ps > single.rise_ps, "{single:?} against {double:?}");
    assert!(double.fall_ps > single.fall_ps, "{single:?} against {double:?}");
}

#[test]
fn parser_reads_both_figures() {
    let report = parse_report("sta.log", "Startpoint: victim_in (input port)\ndelay_rise_ps = 512.25\n\ndelay_fall_ps = 498.000\nlimit_violations = 0\n").unwrap();
    assert_eq!(report.delays, Delays { rise_ps: 512.25, fall_ps: 498.0 });
    assert!(report.violations.is_empty());
}

const FIGURES: &str = "delay_rise_ps = 512.25\ndelay_fall_ps = 498.0\n";

#[test]
fn parser_reads_each_violation() {
    let text = format!(
        "{FIGURES}limit_violation = max_capacitance victim_rcv/X output 0.020500 0.020000\nlimit_violation = max_slew victim_drv/A input 0.510000 0.500000\nlimit_violations = 2\n"
    );
    let report = parse_report("sta.log", &text).unwrap();
    assert_eq!(
        report.violations,
        [
            Violation { check: Check::MaxCapacitance, pin: "victim_rcv/X".to_string(), input: false, value: 0.0205, limit: 0.02 },
            Violation { check: Check::MaxSlew, pin: "victim_drv/A".to_string(), input: true, value: 0.51, limit: 0.5 },
        ]
    );
}

#[test]
fn parser_takes_a_listed_violation_that_the_count_forgives() {
    let text = format!("{FIGURES}limit_violation = max_capacitance victim_rcv/X output 0.020500 0.020000\nlimit_violations = 0\n");
    assert_eq!(parse_report("sta.log", &text).unwrap().violations.len(), 1);
}

#[test]
fn parser_refuses_a_garbled_or_short_violation_list() {
    for (lines, expected) in [
        ("limit_violations = 1\n", "counts 1"),
        ("limit_violation = max_capacitance victim_rcv/X output 0.0205 0.02\nlimit_violations = 2\n", "listed 1"),
        ("limit_violation = max_capacitance victim_rcv/X output 0.0205\nlimit_violations = 1\n", "a limit"),
        ("limit_violation = max_fanout victim_rcv/X output 5 4\nlimit_violations = 1\n", "max_fanout"),
        ("limit_violation = max_slew victim_rcv/X inout 1.6 1.5\nlimit_violations = 1\n", "inout"),
        ("limit_violation = max_slew victim_out output 1.6 1.5\nlimit_violations = 1\n", "no instance pin"),
        ("limit_violation = max_slew victim_rcv/X output nan 1.5\nlimit_violations = 1\n", "no number"),
        ("limit_violation = max_slew victim_rcv/X output 1.4 1.5\nlimit_violations = 1\n", "within its limit"),
        ("limit_violations = one\n", "no count"),
        ("limit_violations = 0\nlimit_violations = 0\n", "two limit_violations"),
        ("", "cut short"),
    ] {
        let message = parse_report("build/runs/sta/x/sta.log", &format!("{FIGURES}{lines}")).unwrap_err().to_string();
        assert!(message.contains("build/runs/sta/x/sta.log") && message.contains(expected), "{lines}: {message}");
    }
}

/// buf_4 as the kit's ss library has it, limits inside the tables, and buf_1 with limits at the last index
const LIBERTY: &str = r#"library (made_up) {
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    /* comment { with a brace */
    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("A") {
            direction : input;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : output;
            max_capacitance : 0.353403;
            max_transition : 1.512332;
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.01, 5.0");
                    index_2("0.0005, 1.192484");
                    values("0.1, 2", "0.5, 3");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.01, 5.0");
                    index_2("0.0005, 1.19248");
                    values("0.1, 2", "0.5, 3");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__buf_1) {
        pin (A) {
            direction : input;
            max_transition : 1.5;
        }
        pin (X) {
            direction : output;
            max_capacitance : 0.130015;
            timing () {
                related_pin : "A";
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.130015");
                    values ("0.1, 2", \
                        "0.5, 3");
                }
            }
        }
    }
}
"#;

fn violation(check: Check, pin: &str, input: bool, value: f64, limit: f64) -> Violation {
    Violation { check, pin: pin.to_string(), input, value, limit }
}

/// the three-wire netlist's refusals on the made-up library
fn messages(violations: &[Violation], liberty: &str) -> anyhow::Result<Vec<String>> {
    let verilog_file = case("three.v");
    let verilog = fs::read_to_string(&verilog_file).unwrap();
    let refusals = check_limits(violations, &verilog, &verilog_file, liberty, Path::new("made_up.lib"))?;
    Ok(refusals.iter().map(|refusal| refusal.to_string()).collect())
}

#[test]
fn a_limit_at_the_last_index_says_so() {
    let load = violation(Check::MaxCapacitance, "victim_drv/X", false, 0.1402, 0.130015);
    let slew = violation(Check::MaxSlew, "aggr1_rcv/A", true, 1.62, 1.5);
    let output = violation(Check::MaxSlew, "aggr1_rcv/X", false, 1.7, 1.5);
    assert_eq!(
        messages(&[load, slew, output], LIBERTY).unwrap(),
        [
            "sky130_fd_sc_hd__buf_1 (instance victim_drv) drives 0.1402 pF on X, past the last index 0.1300 pF of its tables",
            "sky130_fd_sc_hd__buf_1 (instance aggr1_rcv) sees a transition of 1.6200 ns on A, past the last index 1.5000 ns of its tables",
            "sky130_fd_sc_hd__buf_1 (instance aggr1_rcv) gives a transition of 1.7000 ns on X, past the last index 1.5000 ns of its tables",
        ]
    );
}

#[test]
fn a_limit_inside_the_tables_is_named() {
    let load = violation(Check::MaxCapacitance, "victim_rcv/X", false, 0.508, 0.353403);
    let slew = violation(Check::MaxSlew, "victim_rcv/A", true, 1.62, 1.5);
    let output = violation(Check::MaxSlew, "victim_rcv/X", false, 2.1, 1.512332);
    assert_eq!(
        messages(&[load, slew, output], LIBERTY).unwrap(),
        [
            "sky130_fd_sc_hd__buf_4 (instance victim_rcv) drives 0.5080 pF on X, past max_capacitance 0.3534 pF",
            "sky130_fd_sc_hd__buf_4 (instance victim_rcv) sees a transition of 1.6200 ns on A, past max_transition 1.5000 ns",
            "sky130_fd_sc_hd__buf_4 (instance victim_rcv) gives a transition of 2.1000 ns on X, past max_transition 1.5123 ns",
        ]
    );
}

#[test]
fn the_last_index_holds_to_its_tolerance_either_side() {
    // three.v's victim_rcv is a buf_4, whose tables end at 1.192484 and 1.19248 pF
    for (limit, expected) in [(1.192484 * (1.0 + 0.9e-5), "past the last index 1.1925 pF of its tables"), (1.19248 * (1.0 - 1.1e-5), "past max_capacitance 1.1925 pF")] {
        let load = violation(Check::MaxCapacitance, "victim_rcv/X", false, 1.3, limit);
        let message = messages(&[load], LIBERTY).unwrap().remove(0);
        assert!(message.ends_with(expected), "{limit}: {message}");
    }
}

#[test]
fn a_garbled_or_missing_liberty_index_fails() {
    let load = violation(Check::MaxCapacitance, "victim_drv/X", false, 0.1402, 0.130015);
    for (from, to, expected) in [
        ("0.0005, 0.130015", "0.0005, x", "ends in \"x\""),
        ("0.0005, 0.130015", "", "ends in \"\""),
        ("0.0005, 0.130015", "0.0005, NaN", "NaN"),
        ("index_2 (\"0.0005, 0.130015\");", "", "no index_2"),
        ("index_1 (\"0.01, 1.5\");", "", "no index_1"),
        ("cell_fall (delay_2x2)", "leakage_power ()", "no cell_rise"),
        ("cell (sky130_fd_sc_hd__buf_1)", "cell (sky130_fd_sc_hd__buf_16)", "no cell sky130_fd_sc_hd__buf_1"),
        ("library (made_up)", "libraries (made_up)", "no library"),
    ] {
        assert!(LIBERTY.contains(from), "{from}");
        let message = format!("{:#}", messages(std::slice::from_ref(&load), &LIBERTY.replacen(from, to, 1)).unwrap_err());
        assert!(message.contains("made_up.lib") && message.contains(expected), "{from}: {message}");
    }
    let cut = &LIBERTY[..LIBERTY.find("values (").unwrap()];
    let message = format!("{:#}", messages(&[load], cut).unwrap_err());
    assert!(message.contains("cut short"), "{message}");
}

#[test]
fn a_violation_names_the_cell_from_the_verilog() {
    let stranger = violation(Check::MaxSlew, "spare_drv/A", true, 1.62, 1.5);
    let message = messages(&[stranger], LIBERTY).unwrap_err().to_string();
    assert!(message.contains("spare_drv") && message.contains("three.v"), "{message}");
    assert!(messages(&[], LIBERTY).unwrap().is_empty());
}

#[test]
fn the_kit_ends_its_buf_4_tables_past_max_capacitance_at_ss() {
    let path = liberty(&kit(), &CORNERS[1]).unwrap();
    let text = fs::read_to_string(&path).unwrap();
    let ends = table_ends(&text, "kit.lib", "sky130_fd_sc_hd__buf_4").unwrap();
    assert!(ends.loads_pf.iter().all(|end| (end - 1.19248).abs() < 1e-5) && ends.loads_pf.len() >= 4, "{ends:?}");
    assert!(ends.transitions_ns.iter().all(|end| *end == 5.0), "{ends:?}");
}

#[test]
fn every_refused_net_is_named() {
    let refusal = |instance: &str, cell: &str, value: f64| Refusal {
        cell: format!("sky130_fd_sc_hd__{cell}"),
        instance: instance.to_string(),
        pin: "X".to_string(),
        violation: violation(Check::MaxCapacitance, &format!("{instance}/X"), false, value, 0.5612),
        last_index: true,
    };
    let untimed = [
        Untimed { title: "net a at tt".to_string(), refusals: vec![refusal("victim_drv", "buf_4", 0.6), refusal("aggr1_drv", "buf_4", 0.7)] },
        Untimed { title: "net b at tt with the wire lumped".to_string(), refusals: vec![refusal("aggr2_drv", "buf_8", 0.8)] },
    ];
    let message = check_untimed(&untimed, Path::new("own.lib")).unwrap_err().to_string();
    assert!(message.contains("own.lib cannot time 2 nets"), "{message}");
    for expected in [
        "net a at tt: sky130_fd_sc_hd__buf_4 (instance victim_drv) drives 0.6000 pF on X, past the last index 0.5612 pF of its tables",
        "net a at tt: sky130_fd_sc_hd__buf_4 (instance aggr1_drv) drives 0.7000 pF on X",
        "net b at tt with the wire lumped: sky130_fd_sc_hd__buf_8 (instance aggr2_drv) drives 0.8000 pF on X",
    ] {
        assert!(message.contains(expected), "{expected}: {message}");
    }
    check_untimed(&[], Path::new("own.lib")).unwrap();
}

#[test]
fn instances_map_to_their_cells() {
    let verilog = fs::read_to_string(case("three.v")).unwrap();
    assert_eq!(instance_cell(&verilog, "victim_drv").as_deref(), Some("sky130_fd_sc_hd__buf_1"));
    assert_eq!(instance_cell(&verilog, "aggr2_rcv").as_deref(), Some("sky130_fd_sc_hd__buf_2"));
    assert_eq!(instance_cell(&verilog, "victim"), None);
    assert_eq!(instance_cell(&verilog, "aggr3_drv"), None);
}

#[test]
fn a_driver_past_its_max_capacitance_fails_the_path() {
    // ten picofarads on the receiver's output is far past buf_4's max_capacitance
    let input = StaInput { load_ff: 10_000.0, ..pair_input(case("pair.spef")) };
    let messages: Vec<String> = refused(&input, "overload").iter().map(Refusal::to_string).collect();
    let expected = "sky130_fd_sc_hd__buf_4 (instance victim_rcv) drives 10.0000 pF on X, past the last index 0.5612 pF of its tables";
    assert!(messages.iter().any(|message| message == expected), "{messages:?}");
}

/// the pair on the hand-written library, whose buf_4 ends its tables at 20 fF and buf_1 its input at 0.5 ns
fn limits_input(input_slew_ps: f64, load_ff: f64) -> StaInput {
    StaInput { liberty: case("limits.lib"), input_slew_ps, load_ff, ..pair_input(case("pair.spef")) }
}

#[test]
fn a_load_just_past_the_last_index_fails_naming_net_cell_and_load() {
    let run = cache::run_folder("sta", "limits_within").unwrap();
    let within = path_timing(&limits_input(100.0, 19.5), &run).unwrap().delays().unwrap();
    assert!(within.rise_ps > 0.0 && within.fall_ps > 0.0, "{within:?}");

    // OpenSTA's own count forgives this load, which lies within 1 fF of the limit
    let refusals = refused(&limits_input(100.0, 20.5), "limits_load");
    assert_eq!(refusals.len(), 1, "{refusals:?}");
    assert_eq!(refusals[0].to_string(), "sky130_fd_sc_hd__buf_4 (instance victim_rcv) drives 0.0205 pF on X, past the last index 0.0200 pF of its tables");
    assert_eq!(refusals[0].brief(), "victim_rcv/X 0.0205 pF past the last index 0.0200 pF of its tables");
}

#[test]
fn an_input_transition_just_past_the_last_index_fails_naming_it() {
    let run = cache::run_folder("sta", "limits_at_slew").unwrap();
    path_timing(&limits_input(500.0, 10.0), &run).unwrap().delays().unwrap();
    let refusals = refused(&limits_input(510.0, 10.0), "limits_slew");
    assert_eq!(refusals.len(), 1, "{refusals:?}");
    assert_eq!(refusals[0].to_string(), "sky130_fd_sc_hd__buf_1 (instance victim_drv) sees a transition of 0.5100 ns on A, past the last index 0.5000 ns of its tables");
}

/// limits.lib with buf_4's max_capacitance and buf_1's input max_transition moved inside the tables
fn inner_limits_input(key: &str, input_slew_ps: f64, load_ff: f64) -> (StaInput, PathBuf) {
    let text = fs::read_to_string(case("limits.lib")).unwrap();
    assert!(text.contains("max_capacitance : 0.02;") && text.matches("max_transition : 0.5;").count() == 3);
    let run = cache::run_folder("sta", key).unwrap();
    let inner = run.join("inner.lib");
    fs::write(&inner, text.replace("max_capacitance : 0.02;", "max_capacitance : 0.015;").replacen("max_transition : 0.5;", "max_transition : 0.4;", 1)).unwrap();
    (StaInput { liberty: inner, ..limits_input(input_slew_ps, load_ff) }, run)
}

#[test]
fn a_limit_inside_the_tables_is_refused_by_name_just_past_it() {
    let (input, run) = inner_limits_input("inner_within", 390.0, 14.5);
    path_timing(&input, &run).unwrap().delays().unwrap();

    let (input, run) = inner_limits_input("inner_load", 100.0, 15.5);
    let Timing::Refused(refusals) = path_timing(&input, &run).unwrap() else { panic!("15.5 fF was timed") };
    assert_eq!(refusals.iter().map(Refusal::brief).collect::<Vec<_>>(), ["victim_rcv/X 0.0155 pF past max_capacitance 0.0150 pF"]);

    let (input, run) = inner_limits_input("inner_slew", 410.0, 10.0);
    let Timing::Refused(refusals) = path_timing(&input, &run).unwrap() else { panic!("410 ps was timed") };
    assert_eq!(refusals.iter().map(Refusal::to_string).collect::<Vec<_>>(), ["sky130_fd_sc_hd__buf_1 (instance victim_drv) sees a transition of 0.4100 ns on A, past max_transition 0.4000 ns"]);
}

#[test]
fn a_cut_short_liberty_fails() {
    let text = fs::read_to_string(case("limits.lib")).unwrap();
    let run = cache::run_folder("sta", "limits_cut").unwrap();
    let cut = run.join("cut.lib");
    fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let input = StaInput { liberty: cut, ..limits_input(100.0, 10.0) };
    let message = format!("{:#}", path_timing(&input, &run).unwrap_err());
    assert!(message.starts_with("net pair at tt: ") && message.contains("Error"), "{message}");
}

#[test]
fn a_liberty_without_the_cells_fails() {
    let run = cache::run_folder("sta", "limits_no_cell").unwrap();
    let text = fs::read_to_string(case("limits.lib")).unwrap().replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_3");
    let renamed = run.join("renamed.lib");
    fs::write(&renamed, text).unwrap();
    let input = StaInput { liberty: renamed, ..limits_input(100.0, 10.0) };
    let message = format!("{:#}", path_timing(&input, &run).unwrap_err());
    assert!(message.contains("sky130_fd_sc_hd__buf_2"), "{message}");
}

#[test]
fn own_liberty_is_found_or_named_with_its_command() {
    let build = cache::run_folder("sta", "own_liberty").unwrap();
    let corner = &CORNERS[1];
    let message = own_liberty_in(&build, corner).unwrap_err().to_string();
    assert!(message.contains("lib/ss/anrc_sky130_fd_sc_hd__ss.lib"), "{message}");
    assert!(message.contains("`signoff sim signoff/anrc.toml characterise --corner ss`"), "{message}");

    let file = build.join("lib/ss/anrc_sky130_fd_sc_hd__ss.lib");
    fs::create_dir_all(file.parent().unwrap()).unwrap();
    fs::write(&file, "library (x) {}\n").unwrap();
    assert_eq!(own_liberty_in(&build, corner).unwrap(), file);
    assert!(own_liberty_in(&build, &CORNERS[0]).is_err());
}

#[test]
fn parser_refuses_a_report_without_the_path() {
    let message = parse_report("build/runs/sta/x/sta.log", "No paths found.\ndelay_fall_ps = 498.000\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("no rise path"), "{message}");
}

#[test]
fn parser_refuses_a_missing_figure() {
    let message = parse_report("build/runs/sta/x/sta.log", "delay_rise_ps = 512.25\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("no delay_fall_ps line"), "{message}");
}

#[test]
fn parser_refuses_a_bad_number() {
    let message = parse_report("build/runs/sta/x/sta.log", "delay_rise_ps = 5.1.2\ndelay_fall_ps = 498.0\nlimit_violations = 0\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("5.1.2"), "{message}");
}
