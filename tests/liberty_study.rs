use anrc::liberty::study::{
    arcs_entries, cell_figures, declared_corners, doc_tables, edge_median, edge_worst, grids, histogram, leakage_rows, normal_when, parse_reference, read_liberty, significant, worst_entry,
    CellFigures, Corner, Count, Edge, Entry,
};

const REFERENCE: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
sky130_fd_sc_hd__buf_1,A-X,combinational,cell_fall,0 0,100,110\n\
sky130_fd_sc_hd__buf_1,A-X,combinational,cell_rise,0 1,200,150\n\
sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,50,49\n";

fn entry(cell: &str, table: f64, ngspice: f64) -> Entry {
    Entry { cell: cell.to_string(), item: "delay/A-X/rise".to_string(), table_ps: table, ngspice_ps: ngspice }
}

#[test]
fn the_reference_table_gives_the_kit_against_ngspice() {
    let entries = parse_reference("reference.tt.csv", REFERENCE).unwrap();
    assert_eq!(entries.len(), 3);
    // the kit's 110 ps against the own grid's ngspice 100 ps, and not the other way round
    assert!((entries[0].error_pct() - 10.0).abs() < 1e-12);
    assert!((entries[1].error_pct() + 25.0).abs() < 1e-12);
    assert_eq!(entries[1].item, "A-X cell_rise 0 1");
}

#[test]
fn a_garbled_or_empty_reference_table_fails() {
    for (bad, says) in [
        (REFERENCE.replace(",110\n", ",x\n"), "is not a number"),
        (REFERENCE.replace(",110\n", ",nan\n"), "is not a number"),
        (REFERENCE.replace("0 1,200,150", "0 1,200"), "fields"),
        (REFERENCE.replace("kit_ps", "kit"), "no column kit_ps"),
        ("cell,arc,timing_type,table,index,own_ps,kit_ps\n".to_string(), "no entry"),
        (String::new(), "empty"),
    ] {
        let error = parse_reference("r.csv", &bad).unwrap_err().to_string();
        assert!(error.contains(says), "{says}: {error}");
    }
}

#[test]
fn the_worst_entry_is_the_largest_in_either_order_and_a_nan_fails() {
    let small = entry("a", 104.0, 100.0);
    let large = entry("b", 90.0, 100.0);
    for order in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let (worst, error) = worst_entry(&order).unwrap();
        assert_eq!(worst.cell, "b");
        assert!((error + 10.0).abs() < 1e-12);
    }
    for order in [vec![small.clone(), entry("c", f64::NAN, 100.0)], vec![entry("c", 100.0, f64::NAN), small.clone()]] {
        assert!(worst_entry(&order).unwrap_err().to_string().contains("c delay"));
    }
    assert!(worst_entry(&[]).is_err());
}

#[test]
fn the_histogram_bins_each_error_up_to_its_bound() {
    let counts = histogram(&[-40.0, -30.0, -29.9, -5.0, -0.1, 0.0, 0.1, 30.0, 30.1, 99.0]).unwrap();
    assert_eq!(counts, vec![2, 1, 0, 1, 2, 1, 0, 0, 1, 2]);
    assert!(histogram(&[1.0, f64::NAN]).is_err());
}

#[test]
fn the_arcs_items_give_the_own_tables_against_ngspice_at_one_corner() {
    let report: serde_json::Value = serde_json::from_str(
        r#"{"checks": {"arcs": {"items": [
            {"name": "sky130_fd_sc_hd__buf_1/tt/delay/A-X/fall", "table_ps": 159.57, "ngspice_ps": [159.64, 159.64]},
            {"name": "sky130_fd_sc_hd__buf_1/ss/slew/A-X/fall/between", "table_ps": 90.0, "ngspice_ps": [100.0]},
            {"name": "sky130_fd_sc_hd__buf_1/tt/leakage/A", "text": "x"}
        ]}}}"#,
    )
    .unwrap();
    let entries = arcs_entries(&report, "ss").unwrap();
    assert_eq!(entries.len(), 1);
    assert_eq!(entries[0].item, "slew/A-X/fall/between");
    assert!((entries[0].error_pct() + 10.0).abs() < 1e-12);
    assert!(arcs_entries(&report, "ff").unwrap_err().to_string().contains("no delay or slew item at ff"));
    assert!(arcs_entries(&serde_json::json!({"checks": {}}), "tt").unwrap_err().to_string().contains("no arcs items"));
    let missing: serde_json::Value = serde_json::from_str(r#"{"checks": {"arcs": {"items": [{"name": "c/tt/delay/A-X/rise", "table_ps": 1.0}]}}}"#).unwrap();
    assert!(arcs_entries(&missing, "tt").unwrap_err().to_string().contains("no ngspice_ps"));
}

const LIBRARY: &str = "library (x) {\n  cell (sky130_fd_sc_hd__nand2_1) {\n    pin (Y) {\n      timing () {\n        related_pin : \"A\";\n        cell_rise (delay_9x7) {\n          index_1 (\"1, 2, 3, 4, 5, 6, 7, 8, 9\");\n          index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n        }\n        rise_transition (delay_9x7) {\n          index_1 (\"1, 2\");\n          index_2 (\"1, 2\");\n        }\n      }\n      timing () {\n        related_pin : \"B\";\n        cell_rise (delay_7x8) {\n          index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n          index_2 (\"1, 2, 3, 4, 5, 6, 7, 8\");\n        }\n      }\n    }\n  }\n}\n";

#[test]
fn the_grid_of_each_arc_is_read_back_from_a_library() {
    let read = grids("x.lib", LIBRARY).unwrap();
    assert_eq!(read, vec![("sky130_fd_sc_hd__nand2_1".to_string(), "A".to_string(), 9, 7), ("sky130_fd_sc_hd__nand2_1".to_string(), "B".to_string(), 7, 8)]);
    let cut = &LIBRARY[..LIBRARY.find("related_pin").unwrap()];
    assert!(grids("x.lib", cut).unwrap_err().to_string().contains("cut short"));
    assert!(grids("x.lib", &LIBRARY.replace("        related_pin : \"A\";\n", "")).unwrap_err().to_string().contains("no related_pin"));
}

#[test]
fn declared_corners_are_those_with_a_lib() {
    let config = "[[corner]]\nname = \"tt\"\nlib = [\"build/lib/tt/*.lib\"]\n[[corner]]\nname = \"ss\"\n";
    assert_eq!(declared_corners(config), vec!["tt".to_string()]);
    assert!(declared_corners("garbled [").is_empty());
}

#[test]
fn the_doc_tables_name_the_run_and_every_corner() {
    let both = format!("{REFERENCE}sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_transition,0 0,100,101\n");
    let figures = |leakage: f64| CellFigures {
        name: "sky130_fd_sc_hd__inv_1".into(),
        leakage_nw: vec![("cell_leakage_power".into(), leakage), ("A".into(), 2.0 * leakage)],
        rise_power: Count { negative: 0, entries: 4 },
        fall_power: Count { negative: 3, entries: 4 },
    };
    let corner = |name: &str, median: f64| Corner {
        name: name.to_string(),
        reference: parse_reference("r.csv", &both).unwrap(),
        arcs: vec![Entry { cell: "sky130_fd_sc_hd__buf_1".into(), item: "delay/A-X/rise".into(), table_ps: 101.0, ngspice_ps: 100.0 }, Entry { cell: "sky130_fd_sc_hd__inv_1".into(), item: "slew/A-Y/fall".into(), table_ps: 97.0, ngspice_ps: 100.0 }],
        grids: vec![("sky130_fd_sc_hd__buf_1".into(), "A".into(), 7, 7), ("sky130_fd_sc_hd__inv_1".into(), "A".into(), 9, 7)],
        kit_median_pct: median,
        checks: vec!["pass".into(), "pass".into(), "pass".into()],
        own_cells: vec![figures(0.00146)],
        kit_cells: vec![figures(0.00533)],
        kit_liberty: "sky130_fd_sc_hd__tt_025C_1v80.lib".into(),
        adder: anrc::map::Both { cells: [("sky130_fd_sc_hd__inv_1".to_string(), 20)].into(), own_ps: 895.0, kit_ps: 750.0 },
    };
    let text = doc_tables(&[corner("tt", 7.63), corner("ss", 15.05)], &["tt".to_string()], "abc1234").unwrap();
    assert!(text.contains("abc1234") && text.contains("signoff run signoff/anrc_corners.toml"), "{text}");
    assert!(text.contains("- 15.05\n     - not declared") && text.contains("- 7.63\n     - declared"), "{text}");
    assert!(text.contains("-25.00 or -50.0 ps (A-X cell_rise 0 1)") && text.contains("-2.00 or -1.0 ps (A-Y cell_fall 0 0)") && text.contains("-3.00 or -3.0 ps (slew/A-Y/fall)"), "{text}");
    assert!(text.contains("9 by 7"), "{text}");
    assert!(text.contains("- -0.99\n     - -0.99 or -1.0 ps (A-Y rise_transition 0 0)\n     - +2.04\n"), "{text}");
    assert!(text.contains("- inv_1 20\n     - 895.0\n     - 750.0\n     - +19.3\n"), "{text}");
    assert!(text.contains("- cell_leakage_power\n     - 0.00146\n     - 0.00533\n     - 3.65\n"), "{text}");
    assert!(text.contains("- 0 of 4\n     - 0 of 4\n     - 3 of 4\n     - 3 of 4\n"), "{text}");
}

fn reference(rows: &[(&str, f64, f64)]) -> Vec<Entry> {
    let mut text = "cell,arc,timing_type,table,index,own_ps,kit_ps\n".to_string();
    for (index, (table, own, kit)) in rows.iter().enumerate() {
        text.push_str(&format!("sky130_fd_sc_hd__inv_1,A-Y,combinational,{table},{index} 0,{own},{kit}\n"));
    }
    parse_reference("reference.tt.csv", &text).unwrap()
}

#[test]
fn the_edge_pickers_take_each_edge_apart_in_either_order_and_a_nan_fails() {
    // rises at +10, -20 and +30 %, falls at -5 and +4 %
    let rows = [("cell_rise", 110.0, 100.0), ("rise_transition", 80.0, 100.0), ("cell_fall", 95.0, 100.0), ("cell_rise", 130.0, 100.0), ("fall_transition", 104.0, 100.0)];
    let mut reversed = rows;
    reversed.reverse();
    for order in [reference(&rows), reference(&reversed)] {
        assert!((edge_median(&order, Edge::Rise).unwrap() - 10.0).abs() < 1e-9);
        assert!((edge_median(&order, Edge::Fall).unwrap() + 0.5).abs() < 1e-9);
        let (worst, error) = edge_worst(&order, Edge::Rise).unwrap();
        assert!(worst.item.contains("cell_rise") && (error - 30.0).abs() < 1e-9, "{worst:?}");
        let (worst, error) = edge_worst(&order, Edge::Fall).unwrap();
        assert!(worst.item.contains("cell_fall") && (error + 5.0).abs() < 1e-9, "{worst:?}");
    }

    let mut entries = reference(&rows);
    entries[2].table_ps = f64::NAN;
    for error in [edge_median(&entries, Edge::Rise).unwrap_err(), edge_worst(&entries, Edge::Fall).unwrap_err()] {
        assert!(error.to_string().contains("A-Y cell_fall 2 0"), "{error}");
    }
    let mut entries = reference(&rows);
    entries[0].table_ps = 0.0;
    assert!(edge_worst(&entries, Edge::Rise).unwrap_err().to_string().contains("is inf"));
    let unknown = reference(&[("cell_rise", 110.0, 100.0), ("rise_power", 1.0, 1.0)]);
    assert!(edge_median(&unknown, Edge::Rise).unwrap_err().to_string().contains("neither a rising nor a falling"));
    let rises = reference(&[("cell_rise", 110.0, 100.0)]);
    assert!(edge_worst(&rises, Edge::Fall).unwrap_err().to_string().contains("no Fall entry"));
}

const OWN: &str = r#"/* made up */
library (own) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (sky130_fd_sc_hd__inv_1) {
    cell_leakage_power : 0.0015;
    leakage_power () {
      when : "!A";
      value : 0.0002;
    }
    leakage_power () {
      when : "A";
      value : 0.0028;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
            "0.007, 0.006", \
            "0.008, 0.009" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.001, -0.002", \
            "0.001, -0.0003" \
          );
        }
      }
    }
  }
}
"#;

const KIT: &str = r#"library ("kit") {
    leakage_power_unit : "1pW";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 10.4575;
            when : "A";
        }
        leakage_power () {
            value : 0.1958;
            when : "!A";
        }
        cell_leakage_power : 5.326682;
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    values("-0.1");
                }
                fall_power ("power_inputs_1") {
                    values("-0.1");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    values("-0.002, -0.003", \
                        "0.0018, -0.004");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    values("0.0077, 0.0092", \
                        "0.0075, 0.0089");
                }
            }
        }
    }
}
"#;

fn figures(file: &str, text: &str) -> anyhow::Result<Vec<CellFigures>> {
    cell_figures(file, &read_liberty(file, text)?, &["sky130_fd_sc_hd__inv_1".to_string()])
}

#[test]
fn a_leakage_row_and_the_energy_signs_by_hand() {
    let own = figures("own.lib", OWN).unwrap();
    let kit = figures("kit.lib", KIT).unwrap();

    // the kit's 5.326682 pW is 0.005326682 nW
    let rows = leakage_rows(&own, &kit).unwrap();
    assert_eq!(rows.len(), 3);
    assert_eq!((rows[0].0.as_str(), rows[0].1.as_str()), ("sky130_fd_sc_hd__inv_1", "cell_leakage_power"));
    assert!((rows[0].2 - 0.0015).abs() < 1e-15 && (rows[0].3 - 0.005326682).abs() < 1e-15, "{rows:?}");
    assert_eq!(rows[2].1, "A");
    assert!((rows[2].3 - 0.0104575).abs() < 1e-15, "{rows:?}");
    assert_eq!((significant(rows[0].3), significant(0.0000211581), significant(123.45)), ("0.00533".to_string(), "0.0000212".to_string(), "123".to_string()));

    // the kit's input-pin tables stay out
    assert_eq!((own[0].rise_power, own[0].fall_power), (Count { negative: 0, entries: 4 }, Count { negative: 3, entries: 4 }));
    assert_eq!((kit[0].rise_power, kit[0].fall_power), (Count { negative: 0, entries: 4 }, Count { negative: 3, entries: 4 }));
}

#[test]
fn when_states_match_in_any_literal_order() {
    assert_eq!(normal_when("B&!A"), "!A&B");
    assert_eq!(normal_when(" A & !B "), "A&!B");
    let own = figures("own.lib", OWN).unwrap();
    let mut kit = figures("kit.lib", KIT).unwrap();
    kit[0].leakage_nw[1].0 = "!B".to_string();
    assert!(leakage_rows(&own, &kit).unwrap_err().to_string().contains("the kit's leakage state !B"));
    kit[0].leakage_nw.pop();
    kit[0].leakage_nw.pop();
    assert!(leakage_rows(&own, &kit).unwrap_err().to_string().contains("the kit has no leakage state !A"));
}

#[test]
fn a_garbled_or_missing_leakage_or_power_group_fails_with_the_file_named() {
    let no_states = OWN.replace("    leakage_power () {\n      when : \"!A\";\n      value : 0.0002;\n    }\n    leakage_power () {\n      when : \"A\";\n      value : 0.0028;\n    }\n", "");
    let no_fall = OWN.replace("fall_power (energy_2x2)", "fall_energy (energy_2x2)");
    for (bad, says) in [
        (no_states, "has no leakage_power group"),
        (OWN.replace("value : 0.0028;", "value : 0.00x28;"), "which is no number"),
        (OWN.replace("value : 0.0028;", "value : nan;"), "which is no number"),
        (OWN.replace("      value : 0.0028;\n", ""), "has no value"),
        (OWN.replace("      when : \"A\";\n", ""), "has no when"),
        (OWN.replace("when : \"A\";", "when : \"!A\";"), "the leakage state !A twice"),
        (OWN.replace("    cell_leakage_power : 0.0015;\n", ""), "has no cell_leakage_power"),
        (OWN.replace("cell_leakage_power : 0.0015;", "cell_leakage_power : 0.0015"), "attribute cell_leakage_power ends in (, not ;"),
        (OWN.replace("  leakage_power_unit : \"1nW\";\n", ""), "no single leakage_power_unit"),
        (OWN.replace("\"1nW\"", "\"1nJ\""), "is not a power"),
        (no_fall, "no fall_power table on its output"),
        (OWN.replace("\"0.001, -0.0003\"", "\"0.001, -0.0003x\""), "fall_power holds"),
        (OWN.replace("          values ( \\\n            \"0.007", "          vals ( \\\n            \"0.007"), "rise_power has no values"),
        (OWN.replace("direction : output;", "direction : input;"), "has no output pin"),
        (OWN.replace("cell (sky130_fd_sc_hd__inv_1)", "cell (sky130_fd_sc_hd__inv_2)"), "has no cell sky130_fd_sc_hd__inv_1"),
        (OWN[..OWN.rfind('}').unwrap()].to_string(), "never closed"),
        (format!("{OWN}}}\n"), "closes no group"),
        (OWN.replace("/* made up */", "/* made up"), "never closed"),
        (String::new(), "not one library group"),
    ] {
        let error = format!("{:#}", figures("own.lib", &bad).unwrap_err());
        assert!(error.contains("own.lib") && error.contains(says), "{says}: {error}");
    }
}

#[test]
fn the_kit_times_the_netlist_mapped_with_the_own_library_at_tt() {
    let own = anrc::liberty::library_path("tt");
    assert!(own.is_file(), "no library {}; run signoff sim signoff/anrc.toml characterise --corner tt", own.display());
    let kit = anrc::kit::Kit::from_env(anrc::kit::DEFAULT_KIT).unwrap();
    let kit = anrc::liberty::cells::kit_liberty(&kit, &anrc::corner::Corner::named("tt").unwrap()).unwrap();
    let run = anrc::cache::run_folder("map", "both-tt").unwrap();
    let both = anrc::map::map_both(&own, &kit, &run).unwrap();
    assert!(both.kit_ps > 0.0 && both.own_ps > 0.0, "{both:?}");
    assert!(run.join("sta.log").is_file() && run.join("kit/sta.log").is_file());

    // a Liberty without the netlist's cells fails before OpenSTA runs
    let netlist = run.join("adder4.mapped.v");
    let elsewhere = anrc::cache::run_folder("map", "both-buffer").unwrap();
    let error = format!("{:#}", anrc::map::time_netlist(std::path::Path::new("tests/cases/yosys/buffer.lib"), &netlist, "adder4", &elsewhere).unwrap_err());
    assert!(error.contains("is not a cell of the Liberty") && error.contains("buffer.lib"), "{error}");
    assert!(!elsewhere.join("sta.log").exists());
}

mod medians {
    use anrc::liberty::study::corner_medians;

    fn report(tt: f64, ss: f64, ff: f64) -> serde_json::Value {
        serde_json::json!({"figures": {"kit_median_error_tt_extracted_pct": tt, "kit_median_error_ss_extracted_pct": ss, "kit_median_error_ff_extracted_pct": ff}})
    }

    const PENDING: &str = "miss:met2   a layer row\nmiss:liberty-ss   the kit median misses at ss: 15.68% (at most 10)\nmiss:liberty-ff   the kit median misses at ff: 16.41% (at most 10)\n";

    fn declared() -> Vec<String> {
        vec!["tt".to_string()]
    }

    #[test]
    fn each_corner_stands_as_declared_or_as_its_row() {
        let lines = corner_medians(&report(7.55, 15.68, 16.41), &declared(), PENDING).unwrap();
        assert_eq!(lines[0], "tt: 7.55% (at most 10), declared");
        assert_eq!(lines[1], "ss: 15.68% (at most 10), not declared, miss:liberty-ss gives 15.68%");
        assert_eq!(lines.len(), 3);
    }

    #[test]
    fn a_listed_corner_just_within_the_bound_must_be_declared() {
        let error = corner_medians(&report(7.55, 10.0, 16.41), &declared(), PENDING).unwrap_err().to_string();
        assert!(error.contains("ss's kit median 10.00% is within 10%"), "{error}");
        corner_medians(&report(7.55, 10.01, 16.41), &declared(), PENDING).unwrap();
    }

    #[test]
    fn a_declared_corner_just_past_the_bound_fails() {
        let error = corner_medians(&report(10.01, 15.68, 16.41), &declared(), PENDING).unwrap_err().to_string();
        assert!(error.contains("tt is declared, but its kit median 10.01%"), "{error}");
        corner_medians(&report(10.0, 15.68, 16.41), &declared(), PENDING).unwrap();
    }

    #[test]
    fn a_corner_left_out_without_its_row_or_declared_with_one_fails() {
        let no_row: String = PENDING.lines().filter(|line| !line.starts_with("miss:liberty-ff")).map(|line| format!("{line}\n")).collect();
        assert!(corner_medians(&report(7.55, 15.68, 16.41), &declared(), &no_row).unwrap_err().to_string().contains("has no row miss:liberty-ff"));
        let both = vec!["tt".to_string(), "ss".to_string()];
        assert!(corner_medians(&report(7.55, 9.0, 16.41), &both, PENDING).unwrap_err().to_string().contains("its row miss:liberty-ss must go"));
    }

    #[test]
    fn a_missing_or_undecided_median_fails() {
        let mut missing = report(7.55, 15.68, 16.41);
        missing["figures"].as_object_mut().unwrap().remove("kit_median_error_ff_extracted_pct");
        assert!(corner_medians(&missing, &declared(), PENDING).unwrap_err().to_string().contains("no kit median at ff"));
        let garbled = serde_json::json!({"figures": {"kit_median_error_tt_extracted_pct": "x"}});
        assert!(corner_medians(&garbled, &declared(), PENDING).is_err());
        assert!(corner_medians(&serde_json::json!({}), &declared(), PENDING).is_err());
    }
}

/// one signoff run at a time, because runs of one configuration share its folder
static SIGNOFF: std::sync::Mutex<()> = std::sync::Mutex::new(());

/// signoff's kit median at a corner, with every corner's library built first
fn kit_median_pct(corner: &str) -> f64 {
    let _turn = SIGNOFF.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    for name in ["tt", "ss", "ff"] {
        if !anrc::liberty::library_path(name).is_file() {
            std::process::Command::new("signoff").args(["sim", "signoff/anrc.toml", "characterise", "--corner", name]).status().unwrap();
        }
    }
    let status = std::process::Command::new("signoff").args(["run", "signoff/anrc_corners.toml", "--only", "reference"]).status().unwrap();
    assert_ne!(status.code(), Some(2), "signoff cannot read signoff/anrc_corners.toml");
    let report: serde_json::Value = serde_json::from_str(&std::fs::read_to_string("build/signoff/anrc_corners/report.json").unwrap()).unwrap();
    report["figures"][format!("kit_median_error_{corner}_extracted_pct")].as_f64().unwrap()
}

#[test]
#[ignore = "listed miss: miss:liberty-ss in signoff/pending"]
fn kit_median_within_ten_percent_at_ss() {
    let median = kit_median_pct("ss");
    assert!(median <= 10.0, "kit median at ss {median:.2}%");
}

#[test]
#[ignore = "listed miss: miss:liberty-ff in signoff/pending"]
fn kit_median_within_ten_percent_at_ff() {
    let median = kit_median_pct("ff");
    assert!(median <= 10.0, "kit median at ff {median:.2}%");
}
