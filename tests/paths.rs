use anrc::paths::{refusal, spice, sta, worst_error, Sample, Timed};
use anrc::support::Support;
use std::path::Path;

fn timed(net: &str, sta_rise: f64, spice_rise: f64, sta_fall: f64, spice_fall: f64) -> Timed {
    Timed {
        net: net.to_string(),
        sections: 2,
        capped: false,
        sta: sta::Delays { rise_ps: sta_rise, fall_ps: sta_fall },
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

#[test]
fn no_timed_net_or_an_undecided_error_fails() {
    assert!(worst_error(&[]).unwrap_err().to_string().contains("no net"));
    let broken = timed("broken", 100.0, 0.0, 100.0, 100.0);
    assert!(worst_error(&[broken]).unwrap_err().to_string().contains("broken rise"));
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

const HEADER: &str = "net,corner,sections,capped,sta_rise_ps,spice_rise_ps,rise_error_pct,sta_fall_ps,spice_fall_ps,fall_error_pct,sta_wire_rise_ps,spice_wire_rise_ps,sta_wire_fall_ps,spice_wire_fall_ps\n";

#[test]
fn the_study_reads_the_bench_table_and_refuses_a_garbled_one() {
    use anrc::paths::study::parse_table;
    let text = format!("{HEADER}a,tt,2,false,100,110,-9.09,100,100,0.00,10,12,8,9\nb,tt,refused,,,,,,,,,,,\n");
    let rows = parse_table("t.csv", &text).unwrap();
    assert_eq!((rows[0].sections, rows[0].rise_error_pct, rows[1].sections), (Some(2), Some(-9.09), None));
    for bad in [
        format!("{HEADER}a,tt,2,false,100,110,x,100,100,0.00,10,12,8,9\n"),
        format!("{HEADER}a,tt,2,false,100,110,-9.09,100,100,0.00,10,12,8,y\n"),
        format!("{HEADER}a,tt,2,false,100,110\n"),
        "net,corner\na,tt\n".to_string(),
        HEADER.to_string(),
        String::new(),
    ] {
        assert!(parse_table("t.csv", &bad).is_err(), "{bad}");
    }
}

#[test]
fn the_study_reports_the_larger_error_in_either_order() {
    use anrc::paths::study::{doc_table, parse_table};
    let small = "a,tt,2,false,100,102,-1.96,100,100,0.00,10,12,8,9\n";
    let large = "b,tt,2,false,100,100,0.00,112,100,12.00,10,12,8,9\n";
    for text in [format!("{HEADER}{small}{large}"), format!("{HEADER}{large}{small}")] {
        let rows = parse_table("t.csv", &text).unwrap();
        let doc = doc_table(&[rows], "abc1234").unwrap();
        assert!(doc.contains("Worst |error| at tt: 12.00%") && doc.contains("abc1234"), "{doc}");
    }
    let refused = parse_table("t.csv", &format!("{HEADER}b,tt,refused,,,,,,,,,,,\n")).unwrap();
    assert!(doc_table(&[refused], "abc1234").is_err());
}

fn paths_within_ten_percent(corner: &str) {
    use anrc::paths::study::parse_table;
    let tables = anrc::study::signoff_tables("paths", "paths").unwrap();
    let (path, text) = tables.iter().find(|(path, _)| path.ends_with(&format!("paths_{corner}.csv"))).unwrap();
    for row in parse_table(path, text).unwrap() {
        for error in [row.rise_error_pct, row.fall_error_pct].into_iter().flatten() {
            assert!(error.abs() <= 10.0, "{} at {corner}: {error:+.2}%", row.net);
        }
    }
}

#[test]
#[ignore = "listed miss: miss:paths-tt in signoff/pending"]
fn timed_paths_within_ten_percent_at_tt() {
    paths_within_ten_percent("tt");
}

#[test]
#[ignore = "listed miss: miss:paths-ss in signoff/pending"]
fn timed_paths_within_ten_percent_at_ss() {
    paths_within_ten_percent("ss");
}

#[test]
#[ignore = "listed miss: miss:paths-ff in signoff/pending"]
fn timed_paths_within_ten_percent_at_ff() {
    paths_within_ten_percent("ff");
}
