use anrc::claims::{closed_form_logarithm, closed_form_power, minimum, normalised, parallel_plate, read_figures, PERMITTIVITY};
use anrc::field::mesh::Mesh;
use anrc::field::section::{Entry, Section, SectionInput};
use anrc::field::{self, Options};
use anrc::stack::{Stack, EPSILON_0};

fn sections(height: f64, stack: &Stack) -> Vec<Section> {
    let single = SectionInput::lines(vec![Entry::placed("line", 0.0, 0.5 * height, height, 0.5 * height)]);
    let trapezoids = SectionInput::lines(vec![
        Entry { angle_deg: 80.0, ..Entry::placed("a", 0.0, 1.2 * height, height, height) },
        Entry { angle_deg: 80.0, ..Entry::placed("b", 2.0 * height, 1.2 * height, height, height) },
    ]);
    vec![single.build("single", stack).unwrap(), trapezoids.build("trapezoids", stack).unwrap()]
}

#[test]
fn doubling_every_dimension_leaves_the_normalised_values() {
    let stack = Stack::uniform(PERMITTIVITY).unwrap();
    for (unit, double) in sections(1.0, &stack).iter().zip(sections(2.0, &stack)) {
        // the mesh scales exactly, so the solutions agree to rounding
        let (first, second) = (Mesh::build(unit, &stack, 0).unwrap(), Mesh::build(&double, &stack, 0).unwrap());
        assert_eq!((first.x.len(), first.y.len()), (second.x.len(), second.y.len()));
        for (line, scaled) in first.x.iter().chain(&first.y).zip(second.x.iter().chain(&second.y)) {
            assert!((2.0 * line - scaled).abs() <= 1e-12 * scaled.abs().max(1.0), "{line} against {scaled}");
        }

        let (small, large) = (field::capacitance(unit, &stack, &Options::default()).unwrap(), field::capacitance(&double, &stack, &Options::default()).unwrap());
        for i in 0..small.names.len() {
            let pairs = [(small.ground[i], large.ground[i]), (small.total[i], large.total[i])].into_iter().chain((0..small.names.len()).filter(|j| *j != i).map(|j| (small.coupling[i][j], large.coupling[i][j])));
            for (at_one, at_two) in pairs {
                let relative = (normalised(at_one) - normalised(at_two)).abs() / normalised(at_one);
                assert!(relative < 1e-9, "{} differs by {relative:e}", small.names[i]);
            }
        }
    }
}

#[test]
fn vertex_of_a_parabola_between_grid_points() {
    let parabola = |x: f64| 3.0 * (x - 1.37) * (x - 1.37) + 0.25;
    let grid = [0.0, 0.4, 0.9, 1.2, 1.6, 2.5, 3.1];
    let mut points: Vec<(f64, f64)> = grid.iter().map(|x| (*x, parabola(*x))).collect();
    for _ in 0..2 {
        let (x, y) = minimum(&points).expect("the lowest point is inside");
        assert!((x - 1.37).abs() < 1e-12 && (y - 0.25).abs() < 1e-12, "vertex ({x}, {y})");
        points.reverse();
    }
}

#[test]
fn monotonic_series_have_no_minimum() {
    let rising: Vec<(f64, f64)> = (0..6).map(|index| (index as f64, (index as f64).exp())).collect();
    let falling: Vec<(f64, f64)> = rising.iter().map(|(x, y)| (*x, -y)).collect();
    assert_eq!(minimum(&rising), None);
    assert_eq!(minimum(&falling), None);
}

#[test]
fn formulas_against_hand_values() {
    // W = T = H: 0.5 + 2π/ln(1 + 2 + sqrt(2 × 4)) = 0.5 + 6.283185/1.762747
    assert!((closed_form_logarithm(1.0, 1.0, 1.0) - 4.064428).abs() < 1e-6);
    // W/H = 2, T/H = 0.5: 2 + 0.77 + 1.06 × 1.189207 + 1.06 × 0.707107
    assert!((closed_form_power(2.0, 0.5, 1.0) - 4.780093).abs() < 1e-6);
    assert_eq!(parallel_plate(0.3, 1.0), 0.3);
    assert!((normalised(EPSILON_0 * PERMITTIVITY * 2.5) - 2.5).abs() < 1e-12);
}

#[test]
fn missing_figures_name_the_script() {
    let error = read_figures(std::path::Path::new("build/no-such-folder/figures.txt")).unwrap_err().to_string();
    assert!(error.contains("python3 tests/fastcap/crosscheck.py"), "{error}");
}

#[test]
fn garbled_figures_fail() {
    let folder = std::env::temp_dir().join(format!("anrc-figures-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for (name, text) in [("nan.txt", "pair_cc_error_pct = nan\n"), ("two_points.txt", "pair_cc_error_pct = 1.2.3\n"), ("empty.txt", "6 passed, 0 failed\n")] {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        let error = anrc::claims::read_figures(&path).unwrap_err().to_string();
        assert!(error.contains(name), "{error}");
    }
    let _ = std::fs::remove_dir_all(&folder);
}
