use anrc::corner::Variant;
use anrc::convergence::worst_change;
use anrc::field::matrix::CapMatrix;
use anrc::field::mesh::Mesh;
use anrc::field::section::{Entry, Section, SectionInput, REGION_MULTIPLE};
use anrc::field::{self, fit, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::sample::{Geometry, Sample, SAMPLE_PATH};
use anrc::stack::Stack;
use rayon::prelude::*;
use std::path::Path;

fn stack() -> Stack {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    Stack::read(&kit, Variant::Nominal).unwrap()
}

type Entries<'a> = &'a [(&'a str, &'a str, f64, f64)];

fn build(stack: &Stack, entries: Entries) -> anyhow::Result<Section> {
    let entries = entries.iter().map(|(name, layer, left, width)| Entry::rectangle(name, layer, *left, *width)).collect();
    SectionInput::lines(entries).build("hand section", stack)
}

fn met1_pair(stack: &Stack) -> Section {
    let geometry = Geometry::pair("met1", 0.14, 0.14);
    SectionInput::from_geometry(&geometry).build(&geometry.label(), stack).unwrap()
}

fn relative(value: f64, reference: f64) -> f64 {
    ((value - reference) / reference).abs()
}

fn hand_matrix(ground: [f64; 2], coupling_ab: f64, coupling_ba: f64) -> CapMatrix {
    CapMatrix {
        names: vec!["a".to_string(), "b".to_string()],
        total: vec![1000.0, 1000.0],
        ground: ground.to_vec(),
        coupling: vec![vec![0.0, coupling_ab], vec![coupling_ba, 0.0]],
        iterations: 1,
        nodes: 1,
    }
}

#[test]
fn parallel_plate_through_the_bands() {
    let stack = stack();
    let width = 1.0;
    let mut section = build(&stack, &[("plate", "met1", 0.0, width)]).unwrap();
    section.region.lateral = Some(0.0);
    let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();

    let bottom = stack.layer("met1").unwrap().bottom;
    let expected = width * stack.series_cap(0.0, bottom);
    assert!(relative(matrix.ground[0], expected) <= 1e-3, "Cg {} aF/um, plate {expected}", matrix.ground[0]);
}

#[test]
fn balance_within_one_ppm_on_the_sample() {
    let stack = stack();
    let sample = Sample::load(Path::new(SAMPLE_PATH)).unwrap();
    let layer = stack.layer("met1").unwrap();
    let sections = sample.sections("met1", layer.min_width, layer.min_spacing);
    assert_eq!(sections.len(), 18);

    let results: Vec<(String, f64, f64, anyhow::Result<()>)> = sections
        .par_iter()
        .map(|geometry| {
            let section = SectionInput::from_geometry(geometry).build(&geometry.label(), &stack).unwrap();
            let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();
            (geometry.label(), matrix.worst_balance_ppm(), matrix.asymmetry_ppm(), matrix.check())
        })
        .collect();
    for (label, balance, asymmetry, check) in results {
        assert!(balance <= 1.0 && asymmetry <= 1.0, "{label}: balance {balance} ppm, asymmetry {asymmetry} ppm");
        assert!(check.is_ok(), "{label}: {check:?}");
    }
}

#[test]
fn pair_ground_equals_total_less_coupling() {
    let stack = stack();
    let matrix = field::capacitance(&met1_pair(&stack), &stack, &Options::default()).unwrap();
    for (i, j) in [(0, 1), (1, 0)] {
        let (total, ground, coupling) = (matrix.total[i], matrix.ground[i], matrix.coupling[i][j]);
        assert!(ground > 0.0 && coupling > 0.0, "Cg {ground}, Cc {coupling}");
        assert!((ground - (total - coupling)).abs() <= 1e-6 * ground, "Cg {ground}, Ct {total}, Cc {coupling}");
    }
    assert!(relative(matrix.coupling[0][1], matrix.coupling[1][0]) <= 1e-6);
    assert!(relative(matrix.total[0], matrix.total[1]) <= 1e-6);
    assert!(relative(matrix.ground[0], matrix.ground[1]) <= 1e-6);
}

/// The minimum and the four-times pairs of li1, met1 and met5 on the fitted nominal stack, on which every corner is solved.
fn extreme_pairs() -> Vec<(String, Stack, Section)> {
    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let stack = fit::fitted(&kit).unwrap();
    let mut cases = Vec::new();
    for (layer, minimum) in [("li1", 0.17), ("met1", 0.14), ("met5", 1.6)] {
        for multiple in [1.0, 4.0] {
            let geometry = Geometry::pair(layer, minimum * multiple, minimum * multiple);
            let section = SectionInput::from_geometry(&geometry).build(&geometry.label(), &stack).unwrap();
            cases.push((geometry.label(), stack.clone(), section));
        }
    }
    cases
}

#[test]
fn halving_steps_moves_extreme_pairs_less_than_one_percent() {
    let failures: Vec<String> = extreme_pairs()
        .par_iter()
        .filter_map(|(label, stack, section)| {
            let default = field::capacitance(section, stack, &Options::default()).unwrap();
            let halved = field::capacitance(section, stack, &Options { halvings: 1, ..Options::default() }).unwrap();
            let (name, moved) = worst_change(&halved, &default);
            (moved >= 0.01).then(|| format!("{label}: {name} moves by {:.3}%", 100.0 * moved))
        })
        .collect();
    assert!(failures.is_empty(), "{failures:?}");
}

#[test]
fn doubling_region_moves_extreme_pairs_less_than_half_percent() {
    let failures: Vec<String> = extreme_pairs()
        .par_iter()
        .filter_map(|(label, stack, section)| {
            let mut doubled = section.clone();
            doubled.region.multiple = 2.0 * REGION_MULTIPLE;
            let default = field::capacitance(section, stack, &Options::default()).unwrap();
            let wide = field::capacitance(&doubled, stack, &Options::default()).unwrap();
            let (name, moved) = worst_change(&wide, &default);
            (moved >= 0.005).then(|| format!("{label}: {name} moves by {:.3}%", 100.0 * moved))
        })
        .collect();
    assert!(failures.is_empty(), "{failures:?}");
}

#[test]
fn conjugate_gradient_stops_at_its_limit() {
    let stack = stack();
    let section = build(&stack, &[("a", "met1", 0.0, 0.14)]).unwrap();
    let limited = |limit: usize| field::capacitance(&section, &stack, &Options { iteration_limit: Some(limit), ..Options::default() });

    let error = format!("{:#}", limited(5).unwrap_err());
    assert!(error.contains("limit of 5"), "{error}");

    let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();
    let count = matrix.iterations;
    let mesh = Mesh::build(&section, &stack, 0).unwrap();
    assert!(count > 5 && count <= 40 * (mesh.nx() + mesh.ny()), "{count} iterations");
    assert!(limited(count).is_ok());
    let error = format!("{:#}", limited(count - 1).unwrap_err());
    assert!(error.contains("limit") && error.contains("conductor a"), "{error}");
}

#[test]
fn balance_just_past_one_ppm_is_refused() {
    assert!(hand_matrix([600.0 - 0.999e-3, 600.0], 400.0, 400.0).check().is_ok());
    for (ground, name) in [([600.0 - 1.001e-3, 600.0 - 0.5e-3], "conductor a"), ([600.0 - 0.5e-3, 600.0 - 1.001e-3], "conductor b")] {
        let error = hand_matrix(ground, 400.0, 400.0).check().unwrap_err().to_string();
        assert!(error.contains(name) && error.contains("1.001 ppm"), "{error}");
    }
}

#[test]
fn asymmetry_just_past_one_ppm_is_refused() {
    let smaller = |ppm: f64| 400.0 * (1.0 - ppm * 1e-6);
    let balanced = |coupling_ab: f64, coupling_ba: f64| hand_matrix([1000.0 - coupling_ab, 1000.0 - coupling_ba], coupling_ab, coupling_ba);
    assert!(balanced(400.0, smaller(0.999)).check().is_ok());
    assert!(balanced(smaller(0.999), 400.0).check().is_ok());
    for matrix in [balanced(400.0, smaller(1.001)), balanced(smaller(1.001), 400.0)] {
        let error = matrix.check().unwrap_err().to_string();
        assert!(error.contains("asymmetric") && error.contains("1.001 ppm"), "{error}");
    }
}

#[test]
fn mesh_rules_hold_and_catch_tampering() {
    let stack = stack();
    let section = met1_pair(&stack);
    let mesh = Mesh::build(&section, &stack, 0).unwrap();
    mesh.check().unwrap();

    let on = |axis: &[f64], value: f64| axis.iter().any(|line| (line - value).abs() <= 1e-9);
    for conductor in &section.conductors {
        assert!(on(&mesh.x, conductor.left) && on(&mesh.x, conductor.right), "{}", conductor.name);
        assert!(on(&mesh.y, conductor.bottom) && on(&mesh.y, conductor.top), "{}", conductor.name);
    }
    let top = *mesh.y.last().unwrap();
    for boundary in stack.boundaries_below(top) {
        assert!(on(&mesh.y, boundary), "no y line at the band boundary {boundary} um");
    }

    // a conductor edge taken out
    let edge = section.conductors[0].right;
    let mut missing = mesh.clone();
    missing.x.retain(|line| (line - edge).abs() > 1e-9);
    let error = missing.check().unwrap_err().to_string();
    assert!(error.contains("no x line at the edge"), "{error}");

    // a fine step doubled
    let mut stretched = mesh.clone();
    let inside = stretched.x.iter().position(|line| *line > edge + 1e-9).unwrap();
    stretched.x.remove(inside);
    let error = stretched.check().unwrap_err().to_string();
    assert!(error.contains("within a spacing"), "{error}");

    // a growth of 1.5 far from the conductors
    let mut grown = mesh.clone();
    let steps: Vec<f64> = mesh.x.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let index = (1..steps.len())
        .rev()
        .find(|index| {
            let coarse = steps[index - 1] > 2.0 * mesh.fine_step && steps[*index] > 2.0 * mesh.fine_step;
            let far = mesh.x[*index] < section.conductors[0].left - 0.14 - 1e-9 && !on(&mesh.fixed_x, mesh.x[*index]);
            coarse && far && 0.6 * (steps[index - 1] + steps[*index]) < mesh.cap
        })
        .expect("a coarse line left of the conductors");
    let span = steps[index - 1] + steps[index];
    grown.x[index] = mesh.x[index - 1] + 0.6 * span;
    let error = grown.check().unwrap_err().to_string();
    assert!(error.contains("grow by more than 1.2"), "{error}");
}

#[test]
fn bad_sections_name_the_conductor() {
    let stack = stack();
    let cases: [(Entries, &[&str]); 7] = [
        (&[("a", "met1", 0.0, 0.0)], &["conductor a", "width 0"]),
        (&[("a", "met1", 0.0, -0.14)], &["conductor a", "width -0.14"]),
        (&[("a", "met1", 0.0, 0.3), ("b", "met1", 0.2, 0.3)], &["a and b", "overlap"]),
        (&[("a", "met1", 0.0, 0.14), ("b", "met1", 0.14, 0.14)], &["a and b", "touch"]),
        (&[("a", "met9", 0.0, 0.14)], &["conductor a", "met9"]),
        (&[("a", "met1", 0.0, 0.14), ("a", "met1", 0.5, 0.14)], &["conductor a", "named twice"]),
        (&[], &["hand section", "no conductor"]),
    ];
    for (entries, words) in cases {
        let error = format!("{:#}", build(&stack, entries).unwrap_err());
        for word in words {
            assert!(error.contains(word), "{entries:?}: {error}");
        }
    }
}

#[test]
fn touching_conductors_with_rounded_edges_are_refused() {
    let stack = stack();
    let error = format!("{:#}", build(&stack, &[("a", "met1", 0.7, 0.1), ("b", "met1", 0.8, 0.1)]).unwrap_err());
    assert!(error.contains("a and b"), "{error}");
}

#[test]
fn gap_just_below_a_nanometre_is_touching() {
    let stack = stack();
    let error = format!("{:#}", build(&stack, &[("a", "met1", 0.0, 0.14), ("b", "met1", 0.1409, 0.14)]).unwrap_err());
    assert!(error.contains("a and b") && error.contains("touch"), "{error}");
    build(&stack, &[("a", "met1", 0.0, 0.14), ("b", "met1", 0.1411, 0.14)]).unwrap();
}

#[test]
fn mesh_past_its_line_limit_is_refused() {
    let stack = stack();
    let geometry = Geometry::single("met1", 0.14);
    let mut input = SectionInput::from_geometry(&geometry);
    input.region_um = Some(20_000.0);
    let section = input.build("wide region", &stack).unwrap();
    let error = format!("{:#}", Mesh::build(&section, &stack, 0).unwrap_err());
    assert!(error.contains("lines") && error.contains("20000"), "{error}");
}

#[test]
fn section_files_name_the_file() {
    let stack = stack();
    let input = SectionInput::load(Path::new("tests/cases/sections/met1_pair.toml")).unwrap();
    let section = input.build("met1_pair.toml", &stack).unwrap();
    let matrix = field::capacitance(&section, &stack, &Options::default()).unwrap();
    matrix.check().unwrap();
    assert!(matrix.coupling[0][1] > 0.0 && matrix.ground[0] > 0.0);

    for (file, field) in [("missing_width.toml", "width"), ("unknown_key.toml", "height_um")] {
        let path = format!("tests/cases/sections/{file}");
        let error = format!("{:#}", SectionInput::load(Path::new(&path)).err().expect("a bad section file loads"));
        assert!(error.contains(file) && error.contains(field), "{error}");
    }

    // a thickness belongs to a homogeneous dielectric, so on the kit's stack it is refused when the section is built
    let input = SectionInput::load(Path::new("tests/cases/sections/unknown_field.toml")).unwrap();
    let error = format!("{:#}", input.build("unknown_field.toml", &stack).unwrap_err());
    assert!(error.contains("unknown_field.toml") && error.contains("conductor a") && error.contains("thickness"), "{error}");
}

#[test]
fn isolated_free_node_is_an_error() {
    use anrc::field::solve::{Node, Stencil};

    // a 3 by 2 grid: ground below, a conductor and two free nodes above, the last with no coupling
    let nodes = vec![Node::Ground, Node::Ground, Node::Ground, Node::Conductor(0), Node::Free, Node::Free];
    let east = vec![0.0, 0.0, 0.0, 1.0, 0.0, 0.0];
    let north = vec![0.0, 1.0, 0.0, 0.0, 0.0, 0.0];
    let diagonal = vec![0.0, 1.0, 0.0, 1.0, 2.0, 0.0];
    let stencil = Stencil { nx: 2, ny: 1, east, north, nodes, diagonal };
    let error = format!("{:#}", stencil.solve(0, 100).unwrap_err());
    assert!(error.contains("free node 5") && error.contains("singular"), "{error}");
}
