use anrc::cache;
use anrc::corner::Corner;
use anrc::kit::Kit;
use anrc::paths::spice::{self, Delays, PathDeck};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const HELD: [&str; 5] = ["aggr1_0", "aggr1_4", "xline.aggr1_1", "xline.aggr1_2", "xline.aggr1_3"];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/paths_spice").join(name)
}

fn fixture(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/paths_spice").join(name)
}

fn kit() -> Kit {
    Kit::from_env("sky130A").unwrap_or_else(|error| panic!("these tests need the sky130A kit under PDK_ROOT: {error:#}"))
}

fn path(header: PathBuf, cells: PathBuf, line: &str) -> PathDeck {
    PathDeck {
        title: format!("buf_1 over {line} to buf_4"),
        header,
        cells,
        line: case("line.sp"),
        line_instance: format!("xline victim_0 victim_4 aggr1_0 aggr1_4 {line}"),
        driver: "sky130_fd_sc_hd__buf_1".to_string(),
        receiver: "sky130_fd_sc_hd__buf_4".to_string(),
        driver_out: "victim_0".to_string(),
        receiver_in: "victim_4".to_string(),
        held: HELD.iter().map(|node| node.to_string()).collect(),
        vdd: 1.8,
        slew_ps: 60.0,
        load_ff: 10.0,
        stop_ps: 4000.0,
    }
}

fn tt_header() -> PathBuf {
    let kit = kit();
    let folder = cache::run_folder("paths_spice", "header").unwrap();
    let file = folder.join("header.spice");
    fs::write(&file, spice::header(&kit, &Corner::named("tt").unwrap())).unwrap();
    file
}

fn simulate(deck: &PathDeck, key: &str) -> Delays {
    let run = cache::run_folder("paths_spice", key).unwrap();
    spice::run(deck, &run).unwrap_or_else(|error| panic!("{key}: {error:#}"))
}

#[test]
fn header_matches_signoff_at_every_corner() {
    let kit = kit();
    for name in ["tt", "ss", "ff"] {
        let corner = Corner::named(name).unwrap();
        let ours = spice::header(&kit, &corner);
        let example = fs::read_to_string(fixture(&format!("header_{name}.spice"))).unwrap();
        let example = example.replace("/opt/pdk/sky130A", &kit.root.display().to_string());
        let ours: Vec<&str> = ours.lines().map(str::trim).collect();
        let example: Vec<&str> = example.lines().map(str::trim).collect();
        assert_eq!(ours, example, "corner {name}");
        corner.check_header("header", &ours.join("\n")).unwrap();
        for line in &ours {
            if let Some(file) = line.strip_prefix(".include ") {
                assert!(Path::new(file).is_file(), "corner {name}: {file} is missing");
            }
        }
    }
}

#[test]
fn render_holds_every_node_and_maps_ports() {
    let deck = path(fixture("header_tt.spice"), fixture("cells.spice"), "line_x");
    let text = spice::render(&deck).unwrap();
    let lines: Vec<&str> = text.lines().collect();

    assert!(lines[0].starts_with("timed path buf_1 over line_x"), "title line: {}", lines[0]);
    for node in HELD {
        let holds = lines.iter().any(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 4 && words[0].starts_with('v') && words[1] == node && words[2] == "0" && words[3] == "0"
        });
        assert!(holds, "{node} is not held in\n{text}");
    }
    assert!(lines.contains(&"xdriver path_in 0 0 path_vdd path_vdd victim_0 sky130_fd_sc_hd__buf_1"), "{text}");
    assert!(lines.contains(&"xline victim_0 victim_4 aggr1_0 aggr1_4 line_x"), "{text}");
    assert!(lines.contains(&"xreceiver victim_4 0 0 path_vdd path_vdd path_out sky130_fd_sc_hd__buf_4"), "{text}");
    assert!(lines.contains(&"cload path_out 0 10f"), "{text}");

    // 60 ps from 20 to 80 percent is a 100 ps ramp
    assert!(text.contains("pwl(0 0 100.000p 0 200.000p 1.800000 2000.000p 1.800000 2100.000p 0)"), "{text}");
    for include in ["header_tt.spice", "cells.spice", "line.sp"] {
        assert!(lines.iter().any(|line| line.starts_with(".include") && line.contains(include)), "{include} in\n{text}");
    }
    assert!(lines.contains(&"set num_threads=1"));
    assert!(!text.contains("{{") && !text.contains(" m="), "{text}");

    let reordered = PathDeck { cells: fixture("cells_reordered.spice"), ..deck.clone() };
    let text = spice::render(&reordered).unwrap();
    assert!(text.contains("\nxdriver victim_0 path_vdd path_vdd 0 0 path_in sky130_fd_sc_hd__buf_1\n"), "{text}");
    assert!(text.contains("\nxreceiver 0 path_out victim_4 path_vdd 0 path_vdd sky130_fd_sc_hd__buf_4\n"), "{text}");

    let short = PathDeck { stop_ps: 500.0, ..deck };
    let error = format!("{:#}", spice::render(&short).unwrap_err());
    assert!(error.contains("stop at 500 ps"), "{error}");
}

#[test]
fn unknown_cell_fails_naming_it() {
    let deck = PathDeck { receiver: "sky130_fd_sc_hd__buf_9".to_string(), ..path(fixture("header_tt.spice"), fixture("cells.spice"), "line_x") };
    let error = format!("{:#}", spice::render(&deck).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__buf_9") && error.contains("cells.spice"), "{error}");
}

#[test]
fn parse_reads_a_good_log() {
    let log = fs::read_to_string(case("good_ngspice.txt")).unwrap();
    let delays = spice::parse(&log).unwrap();
    assert!((delays.rise_ps - 915.7719).abs() < 1e-3, "{delays:?}");
    assert!((delays.fall_ps - 659.3976).abs() < 1e-3, "{delays:?}");
}

#[test]
fn parse_fails_on_a_failed_measure() {
    let log = fs::read_to_string(case("failed_ngspice.txt")).unwrap();
    let error = format!("{:#}", spice::parse(&log).unwrap_err());
    assert!(error.contains("delay_rise failed"), "{error}");
}

#[test]
fn parse_fails_on_a_missing_figure() {
    let log = fs::read_to_string(case("no_fall_ngspice.txt")).unwrap();
    let error = format!("{:#}", spice::parse(&log).unwrap_err());
    assert!(error.contains("delay_fall is missing"), "{error}");
}

#[test]
fn longer_line_is_slower() {
    let header = tt_header();
    let short = simulate(&path(header.clone(), fixture("cells.spice"), "line_x"), "short");
    let long = simulate(&path(header, fixture("cells.spice"), "line_x_long"), "long");
    eprintln!("line_x {short:?}, line_x_long {long:?}");
    for delays in [short, long] {
        assert!(delays.rise_ps > 0.0 && delays.fall_ps > 0.0, "{delays:?}");
    }
    assert!(long.rise_ps > short.rise_ps + 20.0, "rise: {short:?} then {long:?}");
    assert!(long.fall_ps > short.fall_ps + 20.0, "fall: {short:?} then {long:?}");
}

#[test]
fn held_path_matches_a_hand_written_deck() {
    let header = tt_header();
    let cells = fixture("cells.spice");
    let held = simulate(&path(header.clone(), cells.clone(), "line_x_long"), "held");

    let run = cache::run_folder("paths_spice", "reference").unwrap();
    let deck = format!(
        "reference path with the coupling taken to ground inside the line
.include {}
.include {}
.include {}
vsupply supply 0 1.8
vin a 0 pwl(0 0 100p 0 200p 1.8 2000p 1.8 2100p 0)
xd a 0 0 supply supply near sky130_fd_sc_hd__buf_1
xw near far line_x_grounded
xr far 0 0 supply supply z sky130_fd_sc_hd__buf_4
cz z 0 10f
.tran 0.8p 4n 0 0.8p
.meas tran up trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
.meas tran down trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
.control
set num_threads=1
.endc
.end
",
        fs::canonicalize(&header).unwrap().display(),
        fs::canonicalize(&cells).unwrap().display(),
        fs::canonicalize(case("line.sp")).unwrap().display(),
    );
    fs::write(run.join("reference.sp"), deck).unwrap();
    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").args(["-b", "reference.sp"]), &run).unwrap();
    assert!(status.success(), "see {}", log.display());
    let figure = |name: &str| -> f64 {
        let line = printed.lines().find(|line| line.split('=').next().map(str::trim) == Some(name));
        let line = line.unwrap_or_else(|| panic!("{name} is missing, see {}", log.display()));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse::<f64>().unwrap() * 1e12
    };
    let reference = Delays { rise_ps: figure("up"), fall_ps: figure("down") };
    eprintln!("held {held:?}, reference {reference:?}");

    // buf_1 rises far slower than it falls, so a swapped edge misses by tens of picoseconds
    assert!((held.rise_ps - reference.rise_ps).abs() < 1.0, "held {held:?}, reference {reference:?}");
    assert!((held.fall_ps - reference.fall_ps).abs() < 1.0, "held {held:?}, reference {reference:?}");
    assert!((held.rise_ps - held.fall_ps).abs() > 20.0, "{held:?}");
}

#[test]
fn run_fails_on_a_missing_model() {
    let run = cache::run_folder("paths_spice", "no_models").unwrap();
    let header = run.join("header.spice");
    fs::write(&header, "* no models\n.param vdd=1.8\n").unwrap();
    let deck = path(header, fixture("cells.spice"), "line_x");
    let error = format!("{:#}", spice::run(&deck, &run).unwrap_err());
    assert!(error.contains("sky130_fd_pr__"), "{error}");
}

#[test]
fn extracted_cells_hold_capacitors() {
    for cell in ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"] {
        spice::check_capacitors(&fixture("cells.spice"), cell).unwrap_or_else(|error| panic!("{cell}: {error:#}"));
    }
    spice::check_capacitors(&case("no_capacitor.spice"), "sky130_fd_sc_hd__buf_4").unwrap();
}

#[test]
fn a_cell_without_capacitors_is_refused_naming_it() {
    let file = case("no_capacitor.spice");
    let message = format!("{:#}", spice::check_capacitors(&file, "sky130_fd_sc_hd__buf_1").unwrap_err());
    assert!(message.contains("cell sky130_fd_sc_hd__buf_1 in ") && message.contains("no_capacitor.spice") && message.contains("no capacitor"), "{message}");
}

#[test]
fn a_missing_or_cut_short_cell_is_refused() {
    let file = case("no_capacitor.spice");
    let message = format!("{:#}", spice::check_capacitors(&file, "sky130_fd_sc_hd__buf_8").unwrap_err());
    assert!(message.contains("sky130_fd_sc_hd__buf_8") && message.contains("no .ends"), "{message}");
    let message = format!("{:#}", spice::check_capacitors(&file, "sky130_fd_sc_hd__buf_2").unwrap_err());
    assert!(message.contains("sky130_fd_sc_hd__buf_2 is not defined") && message.contains("no_capacitor.spice"), "{message}");
    let message = format!("{:#}", spice::check_capacitors(&case("missing.spice"), "sky130_fd_sc_hd__buf_1").unwrap_err());
    assert!(message.contains("missing.spice"), "{message}");
}
