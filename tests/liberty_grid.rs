use anrc::liberty::characterise::worst_centre;
use anrc::liberty::grid::{allowed_ns, error_ratio, intervals_to_split, refined, Table};

/// corners all differ, so a swapped axis or interval shows
fn table() -> Table {
    Table {
        index_1: vec![0.01, 0.05, 0.25],
        index_2: vec![0.001, 0.011, 0.111],
        values: vec![vec![0.02, 0.05, 0.31], vec![0.03, 0.07, 0.40], vec![0.09, 0.16, 0.62]],
    }
}

#[test]
fn interpolation_hits_the_grid_points() {
    let table = table();
    for (row, transition) in table.index_1.iter().enumerate() {
        for (column, load) in table.index_2.iter().enumerate() {
            let value = table.at(*transition, *load).unwrap();
            assert!((value - table.values[row][column]).abs() < 1e-15, "({row}, {column}) {value}");
        }
    }
}

#[test]
fn interpolation_off_the_grid_in_both_axes_and_in_the_last_interval() {
    let table = table();

    // first interval of each axis, a quarter along index_1 and three quarters along index_2
    let u: f64 = 0.25;
    let v: f64 = 0.75;
    let value = table.at(0.01 + u * 0.04, 0.001 + v * 0.010).unwrap();
    let by_hand = (1.0 - u) * (1.0 - v) * 0.02 + u * (1.0 - v) * 0.03 + (1.0 - u) * v * 0.05 + u * v * 0.07;
    assert!((value - by_hand).abs() < 1e-12, "{value} against {by_hand}");

    // last interval of both axes
    let value = table.at(0.15, 0.061).unwrap();
    let by_hand = 0.25 * 0.40 + 0.25 * 0.16 + 0.25 * 0.07 + 0.25 * 0.62;
    assert!((value - by_hand).abs() < 1e-12, "{value} against {by_hand}");

    // off the grid on one axis only, last interval of index_1
    let value = table.at(0.2, 0.011).unwrap();
    let by_hand = 0.25 * 0.07 + 0.75 * 0.16;
    assert!((value - by_hand).abs() < 1e-12, "{value} against {by_hand}");

    // off the grid on index_2 only, at the last index_1
    let value = table.at(0.25, 0.036).unwrap();
    let by_hand = 0.75 * 0.16 + 0.25 * 0.62;
    assert!((value - by_hand).abs() < 1e-12, "{value} against {by_hand}");
}

#[test]
fn a_query_outside_the_span_or_undecided_fails() {
    let table = table();
    for (transition, load) in [(0.009, 0.01), (0.26, 0.01), (0.02, 0.0009), (0.02, 0.112), (f64::NAN, 0.01), (0.02, f64::NAN)] {
        let error = table.at(transition, load).unwrap_err().to_string();
        assert!(error.contains("outside the table's span"), "{error}");
    }
}

#[test]
fn a_garbled_table_fails_its_check() {
    let mut falling = table();
    falling.index_1 = vec![0.01, 0.25, 0.05];
    assert!(falling.check("t").unwrap_err().to_string().contains("does not rise"));
    let mut short = table();
    short.values.pop();
    assert!(short.check("t").unwrap_err().to_string().contains("3 by 3"));
    let mut undecided = table();
    undecided.values[1][2] = f64::NAN;
    assert!(undecided.check("t").unwrap_err().to_string().contains("not a number"));
    let mut single = table();
    single.index_2 = vec![0.001];
    assert!(single.check("t").is_err());
    assert!(table().check("t").is_ok());
}

#[test]
fn the_allowed_error_is_the_larger_of_five_percent_and_two_ps() {
    assert!((allowed_ns(0.010) - 0.002).abs() < 1e-15);
    assert!((allowed_ns(0.040) - 0.002).abs() < 1e-15);
    assert!((allowed_ns(0.100) - 0.005).abs() < 1e-15);
    assert!((allowed_ns(-0.100) - 0.005).abs() < 1e-15);
    assert!((error_ratio(0.104, 0.100) - 0.8).abs() < 1e-9);
}

/// a 2 by 2 table, and its centre simulated at a given error from the bilinear value
fn centre_case(base_ns: f64, error_ns: f64) -> (Table, Vec<((usize, usize), Vec<f64>)>) {
    let table = Table { index_1: vec![0.01, 0.03], index_2: vec![0.001, 0.003], values: vec![vec![base_ns, base_ns + 0.02], vec![base_ns + 0.01, base_ns + 0.04]] };
    let centre = table.at(0.02, 0.002).unwrap();
    (table, vec![((0, 0), vec![centre + error_ns])])
}

#[test]
fn a_centre_just_past_five_percent_gains_a_point_and_one_just_short_does_not() {
    // the centre lies at 0.2175 ns; 5% of the simulated value is 10.9 ps, more than 2 ps, and is passed
    // above it at 11.45 ps and below it at 10.36 ps
    for (error, splits) in [(0.0115, true), (0.0114, false), (-0.0104, true), (-0.0103, false)] {
        let (table, centres) = centre_case(0.2, error);
        let (rows, columns) = intervals_to_split(&[&table], &centres).unwrap();
        assert_eq!(!rows.is_empty() && !columns.is_empty(), splits, "error {error}");
    }
}

#[test]
fn a_centre_just_past_two_ps_gains_a_point_and_one_just_short_does_not() {
    // the centre lies at 0.0275 ns, where 5% is 1.4 ps, less than 2 ps
    for (error, splits) in [(0.00201, true), (0.00199, false), (-0.00201, true), (-0.00199, false)] {
        let (table, centres) = centre_case(0.01, error);
        let (rows, columns) = intervals_to_split(&[&table], &centres).unwrap();
        assert_eq!(!rows.is_empty(), splits, "error {error}");
        assert_eq!(!columns.is_empty(), splits, "error {error}");
    }
}

#[test]
fn a_split_adds_the_midpoints_of_both_axes() {
    let axis = [0.01, 0.03, 0.07, 0.15];
    assert_eq!(refined(&axis, &[1]), vec![0.01, 0.03, 0.05, 0.07, 0.15]);
    assert_eq!(refined(&axis, &[0, 2]), vec![0.01, 0.02, 0.03, 0.07, 0.11, 0.15]);
    assert_eq!(refined(&axis, &[]), axis.to_vec());

    // only the failing table's cell splits, whichever table it is
    let (good, centres) = centre_case(0.2, 0.0);
    let (bad, bad_centres) = centre_case(0.2, 0.02);
    let both = vec![((0, 0), vec![centres[0].1[0], bad_centres[0].1[0]])];
    assert_eq!(intervals_to_split(&[&good, &bad], &both).unwrap(), (vec![0], vec![0]));
    let swapped = vec![((0, 0), vec![bad_centres[0].1[0], centres[0].1[0]])];
    assert_eq!(intervals_to_split(&[&bad, &good], &swapped).unwrap(), (vec![0], vec![0]));
}

#[test]
fn the_worst_centre_is_the_largest_in_either_order_and_a_nan_fails() {
    let (table, small) = centre_case(0.2, 0.002);
    let (_, large) = centre_case(0.2, 0.008);
    let centres = [small[0].clone(), ((0, 0), large[0].1.clone())];
    let forward = worst_centre(&[&table], &centres).unwrap();
    let mut backward = centres.to_vec();
    backward.reverse();
    assert_eq!(forward, worst_centre(&[&table], &backward).unwrap());
    let expected = 0.008 / (0.05 * (0.2175 + 0.008));
    assert!((forward - expected).abs() < 1e-9, "{forward} against {expected}");

    let undecided = [((0, 0), vec![f64::NAN]), small[0].clone()];
    assert!(worst_centre(&[&table], &undecided).is_err());
    assert!(worst_centre(&[&table], &[]).is_err());
    assert!(intervals_to_split(&[&table], &[((0, 0), vec![f64::NAN])]).is_err());
}

#[test]
fn a_table_that_bends_along_one_axis_splits_only_that_axis() {
    // quadratic in transition, linear in load, so the centres miss by the transition's bend alone
    let index_1 = vec![0.1, 0.5, 0.9, 1.3];
    let index_2 = vec![0.01, 0.05, 0.09];
    let value = |transition: f64, load: f64| 0.5 * transition * transition + 2.0 * load;
    let table = Table { index_1: index_1.clone(), index_2: index_2.clone(), values: index_1.iter().map(|t| index_2.iter().map(|c| value(*t, *c)).collect()).collect() };
    let centres: Vec<((usize, usize), Vec<f64>)> = vec![((1, 0), vec![value(0.7, 0.03)]), ((1, 1), vec![value(0.7, 0.07)])];
    assert_eq!(intervals_to_split(&[&table], &centres).unwrap(), (vec![1], vec![]));

    // the same along load, with the axes swapped
    let swapped = Table {
        index_1: index_2.clone(),
        index_2: index_1.clone(),
        values: index_2.iter().map(|c| index_1.iter().map(|t| value(*t, *c)).collect()).collect(),
    };
    let centres: Vec<((usize, usize), Vec<f64>)> = vec![((0, 1), vec![value(0.7, 0.03)]), ((1, 1), vec![value(0.7, 0.07)])];
    assert_eq!(intervals_to_split(&[&swapped], &centres).unwrap(), (vec![], vec![1]));
}
