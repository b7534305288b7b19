use anrc::cache;
use anrc::corner::CORNERS;
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::paths::sta::{liberty, parse_delays, path_delays, read_spef, Delays, StaInput};
use anrc::paths::verilog::{verilog, Wire};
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
    let delays = parse_delays("sta.log", "Startpoint: victim_in (input port)\ndelay_rise_ps = 512.25\n\ndelay_fall_ps = 498.000\nlimit_violations = 0\n").unwrap();
    assert_eq!(delays, Delays { rise_ps: 512.25, fall_ps: 498.0 });
}

#[test]
fn parser_refuses_a_path_outside_the_liberty_limits() {
    let figures = "delay_rise_ps = 512.25\ndelay_fall_ps = 498.0\n";
    let message = parse_delays("sta.log", &format!("{figures}limit_violations = 1\n")).unwrap_err().to_string();
    assert!(message.contains("1 max_capacitance or max_slew"), "{message}");
    let message = parse_delays("sta.log", figures).unwrap_err().to_string();
    assert!(message.contains("no limit_violations line"), "{message}");
}

#[test]
fn a_driver_past_its_max_capacitance_fails_the_path() {
    let run = cache::run_folder("sta", "overload").unwrap();
    // ten picofarads on the receiver's output is far past buf_4's max_capacitance
    let input = StaInput { load_ff: 10_000.0, ..pair_input(case("pair.spef")) };
    let message = format!("{:#}", path_delays(&input, &run).unwrap_err());
    assert!(message.contains("max_capacitance or max_slew"), "{message}");
}

#[test]
fn parser_refuses_a_report_without_the_path() {
    let message = parse_delays("build/runs/sta/x/sta.log", "No paths found.\ndelay_fall_ps = 498.000\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("no rise path"), "{message}");
}

#[test]
fn parser_refuses_a_missing_figure() {
    let message = parse_delays("build/runs/sta/x/sta.log", "delay_rise_ps = 512.25\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("no delay_fall_ps line"), "{message}");
}

#[test]
fn parser_refuses_a_bad_number() {
    let message = parse_delays("build/runs/sta/x/sta.log", "delay_rise_ps = 5.1.2\ndelay_fall_ps = 498.0\nlimit_violations = 0\n").unwrap_err().to_string();
    assert!(message.contains("build/runs/sta/x/sta.log") && message.contains("5.1.2"), "{message}");
}
