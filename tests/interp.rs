use anrc::devices::interp::Interpolant;
use anrc::devices::table::{Axis, Table};

fn table(vin: Axis, vout: Axis, function: impl Fn(f64, f64) -> f64) -> Table {
    let mut values = Vec::new();
    for row in 0..vin.count {
        for column in 0..vout.count {
            values.push(function(vin.value(row), vout.value(column)));
        }
    }
    Table { cell: "rx_lvt".to_string(), quantity: "i_out".to_string(), vin, vout, values }
}

/// degree two in each voltage, which the second-order slopes reproduce exactly
fn biquadratic(x: f64, y: f64) -> (f64, f64, f64) {
    let value = 0.4 + 1.3 * x - 0.7 * y + 0.9 * x * x + 0.6 * x * y - 1.1 * y * y + 0.5 * x * x * y - 0.8 * x * y * y + 0.3 * x * x * y * y;
    let dx = 1.3 + 1.8 * x + 0.6 * y + x * y - 0.8 * y * y + 0.6 * x * y * y;
    let dy = -0.7 + 0.6 * x - 2.2 * y + 0.5 * x * x - 1.6 * x * y + 0.6 * x * x * y;
    (value, dx, dy)
}

fn smooth(x: f64, y: f64) -> f64 {
    (2.0 * x + 0.3).sin() * (1.5 * y - 0.2).cos()
}

fn smooth_table() -> Table {
    table(Axis::span(1.8), Axis { start: -1.8, step: 0.1, count: 55 }, smooth)
}

#[test]
fn polynomial_off_grid_and_in_the_last_interval() {
    let vin = Axis { start: -0.9, step: 0.3, count: 7 };
    let vout = Axis { start: -0.4, step: 0.25, count: 6 };
    let table = table(vin, vout, |x, y| biquadratic(x, y).0);
    let corners = [table.at(0, 0), table.at(0, 5), table.at(6, 0), table.at(6, 5)];
    for (index, corner) in corners.iter().enumerate() {
        assert!(corners[index + 1..].iter().all(|other| other != corner), "{corners:?}");
    }
    let interpolant = Interpolant::new(&table).unwrap();

    // first, middle and last intervals
    for x in [-0.83, 0.1, 0.77, 0.9] {
        for y in [-0.31, 0.2, 0.71, 0.85] {
            let (value, dx, dy) = interpolant.gradient(x, y).unwrap();
            let (exact, exact_dx, exact_dy) = biquadratic(x, y);
            assert!((value - exact).abs() < 1e-13, "({x}, {y}): {value} against {exact}");
            assert!((dx - exact_dx).abs() < 1e-12, "({x}, {y}): d/dvin {dx} against {exact_dx}");
            assert!((dy - exact_dy).abs() < 1e-12, "({x}, {y}): d/dvout {dy} against {exact_dy}");
            assert_eq!(interpolant.value(x, y).unwrap(), value);
        }
    }
}

#[test]
fn smooth_function_within_the_step_bound() {
    let table = smooth_table();
    let interpolant = Interpolant::new(&table).unwrap();

    // error of one axis is h^4/384 M4 + h^3/12 M3 (slopes off by h^2/3 M3 at worst), and the
    // other axis's error passes through an operator of norm at most 2
    let along = |step: f64, rate: f64| step.powi(4) / 384.0 * rate.powi(4) + step.powi(3) / 12.0 * rate.powi(3);
    let bound = along(table.vin.step, 2.0) + 2.0 * along(table.vout.step, 1.5);

    let mut worst: f64 = 0.0;
    for step in 0..=997 {
        let x = -1.8 + 5.4 * step as f64 / 997.0;
        for other in 0..=331 {
            let y = -1.8 + 5.4 * other as f64 / 331.0;
            worst = worst.max((interpolant.value(x, y).unwrap() - smooth(x, y)).abs());
        }
    }
    println!("smooth function: worst error {worst:.3e}, bound {bound:.3e}");
    assert!(worst < bound, "worst error {worst:.3e} over the bound {bound:.3e}");
}

#[test]
fn exact_at_grid_points() {
    let table = smooth_table();
    let interpolant = Interpolant::new(&table).unwrap();
    let mut worst: f64 = 0.0;
    for row in 0..table.vin.count {
        for column in 0..table.vout.count {
            let value = interpolant.value(table.vin.value(row), table.vout.value(column)).unwrap();
            worst = worst.max((value - table.at(row, column)).abs());
        }
    }
    println!("grid points: worst difference {worst:.3e}");
    assert_eq!(worst, 0.0);
}

#[test]
fn gradient_continuous_across_grid_lines() {
    let table = smooth_table();
    let interpolant = Interpolant::new(&table).unwrap();
    let offset = 1e-9;

    let mut worst: f64 = 0.0;
    for row in 1..table.vin.count - 1 {
        let x = table.vin.value(row);
        for y in [-1.73, 0.42, 3.58] {
            let (left, right) = (interpolant.gradient(x - offset, y).unwrap(), interpolant.gradient(x + offset, y).unwrap());
            worst = worst.max((left.1 - right.1).abs()).max((left.2 - right.2).abs());
        }
    }
    for column in 1..table.vout.count - 1 {
        let y = table.vout.value(column);
        for x in [-1.77, 0.93, 3.51] {
            let (below, above) = (interpolant.gradient(x, y - offset).unwrap(), interpolant.gradient(x, y + offset).unwrap());
            worst = worst.max((below.1 - above.1).abs()).max((below.2 - above.2).abs());
        }
    }

    // a C0 scheme would jump by about step times the second derivative, near 0.2 here
    println!("gradient jump across grid lines: worst {worst:.3e}");
    assert!(worst < 1e-6, "{worst:.3e}");
}

#[test]
fn queries_past_the_span_fail() {
    let interpolant = Interpolant::new(&smooth_table()).unwrap();
    let margin = 1e-9;

    for (vin, vout, name, voltage) in [
        (-1.8 - margin, 0.5, "V_in", -1.8 - margin),
        (3.6 + margin, 0.5, "V_in", 3.6 + margin),
        (0.5, -1.8 - margin, "V_out", -1.8 - margin),
        (0.5, 3.6 + margin, "V_out", 3.6 + margin),
    ] {
        let error = interpolant.value(vin, vout).unwrap_err().to_string();
        assert!(error.contains("rx_lvt") && error.contains("i_out") && error.contains(&format!("{name} = {voltage} V")), "{error}");
        assert!(error.contains("-1.8 to 3.6 V"), "{error}");
        assert!(interpolant.gradient(vin, vout).is_err());
    }
    let error = interpolant.value(0.5, f64::NAN).unwrap_err().to_string();
    assert!(error.contains("rx_lvt i_out") && error.contains("V_out is NaN"), "{error}");
    assert!(interpolant.gradient(f64::NAN, 0.5).is_err());

    for end in [-1.8_f64, 3.6] {
        for inside in [end, end - margin * end.signum()] {
            interpolant.value(inside, 0.5).unwrap();
            interpolant.value(0.5, inside).unwrap();
            interpolant.gradient(inside, inside).unwrap();
        }
    }
}

#[test]
fn bad_tables_are_refused() {
    let good = smooth_table();

    let mut short = good.clone();
    short.values.pop();
    let error = Interpolant::new(&short).unwrap_err().to_string();
    assert!(error.contains("rx_lvt i_out") && error.contains("5994 values for a 109 by 55 grid"), "{error}");

    let mut hole = good.clone();
    hole.values[777] = f64::NAN;
    let error = Interpolant::new(&hole).unwrap_err().to_string();
    assert!(error.contains("rx_lvt i_out") && error.contains("value 777 is NaN"), "{error}");

    let single = table(Axis { start: 0.0, step: 0.1, count: 1 }, good.vout.clone(), smooth);
    let error = Interpolant::new(&single).unwrap_err().to_string();
    assert!(error.contains("V_in axis"), "{error}");
}
