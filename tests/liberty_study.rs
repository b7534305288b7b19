use anrc::liberty::study::{arcs_entries, declared_corners, doc_tables, grids, histogram, parse_reference, worst_entry, Corner, Entry};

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
    let corner = |name: &str, median: f64| Corner {
        name: name.to_string(),
        reference: parse_reference("r.csv", REFERENCE).unwrap(),
        arcs: vec![Entry { cell: "sky130_fd_sc_hd__buf_1".into(), item: "delay/A-X/rise".into(), table_ps: 101.0, ngspice_ps: 100.0 }, Entry { cell: "sky130_fd_sc_hd__inv_1".into(), item: "slew/A-Y/fall".into(), table_ps: 97.0, ngspice_ps: 100.0 }],
        grids: vec![("sky130_fd_sc_hd__buf_1".into(), "A".into(), 7, 7), ("sky130_fd_sc_hd__inv_1".into(), "A".into(), 9, 7)],
        kit_median_pct: median,
        checks: vec!["pass".into(), "pass".into(), "pass".into()],
    };
    let text = doc_tables(&[corner("tt", 7.63), corner("ss", 15.05)], &["tt".to_string()], "abc1234").unwrap();
    assert!(text.contains("abc1234") && text.contains("signoff run signoff/anrc_corners.toml"), "{text}");
    assert!(text.contains("- 15.05\n     - not declared") && text.contains("- 7.63\n     - declared"), "{text}");
    assert!(text.contains("-25.00 or -50.0 ps (A-X cell_rise 0 1)") && text.contains("-2.00 or -1.0 ps (A-Y cell_fall 0 0)") && text.contains("-3.00 or -3.0 ps (slew/A-Y/fall)"), "{text}");
    assert!(text.contains("9 by 7"), "{text}");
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
