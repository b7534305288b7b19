use anrc::cache;
use anrc::corner::{Corner, Variant};
use anrc::devices::cell::{self, Cell, Supply};
use anrc::devices::characterise::{self, Deck};
use anrc::devices::table::{Axis, CellTables};
use anrc::kit::Kit;
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Mutex, OnceLock};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/devices").join(name)
}

fn kit() -> Kit {
    Kit::from_env("sky130A").unwrap_or_else(|error| panic!("these tests need the sky130A kit under PDK_ROOT: {error:#}"))
}

fn tt() -> Corner {
    Corner::named("tt").unwrap()
}

fn header(corner: &Corner) -> String {
    characterise::kit_header(&kit(), corner)
}

/// Runs that share a cache key take turns, so that one test's planted entry is not another's result.
static SESSIONS: Mutex<()> = Mutex::new(());

fn session() -> std::sync::MutexGuard<'static, ()> {
    SESSIONS.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Every cell at tt, characterised once for the tests that compare against ngspice.
fn tt_tables() -> &'static [CellTables] {
    static TABLES: OnceLock<Vec<CellTables>> = OnceLock::new();
    TABLES.get_or_init(|| {
        let _turn = session();
        characterise::tables(&kit(), &tt(), &header(&tt())).unwrap_or_else(|error| panic!("tt tables: {error:#}"))
    })
}

fn cell_tables<'a>(tables: &'a [CellTables], name: &str) -> &'a CellTables {
    tables.iter().find(|tables| tables.cell == name).unwrap_or_else(|| panic!("no tables for {name}"))
}

fn single(name: &str) -> Vec<Cell> {
    vec![cell::named(name).unwrap()]
}

fn error_text(result: anyhow::Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", result.expect_err("the run must fail"))
}

/// Fills a test deck template and runs it in a run folder of its own, returning what ngspice printed.
fn run_case(template: &str, key: &str, fields: &[(&str, String)]) -> String {
    let mut text = fs::read_to_string(case(template)).unwrap();
    for (name, value) in fields {
        text = text.replace(&format!("{{{{{name}}}}}"), value);
    }
    assert!(!text.contains("{{"), "{template}: a placeholder is left");
    let folder = cache::run_folder("devices_test", key).unwrap().canonicalize().unwrap();
    let deck = folder.join(template);
    fs::write(&deck, text).unwrap();
    let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg(&deck), &folder).unwrap();
    assert!(status.success(), "{}: {}", log.display(), cache::last_line(&printed));
    characterise::check_log(&printed).unwrap_or_else(|error| panic!("{}: {error:#}", log.display()));
    printed
}

/// A printed vector, `name = value`.
fn printed_value(printed: &str, name: &str) -> f64 {
    let line = printed
        .lines()
        .find(|line| line.split('=').next().is_some_and(|left| left.trim() == name))
        .unwrap_or_else(|| panic!("ngspice printed no {name}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

fn volts(value: f64) -> String {
    format!("{value:e}")
}

fn cell_fields(tables: &CellTables, vin: f64, vout: f64) -> Vec<(&'static str, String)> {
    let cell = cell::named(&tables.cell).unwrap();
    vec![
        ("cell", tables.cell.clone()),
        ("cell_file", cell.checked_file().unwrap().display().to_string()),
        ("header", header(&tt())),
        ("vdd", volts(tables.vdd)),
        ("vin", volts(vin)),
        ("vout", volts(vout)),
    ]
}

// catalogue

#[test]
fn catalogue_supplies_at_every_corner() {
    let expected = [("tt", 1.8, 3.3), ("ss", 1.6, 3.0), ("ff", 1.95, 3.6)];
    for (name, core, pad) in expected {
        let corner = Corner::named(name).unwrap();
        for cell in cell::catalogue() {
            let vdd = cell.vdd(&corner).unwrap();
            let wanted = if cell.name.ends_with("_hv") { pad } else { core };
            assert_eq!(vdd, wanted, "{} at {name}", cell.name);
        }
    }
    assert_eq!(cell::named("drv_x1").unwrap().supply, Supply::Core);
    assert!(cell::named("drv_x8").unwrap_err().to_string().contains("drv_x8"));
}

#[test]
fn cells_are_plain_and_repeat_their_devices() {
    for cell in cell::catalogue() {
        let file = cell.checked_file().unwrap();
        let text = fs::read_to_string(&file).unwrap();
        let devices: Vec<&str> = text.lines().filter(|line| line.starts_with('x')).collect();
        for device in &devices {
            let words: Vec<&str> = device.split_whitespace().collect();
            assert!(words[6..].iter().all(|word| !word.starts_with("m=") && !word.starts_with("nf=")), "{}: {device}", cell.name);
            assert!(words[5].starts_with("sky130_fd_pr__"), "{}: {device}", cell.name);
        }
        let pairs = if cell.name == "drv_x4" { 4 } else { 1 };
        assert_eq!(devices.len(), 2 * pairs, "{}", cell.name);
    }
}

#[test]
fn swapped_ports_are_refused() {
    let cell = Cell::new("swapped_ports", &case("swapped_ports.sp"), Supply::Core);
    let message = error_text(cell.checked_file());
    assert!(message.contains("swapped_ports") && message.contains("out in vdd vss"), "{message}");
}

// deck and cache key

fn tt_deck(cells: &[Cell]) -> Deck {
    characterise::render(cells, &tt(), &header(&tt())).unwrap()
}

#[test]
fn deck_has_a_title_one_thread_and_the_grid() {
    let deck = tt_deck(&cell::catalogue());
    let first = deck.text.lines().next().unwrap();
    assert!(first.starts_with("device tables of drv_x1") && first.ends_with("at corner tt"), "{first}");
    assert!(deck.text.lines().any(|line| line.trim() == "set num_threads=1"));
    assert!(deck.text.contains("dc vhold -1 2 0.027777777777777776 vramp -1 2 0.027777777777777776"));
    assert!(deck.text.contains("while row < 109"));
    assert!(deck.text.contains("edrv_hv_a_in drv_hv_a_in_drive 0 ramp 0 3.3"));
    assert!(!deck.text.contains(" m="));
    assert_eq!(deck.vdds, vec![1.8, 1.8, 1.8, 3.3, 3.3]);
    let span = Axis::span(1.8);
    assert_eq!((span.value(0), span.count), (-1.8, 109));
    assert!((span.end() - 3.6).abs() < 1e-12);
}

#[test]
fn deck_reads_the_kit_files_and_the_cells() {
    let deck = tt_deck(&cell::catalogue());
    let names: Vec<String> = deck.includes.iter().map(|file| file.display().to_string()).collect();
    for wanted in ["combined/continuous/models_fet.spice", "combined/corners/tt.spice", "combined/corners/tt/legacy.spice", "cells/drv_x4.sp", "cells/rx_hv.sp"] {
        assert!(names.iter().any(|name| name.ends_with(wanted)), "{wanted} is not among the deck's files");
    }
}

#[test]
fn cache_key_follows_deck_files_and_version() {
    let folder = cache::run_folder("devices_test", "key").unwrap();
    let copy = folder.join("drv_x1.sp");
    fs::copy(cell::named("drv_x1").unwrap().file, &copy).unwrap();
    let cells = vec![Cell::new("drv_x1", &copy, Supply::Core)];

    let deck = tt_deck(&cells);
    let key = characterise::cache_key(&deck, "** ngspice-45 : Circuit level simulation program").unwrap();
    assert_eq!(key, characterise::cache_key(&tt_deck(&cells), "** ngspice-45 : Circuit level simulation program").unwrap());

    let mut changed = deck.clone();
    changed.text = changed.text.replace(".options method=gear", ".options method=gear reltol=1e-4");
    assert_ne!(key, characterise::cache_key(&changed, "** ngspice-45 : Circuit level simulation program").unwrap(), "deck");

    assert_ne!(key, characterise::cache_key(&deck, "** ngspice-44 : Circuit level simulation program").unwrap(), "version line");

    let plain = characterise::cache_key_with(&deck, "** ngspice-45 : Circuit level simulation program", b"").unwrap();
    let hsa = characterise::cache_key_with(&deck, "** ngspice-45 : Circuit level simulation program", b"set ngbehavior=hsa\n").unwrap();
    assert_ne!(plain, hsa, "user init file");

    let text = fs::read_to_string(&copy).unwrap();
    fs::write(&copy, text.replace("w=0.65", "w=0.66")).unwrap();
    assert_ne!(key, characterise::cache_key(&deck, "** ngspice-45 : Circuit level simulation program").unwrap(), "included file");
}

#[test]
fn version_line_is_the_release_line() {
    let printed = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n";
    assert_eq!(characterise::version_line(printed).unwrap(), "** ngspice-45 : Circuit level simulation program");
    assert!(characterise::ngspice_version().unwrap().contains("ngspice-"));
}

// cache entries

#[test]
fn truncated_and_foreign_entries_are_rerun() {
    let _turn = session();
    let cells = single("rx_lvt");
    let first = characterise::characterise(&cells, &tt(), &header(&tt())).unwrap();
    let entry = cache::entry_path(characterise::CACHE_KIND, &first.key);
    assert!(entry.is_file());

    let text = fs::read_to_string(&entry).unwrap();
    fs::write(&entry, &text[..text.len() / 2]).unwrap();
    let truncated = characterise::characterise(&cells, &tt(), &header(&tt())).unwrap();
    assert!(!truncated.cache_hit, "a truncated entry was used");
    assert_eq!(truncated.tables, first.tables);

    let text = fs::read_to_string(&entry).unwrap().replacen(&first.key, &"0".repeat(64), 1);
    fs::write(&entry, text).unwrap();
    let foreign = characterise::characterise(&cells, &tt(), &header(&tt())).unwrap();
    assert!(!foreign.cache_hit, "an entry with another key was used");
    assert_eq!(foreign.tables, first.tables);

    let again = characterise::characterise(&cells, &tt(), &header(&tt())).unwrap();
    assert!(again.cache_hit && again.ngspice_seconds == 0.0);
}

/// ngspice processes whose command line names the folder
fn ngspice_in(folder_part: &str) -> Vec<u32> {
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(line) = fs::read(entry.path().join("cmdline")) else { continue };
        let line = String::from_utf8_lossy(&line).replace('\0', " ");
        if line.starts_with("ngspice ") && line.contains(folder_part) {
            found.push(pid);
        }
    }
    found
}

#[test]
fn killed_run_leaves_no_entry() {
    let _turn = session();
    // a cell copy of its own gives a key that no other run shares
    let folder = cache::run_folder("devices_test", "killed").unwrap();
    let copy = folder.join("rx_hv.sp");
    let text = fs::read_to_string(cell::named("rx_hv").unwrap().file).unwrap();
    fs::write(&copy, format!("{text}* run {}\n", folder.display())).unwrap();
    let cells = vec![Cell::new("rx_hv", &copy, Supply::Pad)];
    let deck = tt_deck(&cells);
    let key = characterise::cache_key(&deck, &characterise::ngspice_version().unwrap()).unwrap();
    let entry = cache::entry_path(characterise::CACHE_KIND, &key);
    let _ = fs::remove_file(&entry);

    let outcome = std::thread::scope(|scope| {
        let run = scope.spawn(|| characterise::characterise(&cells, &tt(), &header(&tt())));
        let mut killed = false;
        for _ in 0..20_000 {
            if let Some(pid) = ngspice_in(&key[..16]).first() {
                Command::new("kill").arg("-KILL").arg(pid.to_string()).status().unwrap();
                killed = true;
                break;
            }
            std::thread::sleep(std::time::Duration::from_millis(5));
        }
        assert!(killed, "the ngspice run was never seen");
        run.join().unwrap()
    });
    let message = error_text(outcome);
    assert!(message.contains("ngspice") && message.contains("failed"), "{message}");
    assert!(!entry.exists(), "a killed run left {}", entry.display());

    // a write cut short leaves only its temporary file, which is never read as the entry
    let folder = entry.parent().unwrap();
    let temporary = folder.join(format!(".{key}.{}.0.tmp", std::process::id()));
    fs::write(&temporary, "{\"key\": \"").unwrap();
    assert!(cache::load::<Vec<CellTables>>(characterise::CACHE_KIND, &key).is_none());
    assert!(!entry.exists());
    fs::remove_file(&temporary).unwrap();
}

// against ngspice

#[test]
fn current_matches_an_operating_point() {
    let tables = tt_tables();
    for (name, vin_index, vout_index) in [("drv_x1", 54, 60), ("drv_x4", 47, 40), ("rx_lvt", 80, 20), ("drv_hv", 45, 66), ("rx_hv", 30, 100)] {
        let cell = cell_tables(tables, name);
        let axis = &cell.current.vin;
        let (vin, vout) = (axis.value(vin_index), axis.value(vout_index));
        let printed = run_case("op.sp", &format!("op_{name}"), &cell_fields(cell, vin, vout));
        // the source's current flows into its + node, so the cell's out port takes the opposite
        let expected = -printed_value(&printed, "i(vout)");
        let value = cell.current.at(vin_index, vout_index);
        let difference = (value - expected).abs();
        assert!(difference <= 1e-6 * expected.abs() + 5e-12, "{name} at ({vin}, {vout}) V: table {value:e} A, operating point {expected:e} A");
        assert!(expected.abs() > 1e-7, "{name}: pick a bias with current through it");
    }
}

#[test]
fn current_has_the_expected_signs() {
    let cell = cell_tables(tt_tables(), "drv_x1");
    let axis = &cell.current.vin;
    let index = |volts: f64| characterise::nearest_index(axis, volts);
    assert!(cell.current.at(index(0.0), index(0.9)) < -1e-5, "a low input pulls the output up, out of the port");
    assert!(cell.current.at(index(1.8), index(0.9)) > 1e-5, "a high input pulls the output down, into the port");
    let x4 = cell_tables(tt_tables(), "drv_x4");
    let ratio = x4.current.at(index(0.0), index(0.9)) / cell.current.at(index(0.0), index(0.9));
    assert!((ratio - 4.0).abs() < 1e-6, "drv_x4 drives {ratio} times drv_x1");
}

/// dQ/dV of a table at a grid point, central difference
fn slope(values: &dyn Fn(usize, usize) -> f64, step: f64, vin_index: usize, vout_index: usize, along_input: bool) -> f64 {
    if along_input {
        (values(vin_index + 1, vout_index) - values(vin_index - 1, vout_index)) / (2.0 * step)
    } else {
        (values(vin_index, vout_index + 1) - values(vin_index, vout_index - 1)) / (2.0 * step)
    }
}

#[test]
fn capacitances_match_small_signal() {
    let tables = tt_tables();
    for (name, vin_index, vout_index) in [("drv_x1", 80, 48), ("drv_x1", 54, 60), ("rx_lvt", 20, 60), ("drv_hv", 30, 45)] {
        let cell = cell_tables(tables, name);
        let axis = &cell.current.vin;
        let (vin, vout) = (axis.value(vin_index), axis.value(vout_index));
        let printed = run_case("ac.sp", &format!("ac_{name}_{vin_index}_{vout_index}"), &cell_fields(cell, vin, vout));
        let q_in = |i: usize, j: usize| cell.q_in.at(i, j);
        let q_out = |i: usize, j: usize| cell.q_out.at(i, j);
        let checks = [
            ("c_in_in", slope(&q_in, axis.step, vin_index, vout_index, true)),
            ("c_out_out", slope(&q_out, axis.step, vin_index, vout_index, false)),
            ("c_out_in", slope(&q_out, axis.step, vin_index, vout_index, true)),
        ];
        for (quantity, table) in checks {
            let small_signal = printed_value(&printed, quantity);
            let error = (table - small_signal).abs() / small_signal.abs();
            assert!(error < 0.02, "{name} at ({vin}, {vout}) V: {quantity} {table:e} F from the table, {small_signal:e} F small-signal");
        }
    }
}

// temperature

#[test]
fn a_hot_request_is_carried_and_marked() {
    let cool = cell_tables(tt_tables(), "rx_lvt").extrapolated;
    let _turn = session();
    let hot = header(&tt()).replace(".temp 25", ".temp 150");
    let result = characterise::characterise(&single("rx_lvt"), &tt(), &hot).unwrap();
    let tables = &result.tables[0];
    assert_eq!(tables.temp, 150.0);
    assert!(tables.extrapolated);
    assert!(characterise::report(&result).contains("150 C, extrapolated"));
    assert!(!cool);
    assert!(characterise::extrapolated(-41.0) && !characterise::extrapolated(-40.0) && !characterise::extrapolated(125.0));
}

// bad input

#[test]
fn unknown_device_fails_naming_it() {
    let cells = vec![Cell::new("unknown_device", &case("unknown_device.sp"), Supply::Core)];
    let message = error_text(characterise::characterise(&cells, &tt(), &header(&tt())));
    assert!(message.contains("sky130_fd_pr__nfet_01v9") && message.contains("unknown subckt"), "{message}");
}

#[test]
fn size_without_a_model_fails_naming_it() {
    let cells = vec![Cell::new("no_bin", &case("no_bin.sp"), Supply::Core)];
    let message = error_text(characterise::characterise(&cells, &tt(), &header(&tt())));
    assert!(message.contains("no_bin") && message.contains("valid modelname") && message.contains("5.000000000000000e-02"), "{message}");
}

#[test]
fn corner_the_kit_lacks_fails_naming_it() {
    let message = error_text(Corner::named("nokit"));
    assert!(message.contains("nokit"), "{message}");

    let nokit = Corner { name: "nokit", variant: Variant::Nominal, vdd: 1.8, temp: 25.0, signoff_level: "typ" };
    let message = error_text(characterise::tables(&kit(), &nokit, &header(&nokit)));
    assert!(message.contains("has no corner nokit"), "{message}");
    let message = error_text(characterise::render(&cell::catalogue(), &nokit, &header(&nokit)));
    assert!(message.contains("corner nokit") && message.contains("nokit.spice"), "{message}");

    let output = Command::new(env!("CARGO_BIN_EXE_anrc")).args(["devices", "--corner", "tt,nokit"]).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && printed.contains("corner nokit"), "{printed}");
}

#[test]
fn header_vdd_must_match_the_corner() {
    let wrong = header(&tt()).replace(".param vdd=1.8", ".param vdd=1.6");
    let message = error_text(characterise::render(&cell::catalogue(), &tt(), &wrong));
    assert!(message.contains("1.6 V") && message.contains("corner tt"), "{message}");
}

#[test]
fn failed_measure_in_a_log_fails_naming_it() {
    let log = fs::read_to_string(case("failed_measure.log")).unwrap();
    let message = error_text(characterise::check_log(&log));
    assert!(message.contains("measure") && message.contains("rise_time"), "{message}");
}

#[test]
fn log_without_one_thread_fails() {
    let log = fs::read_to_string(case("failed_measure.log")).unwrap();
    let clean: String = log.lines().filter(|line| !line.contains("rror") && !line.contains("failed")).map(|line| format!("{line}\n")).collect();
    characterise::check_log(&clean).unwrap();
    let message = error_text(characterise::check_log(&clean.replace("num_threads=1", "num_threads=2")));
    assert!(message.contains("num_threads=1"), "{message}");
}

/// A dc sweep of the whole grid with the catalogue's vectors, every current zero
fn full_dc(deck: &Deck) -> String {
    let grid = Axis::span(1.0);
    let mut names = vec!["v-sweep".to_string(), "v(ramp)".to_string(), "v(hold)".to_string()];
    names.extend(deck.cells.iter().map(|cell| format!("i(v{}_a_out)", cell.name)));
    let mut text = names.join(" ") + "\n";
    for vin in 0..grid.count {
        for vout in 0..grid.count {
            let mut row = vec![grid.value(vout), grid.value(vin), grid.value(vout)];
            row.extend(deck.cells.iter().map(|_| 0.0));
            text.push_str(&row.iter().map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
    }
    text
}

#[test]
fn short_sweeps_fail_naming_them() {
    let deck = tt_deck(&single("drv_x1"));
    let short = fs::read_to_string(case("short_dc.txt")).unwrap();
    let message = error_text(characterise::build(&deck, &short, ""));
    assert!(message.contains("dc sweep is short") && message.contains("11881"), "{message}");

    let dc = full_dc(&deck);
    let names = "time v(ramp) v(hold) i(vdrv_x1_a_in) i(vdrv_x1_a_out) i(vdrv_x1_b_in) i(vdrv_x1_b_out)";
    let one_row = format!("{names}\n0 -1.0277777777777777 -1 0 0 0 0\n");
    let message = error_text(characterise::build(&deck, &dc, &one_row.repeat(3)));
    assert!(message.contains("charge ramps are short: 3 rows"), "{message}");

    let message = error_text(characterise::build(&deck, &dc, &one_row.repeat(109)));
    assert!(message.contains("charge ramp row 0 is short") && message.contains("grid point 0"), "{message}");
}

// command

#[test]
fn second_run_reads_the_cache_and_starts_no_ngspice() {
    tt_tables();
    let real = std::env::split_paths(&std::env::var_os("PATH").unwrap()).map(|folder| folder.join("ngspice")).find(|file| file.is_file()).unwrap();
    let folder = cache::run_folder("devices_test", "wrapper").unwrap().canonicalize().unwrap();
    let calls = folder.join("calls");
    let wrapper = folder.join("ngspice");
    fs::write(&wrapper, format!("#!/bin/sh\necho \"$@\" >> {}\nexec {} \"$@\"\n", calls.display(), real.display())).unwrap();
    fs::set_permissions(&wrapper, fs::Permissions::from_mode(0o755)).unwrap();
    let path = std::env::join_paths(std::iter::once(folder.clone()).chain(std::env::split_paths(&std::env::var_os("PATH").unwrap()))).unwrap();

    let run = || {
        let output = Command::new(env!("CARGO_BIN_EXE_anrc")).args(["devices", "--corner", "tt"]).env("PATH", &path).output().unwrap();
        let printed = String::from_utf8_lossy(&output.stdout).into_owned();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        printed
    };
    let first = run();
    let before = fs::read_to_string(&calls).unwrap_or_default();
    let second = run();
    let after = fs::read_to_string(&calls).unwrap_or_default();
    assert_eq!(before, after, "the second run started ngspice");
    for printed in [&first, &second] {
        assert!(printed.contains("corner tt: ngspice 0.0 s, cache hits 1 of 1"), "{printed}");
        for name in ["drv_x1", "drv_x4", "rx_lvt", "drv_hv", "rx_hv"] {
            assert!(printed.contains(&format!("{name} at tt (")), "{printed}");
        }
        assert!(printed.contains("within the models' range"));
    }
}

#[test]
fn session_runs_on_one_thread() {
    let _turn = session();
    let folder = cache::run_folder("devices_test", "threads").unwrap().canonicalize().unwrap();
    let deck = tt_deck(&single("rx_lvt"));
    let file = folder.join("devices.sp");
    fs::write(&file, &deck.text).unwrap();
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(&file)
        .current_dir(&folder)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null())
        .spawn()
        .unwrap();
    let status = format!("/proc/{}/status", child.id());
    let mut most = 0;
    let mut samples = 0;
    while child.try_wait().unwrap().is_none() {
        if let Ok(text) = fs::read_to_string(&status) {
            if let Some(count) = text.lines().find_map(|line| line.strip_prefix("Threads:")).and_then(|count| count.trim().parse::<u32>().ok()) {
                most = most.max(count);
                samples += 1;
            }
        }
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    assert!(samples > 10, "only {samples} samples of the thread count");
    assert_eq!(most, 1, "ngspice ran {most} threads");
}
