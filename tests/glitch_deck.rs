use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Arc;

use anrc::cache;
use anrc::corner::Corner;
use anrc::devices::table::{Axis, CellTables, Table};
use anrc::glitch::case::{self, Case, CaseText, FAR_NODE, LEAD_S, OUTPUT_NODE};
use anrc::glitch::{State, RECEIVER_LOAD_F};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::line::net::{Net, PerLength};
use anrc::line::network::Network;
use anrc::line::write;
use anrc::support::Support;
use anrc::transient::deck::{self, CaseDeck};
use anrc::transient::{Circuit, Part, TableCell, Wave};

const TWO_AGGRESSORS: &str = "layer = \"met1\"
length_um = 300

[victim]
driver = \"drv_x1\"
driver_ohm = 6000
receiver = \"rx_lvt\"
receiver_ff = 1.2

[[aggressor]]
spacing_um = 0.14
driver = \"drv_x4\"
driver_ohm = 1500
receiver = \"rx_lvt\"
receiver_ff = 1.2

[[aggressor]]
spacing_um = 0.28
driver = \"drv_x1\"
driver_ohm = 6000
receiver = \"rx_lvt\"
receiver_ff = 1.2
";

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("the tests need PDK_ROOT with sky130A")
}

fn net(text: &str) -> Net {
    Net::parse("case.toml", "deck_case", text, &kit(), &Support::committed().unwrap()).unwrap()
}

/// made-up met1 figures, aF/um and ohm/um
fn per_length(corner: &str) -> PerLength {
    PerLength {
        corner: corner.into(),
        names: vec!["victim".into(), "aggr1".into(), "aggr2".into()],
        ground: vec![20.0, 22.0, 21.0],
        coupling: vec![vec![0.0, 45.0, 30.0], vec![45.0, 0.0, 1.0], vec![30.0, 1.0, 0.0]],
        resistance: vec![0.8, 0.8, 0.8],
    }
}

fn folder(key: &str) -> PathBuf {
    cache::run_folder("glitch_deck_test", key).unwrap().canonicalize().unwrap()
}

/// tables of no physical meaning, enough for the reader
fn table_cell(name: &str, vdd: f64) -> Arc<TableCell> {
    let axis = Axis { start: -vdd, step: vdd, count: 4 };
    let table = |quantity: &str| Table {
        cell: name.to_string(),
        quantity: quantity.to_string(),
        vin: axis.clone(),
        vout: axis.clone(),
        values: (0..16).map(|index| index as f64 * 1e-6).collect(),
    };
    let tables = CellTables {
        cell: name.to_string(),
        corner: "tt".to_string(),
        vdd,
        temp: 25.0,
        extrapolated: false,
        current: table("i_out"),
        q_in: table("q_in"),
        q_out: table("q_out"),
    };
    TableCell::shared(&tables).unwrap()
}

fn project_cells(vdd: f64) -> impl Fn(&str) -> Option<Arc<TableCell>> {
    move |name: &str| ["drv_x1", "drv_x4", "rx_lvt"].contains(&name).then(|| table_cell(name, vdd))
}

struct Line {
    net: Net,
    network: Network,
    file: PathBuf,
    subcircuit: String,
}

fn line(text: &str, corner: &str, sections: usize, folder: &Path) -> Line {
    let net = net(text);
    let network = Network::ladder(&net, &per_length(corner), sections).unwrap();
    let subcircuit = anrc::line::subcircuit_name(&net);
    let file = folder.join(format!("{}.{corner}.sp", net.name));
    fs::write(&file, write::spice(&network, &subcircuit)).unwrap();
    Line { net, network, file, subcircuit }
}

fn render(line: &Line, state: State, corner: &Corner, slew_ps: f64) -> anyhow::Result<CaseText> {
    case::render(&Case { net: &line.net, network: &line.network, line: &line.file, subcircuit: &line.subcircuit, state, corner, slew_ps })
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("this must fail"))
}

fn parts_named<'a>(circuit: &'a Circuit, prefix: &'a str) -> Vec<(&'a str, Part<'a>, &'a str, &'a str)> {
    circuit.parts().filter(|part| part.0.starts_with(prefix)).collect()
}

fn source<'a>(circuit: &'a Circuit, name: &str) -> (&'a Wave, &'a str, &'a str) {
    match circuit.parts().find(|part| part.0 == name) {
        Some((_, Part::Source(wave), plus, minus)) => (wave, plus, minus),
        other => panic!("{name} is not a source: {other:?}"),
    }
}

fn cell<'a>(circuit: &'a Circuit, name: &str) -> (&'a str, &'a str, &'a str) {
    match circuit.parts().find(|part| part.0 == name) {
        Some((_, Part::Cell(model), input, output)) => (model.name.as_str(), input, output),
        other => panic!("{name} is not a cell: {other:?}"),
    }
}

#[test]
fn a_rendered_deck_reads_back_as_the_net_and_state_ask() {
    let folder = folder("read_back");
    let tt = Corner::named("tt").unwrap();
    let line = line(TWO_AGGRESSORS, "tt", 5, &folder);
    for state in State::BOTH {
        let rendered = render(&line, state, &tt, 100.0).unwrap();
        let path = folder.join(format!("case_{}.sp", state.label()));
        fs::write(&path, &rendered.text).unwrap();
        let CaseDeck { title, params, circuit } = deck::read(&path, &project_cells(tt.vdd)).unwrap();
        assert_eq!(title, format!("glitch deck_case victim held {}, 100 ps aggressor slew, corner tt", state.label()));
        assert_eq!(params.get("vdd"), Some(&1.8));

        // line subcircuit, flattened
        let inside = parts_named(&circuit, "xline.");
        let resistors: Vec<f64> = inside.iter().filter_map(|part| if let Part::Resistor(ohms) = part.1 { Some(ohms) } else { None }).collect();
        let capacitors: Vec<f64> = inside.iter().filter_map(|part| if let Part::Capacitor(farads) = part.1 { Some(farads) } else { None }).collect();
        assert_eq!(resistors.len(), line.network.resistors.len());
        assert_eq!(capacitors.len(), line.network.capacitors.len());
        assert_eq!(inside.len(), resistors.len() + capacitors.len());
        for (read, written) in resistors.iter().zip(&line.network.resistors) {
            assert!((read / written.ohms - 1.0).abs() < 1e-8, "{read} against {}", written.ohms);
        }
        let total: f64 = capacitors.iter().sum();
        let expected: f64 = line.network.capacitors.iter().map(|capacitor| capacitor.farads).sum();
        assert!((total / expected - 1.0).abs() < 1e-8, "{total} against {expected}");
        assert!(inside.iter().any(|part| part.2 == FAR_NODE || part.3 == FAR_NODE), "the line's victim end is not on {FAR_NODE}");
        assert!(inside.iter().any(|part| part.2 == "xline.victim_1"), "inner nodes keep the instance name");

        // supply and loads
        assert_eq!(source(&circuit, "vsupply"), (&Wave::Dc(1.8), "vdd", "0"));
        let loads = parts_named(&circuit, "cload_");
        assert_eq!(loads.len(), 3);
        assert!(loads.iter().all(|part| matches!(part.1, Part::Capacitor(farads) if farads == RECEIVER_LOAD_F) && part.3 == "0"));
        assert!(loads.iter().any(|part| part.2 == OUTPUT_NODE));

        // driver inputs
        let (victim, _, _) = source(&circuit, "vvictim");
        let quiet = if state == State::Low { 1.8 } else { 0.0 };
        assert_eq!(victim, &Wave::Dc(quiet));
        for aggressor in ["vaggr1", "vaggr2"] {
            let (wave, plus, minus) = source(&circuit, aggressor);
            assert_eq!((plus, minus), (format!("{}_in", &aggressor[1..]).as_str(), "0"));
            let Wave::Pwl(points) = wave else { panic!("{aggressor} is not a ramp") };
            let (first, last) = (points[0], points[points.len() - 1]);
            assert_eq!(first.1, quiet, "{aggressor} starts where the victim's input sits");
            assert_eq!(last.1, 1.8 - quiet, "{aggressor} ends at the other rail");
            assert_eq!(wave.at(LEAD_S), quiet);
            assert!((last.0 - LEAD_S - 100e-12 / 0.6).abs() < 1e-18, "edge ends at {}", last.0);
            assert_eq!(wave.shortest_edge().map(|edge| (edge / rendered.edge_s - 1.0).abs() < 1e-9), Some(true));
        }

        // cells
        assert_eq!(parts_named(&circuit, "xdrv_").len() + parts_named(&circuit, "xrx_").len(), 6);
        assert_eq!(cell(&circuit, "xdrv_victim"), ("drv_x1", "victim_in", "victim_near"));
        assert_eq!(cell(&circuit, "xdrv_aggr1"), ("drv_x4", "aggr1_in", "aggr1_near"));
        assert_eq!(cell(&circuit, "xdrv_aggr2"), ("drv_x1", "aggr2_in", "aggr2_near"));
        assert_eq!(cell(&circuit, "xrx_victim"), ("rx_lvt", FAR_NODE, OUTPUT_NODE));
        assert_eq!(cell(&circuit, "xrx_aggr1"), ("rx_lvt", "aggr1_far", "aggr1_out"));
    }
}

#[test]
fn stop_time_covers_five_constants_of_the_slowest_wire() {
    let folder = folder("stop");
    let tt = Corner::named("tt").unwrap();
    let line = line(TWO_AGGRESSORS, "tt", 1, &folder);
    let rendered = render(&line, State::Low, &tt, 100.0).unwrap();

    // one section, so each wire's capacitance sits at its ends
    let length: f64 = 300.0;
    let victim: f64 = (6000.0 + 0.8 * length) * ((20.0 + 45.0 + 30.0) * 1e-18 * length + 1.2e-15);
    let first = (1500.0 + 0.8 * length) * ((22.0 + 45.0 + 1.0) * 1e-18 * length + 1.2e-15);
    let second = (6000.0 + 0.8 * length) * ((21.0 + 30.0 + 1.0) * 1e-18 * length + 1.2e-15);
    let slowest = victim.max(first).max(second);
    assert_eq!(slowest, victim);
    assert!((rendered.slowest_elmore_s / slowest - 1.0).abs() < 1e-9, "{} against {slowest}", rendered.slowest_elmore_s);
    let edge = 100e-12 / 0.6;
    assert!((rendered.edge_s / edge - 1.0).abs() < 1e-12);
    assert!((rendered.stop_s / (LEAD_S + edge + 5.0 * slowest) - 1.0).abs() < 1e-9);
}

#[test]
fn the_step_limit_meets_its_two_picosecond_ceiling_at_a_120_ps_slew() {
    let folder = folder("step");
    let tt = Corner::named("tt").unwrap();
    let line = line(TWO_AGGRESSORS, "tt", 2, &folder);
    let below = render(&line, State::High, &tt, 119.0).unwrap();
    assert!((below.max_step_s / (119e-12 / 0.6 / 100.0) - 1.0).abs() < 1e-12);
    assert!(below.max_step_s < 2e-12);
    let above = render(&line, State::High, &tt, 121.0).unwrap();
    assert_eq!(above.max_step_s, 2e-12);
    let slow = render(&line, State::High, &tt, 500.0).unwrap();
    assert_eq!(slow.max_step_s, 2e-12);
}

#[test]
fn render_refuses_what_a_case_deck_cannot_carry() {
    let folder = folder("refusals");
    let tt = Corner::named("tt").unwrap();
    let good = line(TWO_AGGRESSORS, "tt", 2, &folder);

    for slew in [0.0, -5.0, f64::NAN, f64::INFINITY] {
        let message = error_text(render(&good, State::Low, &tt, slew));
        assert!(message.contains("slew"), "{message}");
    }

    let ss = Corner::named("ss").unwrap();
    let message = error_text(render(&good, State::Low, &ss, 100.0));
    assert!(message.contains("at tt"), "{message}");

    let spaced = folder.join("with space");
    fs::create_dir_all(&spaced).unwrap();
    for path in [spaced.join("line.sp"), folder.join("quote\"d.sp"), folder.join("single'd.sp")] {
        fs::copy(&good.file, &path).unwrap();
        let case = Case { net: &good.net, network: &good.network, line: &path, subcircuit: &good.subcircuit, state: State::Low, corner: &tt, slew_ps: 100.0 };
        let message = error_text(case::render(&case));
        assert!(message.contains("blank or a quote"), "{message}");
    }
    let absent = folder.join("absent.sp");
    let case = Case { net: &good.net, network: &good.network, line: &absent, subcircuit: &good.subcircuit, state: State::Low, corner: &tt, slew_ps: 100.0 };
    let message = error_text(case::render(&case));
    assert!(message.contains("cannot find") && message.contains("absent.sp"), "{message}");

    let kit_buffers = TWO_AGGRESSORS.replacen("driver = \"drv_x1\"", "driver = \"sky130_fd_sc_hd__buf_1\"", 1);
    let buffers = line(&kit_buffers, "tt", 2, &folder);
    let message = error_text(render(&buffers, State::Low, &tt, 100.0));
    assert!(message.contains("wire victim") && message.contains("sky130_fd_sc_hd__buf_1"), "{message}");
}

fn deck_error(text: &str, folder: &Path) -> String {
    error_text(deck::parse("case.sp", text, folder, &project_cells(1.8)))
}

const BASE: &str = "reader case
.param vdd=1.8
vsupply vdd 0 {vdd}
vin in 0 dc 0
r1 in out 1k
c1 out 0 1f
";

#[test]
fn every_card_outside_the_subset_is_named_with_its_file_and_line() {
    let folder = folder("cards");
    deck::parse("case.sp", BASE, &folder, &project_cells(1.8)).unwrap();
    let refused = [
        ("m1 out in 0 0 nmos w=1u l=0.15u", "m1"),
        ("l1 out 0 1n", "l1"),
        ("e1 out 0 in 0 2", "e1"),
        ("i1 out 0 1m", "i1"),
        ("d1 out 0 dmodel", "d1"),
        (".tran 1p 1n", ".tran"),
        (".lib /x/sky130.lib.spice tt", ".lib"),
        (".temp 25", ".temp"),
        (".control", ".control"),
        (".option seed=1", ".option"),
        (".options method=gear", ".options"),
        (".model dmodel d", ".model"),
        (".inc line.sp", ".inc"),
        (".subckt inline a b", ".subckt"),
        ("x1 in out vdd 0 nothere", "nothere"),
        ("r9 out 0 {vdd*2}", "{vdd*2}"),
        ("r9 out 0 {nothing}", "{nothing}"),
        ("r9 out 0 'vdd'", "'vdd'"),
        ("r9 out gnd 1k", "gnd"),
        ("r9 out 0 1k tc1=0.1", "r9"),
        ("c9 out 0 1f ic=0", "c9"),
        ("v9 out 0 dc 0 ac 1", "v9"),
        ("v9 out 0 sin(0 1 1g)", "v9"),
        ("v9 out 0", "v9"),
        ("x9 in out vdd 0 drv_x1 m=2", "x9"),
    ];
    for (card, word) in refused {
        let message = deck_error(&format!("{BASE}{card}\n"), &folder);
        assert!(message.contains("case.sp:7:"), "{card}: {message}");
        assert!(message.contains(word), "{card}: {message}");
    }
    let after_end = deck_error(&format!("{BASE}.end\nr9 out 0 1k\n"), &folder);
    assert!(after_end.contains("case.sp:8:") && after_end.contains(".end on line 7"), "{after_end}");
    let continued = deck_error(&format!("+ 1k\n{BASE}"), &folder);
    assert!(continued.contains("case.sp:2:"), "{continued}");
}

#[test]
fn an_included_file_holds_only_subcircuits_of_r_and_c() {
    let folder = folder("includes");
    let cases = [
        ("bad_element.sp", ".subckt part a b\nr1 a n 1k\nm1 n a 0 0 nmos\n.ends part\n", "bad_element.sp:3:", "m1"),
        ("top_param.sp", ".param x=1\n.subckt part a b\nr1 a b 1k\n.ends\n", "top_param.sp:1:", ".param"),
        ("unclosed.sp", "* part\n.subckt part a b\nr1 a b 1k\n", "unclosed.sp:2:", "no .ends"),
        ("wrong_ends.sp", ".subckt part a b\nr1 a b 1k\n.ends other\n", "wrong_ends.sp:3:", "other"),
        ("nested.sp", ".subckt part a b\n.subckt inner a b\n.ends\n.ends\n", "nested.sp:2:", "inner"),
        ("parameters.sp", ".subckt part a b params: w=1\nr1 a b 1k\n.ends\n", "parameters.sp:1:", "parameters"),
        ("twice.sp", ".subckt part a b\nr1 a b 1k\n.ends\n.subckt part a b\nr1 a b 2k\n.ends\n", "twice.sp:4:", "twice"),
        ("bad_value.sp", ".subckt part a b\nr1 a b 1k\nc1 b 0 {cc}\n.ends\n", "bad_value.sp:3:", "{cc}"),
    ];
    for (file, text, place, word) in cases {
        fs::write(folder.join(file), text).unwrap();
        let message = deck_error(&format!("{BASE}.include \"{file}\"\nx1 in out part\n"), &folder);
        assert!(message.contains(place) && message.contains(word), "{file}: {message}");
    }
    let missing = deck_error(&format!("{BASE}.include \"absent.sp\"\n"), &folder);
    assert!(missing.contains("case.sp:7:") && missing.contains("absent.sp"), "{missing}");

    fs::write(folder.join("part.sp"), ".subckt part a b\nr1 a b 1k\n.ends\n").unwrap();
    let ports = deck_error(&format!("{BASE}.include part.sp\nx1 in out vdd part\n"), &folder);
    assert!(ports.contains("case.sp:8:") && ports.contains("3 nodes"), "{ports}");
    let both = deck_error(&format!("{BASE}.include part.sp\n"), &folder.join("absent"));
    assert!(both.contains("cannot read"), "{both}");
}

#[test]
fn a_subcircuit_is_flattened_under_its_instance_name() {
    let folder = folder("flatten");
    fs::write(
        folder.join("part.sp"),
        "* two sections\n.subckt Part a b\nR1 a mid {rpart}\n+\nc1 mid 0\n+ 2f\nr2 mid b 1k\nc2 a b 0.5f\n.ends part\n",
    )
    .unwrap();
    let text = format!("{BASE}.PARAM rpart = 2.5k\n.include \"{}\"\nXL in far part\n.end\n", folder.join("part.sp").display());
    let read = deck::parse("case.sp", &text, &folder, &project_cells(1.8)).unwrap();
    let parts: Vec<(&str, Part, &str, &str)> = parts_named(&read.circuit, "xl.");
    let summary: Vec<String> = parts.iter().map(|part| format!("{} {:?} {} {}", part.0, part.1, part.2, part.3)).collect();
    assert_eq!(
        summary,
        [
            "xl.r1 Resistor(2500.0) in xl.mid",
            "xl.c1 Capacitor(2e-15) xl.mid 0",
            "xl.r2 Resistor(1000.0) xl.mid far",
            "xl.c2 Capacitor(5e-16) in far",
        ]
    );
}

#[test]
fn sources_take_dc_with_or_without_the_word_and_pwl_with_commas() {
    let folder = folder("sources");
    let text = "sources
.param vdd=1.8 half={vdd}
V1 a 0 DC 1.2
v2 b 0 -0.5
v3 c 0 PWL(0,0 100p,{half}
+ 2.5e-10 , 0.9)
v4 d 0 pwl (0 0 1n 1)
r1 a b 1k
r2 c d 1k
r3 a c 1k
";
    let read = deck::parse("case.sp", text, &folder, &project_cells(1.8)).unwrap();
    assert_eq!(read.params.get("half"), Some(&1.8));
    assert_eq!(source(&read.circuit, "v1").0, &Wave::Dc(1.2));
    assert_eq!(source(&read.circuit, "v2").0, &Wave::Dc(-0.5));
    assert_eq!(source(&read.circuit, "v3").0, &Wave::Pwl(vec![(0.0, 0.0), (100e-12, 1.8), (2.5e-10, 0.9)]));
    assert_eq!(source(&read.circuit, "v4").0, &Wave::Pwl(vec![(0.0, 0.0), (1e-9, 1.0)]));

    for (card, word) in [
        ("v9 e 0 pwl(0 0 1n)", "3 values"),
        ("v9 e 0 pwl()", "0 values"),
        ("v9 e 0 pwl(0 0 1n 1", "parentheses"),
        ("v9 e 0 pwl 0 0 1n 1", "parentheses"),
        ("v9 e 0 pwl(0 0 1n 1) r=0", "parentheses"),
        ("v9 e 0 dc", "one DC value"),
    ] {
        let message = deck_error(&format!("{BASE}{card}\n"), &folder);
        assert!(message.contains("case.sp:7:") && message.contains(word), "{card}: {message}");
    }
}

#[test]
fn pwl_times_that_do_not_increase_fail() {
    let folder = folder("pwl_order");
    for wave in ["pwl(0 0 2n 1 1n 0)", "pwl(0 0 1n 1 1n 0)"] {
        let message = deck_error(&format!("{BASE}v9 e 0 {wave}\nr9 e 0 1k\n"), &folder);
        assert!(message.contains("v9") && message.contains("do not increase"), "{wave}: {message}");
    }
    deck::parse("case.sp", &format!("{BASE}v9 e 0 pwl(0 0 1n 1 1.001n 0)\nr9 e 0 1k\n"), &folder, &project_cells(1.8)).unwrap();
}

#[test]
fn params_are_defined_once_and_before_use() {
    let folder = folder("params");
    for (card, word) in [
        (".param vdd=1.6", "twice"),
        (".param x={y} y=1", "{y}"),
        (".param 2x=1", "2x"),
        (".param x", "name=value"),
        (".param", "sets nothing"),
        (".param x=1.2.3", "1.2.3"),
    ] {
        let message = deck_error(&format!("{BASE}{card}\n"), &folder);
        assert!(message.contains("case.sp:7:") && message.contains(word), "{card}: {message}");
    }
}

#[test]
fn numbers_take_spice_scale_suffixes_and_units() {
    let cases = [
        ("1.8", 1.8),
        ("-0.5", -0.5),
        ("+2", 2.0),
        (".5u", 0.5e-6),
        ("5.", 5.0),
        ("10f", 10e-15),
        ("10fF", 10e-15),
        ("100ps", 100e-12),
        ("1.8v", 1.8),
        ("3Meg", 3e6),
        ("3megohm", 3e6),
        ("1M", 1e-3),
        ("1mV", 1e-3),
        ("2k", 2e3),
        ("2.5e3ohm", 2.5e3),
        ("1e-3k", 1.0),
        ("1E+2", 100.0),
        ("4n", 4e-9),
        ("1.5g", 1.5e9),
        ("2t", 2e12),
        ("7u", 7e-6),
        ("1x", 1.0),
    ];
    for (word, expected) in cases {
        let value = deck::number(word).unwrap_or_else(|error| panic!("{word}: {error:#}"));
        assert!((value - expected).abs() <= 1e-12 * expected.abs(), "{word} read as {value}, not {expected}");
    }
}

#[test]
fn garbled_numbers_fail() {
    for word in ["", "abc", "k1", "1.2.3", "1e", "1e+", "1..2", "1.8v2", "nan", "inf", "-", ".", "1mil", "1a", "1aF", "1e999", "1_000", "1,5"] {
        assert!(deck::number(word).is_err(), "{word:?} was read as {:?}", deck::number(word).ok());
    }
    let folder = folder("numbers");
    let message = deck_error(&format!("{BASE}r9 out 0 1k5\n"), &folder);
    assert!(message.contains("case.sp:7:") && message.contains("1k5"), "{message}");
}

fn cell_deck(supply: &str) -> String {
    format!("cells\nvsupply vdd 0 {supply}\nvin in 0 0\nxd in out vdd 0 drv_x1\ncl out 0 1f\n")
}

#[test]
fn a_project_cell_needs_its_tables_supply_within_a_microvolt() {
    let folder = folder("supply");
    let cells = project_cells(1.8);
    for inside in ["1.8", "1.8000009", "1.7999991"] {
        deck::parse("case.sp", &cell_deck(inside), &folder, &cells).unwrap_or_else(|error| panic!("{inside}: {error:#}"));
    }
    for outside in ["1.8000011", "1.7999989", "1.6"] {
        let message = error_text(deck::parse("case.sp", &cell_deck(outside), &folder, &cells));
        assert!(message.contains("case.sp:4:") && message.contains("xd") && message.contains("vdd"), "{outside}: {message}");
    }

    let tables_at_ss = error_text(deck::parse("case.sp", &cell_deck("1.8"), &folder, &project_cells(1.6)));
    assert!(tables_at_ss.contains("instance xd") && tables_at_ss.contains("1.6 V"), "{tables_at_ss}");

    let unheld = "cells\nvsupply vdd 0 1.8\nvin in 0 0\nxd in out vdd2 0 drv_x1\ncl out 0 1f\n";
    let message = error_text(deck::parse("case.sp", unheld, &folder, &cells));
    assert!(message.contains("instance xd") && message.contains("vdd2"), "{message}");

    let reversed = "cells\nvsupply 0 vdd -1.8\nvin in 0 0\nxd in out vdd 0 drv_x1\ncl out 0 1f\n";
    let message = error_text(deck::parse("case.sp", reversed, &folder, &cells));
    assert!(message.contains("instance xd"), "{message}");

    let stacked = "cells\nvbase base 0 0.9\nvsupply vdd base 0.9\nvin in 0 0\nxd in out vdd 0 drv_x1\ncl out 0 1f\n";
    let message = error_text(deck::parse("case.sp", stacked, &folder, &cells));
    assert!(message.contains("instance xd"), "{message}");

    let floating_vss = "cells\nvsupply vdd 0 1.8\nvin in 0 0\nxd in out vdd vss drv_x1\ncl out 0 1f\n";
    let message = error_text(deck::parse("case.sp", floating_vss, &folder, &cells));
    assert!(message.contains("case.sp:4:") && message.contains("vss"), "{message}");

    let three_ports = "cells\nvsupply vdd 0 1.8\nvin in 0 0\nxd in out vdd drv_x1\ncl out 0 1f\n";
    let message = error_text(deck::parse("case.sp", three_ports, &folder, &cells));
    assert!(message.contains("case.sp:4:") && message.contains("3 nodes"), "{message}");
}

#[test]
fn run_deck_wraps_the_case_lines_unchanged() {
    let case = "glitch title\n.param vdd=1.8\nvsupply vdd 0 {vdd}\n\n.end\n";
    let netlist = PathBuf::from("/opt/cells/drv_x1.sp");
    let text = case::run_deck(case, "* tt\n.temp 25\n.param vdd=1.8\n", &[&netlist], ".control\ntran 1p 10p\n.endc").unwrap();
    assert_eq!(
        text,
        "glitch title\n* tt\n.temp 25\n.param vdd=1.8\n.include \"/opt/cells/drv_x1.sp\"\n.param vdd=1.8\nvsupply vdd 0 {vdd}\n\n.control\ntran 1p 10p\n.endc\n.end\n"
    );

    let no_end = error_text(case::run_deck("t\nr1 a 0 1k\n", "", &[], ""));
    assert!(no_end.contains(".end"), "{no_end}");
    let control_end = error_text(case::run_deck(case, "", &[], ".control\n.endc\n.end\n"));
    assert!(control_end.contains(".end"), "{control_end}");
    let other_supply = error_text(case::run_deck(case, ".param vdd=1.6\n", &[], ""));
    assert!(other_supply.contains("1.6") && other_supply.contains("1.8"), "{other_supply}");
    let relative = error_text(case::run_deck(case, "", &[Path::new("cells/drv_x1.sp")], ""));
    assert!(relative.contains("absolute"), "{relative}");
}

#[test]
fn ngspice_runs_the_rendered_deck_in_both_states() {
    let kit = kit();
    let folder = folder("ngspice");
    let line = line(TWO_AGGRESSORS, "tt", 4, &folder);
    let tt = Corner::named("tt").unwrap();
    let header = anrc::paths::spice::header(&kit, &tt);
    let cells = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
    let mut netlists: Vec<PathBuf> = fs::read_dir(&cells).unwrap().map(|entry| entry.unwrap().path()).filter(|path| path.extension().is_some_and(|ext| ext == "sp")).collect();
    netlists.sort();
    let netlists: Vec<&Path> = netlists.iter().map(PathBuf::as_path).collect();

    for state in State::BOTH {
        let rendered = render(&line, state, &tt, 100.0).unwrap();
        let control = format!(
            ".control\nset num_threads=1\ntran 1p {stop:e} 0 {step:e}\nmeas tran far_quiet find v(vfar) at=50p\nmeas tran output_quiet find v(rxout) at=50p\n\
             meas tran far_max max v(vfar)\nmeas tran far_min min v(vfar)\nmeas tran far_end find v(vfar) at={end:e}\n.endc",
            stop = rendered.stop_s,
            step = rendered.max_step_s,
            end = rendered.stop_s - 1e-12
        );
        let text = case::run_deck(&rendered.text, &header, &netlists, &control).unwrap();
        let deck_file = folder.join(format!("run_{}.sp", state.label()));
        fs::write(&deck_file, &text).unwrap();
        let (status, printed, log) = cache::run_logged("ngspice", Command::new("ngspice").arg("-b").arg(&deck_file), &folder).unwrap();
        assert!(status.success(), "ngspice failed on {}, see {}", deck_file.display(), log.display());
        assert_eq!(anrc::ngspice::complaint(&printed), None, "see {}", log.display());
        let value = |name: &str| anrc::ngspice::measure(&printed, name).unwrap();
        let (far, output) = (value("far_quiet"), value("output_quiet"));
        let (far_expected, output_expected) = if state == State::Low { (0.0, 1.8) } else { (1.8, 0.0) };
        assert!((far - far_expected).abs() < 0.05, "{}: v(vfar) {far} V before the edge", state.label());

        // the aggressors push the victim toward the other rail, and it is back by the stop time
        let glitch = if state == State::Low { value("far_max") - far } else { far - value("far_min") };
        assert!(glitch > 0.05, "{}: the victim moves {glitch} V toward the other rail", state.label());
        let settled = (value("far_end") - far).abs();
        assert!(settled < 0.02 * glitch, "{}: the victim is {settled} V off its level at the stop time", state.label());
        assert!((output - output_expected).abs() < 0.05, "{}: v(rxout) {output} V before the edge", state.label());
    }
}
