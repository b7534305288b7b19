use anrc::liberty::characterise::{known, Point};
use anrc::liberty::grid::{along, allowed_ns, error_ratio, intervals_to_split, refined, worst_between, Between, Table, BETWEEN_SHARES, SPLIT_SHARE};
use std::collections::BTreeMap;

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

/// a 2 by 2 table whose corners all differ
fn square(base_ns: f64) -> Table {
    Table { index_1: vec![0.01, 0.03], index_2: vec![0.001, 0.003], values: vec![vec![base_ns, base_ns + 0.02], vec![base_ns + 0.01, base_ns + 0.04]] }
}

/// a point of the 2 by 2 table at the given shares, simulated at a given error from the bilinear value
fn off_by(table: &Table, share: (f64, f64), error_ns: f64) -> Between {
    let point = Between { cell: (0, 0), share, simulated: vec![0.0] };
    let (transition, load) = point.at(table);
    Between { simulated: vec![table.at(transition, load).unwrap() + error_ns], ..point }
}

/// a 2 by 2 table, and its centre simulated at a given error from the bilinear value
fn centre_case(base_ns: f64, error_ns: f64) -> (Table, Vec<Between>) {
    let table = square(base_ns);
    let centre = off_by(&table, (0.5, 0.5), error_ns);
    (table, vec![centre])
}

/// the errors (ns) at which a point whose bilinear value is `exact` reaches a share of five percent, above and below
fn share_of_five_percent(exact: f64, share: f64) -> (f64, f64) {
    let k = share * 0.05;
    (exact * k / (1.0 - k), -exact * k / (1.0 + k))
}

#[test]
fn a_centre_just_past_seven_eighths_of_five_percent_splits_its_cell_and_one_just_short_does_not() {
    assert_eq!(SPLIT_SHARE, 0.875);
    // the centre lies at 0.2175 ns, where 5% is about 10.9 ps, more than 2 ps; seven eighths of it is passed
    // above at 9.95 ps and below at 9.12 ps
    let (above, below) = share_of_five_percent(0.2175, SPLIT_SHARE);
    assert!((above - 0.009951).abs() < 1e-6 && (below + 0.009117).abs() < 1e-6, "{above} {below}");
    for (error, splits) in [(above * 1.001, true), (above * 0.999, false), (below * 1.001, true), (below * 0.999, false)] {
        let (table, centres) = centre_case(0.2, error);
        let (rows, columns) = intervals_to_split(&[&table], &centres).unwrap();
        assert_eq!(!rows.is_empty() && !columns.is_empty(), splits, "error {error}");
        assert!(worst_between(&[&table], &centres).unwrap() < 1.0, "error {error}");
    }
}

#[test]
fn a_centre_just_past_seven_eighths_of_two_ps_splits_its_cell_and_one_just_short_does_not() {
    // the centre lies at 0.0275 ns, where 5% is 1.4 ps, less than 2 ps, so a cell splits past 1.75 ps
    for (error, splits) in [(0.001751, true), (0.001749, false), (-0.001751, true), (-0.001749, false)] {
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
    let both = vec![Between { simulated: vec![centres[0].simulated[0], bad_centres[0].simulated[0]], ..centres[0].clone() }];
    assert_eq!(intervals_to_split(&[&good, &bad], &both).unwrap(), (vec![0], vec![0]));
    let swapped = vec![Between { simulated: vec![bad_centres[0].simulated[0], centres[0].simulated[0]], ..centres[0].clone() }];
    assert_eq!(intervals_to_split(&[&bad, &good], &swapped).unwrap(), (vec![0], vec![0]));
}

#[test]
fn a_cell_is_judged_at_every_pair_of_a_quarter_a_half_and_three_quarters() {
    let mut shares = BETWEEN_SHARES.to_vec();
    shares.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let mut by_hand = Vec::new();
    for first in [0.25, 0.5, 0.75] {
        for second in [0.25, 0.5, 0.75] {
            by_hand.push((first, second));
        }
    }
    assert_eq!(shares, by_hand);

    // cell (1, 0) of a table whose corners all differ, three quarters along index_1 and a quarter along index_2
    let table = table();
    let point = Between { cell: (1, 0), share: (0.75, 0.25), simulated: vec![0.0] };
    let (transition, load) = point.at(&table);
    assert!((transition - (0.05 + 0.2 * 0.75)).abs() < 1e-15, "{transition}");
    assert!((load - (0.001 + 0.01 * 0.25)).abs() < 1e-15, "{load}");
    let (u, v) = (0.75, 0.25);
    let by_hand = (1.0 - u) * (1.0 - v) * 0.03 + u * (1.0 - v) * 0.09 + (1.0 - u) * v * 0.07 + u * v * 0.16;
    assert!((table.at(transition, load).unwrap() - by_hand).abs() < 1e-12);
}

#[test]
fn a_point_off_the_centre_past_the_split_share_or_the_bound_counts_while_the_centre_passes() {
    for share in [(0.75, 0.25), (0.25, 0.75)] {
        let table = square(0.2);
        let (transition, load) = Between { cell: (0, 0), share, simulated: vec![] }.at(&table);
        let exact = table.at(transition, load).unwrap();
        let (split_above, split_below) = share_of_five_percent(exact, SPLIT_SHARE);
        let (miss_above, miss_below) = share_of_five_percent(exact, 1.0);

        for (error, splits, misses) in [
            (split_above * 1.001, true, false),
            (split_above * 0.999, false, false),
            (split_below * 1.001, true, false),
            (split_below * 0.999, false, false),
            (miss_above * 1.001, true, true),
            (miss_above * 0.999, true, false),
            (miss_below * 1.001, true, true),
            (miss_below * 0.999, true, false),
        ] {
            let points = vec![off_by(&table, (0.5, 0.5), 0.0), off_by(&table, share, error)];
            let (rows, columns) = intervals_to_split(&[&table], &points).unwrap();
            assert_eq!(!rows.is_empty() && !columns.is_empty(), splits, "share {share:?}, error {error}");
            assert_eq!(worst_between(&[&table], &points).unwrap() > 1.0, misses, "share {share:?}, error {error}");
        }
    }
}

#[test]
fn a_midpoint_split_keeps_the_quarter_lines_as_the_centre_lines_of_the_halves() {
    let axis = [0.0281727, 0.0793701, 0.223607];
    let halves = refined(&axis, &[1]);
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * a.abs();
    assert!(close(along(&axis, 1, 0.25), along(&halves, 1, 0.5)));
    assert!(close(along(&axis, 1, 0.75), along(&halves, 2, 0.5)));

    // such a point is found again, and a point a little further is not
    let point = Point { delay_rise: 0.1, delay_fall: 0.2, slew_rise: 0.03, slew_fall: 0.04, energy_rise: 0.001, energy_fall: 0.002, capacitance_rise: 0.0017, capacitance_fall: 0.0018 };
    let mut points = BTreeMap::new();
    let (transition, load): (f64, f64) = (along(&axis, 1, 0.75), 0.0107722);
    points.insert((transition.to_bits(), load.to_bits()), point);
    let place = (transition.to_bits(), load.to_bits());
    assert_eq!(known(&points, along(&halves, 2, 0.5), load), Some((place, point)));

    // one part in 1e9 is the same point, on either axis and either side, and two parts are not
    for (scale_transition, scale_load, found) in [
        (1.0 + 0.9e-9, 1.0, true),
        (1.0 - 0.9e-9, 1.0, true),
        (1.0, 1.0 + 0.9e-9, true),
        (1.0, 1.0 - 0.9e-9, true),
        (1.0 + 2e-9, 1.0, false),
        (1.0 - 2e-9, 1.0, false),
        (1.0, 1.0 + 2e-9, false),
        (1.0, 1.0 - 2e-9, false),
    ] {
        assert_eq!(known(&points, transition * scale_transition, load * scale_load).is_some(), found, "{scale_transition} {scale_load}");
    }
}

#[test]
fn the_worst_error_between_points_is_the_largest_in_either_order_and_a_nan_fails() {
    let table = square(0.2);
    let small = off_by(&table, (0.25, 0.25), 0.002);
    let large = off_by(&table, (0.75, 0.25), 0.008);
    let forward = worst_between(&[&table], &[small.clone(), large.clone()]).unwrap();
    assert_eq!(forward, worst_between(&[&table], &[large.clone(), small.clone()]).unwrap());
    let expected = 0.008 / (0.05 * large.simulated[0]);
    assert!((forward - expected).abs() < 1e-9, "{forward} against {expected}");

    let undecided = Between { simulated: vec![f64::NAN], ..small.clone() };
    assert!(worst_between(&[&table], &[undecided.clone(), small.clone()]).is_err());
    assert!(worst_between(&[&table], &[]).is_err());
    assert!(intervals_to_split(&[&table], &[undecided]).is_err());
    let two_figures = Between { simulated: vec![0.2, 0.2], ..small };
    assert!(worst_between(&[&table], &[two_figures.clone()]).is_err());
    assert!(intervals_to_split(&[&table], &[two_figures]).is_err());
}

#[test]
fn a_table_that_bends_along_one_axis_splits_only_that_axis() {
    // quadratic in transition, linear in load, so the centres miss by the transition's bend alone
    let index_1 = vec![0.1, 0.5, 0.9, 1.3];
    let index_2 = vec![0.01, 0.05, 0.09];
    let value = |transition: f64, load: f64| 0.5 * transition * transition + 2.0 * load;
    let table = Table { index_1: index_1.clone(), index_2: index_2.clone(), values: index_1.iter().map(|t| index_2.iter().map(|c| value(*t, *c)).collect()).collect() };
    let centre = |cell: (usize, usize), simulated: f64| Between { cell, share: (0.5, 0.5), simulated: vec![simulated] };
    let centres = vec![centre((1, 0), value(0.7, 0.03)), centre((1, 1), value(0.7, 0.07))];
    assert_eq!(intervals_to_split(&[&table], &centres).unwrap(), (vec![1], vec![]));

    // the same along load, with the axes swapped
    let swapped = Table {
        index_1: index_2.clone(),
        index_2: index_1.clone(),
        values: index_2.iter().map(|c| index_1.iter().map(|t| value(*t, *c)).collect()).collect(),
    };
    let centres = vec![centre((0, 1), value(0.7, 0.03)), centre((1, 1), value(0.7, 0.07))];
    assert_eq!(intervals_to_split(&[&swapped], &centres).unwrap(), (vec![], vec![1]));
}
