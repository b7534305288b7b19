use anrc::cache;
use anrc::map::{cell_counts, complaint, delay_ps, libraries, liberty_cells, liberty_line, map, map_design, summary, without_function};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &str = "tests/cases/yosys";

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn names(cells: &[&str]) -> Vec<String> {
    cells.iter().map(|cell| format!("sky130_fd_sc_hd__{cell}")).collect()
}

/// small.lib with one line replaced, in a run folder of its own
fn garbled(key: &str, from: &str, to: &str) -> (PathBuf, PathBuf, String) {
    let text = fs::read_to_string(case("small.lib")).unwrap();
    assert_eq!(text.matches(from).count(), 1, "small.lib has no single {from}");
    let run = cache::run_folder("map", key).unwrap();
    let liberty = run.join("garbled.lib");
    fs::write(&liberty, text.replacen(from, to, 1)).unwrap();
    (liberty, run, to.trim().to_string())
}

fn anrc_map(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).arg("map").args(arguments).output().expect("anrc runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn small_library_maps_and_times_without_warning() {
    let run = cache::run_folder("map", "small").unwrap();
    let mapped = map(&case("small.lib"), &run).unwrap();
    let library = liberty_cells(&fs::read_to_string(case("small.lib")).unwrap()).unwrap();
    assert!(mapped.cells.keys().all(|cell| library.contains(cell)), "{:?}", mapped.cells);
    assert!(mapped.cells.values().sum::<usize>() >= 12, "{:?}", mapped.cells);
    assert!(mapped.delay_ps > 100.0 && mapped.delay_ps < 3000.0, "{}", mapped.delay_ps);

    // the adder has no flop, so dfflibmap is left out
    let log = fs::read_to_string(run.join("yosys.log")).unwrap();
    assert!(log.contains("Printing statistics") && !log.contains("DFFLIBMAP"));
}

#[test]
fn buffer_alone_leaves_the_adder_unmapped() {
    let run = cache::run_folder("map", "buffer").unwrap();
    let message = format!("{:#}", map(&case("buffer.lib"), &run).unwrap_err());
    assert!(message.contains("ERROR: ABC script did not complete successfully"), "{message}");
    assert!(message.contains("buffer.lib") && message.contains("yosys.log"), "{message}");
    assert!(!run.join("sta.log").exists());
}

#[test]
fn tristate_without_a_tristate_cell_fails_the_assertion() {
    let run = cache::run_folder("map", "tristate").unwrap();
    let message = format!("{:#}", map_design(&case("small.lib"), &case("tristate4.v"), "tristate4", &run).unwrap_err());
    assert!(message.contains("ERROR: Assertion failed: selection is not empty: t:$*"), "{message}");
}

#[test]
fn flops_go_to_dfflibmap() {
    let run = cache::run_folder("map", "register").unwrap();
    let message = format!("{:#}", map_design(&case("small.lib"), &case("register4.v"), "register4", &run).unwrap_err());
    assert!(message.contains("cannot be legalized: D flip-flops are not supported"), "{message}");
    assert!(fs::read_to_string(run.join("yosys.log")).unwrap().contains("DFFLIBMAP"));
}

#[test]
fn garbled_group_fails_in_yosys_with_the_line_quoted() {
    let (liberty, run, line) = garbled("garbled_group", "        pin (B) {", "        pin (B {");
    let message = format!("{:#}", map(&liberty, &run).unwrap_err());
    assert!(message.contains("ERROR: Syntax error in liberty file on line"), "{message}");
    assert!(message.contains(&format!("is \"{line}\"")) && message.contains("yosys.log"), "{message}");
}

#[test]
fn garbled_value_fails_in_opensta_with_the_line_quoted() {
    let (liberty, run, line) = garbled("garbled_value", "\"0.10, 0.36\"", "\"0.10, 0.3x6\"");
    let message = format!("{:#}", map(&liberty, &run).unwrap_err());
    assert!(message.contains("Warning") && message.contains("0.3x6 is not a float"), "{message}");
    assert!(message.contains(&line) && message.contains("sta.log"), "{message}");
}

#[test]
fn a_cell_with_no_function_is_named() {
    let (liberty, run, _) = garbled("no_function", "            function : \"!(A&B)\";\n", "");
    let message = format!("{:#}", map(&liberty, &run).unwrap_err());
    assert!(message.contains("ABC skipped sky130_fd_sc_hd__nand2_1, which has no function"), "{message}");
    assert!(message.contains("garbled.lib") && message.contains("yosys.log"), "{message}");
}

#[test]
fn cells_without_a_function_are_read_from_abc() {
    let printed = "ABC: Scl_LibertyReadGenlib() skipped cell \"sky130_fd_sc_hd__nand2_1\" without logic function.\n\
        ABC: Scl_LibertyReadGenlib() skipped cell \"sky130_fd_sc_hd__inv_1\" without logic function.\n\
        ABC: Scl_LibertyReadGenlib() skipped cell \"sky130_fd_sc_hd__nand2_1\" without logic function.\n\
        ABC: Scl_LibertyReadGenlib() skipped sequential cell \"sky130_fd_sc_hd__dfxtp_1\".\n";
    assert_eq!(without_function(printed), names(&["nand2_1", "inv_1"]));
    assert!(without_function("ABC: Library \"x\" has 5 cells (0 skipped).\n").is_empty());
    assert!(without_function("ABC: Scl_LibertyReadGenlib() skipped cell \"cut\n").is_empty());
}

#[test]
fn missing_liberty_fails() {
    let run = cache::run_folder("map", "missing").unwrap();
    let message = format!("{:#}", map(&case("nokit.lib"), &run).unwrap_err());
    assert!(message.contains("cannot read Liberty tests/cases/yosys/nokit.lib"), "{message}");
}

#[test]
fn first_error_goes_before_warnings() {
    let printed = "ABC: Warning: The network is combinational\nWarning: ABC: merged SCL conversion failed\nERROR: ABC script did not complete successfully\n";
    assert_eq!(complaint(printed), Some("ERROR: ABC script did not complete successfully"));
    assert_eq!(complaint("Warning 1142: x.lib line 1, default_wire_load Small not found.\n"), Some("Warning 1142: x.lib line 1, default_wire_load Small not found."));
    assert_eq!(complaint("Error: 164 x.lib line 3, syntax error\n"), Some("Error: 164 x.lib line 3, syntax error"));
    assert_eq!(complaint("ABC: Warning: The network is combinational\nBuild succeeded: 0 errors, 0 warnings\n"), None);
    assert_eq!(complaint(""), None);
}

#[test]
fn complaint_points_at_a_liberty_line() {
    let text = "library (x) {\n    cell (a) {\n    pin (B {\n}\n";
    let liberty = Path::new("/lib/x.lib");
    assert_eq!(liberty_line("ERROR: Syntax error in liberty file on line 3.", liberty, text), Some((3, "pin (B {")));
    assert_eq!(liberty_line("Error: 164 /lib/x.lib line 2, syntax error", liberty, text), Some((2, "cell (a) {")));
    assert_eq!(liberty_line("Error: 164 /lib/x.lib line 5, syntax error", liberty, text), None);
    assert_eq!(liberty_line("Error: 164 /lib/x.lib line 0, syntax error", liberty, text), None);
    assert_eq!(liberty_line("Warning 198: /run/adder4.mapped.v line 3, module a not found.", liberty, text), None);
}

#[test]
fn cells_are_read_from_the_liberty() {
    let text = "library (x) {\n  cell (\"sky130_fd_sc_hd__inv_1\") {\n    cell_rise (t) {\n    cell_leakage_power : 1;\n  }\n  cell(sky130_fd_sc_hd__nand2_1) {\n  }\n}\n";
    assert_eq!(liberty_cells(text).unwrap(), names(&["inv_1", "nand2_1"]));
    assert!(liberty_cells("library (x) {\n    cell_rise (t) {\n}\n").unwrap_err().to_string().contains("no cell"));
    assert!(liberty_cells("library (x) {\n    cell (\"\") {\n}\n").unwrap_err().to_string().contains("no name"));
    assert!(liberty_cells("library (x) {\n    cell (inv {\n}\n").unwrap_err().to_string().contains("no closing"));
}

const NETLIST: &str = "module adder4(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(_0_),
    .B(a),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(a),
    .Y(_0_)
  );
  assign y = _0_;
endmodule
";

#[test]
fn mapped_cells_are_counted() {
    let counts = cell_counts(NETLIST, &names(&["buf_1", "inv_1", "nand2_1"])).unwrap();
    let expected: Vec<(String, usize)> = vec![("sky130_fd_sc_hd__inv_1".to_string(), 2), ("sky130_fd_sc_hd__nand2_1".to_string(), 1)];
    assert_eq!(counts.into_iter().collect::<Vec<_>>(), expected);
}

#[test]
fn a_cell_outside_the_liberty_or_left_generic_fails() {
    let message = cell_counts(NETLIST, &names(&["inv_1"])).unwrap_err().to_string();
    assert!(message.contains("sky130_fd_sc_hd__nand2_1 is not a cell of the Liberty"), "{message}");
    let generic = NETLIST.replacen("sky130_fd_sc_hd__nand2_1 _2_", "\\$_NAND_ _2_", 1);
    let message = cell_counts(&generic, &names(&["inv_1", "nand2_1"])).unwrap_err().to_string();
    assert!(message.contains("generic cell $_NAND_ was not mapped"), "{message}");
    let process = NETLIST.replacen("  assign y = _0_;", "  always @(posedge a)\n    y <= _0_;", 1);
    assert!(cell_counts(&process, &names(&["inv_1", "nand2_1"])).unwrap_err().to_string().contains("always statement"));
}

#[test]
fn a_netlist_without_cells_fails() {
    let empty = "module adder4(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n";
    assert!(cell_counts(empty, &names(&["inv_1"])).unwrap_err().to_string().contains("no cell"));
    assert!(cell_counts("", &names(&["inv_1"])).unwrap_err().to_string().contains("no module"));
}

#[test]
fn delay_line_is_read() {
    assert_eq!(delay_ps("Startpoint: b[0] (input port)\ndelay_ps = 661.231\n").unwrap(), 661.231);
    assert_eq!(delay_ps("delay_ps = 0.001\n").unwrap(), 0.001);
}

#[test]
fn missing_or_garbled_delay_fails() {
    for (printed, expected) in [
        ("", "no delay_ps line"),
        ("No paths found.\n", "no path"),
        ("delay_ps = 1.0\ndelay_ps = 2.0\n", "2 delay_ps lines"),
        ("delay_ps = 0.000\n", "no positive delay"),
        ("delay_ps = -3.1\n", "no positive delay"),
        ("delay_ps = nan\n", "which is no number"),
        ("delay_ps = 66x.2\n", "which is no number"),
        ("delay_ps =\n", "which is no number"),
    ] {
        let message = delay_ps(printed).unwrap_err().to_string();
        assert!(message.contains(expected), "{printed:?}: {message}");
    }
}

#[test]
fn libraries_are_found_one_folder_down() {
    let root = cache::run_folder("map", "libraries").unwrap();
    let folder = root.join("lib");
    assert!(libraries(&folder).unwrap_err().to_string().contains("no Liberty matches"));

    fs::create_dir_all(folder.join("tt")).unwrap();
    fs::write(folder.join("top.lib"), "").unwrap();
    fs::write(folder.join("tt/notes.txt"), "").unwrap();
    let message = libraries(&folder).unwrap_err().to_string();
    assert!(message.contains(&format!("{}/*/*.lib", folder.display())), "{message}");

    fs::create_dir_all(folder.join("ss")).unwrap();
    fs::write(folder.join("tt/anrc_sky130_fd_sc_hd__tt.lib"), "").unwrap();
    fs::write(folder.join("ss/anrc_sky130_fd_sc_hd__ss.lib"), "").unwrap();
    let found = libraries(&folder).unwrap();
    assert_eq!(found, vec![folder.join("ss/anrc_sky130_fd_sc_hd__ss.lib"), folder.join("tt/anrc_sky130_fd_sc_hd__tt.lib")]);
}

#[test]
fn command_prints_one_line_per_library() {
    let small = case("small.lib");
    let (success, stdout, stderr) = anrc_map(&[small.to_str().unwrap()]);
    assert!(success, "{stderr}");
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 1, "{stdout}");
    assert!(lines[0].starts_with("tests/cases/yosys/small.lib: sky130_fd_sc_hd__"), "{stdout}");
    assert!(lines[0].contains(" delay_ps="), "{stdout}");
}

#[test]
fn command_stops_at_the_first_failure() {
    let (success, stdout, stderr) = anrc_map(&["tests/cases/yosys/buffer.lib", "tests/cases/yosys/small.lib"]);
    assert!(!success);
    assert!(stdout.is_empty(), "{stdout}");
    assert!(stderr.contains("buffer.lib") && stderr.contains("ABC script did not complete"), "{stderr}");
}

#[test]
fn summary_names_each_cell_and_the_delay() {
    let mapped = anrc::map::Mapped { cells: [("sky130_fd_sc_hd__inv_1".to_string(), 20), ("sky130_fd_sc_hd__nand2_1".to_string(), 28)].into(), delay_ps: 661.2314 };
    assert_eq!(summary(Path::new("build/lib/tt/a.lib"), &mapped), "build/lib/tt/a.lib: sky130_fd_sc_hd__inv_1=20 sky130_fd_sc_hd__nand2_1=28 delay_ps=661.231");
}

#[test]
fn the_adder_maps_with_no_terminal_type_in_the_environment() {
    // without TERM, yosys-abc on a pipe never answers unless map sets one
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_anrc")).args(["map", "tests/cases/yosys/small.lib"]).env_remove("TERM").output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    assert!(String::from_utf8_lossy(&output.stdout).contains("delay_ps="));
}
