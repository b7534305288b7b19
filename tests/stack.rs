use anrc::corner::Variant;
use anrc::field::{self, fit, section::SectionInput, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::sample::{snap, Sample, SAMPLE_PATH};
use anrc::stack::{tech, Stack, LAYER_NAMES};
use std::path::Path;

const EPSILON_0: f64 = 8.854_187_812_8;
const SMALL_TECH: &str = "tests/cases/stack/small.tech";
const SMALL_LEF: &str = "tests/cases/stack/small.tlef";

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    ((value - expected) / expected).abs() <= tolerance
}

fn band_eps(stack: &Stack, name: &str) -> f64 {
    stack.bands.iter().find(|band| band.name == name).unwrap_or_else(|| panic!("no band {name}")).eps_vertical
}

fn read_error(tech_path: &str, lef_path: &str, variant: Variant) -> String {
    let error = Stack::from_files("small", Path::new(tech_path), Path::new(lef_path), variant).unwrap_err();
    format!("{error:#}")
}

#[test]
fn met1_bands_match_the_hand_formula() {
    // nominal block of sky130A.tech
    let (li1_bottom, li1_thickness) = (0.9361, 0.10);
    let (met1_bottom, met1_thickness) = (1.3761, 0.36);
    let met2_bottom = 2.0061;
    let (li1_area, met1_area, met2_area) = (36.99, 25.78, 17.5);
    let (met1_over_li1, met2_over_met1) = (114.20, 133.86);

    let li1_gap = met1_bottom - li1_bottom - li1_thickness;
    let met1_gap = met2_bottom - met1_bottom - met1_thickness;
    let substrate_eps = li1_area * li1_bottom / EPSILON_0;
    let li1_met1_eps = met1_over_li1 * li1_gap / EPSILON_0;
    let met1_met2_eps = met2_over_met1 * met1_gap / EPSILON_0;

    // each layer's own band closes the series below the next layer to that layer's area capacitance
    let li1_eps = li1_thickness / (EPSILON_0 / met1_area - li1_bottom / substrate_eps - li1_gap / li1_met1_eps);
    let below_met1 = li1_bottom / substrate_eps + li1_thickness / li1_eps + li1_gap / li1_met1_eps;
    let met1_eps = met1_thickness / (EPSILON_0 / met2_area - below_met1 - met1_gap / met1_met2_eps);

    for (name, value, expected) in [("substrate-li1", substrate_eps, 3.91), ("li1-met1", li1_met1_eps, 4.39), ("met1", met1_eps, 3.74)] {
        assert!(close(value, expected, 5e-3), "{name}: hand formula gives {value}, expected {expected}");
    }

    let stack = Stack::read(&kit(), Variant::Nominal).unwrap();
    for (name, value) in [("substrate-li1", substrate_eps), ("li1", li1_eps), ("li1-met1", li1_met1_eps), ("met1", met1_eps)] {
        let eps = band_eps(&stack, name);
        assert!(close(eps, value, 1e-9), "{name}: stack gives {eps}, hand formula {value}");
    }
}

#[test]
fn lateral_fit_point_is_not_in_the_sample() {
    let stack = Stack::read(&kit(), Variant::Nominal).unwrap();
    let sample = Sample::load(Path::new(SAMPLE_PATH)).unwrap();
    for name in LAYER_NAMES {
        let layer = stack.layer(name).unwrap();
        let pair = fit::fit_geometry(&stack, name).unwrap();
        let spacing = pair.spacing.expect("the fit uses a pair");
        assert!((spacing - 1.5 * layer.min_spacing).abs() <= 0.0025 + 1e-12, "{name}: fit spacing {spacing}");
        assert!((spacing / 0.005 - (spacing / 0.005).round()).abs() < 1e-6, "{name}: fit spacing {spacing} is off the grid");
        assert_eq!(spacing, snap(1.5 * layer.min_spacing));

        for geometry in sample.sections(name, layer.min_width, layer.min_spacing) {
            let same_width = (geometry.width - pair.width).abs() < 1e-6;
            let same_spacing = geometry.spacing.is_some_and(|sample_spacing| (sample_spacing - spacing).abs() < 1e-6);
            assert!(!(same_width && same_spacing), "{name}: fit pair {} is in the sample", pair.label());
        }
    }
}

#[test]
fn small_tech_file_reads() {
    let stack = Stack::from_files("small", Path::new(SMALL_TECH), Path::new(SMALL_LEF), Variant::Nominal).unwrap();
    assert_eq!(stack.layers.len(), LAYER_NAMES.len());
    assert!(close(band_eps(&stack, "met1"), 3.74, 5e-3));
}

#[test]
fn garbled_tech_file_names_the_value() {
    let error = read_error("tests/cases/stack/garbled.tech", SMALL_LEF, Variant::Nominal);
    assert!(error.contains("garbled.tech:13") && error.contains("height") && error.contains("thick"), "{error}");
}

#[test]
fn missing_height_names_the_layer() {
    let error = read_error("tests/cases/stack/no_met3_height.tech", SMALL_LEF, Variant::Nominal);
    assert!(error.contains("met3") && error.contains("allm3") && error.contains("height"), "{error}");
}

#[test]
fn missing_variant_is_named() {
    let text = std::fs::read_to_string(SMALL_TECH).unwrap().replace("(),(hrhc),(lrlc)", "(),(hrhc)");
    let error = tech::parse_extract("two_variants.tech", &text, "ngspice", Variant::Lrlc).unwrap_err().to_string();
    assert!(error.contains("two_variants.tech") && error.contains("(lrlc)"), "{error}");
    assert!(tech::parse_extract("two_variants.tech", &text, "ngspice", Variant::Hrhc).is_ok());
}

#[test]
fn missing_style_is_named() {
    let text = std::fs::read_to_string(SMALL_TECH).unwrap();
    let error = tech::parse_extract("small.tech", &text, "nostyle", Variant::Nominal).unwrap_err().to_string();
    assert!(error.contains("nostyle"), "{error}");
}

#[test]
fn wrong_kit_name_is_named() {
    let pdk_root = std::env::var_os("PDK_ROOT").expect("this test needs PDK_ROOT");
    let error = Kit::at(Path::new(&pdk_root), "nokit").unwrap_err().to_string();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn lef_missing_a_layer_is_named() {
    let error = read_error(SMALL_TECH, "tests/cases/stack/no_met2.tlef", Variant::Nominal);
    assert!(error.contains("no_met2.tlef") && error.contains("met2"), "{error}");
}

#[test]
fn fitted_stack_reproduces_the_sidewall() {
    let stack = fit::fitted(&kit()).unwrap();
    assert!(stack.lateral_fitted);
    for band in &stack.bands {
        for eps in [band.eps_vertical, band.eps_lateral] {
            assert!((1.0..=10.0).contains(&eps), "band {}: {eps}", band.name);
        }
    }

    let fitted: Vec<&str> = LAYER_NAMES.into_iter().filter(|name| !stack.unfitted.iter().any(|(layer, _)| layer == name)).collect();
    let results: Vec<(String, f64, f64)> = fitted
        .iter()
        .map(|name| {
            let pair = fit::fit_geometry(&stack, name).unwrap();
            let target = stack.layer(name).unwrap().sidewall_coupling(pair.spacing.unwrap());
            let section = SectionInput::from_geometry(&pair).build(&pair.label(), &stack).unwrap();
            let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();
            (pair.label(), matrix.coupling[0][1], target)
        })
        .collect();
    for (label, coupling, target) in results {
        assert!(close(coupling, target, 1e-5), "{label}: Cc {coupling} aF/um, sidewall {target}");
    }
}

#[test]
fn overlap_predictions_lie_near_the_tech_file() {
    let stack = Stack::read(&kit(), Variant::Nominal).unwrap();
    let predictions = stack.overlap_predictions();
    assert!(predictions.iter().any(|overlap| overlap.upper == "met5" && overlap.lower == "met1"));
    for overlap in predictions {
        let error = (overlap.predicted - overlap.tech_file) / overlap.tech_file;
        assert!(error.abs() <= 0.075, "{} over {}: predicted {}, tech file {}", overlap.upper, overlap.lower, overlap.predicted, overlap.tech_file);
    }
}

#[test]
fn layers_without_a_root_take_the_nearer_bound_and_are_not_refused() {
    let stack = Stack::read(&kit(), Variant::Nominal).unwrap();

    // a sidewall rule far above and far below what any permittivity from 1 to 10 gives
    for (scale, bound) in [(20.0, 10.0), (0.05, 1.0)] {
        let mut changed = stack.clone();
        let layer = changed.layers.iter_mut().find(|layer| layer.name == "met1").unwrap();
        layer.sidewall_cap *= scale;
        match fit::fit_layer(&changed, "met1").unwrap() {
            fit::Fit::NoRoot(value, reason) => {
                assert_eq!(value, bound);
                assert!(reason.contains("no lateral permittivity") && reason.contains(&format!("takes {bound}")) && reason.contains("residual"), "{reason}");
            }
            fit::Fit::Root(eps) => panic!("met1 with {scale} times its sidewall rule fits at {eps}"),
        }
    }
}

#[test]
fn perimeter_rule_is_read_for_every_variant() {
    let kit = kit();
    for (variant, expected) in [(Variant::Nominal, 40.57), (Variant::Hrhc, 49.59), (Variant::Lrlc, 34.41)] {
        let layers = Stack::read_layers(&kit, variant).unwrap();
        let met1 = layers.iter().find(|layer| layer.name == "met1").unwrap();
        assert_eq!(met1.perimeter_cap, expected, "{variant:?}");
    }
}

#[test]
fn missing_perimeter_names_the_layer() {
    let text = std::fs::read_to_string(SMALL_TECH).unwrap().replace(" defaultperimeter allm4 metal4 36.68\n", "");
    let folder = std::env::temp_dir().join(format!("anrc-perimeter-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("no_met4_perimeter.tech");
    std::fs::write(&path, text).unwrap();
    let error = read_error(path.to_str().unwrap(), SMALL_LEF, Variant::Nominal);
    assert!(error.contains("met4") && error.contains("defaultperimeter") && error.contains("no_met4_perimeter.tech"), "{error}");
    let _ = std::fs::remove_dir_all(&folder);
}
