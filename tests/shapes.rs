use anrc::field::matrix::CapMatrix;
use anrc::field::mesh::Mesh;
use anrc::field::section::{Array, Entry, Section, SectionInput};
use anrc::field::solve::{Node, Stencil};
use anrc::field::{self, fit, Options};
use anrc::kit::{Kit, DEFAULT_KIT};
use anrc::stack::Stack;
use std::path::Path;

fn stack() -> Stack {
    fit::fitted(&Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT")).unwrap()
}

fn trapezoid(angle_deg: f64, width: f64) -> SectionInput {
    SectionInput::lines(vec![
        Entry { angle_deg, ..Entry::rectangle("a", "met1", 0.0, width) },
        Entry { angle_deg, ..Entry::rectangle("b", "met1", width + 0.14, width) },
    ])
}

fn array(count: usize, pitch: f64) -> SectionInput {
    SectionInput::array(Array::on_layer("met1", 0.14, pitch, count))
}

fn solve(section: &Section, stack: &Stack) -> CapMatrix {
    field::capacitance(section, stack, &Options::default()).unwrap()
}

fn relative(value: f64, reference: f64) -> f64 {
    ((value - reference) / reference).abs()
}

#[test]
fn trapezoid_at_ninety_degrees_is_the_rectangle() {
    let stack = stack();
    let rectangle = solve(&trapezoid(90.0, 0.28).build("rectangle", &stack).unwrap(), &stack);

    // a hundredth of a degree off vertical moves the top corners by 0.06 nm and takes the sloped-side path
    let nearly = solve(&trapezoid(89.99, 0.28).build("nearly", &stack).unwrap(), &stack);
    for (name, value, reference) in [
        ("Cg", nearly.ground[0], rectangle.ground[0]),
        ("Cc", nearly.coupling[0][1], rectangle.coupling[0][1]),
        ("Ct", nearly.total[0], rectangle.total[0]),
    ] {
        assert!(relative(value, reference) < 0.01, "{name}: {value} against {reference}");
    }
}

#[test]
fn staircased_area_lies_within_two_percent_of_the_drawn_area() {
    let stack = stack();
    for angle in [60.0, 80.0, 95.0, 100.0] {
        let section = trapezoid(angle, 0.56).build("trapezoid", &stack).unwrap();
        let mesh = Mesh::build(&section, &stack, 0).unwrap();
        let stencil = Stencil::new(&mesh, &section, &stack).unwrap();
        let columns = mesh.nx() + 1;
        let mut area = 0.0;
        for j in 0..mesh.ny() {
            for i in 0..mesh.nx() {
                let corners = [j * columns + i, j * columns + i + 1, (j + 1) * columns + i, (j + 1) * columns + i + 1];
                if corners.iter().all(|k| stencil.nodes[*k] == Node::Conductor(0)) {
                    area += (mesh.x[i + 1] - mesh.x[i]) * (mesh.y[j + 1] - mesh.y[j]);
                }
            }
        }
        let drawn = section.conductors[0].area();
        assert!(relative(area, drawn) <= 0.02, "{angle} degrees: staircase {area} um2, drawn {drawn} um2");
    }
}

#[test]
fn trapezoid_narrows_the_coupling() {
    let stack = stack();
    let rectangle = solve(&trapezoid(90.0, 0.28).build("rectangle", &stack).unwrap(), &stack);
    let narrow = solve(&trapezoid(70.0, 0.28).build("narrow", &stack).unwrap(), &stack);
    assert!(narrow.coupling[0][1] < rectangle.coupling[0][1], "{} against {}", narrow.coupling[0][1], rectangle.coupling[0][1]);
}

#[test]
fn array_of_one_is_the_single_line() {
    let stack = stack();
    let single = solve(&SectionInput::lines(vec![Entry::rectangle("a", "met1", 0.0, 0.14)]).build("single", &stack).unwrap(), &stack);
    let one = array(1, 0.28).build("one", &stack).unwrap();
    assert_eq!(one.centre, Some(0));
    let matrix = solve(&one, &stack);
    assert!(relative(matrix.ground[0], single.ground[0]) < 1e-9 && relative(matrix.total[0], single.total[0]) < 1e-9);
}

#[test]
fn centre_line_couples_equally_to_both_neighbours() {
    let stack = stack();
    let section = array(7, 0.28).build("seven", &stack).unwrap();
    let centre = section.centre.unwrap();
    assert_eq!((centre, section.conductors.len()), (3, 7));
    let matrix = solve(&section, &stack);
    let (left, right) = (matrix.coupling[centre][centre - 1], matrix.coupling[centre][centre + 1]);
    assert!(relative(left, right) <= 1e-6, "{left} against {right}");
    assert!(matrix.ground[centre] < matrix.ground[0], "the centre line is shielded");
}

#[test]
fn bad_shapes_name_what_is_wrong() {
    let stack = stack();
    let cases: Vec<(SectionInput, &[&str])> = vec![
        (trapezoid(0.0, 0.28), &["conductor a", "base angle 0"]),
        (trapezoid(-10.0, 0.28), &["conductor a", "base angle -10"]),
        (trapezoid(180.5, 0.28), &["conductor a", "base angle 180.5"]),
        (trapezoid(180.0, 0.28), &["conductor a", "base angle 180"]),
        (trapezoid(60.0, 0.28), &["conductor a", "top width", "negative"]),
        (array(4, 0.28), &["count 4", "odd"]),
        (array(0, 0.28), &["count 0", "odd"]),
        (array(7, 0.1), &["pitch 0.1", "width 0.14"]),
    ];
    for (input, words) in cases {
        let error = format!("{:#}", input.build("bad section", &stack).unwrap_err());
        for word in words {
            assert!(error.contains(word), "{word:?} not in {error}");
        }
    }
}

#[test]
fn section_files_hold_trapezoids_and_arrays() {
    let stack = stack();
    let input = SectionInput::load(Path::new("tests/cases/sections/met1_array.toml")).unwrap();
    let section = input.build("met1_array.toml", &stack).unwrap();
    assert_eq!((section.conductors.len(), section.centre), (7, Some(3)));
    let input = SectionInput::load(Path::new("tests/cases/sections/met1_trapezoids.toml")).unwrap();
    let section = input.build("met1_trapezoids.toml", &stack).unwrap();
    assert_eq!(section.conductors[0].angle_deg, 80.0);

    let error = format!("{:#}", SectionInput::load(Path::new("tests/cases/sections/array_and_lines.toml")).err().expect("both forms load"));
    assert!(error.contains("array_and_lines.toml") && error.contains("not both"), "{error}");
}
