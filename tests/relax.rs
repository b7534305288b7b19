use anrc::corner::Variant;
use anrc::convergence::worst_change;
use anrc::field::mesh::Mesh;
use anrc::field::section::{Section, SectionInput};
use anrc::field::solve::Stencil;
use anrc::field::{self, fit, Options, Solver};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::sample::Geometry;
use anrc::stack::Stack;
use rayon::prelude::*;

/// Minimum width of each layer, which is also its minimum spacing (um).
const MINIMUM_PAIRS: [(&str, f64); 3] = [("li1", 0.17), ("met1", 0.14), ("met5", 1.6)];

fn kit() -> Kit {
    Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")
}

fn stack() -> Stack {
    Stack::read(&kit(), Variant::Nominal).unwrap()
}

fn pair(stack: &Stack, layer: &str, width: f64, region_um: Option<f64>) -> Section {
    let geometry = Geometry::pair(layer, width, width);
    let mut input = SectionInput::from_geometry(&geometry);
    input.region_um = region_um;
    input.build(&geometry.label(), stack).unwrap()
}

fn relaxation() -> Options {
    Options { solver: Solver::Relaxation, ..Options::default() }
}

fn relative(value: f64, reference: f64) -> f64 {
    ((value - reference) / reference).abs()
}

#[test]
fn relaxation_matches_conjugate_gradient_on_minimum_pairs() {
    let stack = fit::fitted(&kit()).unwrap();
    let failures: Vec<String> = MINIMUM_PAIRS
        .par_iter()
        .filter_map(|(layer, width)| {
            let section = pair(&stack, layer, *width, None);
            let gradient = field::capacitance(&section, &stack, &Options::default()).unwrap();
            let relaxed = field::capacitance(&section, &stack, &relaxation()).unwrap();
            let (name, difference) = worst_change(&relaxed, &gradient);
            (difference > 1e-3).then(|| format!("{layer}: {name} differs by {:.4}%", 100.0 * difference))
        })
        .collect();
    assert!(failures.is_empty(), "{failures:?}");
}

#[test]
fn relaxation_stops_at_its_limit() {
    let stack = stack();
    let section = pair(&stack, "met1", 0.14, None);
    let mesh = Mesh::build(&section, &stack, 0).unwrap();

    let error = field::capacitance(&section, &stack, &Options { iteration_limit: Some(5), ..relaxation() }).unwrap_err();
    let error = format!("{error:#}");
    let size = format!("{}x{}", mesh.nx(), mesh.ny());
    assert!(error.contains("limit of 5 sweeps") && error.contains(&size) && error.contains("residual"), "{error}");
}

#[test]
fn relaxation_factor_outside_zero_to_two_is_refused() {
    let stack = stack();
    let section = pair(&stack, "met5", 1.6, Some(1.0));
    let mesh = Mesh::build(&section, &stack, 0).unwrap();
    let stencil = Stencil::new(&mesh, &section, &stack).unwrap();

    for omega in [0.0, 2.0] {
        let error = stencil.relax(0, stencil.relaxation_limit(), omega).unwrap_err().to_string();
        assert!(error.contains("outside (0, 2)"), "{error}");
    }
}

#[test]
fn plain_average_of_neighbours_converges_to_the_same_charges() {
    let stack = stack();
    let section = pair(&stack, "met5", 1.6, Some(1.0));
    let mesh = Mesh::build(&section, &stack, 0).unwrap();
    let stencil = Stencil::new(&mesh, &section, &stack).unwrap();
    let count = section.conductors.len();

    let charges = |omega: f64| {
        let (potential, _) = stencil.relax(0, stencil.relaxation_limit(), omega).unwrap();
        let (mut charges, ground) = stencil.charges(&potential, count);
        charges.push(ground);
        charges
    };
    let over = charges(stencil.relaxation_omega());
    let plain = charges(1.0);
    for (value, reference) in plain.iter().zip(&over) {
        assert!(relative(*value, *reference) <= 1e-3, "omega 1 gives {plain:?}, the estimate {over:?}");
    }
}

#[test]
fn relaxation_matches_conjugate_gradient_on_arrays_and_trapezoids() {
    use anrc::field::section::{Array, Entry};

    let stack = fit::fitted(&kit()).unwrap();
    let mut sections = Vec::new();
    for (layer, minimum) in MINIMUM_PAIRS {
        let mut array = SectionInput::array(Array::on_layer(layer, minimum, 2.0 * minimum, 3));
        let width = 4.0 * minimum;
        let mut trapezoid = SectionInput::lines(vec![
            Entry { angle_deg: 80.0, ..Entry::rectangle("a", layer, 0.0, width) },
            Entry { angle_deg: 80.0, ..Entry::rectangle("b", layer, width + minimum, width) },
        ]);
        // a small region keeps the relaxation's sweeps few; both solvers see the same stencil
        array.region_um = Some(4.0 * minimum);
        trapezoid.region_um = Some(4.0 * minimum);
        sections.push((format!("{layer} array"), array.build("array", &stack).unwrap()));
        sections.push((format!("{layer} trapezoids"), trapezoid.build("trapezoids", &stack).unwrap()));
    }
    let failures: Vec<String> = sections
        .par_iter()
        .filter_map(|(label, section)| {
            let cg = field::capacitance(section, &stack, &Options::default()).unwrap();
            let relaxed = field::capacitance(section, &stack, &relaxation()).unwrap();
            let (name, difference) = worst_change(&relaxed, &cg);
            (difference > 1e-3).then(|| format!("{label}: {name} differs by {:.4}%", 100.0 * difference))
        })
        .collect();
    assert!(failures.is_empty(), "{failures:?}");
}
