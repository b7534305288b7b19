use anrc::corner::CORNERS;
use anrc::paths::{largest, refusal, signoff_models, spice, sta, table, worst_error, worst_kit_error, Sample, Timed, TABLE_HEADER};
use anrc::support::Support;
use std::ffi::OsString;
use std::path::{Path, PathBuf};

fn timed(net: &str, sta_rise: f64, spice_rise: f64, sta_fall: f64, spice_fall: f64) -> Timed {
    Timed {
        net: net.to_string(),
        sections: 2,
        capped: false,
        sta: sta::Delays { rise_ps: sta_rise, fall_ps: sta_fall },
        kit_sta: sta::Timing::Timed(sta::Delays { rise_ps: spice_rise, fall_ps: spice_fall }),
        spice: spice::Delays { rise_ps: spice_rise, fall_ps: spice_fall },
        lumped_sta: sta::Delays { rise_ps: 50.0, fall_ps: 50.0 },
        lumped_spice: spice::Delays { rise_ps: 50.0, fall_ps: 50.0 },
    }
}

#[test]
fn worst_error_takes_the_largest_magnitude_in_either_order() {
    let slow = timed("slow", 100.0, 100.0, 110.0, 100.0);
    let fast = timed("fast", 88.0, 100.0, 100.0, 100.0);
    for order in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
        let (which, worst) = worst_error(&order).unwrap();
        assert_eq!(which, "fast rise");
        assert!((worst - 12.0).abs() < 1e-9, "{worst}");
    }
    let (which, _) = worst_error(&[timed("a", 100.0, 100.0, 100.0, 100.0), timed("b", 100.0, 100.0, 100.0, 95.0)]).unwrap();
    assert_eq!(which, "b fall");
}

/// a path whose own Liberty is exact and whose kit's Liberty is off by the given delays
fn kit_timed(net: &str, kit_rise: f64, kit_fall: f64) -> Timed {
    Timed { kit_sta: sta::Timing::Timed(sta::Delays { rise_ps: kit_rise, fall_ps: kit_fall }), ..timed(net, 100.0, 100.0, 100.0, 100.0) }
}

/// a path that the kit's Liberty refused, its aggressor's buf_4 past max_capacitance
fn kit_refused(path: Timed) -> Timed {
    let refusal = sta::Refusal {
        cell: "sky130_fd_sc_hd__buf_4".to_string(),
        instance: "aggr1_drv".to_string(),
        pin: "X".to_string(),
        violation: sta::Violation { check: sta::Check::MaxCapacitance, pin: "aggr1_drv/X".to_string(), input: false, value: 0.4993, limit: 0.353403 },
        last_index: false,
    };
    Timed { kit_sta: sta::Timing::Refused(vec![refusal]), ..path }
}

#[test]
fn worst_kit_error_takes_the_largest_magnitude_in_either_order() {
    let slow = kit_timed("slow", 100.0, 111.0);
    let fast = kit_timed("fast", 89.5, 100.0);
    for order in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
        let (which, worst) = worst_kit_error(&order).unwrap().unwrap();
        assert_eq!(which, "slow fall");
        assert!((worst - 11.0).abs() < 1e-9, "{worst}");
        let (_, own) = worst_error(&order).unwrap();
        assert_eq!(own, 0.0);
    }
}

#[test]
fn no_timed_net_or_an_undecided_error_fails() {
    assert!(worst_error(&[]).unwrap_err().to_string().contains("no net"));
    let broken = timed("broken", 100.0, 0.0, 100.0, 100.0);
    assert!(worst_error(&[broken]).unwrap_err().to_string().contains("broken rise"));
    let undecided = timed("undecided", 100.0, 100.0, f64::NAN, 100.0);
    for order in [vec![undecided.clone(), timed("good", 100.0, 90.0, 100.0, 100.0)], vec![timed("good", 100.0, 90.0, 100.0, 100.0), undecided]] {
        assert!(worst_error(&order).unwrap_err().to_string().contains("undecided fall"));
    }
    let kit_undecided = kit_timed("kit_undecided", f64::NAN, 100.0);
    for order in [vec![kit_undecided.clone(), kit_timed("good", 120.0, 100.0)], vec![kit_timed("good", 120.0, 100.0), kit_undecided]] {
        let message = worst_kit_error(&order).unwrap_err().to_string();
        assert!(message.contains("kit_undecided rise"), "{message}");
    }
}

#[test]
fn a_net_refused_by_the_kit_only_still_gives_the_gated_figure() {
    let wide = kit_refused(timed("wide", 109.0, 100.0, 100.0, 100.0));
    let other = kit_timed("other", 105.0, 96.0);
    for order in [vec![wide.clone(), other.clone()], vec![other.clone(), wide.clone()]] {
        let (which, own) = worst_error(&order).unwrap();
        assert_eq!(which, "wide rise");
        assert!((own - 9.0).abs() < 1e-9, "{own}");
        let (kit_which, kit) = worst_kit_error(&order).unwrap().unwrap();
        assert_eq!(kit_which, "other rise");
        assert!((kit - 5.0).abs() < 1e-9, "{kit}");
    }
    assert_eq!((wide.kit_rise_error_pct(), wide.kit_fall_error_pct()), (None, None));

    let undecided = kit_timed("undecided", 100.0, f64::NAN);
    for order in [vec![wide.clone(), undecided.clone()], vec![undecided, wide.clone()]] {
        let message = worst_kit_error(&order).unwrap_err().to_string();
        assert!(message.contains("undecided fall"), "{message}");
    }
}

#[test]
fn every_net_refused_by_the_kit_gives_no_kit_figure_and_no_failure() {
    let paths = [kit_refused(timed("a", 103.0, 100.0, 100.0, 100.0)), kit_refused(timed("b", 100.0, 100.0, 96.0, 100.0))];
    assert_eq!(worst_kit_error(&paths).unwrap(), None);
    let (which, own) = worst_error(&paths).unwrap();
    assert_eq!(which, "b fall");
    assert!((own - 4.0).abs() < 1e-9, "{own}");
    assert_eq!(worst_kit_error(&[]).unwrap(), None);
}

#[test]
fn largest_takes_the_larger_magnitude_in_either_order() {
    let items = [("low".to_string(), -3.5), ("high".to_string(), 3.25)];
    for order in [items.to_vec(), items.iter().rev().cloned().collect()] {
        assert_eq!(largest(order).unwrap(), Some(("low".to_string(), 3.5)));
    }
    assert_eq!(largest(Vec::new()).unwrap(), None);
    let message = largest([("fine".to_string(), 1.0), ("odd".to_string(), f64::NAN)]).unwrap_err().to_string();
    assert!(message.contains("odd"), "{message}");
}

#[test]
fn outside_signoff_the_bench_is_refused() {
    let some = |text: &str| Some(OsString::from(text));
    for (header, netlist) in [(None, None), (some("header.spice"), None), (None, some("cells.spice"))] {
        let message = signoff_models(header, netlist, Some("ss")).unwrap_err().to_string();
        assert!(message.contains("`signoff sim signoff/anrc.toml paths --corner ss`") && message.contains("SIGNOFF_NETLIST"), "{message}");
    }
    let message = signoff_models(None, None, None).unwrap_err().to_string();
    assert!(message.contains("--corner C`"), "{message}");
    let (header, cells) = signoff_models(some("header.spice"), some("cells.spice"), None).unwrap();
    assert_eq!((header, cells), (PathBuf::from("header.spice"), PathBuf::from("cells.spice")));
}

#[test]
fn the_sample_holds_every_layer_asked_for() {
    let sample = Sample::load(Path::new(anrc::paths::SAMPLE_PATH)).unwrap();
    let support = Support::committed().unwrap();
    let mut layers = Vec::new();
    for path in &sample.nets {
        let text = std::fs::read_to_string(path).unwrap();
        let table: toml::Table = toml::from_str(&text).unwrap();
        layers.push(table["layer"].as_str().unwrap().to_string());
        if refusal(path, &support).unwrap().is_some() {
            assert!(["met2", "met3"].contains(&layers.last().unwrap().as_str()), "{}", path.display());
        }
    }
    for layer in ["li1", "met1", "met2", "met3"] {
        assert!(layers.iter().any(|candidate| candidate == layer), "no {layer} net");
    }
}

#[test]
fn a_garbled_sample_fails() {
    let folder = std::env::temp_dir().join(format!("anrc-paths-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for (name, text) in [("empty", "input_slew_ps = 100\nload_ff = 10\nnets = []\n"), ("zero", "input_slew_ps = 0\nload_ff = 10\nnets = [\"a.toml\"]\n"), ("garbled", "input_slew_ps = \"fast\"\n")] {
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        assert!(Sample::load(&path).is_err(), "{name}");
    }
    assert!(Sample::load(&folder.join("missing.toml")).is_err());
}

const ROW_A: &str = "a,tt,2,false,100,110,-9.09,100,100,0.00,10,12,8,9,120,9.09,95,-5.00,";
const REFUSED: &str = "b,tt,refused,,,,,,,,,,,,,,,,";
const KIT_REFUSED: &str = "w,ss,2,false,100,102,-1.96,100,100,0.00,10,12,8,9,,,,,aggr1_drv/X 0.4993 pF past max_capacitance 0.3534 pF; aggr1_rcv/A 2.1386 ns past max_transition 1.5000 ns";

#[test]
fn the_bench_table_reads_back() {
    use anrc::paths::study::parse_table;
    let paths = [timed("a", 101.0, 100.0, 97.0, 100.0), kit_timed("b", 92.0, 106.0), kit_refused(timed("w", 102.0, 100.0, 100.0, 100.0))];
    let text = table(&CORNERS[0], &paths, &[("c".to_string(), "refused for its layer".to_string())]);
    let rows = parse_table("t.csv", &text).unwrap();
    assert_eq!(rows.len(), 4);
    assert_eq!((rows[0].rise_error_pct, rows[0].fall_error_pct, rows[0].kit_rise_error_pct), (Some(1.0), Some(-3.0), Some(0.0)));
    assert_eq!((rows[1].kit_rise_error_pct, rows[1].kit_fall_error_pct, rows[1].kit_refused.as_deref()), (Some(-8.0), Some(6.0), None));
    assert_eq!((rows[2].rise_error_pct, rows[2].kit_rise_error_pct, rows[2].kit_fall_error_pct), (Some(2.0), None, None));
    assert_eq!(rows[2].kit_refused.as_deref(), Some("aggr1_drv/X 0.4993 pF past max_capacitance 0.3534 pF"));
    assert_eq!((rows[3].net.as_str(), rows[3].sections, rows[3].kit_fall_error_pct), ("c", None, None));
}

#[test]
fn the_study_reads_the_bench_table_and_refuses_a_garbled_one() {
    use anrc::paths::study::parse_table;
    let text = format!("{TABLE_HEADER}\n{ROW_A}\n{REFUSED}\n{KIT_REFUSED}\n");
    let rows = parse_table("t.csv", &text).unwrap();
    assert_eq!((rows[0].sections, rows[0].rise_error_pct, rows[1].sections), (Some(2), Some(-9.09), None));
    assert_eq!((rows[0].kit_rise_error_pct, rows[0].kit_fall_error_pct, rows[1].kit_rise_error_pct), (Some(9.09), Some(-5.0), None));
    assert_eq!((rows[2].rise_error_pct, rows[2].kit_rise_error_pct), (Some(-1.96), None));
    assert!(rows[2].kit_refused.as_deref().is_some_and(|pins| pins.ends_with("past max_transition 1.5000 ns")), "{:?}", rows[2]);
    let old_header = TABLE_HEADER.split(",kit_sta_rise_ps").next().unwrap();
    let unrefused_header = TABLE_HEADER.strip_suffix(",kit_refused").unwrap();
    for bad in [
        format!("{TABLE_HEADER}\n{}\n", ROW_A.replace("-9.09", "x")),
        format!("{TABLE_HEADER}\n{}\n", ROW_A.replace(",9,", ",y,")),
        format!("{TABLE_HEADER}\n{}\n", ROW_A.replace("-5.00", "NaN")),
        format!("{TABLE_HEADER}\n{}\n", ROW_A.replace(",9.09,", ",inf,")),
        format!("{TABLE_HEADER}\n{}\n", ROW_A.rsplit_once(',').unwrap().0),
        format!("{TABLE_HEADER}\n{}\n", REFUSED.replacen(",,", ",1.5,", 1)),
        format!("{TABLE_HEADER}\n{REFUSED}pin\n"),
        format!("{TABLE_HEADER}\n{}\n", KIT_REFUSED.replacen(",,,,,", ",,,3.5,,", 1)),
        format!("{TABLE_HEADER}\n{}\n", ROW_A.replacen(",95,-5.00,", ",95,,", 1)),
        format!("{TABLE_HEADER}\n{}\n", KIT_REFUSED.replacen(",,,,,", ",,,,", 1)),
        format!("{unrefused_header}\n{}\n", ROW_A.strip_suffix(',').unwrap()),
        format!("{TABLE_HEADER}\na,tt,2,false,100,110\n"),
        format!("{old_header}\na,tt,2,false,100,110,-9.09,100,100,0.00,10,12,8,9\n"),
        "net,corner\na,tt\n".to_string(),
        format!("{TABLE_HEADER}\n"),
        String::new(),
    ] {
        assert!(parse_table("t.csv", &bad).is_err(), "{bad}");
    }
}

#[test]
fn the_study_reports_the_larger_error_in_either_order() {
    use anrc::paths::study::{doc_table, parse_table};
    let small = "a,tt,2,false,100,102,-1.96,100,100,0.00,10,12,8,9,100,-1.96,130,30.00,";
    let large = "b,tt,2,false,100,100,0.00,112,100,12.00,10,12,8,9,80,-20.00,112,12.00,";
    for text in [format!("{TABLE_HEADER}\n{small}\n{large}\n"), format!("{TABLE_HEADER}\n{large}\n{small}\n")] {
        let rows = parse_table("t.csv", &text).unwrap();
        let doc = doc_table(&[rows], "abc1234").unwrap();
        assert!(doc.contains("Worst |error| at tt: 12.00% with the project's Liberty, 30.00% with the kit's.") && doc.contains("abc1234"), "{doc}");
        assert!(doc.contains("+0.00 / +30.00") && doc.contains("-1.96 / -1.96"), "{doc}");
    }
    let refused = parse_table("t.csv", &format!("{TABLE_HEADER}\n{REFUSED}\n")).unwrap();
    assert!(doc_table(&[refused], "abc1234").is_err());
}

#[test]
fn the_study_names_the_pins_that_the_kit_refused() {
    use anrc::paths::study::{doc_table, parse_table};
    let timed = "a,ss,2,false,100,102,-1.96,100,100,0.00,10,12,8,9,100,-1.96,130,30.00,";
    for text in [format!("{TABLE_HEADER}\n{timed}\n{KIT_REFUSED}\n"), format!("{TABLE_HEADER}\n{KIT_REFUSED}\n{timed}\n")] {
        let doc = doc_table(&[parse_table("t.csv", &text).unwrap()], "abc1234").unwrap();
        assert!(doc.contains("-1.96 / refused") && doc.contains("+0.00 / refused"), "{doc}");
        assert!(doc.contains("aggr1_drv/X 0.4993 pF past max_capacitance 0.3534 pF") && doc.contains("aggr1_rcv/A 2.1386 ns past max_transition 1.5000 ns"), "{doc}");
        assert!(doc.contains("Worst |error| at ss: 1.96% with the project's Liberty, 30.00% with the kit's over the nets it timed, which exclude w."), "{doc}");
    }
    let doc = doc_table(&[parse_table("t.csv", &format!("{TABLE_HEADER}\n{KIT_REFUSED}\n")).unwrap()], "abc1234").unwrap();
    assert!(doc.contains("Worst |error| at ss: 1.96% with the project's Liberty, and the kit's timed no net."), "{doc}");
}

/// one signoff sim at a time, because runs of one bench share signoff's folder
static SIGNOFF: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn paths_within_ten_percent(corner: &str) -> Vec<anrc::paths::study::Row> {
    use anrc::paths::study::parse_table;
    let _turn = SIGNOFF.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let corner = anrc::corner::Corner::named(corner).unwrap();

    // the corner's own library, characterised under signoff when this build has none
    if !anrc::liberty::library_path(corner.name).is_file() {
        let status = std::process::Command::new("signoff").args(["sim", "signoff/anrc.toml", "characterise", "--corner", corner.name]).status().unwrap();
        assert!(anrc::liberty::library_path(corner.name).is_file(), "signoff sim characterise at {} ({status}) wrote no library", corner.name);
    }
    let tables = anrc::study::signoff_tables("signoff/anrc.toml", "paths", "paths", &[corner]).unwrap();
    let (path, text) = &tables[0];
    let rows = parse_table(path, text).unwrap();
    assert!(rows.iter().any(|row| row.rise_error_pct.is_some()), "no net was timed at {}", corner.name);
    for row in &rows {
        for error in [row.rise_error_pct, row.fall_error_pct].into_iter().flatten() {
            assert!(error.abs() <= 10.0, "{} at {}: {error:+.2}%", row.net, corner.name);
        }
    }
    rows
}

#[test]
fn timed_paths_within_ten_percent_at_tt() {
    paths_within_ten_percent("tt");
}

#[test]
fn timed_paths_within_ten_percent_at_ss_where_the_kit_refuses_the_wide_aggressor() {
    let rows = paths_within_ten_percent("ss");
    let wide = rows.iter().find(|row| row.net == "met1_2050_one_wide").expect("no met1_2050_one_wide at ss");
    assert!(wide.rise_error_pct.is_some() && wide.fall_error_pct.is_some(), "{wide:?}");
    assert_eq!((wide.kit_rise_error_pct, wide.kit_fall_error_pct), (None, None));
    let pins = wide.kit_refused.as_deref().unwrap_or("");
    assert!(pins.starts_with("aggr1_drv/X 0.") && pins.contains(" pF past max_capacitance 0.3534 pF"), "{pins}");
    assert!(rows.iter().any(|row| row.kit_rise_error_pct.is_some()), "the kit's Liberty timed no net at ss");
}

#[test]
fn timed_paths_within_ten_percent_at_ff() {
    paths_within_ten_percent("ff");
}
