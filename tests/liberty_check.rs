use anrc::cache;
use anrc::corner::Corner;
use anrc::liberty::cells;
use anrc::liberty::characterise::{lookup, Cached, Library, Setup, CACHE_KIND};
use anrc::liberty::grid::{check_arc, check_figure, earliest_delay, Figure, Table};
use anrc::liberty::write::{liberty, Origin};
use std::path::{Path, PathBuf};
use std::process::Command;

mod common;
use common::{made_up, start, table};

const KEY: &str = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("anrc-liberty-check-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// the setup that the made-up library answers
fn setup() -> Setup {
    let catalogue = cells::catalogue();
    Setup {
        corner: Corner::named("tt").unwrap(),
        header: PathBuf::from("header.spice"),
        netlist: PathBuf::from("cells.spice"),
        grids: catalogue.iter().map(|_| start()).collect(),
        areas: catalogue.iter().map(|_| 3.7536).collect(),
        cells: catalogue,
        operating_conditions: "tt_025C_1v80".into(),
    }
}

fn origin() -> Origin {
    Origin { command: "target/release/anrc liberty at corner tt".into(), ngspice: "** ngspice-45 : Circuit level simulation program".into(), key: KEY.into() }
}

fn delay_check(table: &Table) -> anyhow::Result<()> {
    check_figure(table, Figure::Delay, "delay")
}

#[test]
fn a_delay_before_the_input_ramp_starts_fails_and_one_just_after_passes() {
    // 0.012 ns from 20 to 80% is a full ramp of 0.02 ns, whose middle is 0.01 ns in
    assert!((earliest_delay(0.012) + 0.01).abs() < 1e-15);
    let mut delay = table(0.0);
    for (value, passes) in [(-0.01 - 1e-9, false), (-0.01, false), (-0.01 + 1e-9, true), (-9.99, false), (0.0, true)] {
        delay.values[0][0] = value;
        let result = delay_check(&delay);
        assert_eq!(result.is_ok(), passes, "{value}: {result:?}");
    }
    delay.values[0][0] = -9.99;
    let error = delay_check(&delay).unwrap_err().to_string();
    assert!(error.contains("index_1 0.012 ns and index_2 0.0005 pF") && error.contains("-9.99"), "{error}");

    // at 1.5 ns the bound is -1.25 ns, so -1.2 ns passes there and not at the first row
    let mut slow = table(0.0);
    slow.values[2] = vec![-1.2, -1.1, -1.0];
    delay_check(&slow).unwrap();
    slow.values[0] = vec![-1.2, -1.1, -1.0];
    assert!(delay_check(&slow).is_err());
}

#[test]
fn a_delay_or_transition_that_falls_with_load_fails() {
    for figure in [Figure::Delay, Figure::Transition] {
        let mut falling = table(0.0);
        falling.values[1][2] = falling.values[1][1] - 1e-12;
        let error = check_figure(&falling, figure, "t").unwrap_err().to_string();
        assert!(error.contains("falls from") && error.contains("index_1 0.1 ns and index_2 0.13 pF"), "{error}");
        let mut level = table(0.0);
        level.values[1][2] = level.values[1][1];
        check_figure(&level, figure, "t").unwrap();
    }
    // a table that falls along index_1 is no fault, since a slow input can come out faster
    let mut faster = table(0.0);
    faster.values[2] = vec![0.01, 0.02, 0.03];
    delay_check(&faster).unwrap();
    // energies may fall and be negative
    let mut energy = table(-1.0);
    energy.values[0] = vec![0.3, 0.2, -0.1];
    check_figure(&energy, Figure::Energy, "energy").unwrap();
}

#[test]
fn a_transition_of_zero_fails_and_one_a_hair_above_passes() {
    let mut transition = table(0.0);
    for (value, passes) in [(0.0, false), (-1e-12, false), (1e-12, true)] {
        transition.values[0][0] = value;
        assert_eq!(check_figure(&transition, Figure::Transition, "t").is_ok(), passes, "{value}");
    }
}

#[test]
fn a_garbled_table_fails_naming_it() {
    for figure in [Figure::Delay, Figure::Transition, Figure::Energy] {
        let mut nan = table(0.0);
        nan.values[1][1] = f64::NAN;
        assert!(check_figure(&nan, figure, "t").unwrap_err().to_string().contains("not a number"));
        let mut infinite = table(0.0);
        infinite.values[2][2] = f64::INFINITY;
        assert!(check_figure(&infinite, figure, "t").is_err());
        let empty = Table { index_1: vec![], values: vec![], ..table(0.0) };
        assert!(check_figure(&empty, figure, "t").unwrap_err().to_string().contains("index_1 has 0 values"));
        let mut short = table(0.0);
        short.values[1].pop();
        assert!(check_figure(&short, figure, "t").unwrap_err().to_string().contains("not 3 by 3"));
    }
}

#[test]
fn an_arc_holds_one_index_from_the_kit_start() {
    let (rise, fall) = (table(0.0), table(0.01));
    let tables = |fall: &Table| check_arc("arc A", &[("cell_rise", Figure::Delay, &rise), ("cell_fall", Figure::Delay, fall)], &start());
    tables(&fall).unwrap();
    let other = Table { index_2: vec![0.0005, 0.02, 0.13], ..fall.clone() };
    assert!(tables(&other).unwrap_err().to_string().contains("cell_fall has another index than cell_rise"));

    let check = |kit: (Vec<f64>, Vec<f64>)| check_arc("arc A", &[("cell_rise", Figure::Delay, &rise)], &kit).map_err(|error| error.to_string());
    assert!(check((vec![0.012, 0.05, 1.5], vec![0.0005, 0.13])).unwrap_err().contains("lacks the kit's point 0.05"));
    assert!(check((vec![0.012, 1.6], vec![0.0005, 0.13])).unwrap_err().contains("not over the kit's"));
    assert!(check((vec![0.012, 1.5], vec![0.0001, 0.13])).unwrap_err().contains("index_2 runs from"));
    assert!(check((vec![], vec![0.0005, 0.13])).is_err());
}

#[test]
fn a_fresh_cell_that_fails_names_its_cell_arc_and_point() {
    let library = made_up();
    let nand = cells::named("sky130_fd_sc_hd__nand2_1").unwrap();
    let mut cell = library.cells[4].clone();
    cell.check(&nand).unwrap();
    cell.arcs[1].fall_transition.values[2][1] = 0.0;
    let error = cell.check(&nand).unwrap_err().to_string();
    assert!(error.contains("cell sky130_fd_sc_hd__nand2_1 arc B fall_transition at index_1 1.5 ns and index_2 0.01 pF"), "{error}");

    let mut swapped = library.cells[4].clone();
    swapped.arcs.reverse();
    assert!(swapped.check(&nand).unwrap_err().to_string().contains("are not the function's"));
    let mut refined = library.cells[4].clone();
    refined.arcs[0].worst_between_ratio = 1.01;
    assert!(refined.check(&nand).is_err());
    refined.arcs[0].worst_between_ratio = 1.0;
    refined.check(&nand).unwrap();
}

#[test]
fn capacitance_and_leakage_must_be_numbers() {
    let library = made_up();
    let inverter = cells::named("sky130_fd_sc_hd__inv_1").unwrap();
    let mut cell = library.cells[3].clone();
    cell.pins[0].fall_pf = f64::NAN;
    assert!(cell.check(&inverter).unwrap_err().to_string().contains("pin A: the capacitance"));
    let mut cell = library.cells[3].clone();
    cell.leakage[1].1 = 0.0;
    assert!(cell.check(&inverter).unwrap_err().to_string().contains("the leakage 0 nW at A"));
    let mut cell = library.cells[3].clone();
    cell.leakage.pop();
    assert!(cell.check(&inverter).unwrap_err().to_string().contains("leakage states"));
}

/// the made-up library stored as the key's entry under a scratch build folder, changed first
fn stored(name: &str, change: impl FnOnce(&mut Library)) -> (PathBuf, Library) {
    let build = scratch(name);
    let mut library = made_up();
    change(&mut library);
    cache::store_in(&build, CACHE_KIND, KEY, &library).unwrap();
    (build, library)
}

/// Looked up, the entry is discarded with a reason that says so, and removed. A library whose tables fail
/// is not written either; one of another corner or cell list is, because the writer has no setup to hold it to.
fn discarded(name: &str, change: impl FnOnce(&mut Library), says: &str, unwritable: bool) {
    let (build, library) = stored(name, change);
    let entry = cache::entry_path_in(&build, CACHE_KIND, KEY);
    assert!(entry.is_file());
    match lookup(&build, &setup(), KEY).unwrap() {
        Cached::Discarded(reason) => assert!(reason.contains(says), "{name}: {reason}"),
        other => panic!("{name}: {other:?}"),
    }
    assert!(!entry.exists(), "{name}: the entry stays");
    assert!(matches!(lookup(&build, &setup(), KEY).unwrap(), Cached::Missing));
    assert_eq!(liberty(&library, "x", &origin()).is_err(), unwritable, "{name}");
}

#[test]
fn a_sound_entry_is_used_and_a_missing_one_is_missing() {
    let (build, library) = stored("sound", |_| {});
    match lookup(&build, &setup(), KEY).unwrap() {
        Cached::Hit(found) => assert_eq!(found, library),
        other => panic!("{other:?}"),
    }
    assert!(matches!(lookup(&build, &setup(), &KEY.replace('0', "1")).unwrap(), Cached::Missing));
}

#[test]
fn an_entry_with_a_delay_past_the_bound_is_discarded() {
    discarded("negative", |library| library.cells[4].arcs[0].cell_rise.values[0][0] = -9.99, "cell sky130_fd_sc_hd__nand2_1 arc A cell_rise at index_1 0.012 ns", true);
}

#[test]
fn an_entry_whose_delay_falls_with_load_is_discarded() {
    discarded("falling", |library| library.cells[0].arcs[0].cell_fall.values[1][2] = 0.05, "falls from", true);
}

#[test]
fn an_entry_with_an_empty_index_is_discarded() {
    discarded(
        "empty",
        |library| {
            let table = &mut library.cells[1].arcs[0].rise_transition;
            table.index_1.clear();
            table.values.clear();
        },
        "index_1 has 0 values",
        true,
    );
}

#[test]
fn an_entry_with_a_nan_is_discarded() {
    // JSON has no NaN, so it is stored as null and the entry does not parse
    discarded("nan", |library| library.cells[2].arcs[0].rise_power.values[1][1] = f64::NAN, "does not parse", true);
}

#[test]
fn an_entry_of_another_corner_grid_or_cell_list_is_discarded() {
    discarded("corner", |library| library.corner = "ss".into(), "not of corner tt", false);
    discarded("grid", |library| library.cells[0].arcs[0].start.0[0] = 0.01, "not from the kit's index", true);
    discarded("cells", |library| drop(library.cells.pop()), "holds the cells", false);
}

#[test]
fn a_nan_area_capacitance_leakage_voltage_or_temperature_is_not_written() {
    let changes: [(&str, fn(&mut Library)); 5] = [
        ("area", |library| library.cells[0].area_um2 = f64::NAN),
        ("capacitance", |library| library.cells[1].pins[0].rise_pf = f64::NAN),
        ("leakage", |library| library.cells[3].leakage[0].1 = f64::NAN),
        ("supply", |library| library.vdd = f64::NAN),
        ("temperature", |library| library.temp = f64::NAN),
    ];
    liberty(&made_up(), "x", &origin()).unwrap();
    for (name, change) in changes {
        let mut library = made_up();
        change(&mut library);
        let error = format!("{:#}", liberty(&library, "x", &origin()).unwrap_err());
        assert!(error.contains("NaN"), "{name}: {error}");
    }
}

#[test]
fn an_origin_that_would_end_the_comment_is_refused() {
    let origin = Origin { ngspice: "ngspice */ library".into(), ..origin() };
    assert!(liberty(&made_up(), "x", &origin).unwrap_err().to_string().contains("cannot stand in a comment"));
}

/// the first value of an attribute in a pin of nand2_1
fn attribute<'a>(text: &'a str, pin: &str, name: &str) -> &'a str {
    let cell = &text[text.find("cell (sky130_fd_sc_hd__nand2_1)").unwrap()..];
    let group = &cell[cell.find(&format!("    pin ({pin}) {{")).unwrap()..];
    let line = group.lines().find_map(|line| line.trim().strip_prefix(&format!("{name} : "))).unwrap();
    line.trim_end_matches(';')
}

/// the output's and the library's limits are the least last index
#[test]
fn limits_take_the_least_last_index_in_either_order() {
    for (short_arc, other) in [(0, 1), (1, 0)] {
        let mut library = made_up();
        let arc = &mut library.cells[4].arcs[short_arc];
        for table in [&mut arc.cell_rise, &mut arc.cell_fall, &mut arc.rise_transition, &mut arc.fall_transition, &mut arc.rise_power, &mut arc.fall_power] {
            table.index_1[2] = 1.2;
            table.index_2[2] = 0.12;
        }
        arc.start = (vec![0.012, 1.2], vec![0.0005, 0.12]);
        let text = liberty(&library, "x", &origin()).unwrap();
        assert!(text.contains("  default_max_transition : 1.2;"), "{text}");
        let inputs = ["A", "B"];
        assert_eq!(attribute(&text, inputs[short_arc], "max_transition"), "1.2");
        assert_eq!(attribute(&text, inputs[other], "max_transition"), "1.5");
        assert_eq!(attribute(&text, "Y", "max_transition"), "1.2");
        assert_eq!(attribute(&text, "Y", "max_capacitance"), "0.12");
    }
}

/// one signoff sim at a time, because runs of one bench share signoff's folder
static SIGNOFF: std::sync::Mutex<()> = std::sync::Mutex::new(());

const RESTRICTED: &str = "build/cells/tt/anrc_sky130_fd_sc_hd__tt__buf_1.lib";

/// buf_1 alone at tt under signoff sim, and what the command printed to its log
fn restricted_run() -> String {
    let status = Command::new("signoff").args(["sim", "tests/cases/liberty/cells.toml", "characterise_buf_1", "--corner", "tt"]).status().unwrap();
    assert!(status.success(), "signoff sim of the restricted run: {status}");
    std::fs::read_to_string("build/signoff/cells.sim.characterise_buf_1/spec/characterise_buf_1/tt/command.log").unwrap()
}

#[test]
fn a_restricted_run_leaves_the_corner_library_alone_and_recomputes_a_bad_entry() {
    let _turn = SIGNOFF.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let library = anrc::liberty::library_path("tt");
    if !library.is_file() {
        Command::new("signoff").args(["sim", "signoff/anrc.toml", "characterise", "--corner", "tt"]).status().unwrap();
    }
    let before = std::fs::read(&library).unwrap();

    restricted_run();
    assert!(std::fs::read(&library).unwrap() == before, "the restricted run changed {}", library.display());
    let first = std::fs::read_to_string(RESTRICTED).unwrap();
    assert!(first.contains("library (anrc_sky130_fd_sc_hd__tt__buf_1) {") && first.contains("/* command: target/release/anrc liberty --cells sky130_fd_sc_hd__buf_1 at corner tt */"));
    assert_eq!(anrc::map::liberty_cells(&first).unwrap(), ["sky130_fd_sc_hd__buf_1"]);
    assert!(anrc::map::libraries(Path::new("build/lib")).unwrap().iter().all(|path| !path.ends_with("anrc_sky130_fd_sc_hd__tt__buf_1.lib")));

    // the entry named in the header, with a delay past the bound
    let key = first.lines().find_map(|line| line.strip_prefix("/* cache key: ")).and_then(|rest| rest.strip_suffix(" */")).unwrap();
    let entry = cache::entry_path(CACHE_KIND, key);
    let text = std::fs::read_to_string(&entry).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    json["value"]["cells"][0]["arcs"][0]["cell_rise"]["values"][0][0] = serde_json::json!(-9.99);
    std::fs::write(&entry, json.to_string()).unwrap();

    let log = restricted_run();
    assert!(log.contains("# discarded the cache entry") && log.contains("-9.99") && log.contains("characterising corner tt again"), "{log}");
    assert!(log.contains("cache hit false"), "{log}");
    assert!(std::fs::read_to_string(RESTRICTED).unwrap() == first, "the recomputed library differs from the first");
    assert!(std::fs::read(&library).unwrap() == before, "the second restricted run changed {}", library.display());
}

fn anrc(arguments: &[&str], folder: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_anrc"))
        .args(arguments)
        .current_dir(folder)
        .env_remove("SIGNOFF_CORNER")
        .env_remove("SIGNOFF_NETLIST")
        .env_remove("SIGNOFF_HEADER")
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

#[test]
fn bare_liberty_says_it_runs_under_signoff_sim() {
    let (success, stderr) = anrc(&["liberty"], Path::new("."));
    assert!(!success && stderr.contains("runs as the command bench characterise under signoff") && stderr.contains("`signoff sim signoff/anrc.toml characterise [--corner C]`"), "{stderr}");
    assert!(!stderr.contains("environment variable not found"), "{stderr}");
    let (success, stderr) = anrc(&["liberty", "--corner", "tt"], Path::new("."));
    assert!(!success && stderr.contains("no $SIGNOFF_NETLIST") && stderr.contains("signoff sim signoff/anrc.toml characterise --corner tt"), "{stderr}");
}

#[test]
fn medians_without_a_reference_run_name_the_run_that_comes_first() {
    let folder = scratch("medians");
    let (success, stderr) = anrc(&["liberty", "--medians"], &folder);
    assert!(!success && stderr.contains("no reference run") && stderr.contains("run `signoff run signoff/anrc_corners.toml --only reference` first"), "{stderr}");

    // a report of a run of other checks holds no kit median
    let report = folder.join("build/signoff/anrc_corners");
    std::fs::create_dir_all(&report).unwrap();
    std::fs::write(report.join("report.json"), r#"{"verdict": "PARTIAL", "figures": {"arcs_worst_pct": 3.1}}"#).unwrap();
    let (success, stderr) = anrc(&["liberty", "--medians"], &folder);
    assert!(!success && stderr.contains("holds no kit median") && stderr.contains("--only reference` first"), "{stderr}");
    std::fs::write(report.join("report.json"), "{\"figures\": ").unwrap();
    let (success, stderr) = anrc(&["liberty", "--medians"], &folder);
    assert!(!success && stderr.contains("is not JSON"), "{stderr}");
}
