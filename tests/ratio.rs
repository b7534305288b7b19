use anrc::corner::Variant;
use anrc::field::section::{Entry, Section, SectionInput};
use anrc::field::{self, fit, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::sample::Geometry;
use anrc::stack::ratio::Ratios;
use anrc::stack::Stack;

/// sidewall, offset, areacap and perimeter of one layer in one variant, as the tech file gives them.
#[derive(Clone, Copy)]
struct Rules {
    sidewall: f64,
    offset: f64,
    area: f64,
    perimeter: f64,
}

const fn rules(sidewall: f64, offset: f64, area: f64, perimeter: f64) -> Rules {
    Rules { sidewall, offset, area, perimeter }
}

/// (layer, minimum width and spacing, nominal, (hrhc), (lrlc)) from the extract style ngspice of sky130A.tech
const LAYERS: [(&str, f64, Rules, Rules, Rules); 6] = [
    ("li1", 0.17, rules(25.5, 0.14, 36.99, 40.70), rules(28.7, 0.17, 49.7, 47.02), rules(26.7, 0.17, 29.3, 35.69)),
    ("met1", 0.14, rules(44.0, 0.25, 25.78, 40.57), rules(37.6, 0.14, 35.7, 49.59), rules(35.6, 0.14, 20.2, 34.41)),
    ("met2", 0.14, rules(50.0, 0.3, 17.5, 37.76), rules(40.2, 0.14, 23.5, 46.03), rules(37.61, 0.14, 14.0, 32.60)),
    ("met3", 0.30, rules(74.0, 0.40, 12.37, 40.99), rules(60.6, 0.30, 16.3, 47.38), rules(52.0, 0.30, 10.2, 36.05)),
    ("met4", 0.30, rules(94.0, 0.57, 8.42, 36.68), rules(65.4, 0.30, 10.7, 42.40), rules(53.7, 0.30, 7.28, 32.39)),
    ("met5", 1.60, rules(155.0, 0.5, 6.32, 38.85), rules(118.7, 1.6, 7.76, 44.91), rules(81.5, 1.6, 5.56, 34.65)),
];

const TOLERANCE: f64 = 1e-6;

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")
}

fn section(stack: &Stack, geometry: &Geometry) -> Section {
    SectionInput::from_geometry(geometry).build(&geometry.label(), stack).unwrap()
}

fn hand_coupling(nominal: Rules, corner: Rules, spacing: f64) -> f64 {
    (corner.sidewall / (spacing + corner.offset)) / (nominal.sidewall / (spacing + nominal.offset))
}

fn hand_ground(nominal: Rules, corner: Rules, width: f64, nominal_cg: f64) -> f64 {
    corner.area * width + (nominal_cg - nominal.area * width) * corner.perimeter / nominal.perimeter
}

#[test]
fn coupling_ratios_match_the_tech_file_by_hand() {
    let kit = kit();
    for (variant, other) in [(Variant::Hrhc, Variant::Lrlc), (Variant::Lrlc, Variant::Hrhc)] {
        let ratios = Ratios::read(&kit, variant).unwrap();
        for (layer, minimum, nominal, hrhc, lrlc) in LAYERS {
            let pick = |variant: Variant| if variant == Variant::Hrhc { hrhc } else { lrlc };
            let value = ratios.coupling(layer, minimum).unwrap();
            let hand = hand_coupling(nominal, pick(variant), minimum);
            assert!((value - hand).abs() <= TOLERANCE, "{layer} {variant:?}: {value} against {hand} by hand");
            let wrong = hand_coupling(nominal, pick(other), minimum);
            assert!((value - wrong).abs() > TOLERANCE, "{layer} {variant:?}: {value} also fits the {other:?} numbers {wrong}");
        }
    }

    // the figures quoted for met1 at minimum spacing
    let met1 = |variant| Ratios::read(&kit, variant).unwrap().coupling("met1", 0.14).unwrap();
    assert!((met1(Variant::Hrhc) - 1.190).abs() < 5e-4 && (met1(Variant::Lrlc) - 1.127).abs() < 5e-4);
}

#[test]
fn single_line_ground_matches_the_tech_file_by_hand() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let corners = [Ratios::read(&kit, Variant::Hrhc).unwrap(), Ratios::read(&kit, Variant::Lrlc).unwrap()];
    for (layer, minimum, nominal, hrhc, lrlc) in LAYERS {
        let single = section(&stack, &Geometry::single(layer, minimum));
        let matrix = field::capacitance(&single, &stack, &Options::default()).unwrap();
        let cg = matrix.ground[0];
        for (ratios, right, wrong) in [(&corners[0], hrhc, lrlc), (&corners[1], lrlc, hrhc)] {
            let scaled = ratios.scale(&single, &matrix).unwrap();
            let hand = hand_ground(nominal, right, minimum, cg);
            let relative = |value: f64| ((scaled.ground[0] - value) / value).abs();
            assert!(relative(hand) <= TOLERANCE, "{layer} {:?}: Cg {} against {hand} by hand", ratios.variant, scaled.ground[0]);
            assert!(relative(hand_ground(nominal, wrong, minimum, cg)) > TOLERANCE, "{layer} {:?}: Cg also fits the other variant", ratios.variant);
            assert!(((scaled.total[0] - scaled.ground[0]) / scaled.total[0]).abs() <= TOLERANCE, "{layer}: a single line's Ct is its Cg");
        }
    }
}

#[test]
fn pair_terms_scale_and_total_is_their_sum() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let pair = section(&stack, &Geometry::pair("met1", 0.14, 0.28));
    let nominal = field::capacitance(&pair, &stack, &Options::default()).unwrap();
    let (_, _, rules_nominal, hrhc, _) = LAYERS[1];
    let scaled = Ratios::read(&kit, Variant::Hrhc).unwrap().scale(&pair, &nominal).unwrap();
    let hand = nominal.coupling[0][1] * hand_coupling(rules_nominal, hrhc, 0.28);
    assert!(((scaled.coupling[0][1] - hand) / hand).abs() <= TOLERANCE, "Cc {} against {hand}", scaled.coupling[0][1]);
    assert!(((scaled.coupling[1][0] - hand) / hand).abs() <= TOLERANCE);
    let sum = scaled.ground[0] + scaled.coupling[0][1];
    assert!(((scaled.total[0] - sum) / sum).abs() <= 1e-12, "Ct {} against Cg + Cc {sum}", scaled.total[0]);
}

#[test]
fn shielded_line_scales_between_the_single_line_and_the_area_ratio() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let single = section(&stack, &Geometry::single("met1", 0.14));
    let three = section(&stack, &Geometry::three("met1", 0.14, 0.14));
    let single_nominal = field::capacitance(&single, &stack, &Options::default()).unwrap();
    let three_nominal = field::capacitance(&three, &stack, &Options::default()).unwrap();
    let (_, _, nominal, hrhc, lrlc) = LAYERS[1];

    for (variant, corner) in [(Variant::Hrhc, hrhc), (Variant::Lrlc, lrlc)] {
        let ratios = Ratios::read(&kit, variant).unwrap();
        let single_ratio = ratios.scale(&single, &single_nominal).unwrap().ground[0] / single_nominal.ground[0];
        let centre_ratio = ratios.scale(&three, &three_nominal).unwrap().ground[1] / three_nominal.ground[1];
        let area_ratio = corner.area / nominal.area;
        let (low, high) = if single_ratio < area_ratio { (single_ratio, area_ratio) } else { (area_ratio, single_ratio) };
        assert!(low < centre_ratio && centre_ratio < high, "{variant:?}: centre {centre_ratio}, single {single_ratio}, area {area_ratio}");
        if variant == Variant::Hrhc {
            assert!(centre_ratio > 1.23 && centre_ratio < 1.385, "centre {centre_ratio}");
        }
    }
}

#[test]
fn two_layer_section_is_solved_at_tt_only() {
    let kit = kit();
    let stack = fit::fitted(&kit).unwrap();
    let entries = vec![Entry::rectangle("a", "met1", 0.0, 0.14), Entry::rectangle("b", "met2", 0.5, 0.14)];
    let crossing = SectionInput::lines(entries).build("two layers", &stack).unwrap();
    let nominal = field::capacitance(&crossing, &stack, &Options::default()).unwrap();

    let tt = Ratios::read(&kit, Variant::Nominal).unwrap().scale(&crossing, &nominal).unwrap();
    assert_eq!(tt.coupling, nominal.coupling);
    for variant in [Variant::Hrhc, Variant::Lrlc] {
        let error = format!("{:#}", Ratios::read(&kit, variant).unwrap().scale(&crossing, &nominal).unwrap_err());
        assert!(error.contains("met1 and met2") && error.contains("brief:multilayer-corners") && error.contains(variant.label()), "{error}");
    }
}
