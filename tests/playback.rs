use anrc::ngspice;
use anrc::cache;
use anrc::corner::Corner;
use anrc::devices::cell;
use anrc::devices::characterise;
use anrc::devices::playback::{self, Bench, Load, Sources};
use anrc::devices::table::{Axis, CellTables, Table};
use anrc::kit::Kit;
use anyhow::{bail, Result};
use std::fs;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback").join(name)
}

fn kit() -> Kit {
    Kit::from_env("sky130A").unwrap_or_else(|error| panic!("this test runs the kit, so it needs sky130A under PDK_ROOT: {error:#}"))
}

fn folder(key: &str) -> PathBuf {
    cache::run_folder("playback_test", key).unwrap().canonicalize().unwrap()
}

fn fill(template: &str, fields: &[(&str, String)]) -> String {
    let mut text = fs::read_to_string(case(template)).unwrap();
    for (name, value) in fields {
        text = text.replace(&format!("{{{{{name}}}}}"), value);
    }
    assert!(!text.contains("{{"), "{template}: a placeholder is left");
    text
}

fn error_text<T: std::fmt::Debug>(result: Result<T>) -> String {
    format!("{:#}", result.expect_err("this must fail"))
}

const CELL: &str = "synth";

/// bilinear, so that table2D's bilinear interpolation gives it exactly off the grid
fn current(vin: f64, vout: f64) -> f64 {
    1e-6 * (2.0 + 3.0 * vin - 1.5 * vout + 0.7 * vin * vout)
}

fn charge_in(vin: f64, vout: f64) -> f64 {
    1e-15 * (0.3 + 1.8 * vin - 0.4 * vout + 0.25 * vin * vout)
}

fn charge_out(vin: f64, vout: f64) -> f64 {
    1e-15 * (-0.2 - 0.6 * vin + 2.4 * vout + 0.35 * vin * vout)
}

/// Unequal axes, so that a transposed table cannot read back.
fn synthetic() -> CellTables {
    let vin = Axis { start: -1.0, step: 0.5, count: 7 };
    let vout = Axis { start: -0.8, step: 0.6, count: 5 };
    let table = |quantity: &str, function: fn(f64, f64) -> f64| Table {
        cell: CELL.to_string(),
        quantity: quantity.to_string(),
        vin: vin.clone(),
        vout: vout.clone(),
        values: (0..vin.count)
            .flat_map(|row| (0..vout.count).map(move |column| (row, column)))
            .map(|(row, column)| function(vin.value(row), vout.value(column)))
            .collect(),
    };
    CellTables {
        cell: CELL.to_string(),
        corner: "tt".to_string(),
        vdd: 1.0,
        temp: 25.0,
        extrapolated: false,
        current: table("i_out", current),
        q_in: table("q_in", charge_in),
        q_out: table("q_out", charge_out),
    }
}

#[test]
fn synthetic_corners_all_differ() {
    let tables = synthetic();
    for table in [&tables.current, &tables.q_in, &tables.q_out] {
        let (rows, columns) = (table.vin.count - 1, table.vout.count - 1);
        let corners = [table.at(0, 0), table.at(rows, 0), table.at(0, columns), table.at(rows, columns)];
        for (index, value) in corners.iter().enumerate() {
            assert!(corners[index + 1..].iter().all(|other| other != value), "{}: corners {corners:?}", table.quantity);
        }
    }
}

#[test]
fn table_file_lists_one_line_per_output_voltage() {
    let tables = synthetic();
    let text = playback::table_text(&tables.current).unwrap();
    let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
    assert_eq!(lines[0], "7");
    assert_eq!(lines[1], "5");
    assert_eq!(lines[2].split_whitespace().count(), 7);
    assert_eq!(lines[3].split_whitespace().count(), 5);
    assert_eq!(lines.len(), 4 + 5);
    let second: Vec<f64> = lines[5].split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(second[6], current(2.0, -0.2));
}

#[test]
fn a_table_too_small_for_table2d_is_refused() {
    let mut tables = synthetic();
    let table = &mut tables.current;
    table.vout.count = 3;
    table.values.truncate(table.vin.count * 3);
    let message = error_text(playback::table_text(table));
    assert!(message.contains("V_out") && message.contains("4 points"), "{message}");
}

fn model_file(key: &str) -> PathBuf {
    let folder = folder(key);
    playback::write_model(&synthetic(), &folder).unwrap()
}

/// current into out at one bias
fn read_back(model: &Path, vin: f64, vout: f64) -> Result<f64> {
    let fields = [("model", model.display().to_string()), ("cell", CELL.to_string()), ("vin", vin.to_string()), ("vout", vout.to_string())];
    let text = fill("readback.sp", &fields);
    let printed = playback::run(&text, model.parent().unwrap())?;
    ngspice::measure(&printed, "i(vsense_out)")
}

#[test]
fn model_reads_back_at_an_off_grid_bias() {
    let model = model_file("readback");
    let (vin, vout) = (0.37, 0.91);
    let value = read_back(&model, vin, vout).unwrap();
    let expected = current(vin, vout);
    assert!((value - expected).abs() <= 1e-9 * expected.abs(), "ngspice {value}, function {expected}");
}

/// port currents along both ramps
fn check_ramps(model: &Path) -> Result<()> {
    let (in_start, in_end, out_held) = (0.1, 0.9, 0.45);
    let (out_start, out_end, in_held) = (0.2, 1.2, 0.7);
    let text = fill(
        "ramps.sp",
        &[
            ("model", model.display().to_string()),
            ("cell", CELL.to_string()),
            ("in_start", in_start.to_string()),
            ("in_end", in_end.to_string()),
            ("out_held", out_held.to_string()),
            ("out_start", out_start.to_string()),
            ("out_end", out_end.to_string()),
            ("in_held", in_held.to_string()),
        ],
    );
    let printed = playback::run(&text, model.parent().unwrap())?;

    // slopes (V/s) and voltages halfway along each 1 ns ramp
    let (in_slope, out_slope) = ((in_end - in_start) / 1e-9, (out_end - out_start) / 1e-9);
    let (vin_a, vout_b) = (0.5 * (in_start + in_end), 0.5 * (out_start + out_end));
    let step = 1e-6;
    let along_in = |function: fn(f64, f64) -> f64, vin: f64, vout: f64| (function(vin + step, vout) - function(vin - step, vout)) / (2.0 * step);
    let along_out = |function: fn(f64, f64) -> f64, vin: f64, vout: f64| (function(vin, vout + step) - function(vin, vout - step)) / (2.0 * step);
    let expected = [
        ("in_a", along_in(charge_in, vin_a, out_held) * in_slope),
        ("out_a", current(vin_a, out_held) + along_in(charge_out, vin_a, out_held) * in_slope),
        ("in_b", along_out(charge_in, in_held, vout_b) * out_slope),
        ("out_b", current(in_held, vout_b) + along_out(charge_out, in_held, vout_b) * out_slope),
    ];
    for (name, value) in expected {
        let measured = ngspice::measure(&printed, name)?;
        if (measured - value).abs() > 1e-3 * value.abs() + 1e-12 {
            bail!("{name}: ngspice {measured:e} A, expected {value:e} A");
        }
    }
    Ok(())
}

#[test]
fn current_and_charge_flow_into_their_ports() {
    check_ramps(&model_file("ramps")).unwrap();
}

#[test]
fn a_swapped_terminal_fails_the_ramps() {
    let model = model_file("swapped");
    let text = fs::read_to_string(&model).unwrap();
    let swaps = [
        ("%id(out vss)", "%id(vss out)"),
        ("f_q_in in vss", "f_q_in vss in"),
        ("f_q_out out vss", "f_q_out in vss"),
        ("a_current %vd(in vss) %vd(out vss)", "a_current %vd(out vss) %vd(in vss)"),
    ];
    for (from, to) in swaps {
        assert!(text.contains(from), "the model has no {from}");
        let swapped = model.with_file_name(format!("{}_{}.sp", CELL, to.replace(['%', '(', ')', ' '], "_")));
        fs::write(&swapped, text.replace(from, to)).unwrap();
        assert!(check_ramps(&swapped).is_err(), "{to} passed the ramps");
    }
}

#[test]
fn a_query_outside_the_table_fails() {
    let model = model_file("outside");
    let message = error_text(read_back(&model, 2.5, 0.3));
    assert!(message.contains("cell synth") && message.contains("V_in = ") && message.contains("outside the table"), "{message}");
    let message = error_text(read_back(&model, 0.3, -1.0));
    assert!(message.contains("V_out = ") && message.contains("outside the table"), "{message}");
}

#[test]
fn a_missing_table_file_fails() {
    let model = model_file("missing_file");
    let table = model.with_file_name("synth.q_out.table");
    fs::remove_file(&table).unwrap();
    let message = error_text(read_back(&model, 0.3, 0.3));
    assert!(message.contains("cannot open file") && message.contains("synth.q_out.table"), "{message}");
}

#[test]
fn a_cell_without_tables_fails() {
    let corner = Corner::named("tt").unwrap();
    let sources = Sources { header: String::new(), netlists: Vec::new(), signoff: false };
    let cells = cell::catalogue();
    let mut tables = vec![synthetic()];
    tables[0].cell = "drv_x1".to_string();
    let message = error_text(playback::playback(&corner, &sources, &cells[..1], &[], &folder("no_tables")));
    assert!(message.contains("cell drv_x1 has no tables at corner tt"), "{message}");
    tables[0].corner = "ss".to_string();
    let message = error_text(playback::playback(&corner, &sources, &cells[..1], &tables, &folder("wrong_corner")));
    assert!(message.contains("tables are of corner ss"), "{message}");
}

#[test]
fn ratio_turns_over_just_past_the_bound() {
    // 5% of 200 ps is 10 ps
    assert!(playback::ratio(210.01e-12, 200e-12) > 1.0);
    assert!(playback::ratio(189.99e-12, 200e-12) > 1.0);
    assert!(playback::ratio(209.99e-12, 200e-12) < 1.0);
    assert!((playback::ratio(210.01e-12, 200e-12) - 1.001).abs() < 1e-9);

    // 5% of 20 ps is 1 ps, so the 2 ps floor holds
    assert!(playback::ratio(22.01e-12, 20e-12) > 1.0);
    assert!(playback::ratio(17.99e-12, 20e-12) > 1.0);
    assert!(playback::ratio(21.99e-12, 20e-12) < 1.0);
    assert!((playback::ratio(22.01e-12, 20e-12) - 1.005).abs() < 1e-9);
}

#[test]
fn worst_picks_the_largest_in_either_order() {
    let small = ("drv_x1 rise".to_string(), 0.3);
    let large = ("rx_lvt fall".to_string(), 0.7);
    assert_eq!(playback::worst(&[small.clone(), large.clone()]).unwrap(), large);
    assert_eq!(playback::worst(&[large.clone(), small.clone()]).unwrap(), large);
    assert!(playback::worst(&[]).is_err());
    let message = error_text(playback::worst(&[small, ("drv_hv rise".to_string(), f64::NAN)]));
    assert!(message.contains("drv_hv rise"), "{message}");
}

#[test]
fn a_log_with_a_failed_measure_fails() {
    let log = fs::read_to_string(case("failed_measure.log")).unwrap();
    assert!(ngspice::measure(&log, "drv_x1_transistor_delay_fall").is_ok());
    let message = error_text(ngspice::measure(&log, "drv_x1_model_delay_rise"));
    assert!(message.contains("drv_x1_model_delay_rise failed"), "{message}");
    assert!(playback::check(&log, true).is_err());
    let message = error_text(ngspice::measure(&log, "drv_x1_model_slew_fall"));
    assert!(message.contains("missing"), "{message}");
}

#[test]
fn an_unreadable_measure_fails() {
    let log = "drv_x1_model_delay_fall = 1.0e-10x targ= 2e-10 trig= 1e-10\ndrv_x1_model_slew_fall = nan\n";
    assert!(error_text(ngspice::measure(log, "drv_x1_model_delay_fall")).contains("no number"));
    assert!(ngspice::measure(log, "drv_x1_model_slew_fall").is_err());
}

#[test]
fn deck_has_a_title_line_and_one_thread() {
    let bench = Bench {
        cell: "drv_x1".to_string(),
        vdd: 1.8,
        load: Load { resistance: 150.0, capacitance: 23e-15, slew: 73e-12 },
        model_file: PathBuf::from("/tmp/drv_x1_table.sp"),
    };
    let text = playback::render("tt", "* header", &[PathBuf::from("/tmp/drv_x1.sp")], &[bench]).unwrap();
    assert!(text.lines().next().unwrap().starts_with("table playback of drv_x1"));
    assert!(text.contains("set num_threads=1"));
    assert!(!text.contains(" m="));
    assert!(text.contains("meas tran drv_x1_model_delay_rise") && text.contains("meas tran drv_x1_transistor_slew_fall"));
    assert!(playback::render("tt", "* header", &[PathBuf::from("cells/drv_x1.sp")], &[]).is_err());
}

#[test]
fn every_cell_has_a_load() {
    for cell in cell::catalogue() {
        let load = playback::load(&cell.name).unwrap();
        assert!(load.resistance > 0.0 && load.capacitance > 0.0 && load.slew > 0.0);
    }
    assert!(playback::load("inv_1").is_err());
}

/// drv_x1 at tt, one bias off the grid and one sub-threshold input ramp
#[test]
fn model_matches_the_transistors_at_tt() {
    let kit = kit();
    let corner = Corner::named("tt").unwrap();
    let header = characterise::kit_header(&kit, &corner);
    let tables = characterise::tables(&kit, &corner, &header).unwrap_or_else(|error| panic!("tt tables: {error:#}"));
    let drv_x1 = tables.iter().find(|tables| tables.cell == "drv_x1").unwrap();
    let folder = folder("transistor");
    let model = playback::write_model(drv_x1, &folder).unwrap();
    let cell_file = cell::named("drv_x1").unwrap().checked_file().unwrap();
    let text = fill(
        "transistor.sp",
        &[
            ("header", header),
            ("cell", cell_file.display().to_string()),
            ("model", model.display().to_string()),
            ("vdd", "1.8".to_string()),
            ("vin", "0.61".to_string()),
            ("vout", "0.93".to_string()),
            ("ramp_top", "0.3".to_string()),
        ],
    );
    let printed = playback::run(&text, &folder).unwrap();
    for (name, tolerance) in [("dc", 0.01), ("in", 0.05), ("out", 0.05)] {
        let transistor = ngspice::measure(&printed, &format!("transistor_{name}")).unwrap();
        let model = ngspice::measure(&printed, &format!("model_{name}")).unwrap();
        assert!(transistor.abs() > 1e-8, "{name}: the transistor current {transistor:e} A is too small to judge");
        assert!((model - transistor).abs() <= tolerance * transistor.abs(), "{name}: model {model:e} A, transistor {transistor:e} A");
    }
}

#[test]
fn an_unsettled_output_fails() {
    let bench = Bench {
        cell: CELL.to_string(),
        vdd: 1.0,
        load: Load { resistance: 150.0, capacitance: 23e-15, slew: 73e-12 },
        model_file: PathBuf::from("/tmp/synth_table.sp"),
    };
    let tables = synthetic();
    let mut printed = String::new();
    for side in playback::SIDES {
        for (figure, value) in [("delay_rise", 2e-10), ("delay_fall", 1e-10), ("slew_rise", 2.5e-10), ("slew_fall", 1e-10), ("level_low", 0.01), ("level_high", 0.99)] {
            let value = if side == "model" && figure == "level_low" { 0.3 } else { value };
            printed.push_str(&format!("{}= {value:e}\n", playback::measure_name(CELL, side, figure)));
        }
    }
    let message = error_text(playback::parse(&printed, "tt", std::slice::from_ref(&bench), &[&tables]));
    assert!(message.contains("synth model") && message.contains("did not settle"), "{message}");
    let settled = printed.replace("synth_model_level_low= 3e-1", "synth_model_level_low= 1e-2");
    let comparisons = playback::parse(&settled, "tt", &[bench], &[&tables]).unwrap();
    assert_eq!(comparisons.len(), 2);
    assert_eq!(comparisons[0].delay_ratio(), 0.0);
}

const STUDY_HEADER: &str = "cell,corner,vdd_v,temp_c,extrapolated,output_edge,resistance_ohm,capacitance_ff,input_slew_ps,transistor_delay_ps,model_delay_ps,delay_error_ps,delay_ratio,transistor_slew_ps,model_slew_ps,slew_error_ps,slew_ratio\n";

#[test]
fn the_study_reads_the_bench_table_and_refuses_a_garbled_one() {
    use anrc::devices::study::parse_table;
    let good = "drv_x1,tt,1.8,25,no,rise,150,23,73,211.47,211.38,-0.09,0.0088,249.44,249.52,0.08,0.0065\n";
    let rows = parse_table("p.csv", &format!("{STUDY_HEADER}{good}")).unwrap();
    assert_eq!((rows[0].cell.as_str(), rows[0].delay_ratio, rows[0].extrapolated), ("drv_x1", 0.0088, false));
    for bad in [
        format!("{STUDY_HEADER}{}", good.replace("0.0088", "x")),
        format!("{STUDY_HEADER}{}", good.replace(",no,", ",maybe,")),
        format!("{STUDY_HEADER}drv_x1,tt,1.8\n"),
        format!("{STUDY_HEADER}{}", good.replace("0.0065", "NaN")),
        STUDY_HEADER.to_string(),
        "cell,corner\n".to_string(),
    ] {
        assert!(parse_table("p.csv", &bad).is_err(), "{bad}");
    }
}

#[test]
fn the_study_reports_the_larger_ratio_in_either_order() {
    use anrc::devices::study::{doc_table, parse_table};
    let small = "drv_x1,tt,1.8,25,no,rise,150,23,73,200,200.1,0.1,0.0100,200,200.1,0.1,0.0300\n";
    let large = "drv_x1,tt,1.8,25,no,fall,150,23,73,100,100.9,0.9,0.4500,100,100.1,0.1,0.0200\n";
    for text in [format!("{STUDY_HEADER}{small}{large}"), format!("{STUDY_HEADER}{large}{small}")] {
        let doc = doc_table(&[parse_table("p.csv", &text).unwrap()], "abc1234").unwrap();
        assert!(doc.contains("Worst ratio at tt: delay 0.4500, slew 0.0300"), "{doc}");
    }
    let hot = parse_table("p.csv", &format!("{STUDY_HEADER}{}", small.replace(",25,no,", ",150,yes,"))).unwrap();
    assert!(doc_table(&[hot], "abc1234").unwrap().contains("tt (extrapolated)"));
}
