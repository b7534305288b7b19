use anrc::cache;
use anrc::corner::CORNERS;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::paths::sta::{check_limits, liberty, own_liberty_in, parse_report, path_delays, read_spef, Check, Delays, StaInput, Violation};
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
    path_delays(&pair_input(case(spef)), &run).unwrap()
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
fn path_delays_refuse_a_warning() {
    let (input, run) = garbled("unknown_net_path", "*D_NET aggr1 42", "*D_NET aggr9 42");
    let message = format!("{:#}", path_delays(&input, &run).unwrap_err());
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

#[test]
fn a_violation_names_the_cell_from_the_verilog() {
    let verilog_file = case("three.v");
    let verilog = fs::read_to_string(&verilog_file).unwrap();
    let load = Violation { check: Check::MaxCapacitance, pin: "aggr2_drv/X".to_string(), input: false, value: 5.25, limit: 5.0 };
    let message = check_limits(std::slice::from_ref(&load), &verilog, &verilog_file).unwrap_err().to_string();
    assert_eq!(message, "sky130_fd_sc_hd__buf_8 (instance aggr2_drv) drives 5.2500 pF, past the last index 5.0000 pF of its tables");

    let slew = Violation { check: Check::MaxSlew, pin: "victim_rcv/A".to_string(), input: true, value: 1.62, limit: 1.5 };
    let message = check_limits(&[slew, load], &verilog, &verilog_file).unwrap_err().to_string();
    assert!(message.starts_with("sky130_fd_sc_hd__buf_4 (instance victim_rcv) sees a transition of 1.6200 ns on A, past the last index 1.5000 ns"), "{message}");
    assert!(message.ends_with("(and one more pin past its limit)"), "{message}");

    let stranger = Violation { check: Check::MaxSlew, pin: "spare_drv/A".to_string(), input: true, value: 1.62, limit: 1.5 };
    let message = check_limits(&[stranger], &verilog, &verilog_file).unwrap_err().to_string();
    assert!(message.contains("spare_drv") && message.contains("three.v"), "{message}");
    check_limits(&[], &verilog, &verilog_file).unwrap();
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
    let run = cache::run_folder("sta", "overload").unwrap();
    // ten picofarads on the receiver's output is far past buf_4's max_capacitance
    let input = StaInput { load_ff: 10_000.0, ..pair_input(case("pair.spef")) };
    let message = format!("{:#}", path_delays(&input, &run).unwrap_err());
    assert!(message.starts_with("net pair at tt: sky130_fd_sc_hd__buf_4 (instance victim_rcv) drives 10.0000 pF, past the last index 0.5612 pF"), "{message}");
}

/// the pair on the hand-written library, whose buf_4 ends its tables at 20 fF and buf_1 its input at 0.5 ns
fn limits_input(input_slew_ps: f64, load_ff: f64) -> StaInput {
    StaInput { liberty: case("limits.lib"), input_slew_ps, load_ff, ..pair_input(case("pair.spef")) }
}

#[test]
fn a_load_just_past_the_last_index_fails_naming_net_cell_and_load() {
    let run = cache::run_folder("sta", "limits_within").unwrap();
    let within = path_delays(&limits_input(100.0, 19.5), &run).unwrap();
    assert!(within.rise_ps > 0.0 && within.fall_ps > 0.0, "{within:?}");

    // OpenSTA's own count forgives this load, which lies within 1 fF of the limit
    let run = cache::run_folder("sta", "limits_load").unwrap();
    let message = format!("{:#}", path_delays(&limits_input(100.0, 20.5), &run).unwrap_err());
    assert_eq!(message, "net pair at tt: sky130_fd_sc_hd__buf_4 (instance victim_rcv) drives 0.0205 pF, past the last index 0.0200 pF of its tables");
}

#[test]
fn an_input_transition_just_past_the_last_index_fails_naming_it() {
    let run = cache::run_folder("sta", "limits_at_slew").unwrap();
    path_delays(&limits_input(500.0, 10.0), &run).unwrap();
    let run = cache::run_folder("sta", "limits_slew").unwrap();
    let message = format!("{:#}", path_delays(&limits_input(510.0, 10.0), &run).unwrap_err());
    assert_eq!(message, "net pair at tt: sky130_fd_sc_hd__buf_1 (instance victim_drv) sees a transition of 0.5100 ns on A, past the last index 0.5000 ns of its tables");
}

#[test]
fn a_cut_short_liberty_fails() {
    let text = fs::read_to_string(case("limits.lib")).unwrap();
    let run = cache::run_folder("sta", "limits_cut").unwrap();
    let cut = run.join("cut.lib");
    fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let input = StaInput { liberty: cut, ..limits_input(100.0, 10.0) };
    let message = format!("{:#}", path_delays(&input, &run).unwrap_err());
    assert!(message.starts_with("net pair at tt: ") && message.contains("Error"), "{message}");
}

#[test]
fn a_liberty_without_the_cells_fails() {
    let run = cache::run_folder("sta", "limits_no_cell").unwrap();
    let text = fs::read_to_string(case("limits.lib")).unwrap().replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_3");
    let renamed = run.join("renamed.lib");
    fs::write(&renamed, text).unwrap();
    let input = StaInput { liberty: renamed, ..limits_input(100.0, 10.0) };
    let message = format!("{:#}", path_delays(&input, &run).unwrap_err());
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
