use anrc::corner::{Variant, CORNERS};
use anrc::field::section::SectionInput;
use anrc::field::{self, fit, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::rcx::def::{net_names, write};
use anrc::rcx::reference::{per_length, rules_widths, worst_signed};
use anrc::rcx::{self, spef};
use anrc::sample::{snap, Geometry};
use anrc::stack::lef::{parse_grid, read_grid, Direction};
use anrc::stack::Stack;
use std::path::Path;

const SHIELDED_SPEF: &str = "tests/fixtures/rcx/shielded_tt.spef";

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")
}

fn nominal_lef(kit: &Kit) -> std::path::PathBuf {
    rcx::tech_lef(kit, &CORNERS[0])
}

/// The (x, y) of a net's first ROUTED point in a DEF.
fn start(def: &str, net: &str) -> (i64, i64) {
    let block = def.split(&format!("- {net} ( PIN {net} )")).nth(1).unwrap_or_else(|| panic!("no net {net}"));
    let routed = block.split("ROUTED").nth(1).unwrap();
    let numbers: Vec<i64> = routed.split(['(', ')']).nth(1).unwrap().split_whitespace().map(|word| word.parse().unwrap()).collect();
    (numbers[0], numbers[1])
}

#[test]
fn pair_centrelines_lie_one_pitch_apart_in_database_units() {
    let kit = kit();
    let stack = Stack::read(&kit, Variant::Nominal).unwrap();
    let grid = read_grid(&nominal_lef(&kit)).unwrap();
    assert_eq!(grid.database_units, 1000);
    assert_eq!(grid.directions["met1"], Direction::Horizontal);
    assert_eq!(grid.directions["met2"], Direction::Vertical);

    let met1 = Geometry::pair("met1", 0.14, 0.28);
    let met2 = Geometry::pair("met2", 0.14, 0.28);
    let def = write(&[met1.clone(), met2.clone()], &[100.0], &stack.layers, &grid).unwrap();
    let [first, second] = [0, 1].map(|line| start(&def, &net_names(&met1, 100.0)[line]));
    assert_eq!((second.0 - first.0, second.1 - first.1), (0, 420), "{first:?} {second:?}");
    let [first, second] = [0, 1].map(|line| start(&def, &net_names(&met2, 100.0)[line]));
    assert_eq!((second.0 - first.0, second.1 - first.1), (420, 0), "{first:?} {second:?}");
    assert!(!def.contains("NONDEFAULTRULES"), "minimum widths need no rule");
}

#[test]
fn a_wider_line_takes_a_rule_that_names_every_layer() {
    let kit = kit();
    let stack = Stack::read(&kit, Variant::Nominal).unwrap();
    let grid = read_grid(&nominal_lef(&kit)).unwrap();
    let def = write(&[Geometry::single("met3", 0.6)], &[100.0], &stack.layers, &grid).unwrap();
    let rules = def.split("NONDEFAULTRULES 1 ;").nth(1).unwrap().split("END NONDEFAULTRULES").next().unwrap();
    assert!(rules.contains("+ LAYER met3 WIDTH 600 SPACING 300"), "{rules}");
    for layer in ["li1", "met1", "met2", "met4", "met5"] {
        assert!(rules.contains(&format!("+ LAYER {layer} WIDTH")), "{layer} missing from {rules}");
    }
    assert!(def.contains("+ NONDEFAULTRULE met3_w600"), "{def}");
}

#[test]
fn a_width_off_the_database_grid_fails() {
    let kit = kit();
    let stack = Stack::read(&kit, Variant::Nominal).unwrap();
    let grid = read_grid(&nominal_lef(&kit)).unwrap();
    let error = write(&[Geometry::single("met1", 0.1405)], &[100.0], &stack.layers, &grid).unwrap_err().to_string();
    assert!(error.contains("0.1405") && error.contains("grid"), "{error}");
}

#[test]
fn a_lef_without_database_units_fails() {
    let error = parse_grid("units.tlef", "LAYER met1\n  DIRECTION HORIZONTAL ;\nEND met1\n").unwrap_err().to_string();
    assert!(error.contains("units.tlef") && error.contains("DATABASE MICRONS"), "{error}");
    let error = parse_grid("units.tlef", "UNITS\n  DATABASE MICRONS 1e3 ;\nEND UNITS\n").unwrap_err().to_string();
    assert!(error.contains("units.tlef:2"), "{error}");
}

#[test]
fn rules_hold_one_width_per_layer() {
    let kit = kit();
    let path = rcx::rules_file(&kit, &CORNERS[0]);
    let text = std::fs::read_to_string(&path).unwrap();
    let widths = rules_widths("nom.calibre", &text).unwrap();
    for (layer, width) in [("li1", 0.17), ("met1", 0.14), ("met2", 0.14), ("met3", 0.3), ("met4", 0.3), ("met5", 1.6)] {
        assert_eq!(widths[layer], vec![width], "{layer}");
    }

    let error = rules_widths("cut.calibre", &text[..text.find("Metal 6 OVER").unwrap()]).unwrap_err().to_string();
    assert!(error.contains("cut.calibre") && error.contains("met5"), "{error}");
    let garbled = text.replacen("Metal 2 OVER\nWIDTH Table 1 entries:  0.14", "Metal 2 OVER\nWIDTH Table 1 entries:  0.1x4", 1);
    assert_ne!(garbled, text);
    let error = rules_widths("garbled.calibre", &garbled).unwrap_err().to_string();
    assert!(error.contains("garbled.calibre:") && error.contains("met1") && error.contains("0.1x4"), "{error}");
}

#[test]
fn worst_signed_error_in_both_orders() {
    assert_eq!(worst_signed(&[3.0, -5.0, 4.0]), Some(-5.0));
    assert_eq!(worst_signed(&[4.0, -5.0, 3.0]), Some(-5.0));
    assert_eq!(worst_signed(&[-3.0, 5.0, -4.0]), Some(5.0));
    assert_eq!(worst_signed(&[-4.0, 5.0, -3.0]), Some(5.0));
    assert_eq!(worst_signed(&[]), None);
    assert_eq!(worst_signed(&[1.0, f64::NAN]), None);
}

#[test]
fn per_length_values_from_the_fixture() {
    let spef = spef::read(Path::new(SHIELDED_SPEF)).unwrap();
    let met1 = Geometry::three("met1", 0.14, 0.14);
    let (cg, cc) = per_length(&met1, [100.0, 200.0], [&spef, &spef]).unwrap();
    // twice the per-side entry of "Metal 2 OVER 0" at distance 0.14 in the nominal rules, 9.52417e-06 pF/um
    assert!((cg - 19.048).abs() < 0.01, "Cg {cg}");
    assert!(cc.unwrap() > 0.0);

    let error = format!("{:#}", per_length(&Geometry::three("met1", 0.14, 0.28), [100.0, 200.0], [&spef, &spef]).unwrap_err());
    assert!(error.contains("met1_lines3_w140_s280_l100_b") && error.contains("shielded_tt.spef"), "{error}");
    let error = format!("{:#}", per_length(&met1, [200.0, 100.0], [&spef, &spef]).unwrap_err());
    assert!(error.contains("the second longer"), "{error}");
}

#[test]
fn shielded_centre_line_lies_within_fifteen_percent_of_the_rules() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let spef = spef::read(Path::new(SHIELDED_SPEF)).unwrap();
    let mut misses = Vec::new();
    for layer in &stack.layers {
        let geometry = Geometry::three(&layer.name, snap(layer.min_width), snap(layer.min_spacing));
        let (rules_cg, _) = per_length(&geometry, [100.0, 200.0], [&spef, &spef]).unwrap();
        let section = SectionInput::from_geometry(&geometry).build(&geometry.label(), &stack).unwrap();
        let cg = field::capacitance(&section, &stack, &Options::default()).unwrap().ground[1];
        let error = (cg - rules_cg) / rules_cg;
        if error.abs() > 0.15 {
            misses.push(format!("{}: anrc {cg:.2}, rules {rules_cg:.2} aF/um ({:+.1}%)", geometry.label(), 100.0 * error));
        }
    }
    assert!(misses.is_empty(), "{misses:?}");
}

#[test]
fn a_def_that_openroad_cannot_read_fails() {
    let kit = kit();
    let error = format!("{:#}", rcx::extract(&kit, &CORNERS[0], "VERSION 5.8 ;\nDESIGN broken ;\nUNITS DISTANCE MICRONS 1000 ;\nNETS 1 ;\n- a ( PIN a\n").unwrap_err());
    assert!(error.contains("openroad") && error.contains("openroad.log"), "{error}");
}

#[test]
fn a_def_with_no_wires_writes_no_spef_and_fails() {
    let kit = kit();
    let def = "VERSION 5.8 ;\nDESIGN empty ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 1000 1000 ) ;\nCOMPONENTS 0 ;\nEND COMPONENTS\nEND DESIGN\n";
    let error = format!("{:#}", rcx::extract(&kit, &CORNERS[0], def).unwrap_err());
    assert!(error.contains("openroad"), "{error}");
}
