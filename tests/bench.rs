use anrc::bench::{figures, median_abs, worst, Comparison};
use anrc::report::{bin_counts, BINS};
use anrc::sample::Geometry;

fn comparison(cg: f64, magic_cg: f64, cc: Option<f64>, magic_cc: Option<f64>) -> Comparison {
    Comparison {
        geometry: match cc {
            Some(_) => Geometry::pair("met1", 0.14, 0.14),
            None => Geometry::single("met1", 0.14),
        },
        cg,
        cc,
        magic_cg,
        magic_cc,
        balance_ppm: 0.0,
        asymmetry_ppm: 0.0,
    }
}

fn figure(figures: &[(String, f64)], name: &str) -> Option<f64> {
    figures.iter().find(|(figure, _)| figure == name).map(|(_, value)| *value)
}

#[test]
fn median_of_absolute_values_in_both_orders() {
    assert_eq!(median_abs("odd", &[1.0, -5.0, 3.0]).unwrap(), 3.0);
    assert_eq!(median_abs("odd", &[3.0, -5.0, 1.0]).unwrap(), 3.0);
    assert_eq!(median_abs("even", &[1.0, -5.0, 3.0, -2.0]).unwrap(), 2.5);
    assert_eq!(median_abs("even", &[-2.0, 3.0, -5.0, 1.0]).unwrap(), 2.5);
    assert_eq!(median_abs("one", &[-4.0]).unwrap(), 4.0);
}

#[test]
fn worst_in_both_orders() {
    assert_eq!(worst("balance", &[1.0, -5.0, 3.0]).unwrap(), 3.0);
    assert_eq!(worst("balance", &[3.0, -5.0, 1.0]).unwrap(), 3.0);
    assert_eq!(worst("balance", &[0.5, f64::INFINITY]).unwrap(), f64::INFINITY);
}

#[test]
fn empty_or_undecided_values_fail() {
    for error in [median_abs("Cc errors of met1", &[]).unwrap_err(), worst("balance", &[]).unwrap_err()] {
        assert!(error.to_string().contains("no values"), "{error}");
    }
    let error = median_abs("Cc errors of met1", &[1.0, f64::NAN, 3.0]).unwrap_err().to_string();
    assert!(error.contains("Cc errors of met1") && error.contains("NaN"), "{error}");
    let error = worst("asymmetry", &[f64::NAN, 1.0]).unwrap_err().to_string();
    assert!(error.contains("asymmetry") && error.contains("NaN"), "{error}");
}

#[test]
fn figures_judge_supported_layers_and_take_the_worst() {
    let medians = vec![("li1".to_string(), 4.0, 5.0), ("met1".to_string(), 6.0, 7.0)];
    for (balances, asymmetries) in [([0.2, 0.7], [0.9, 0.3]), ([0.7, 0.2], [0.3, 0.9])] {
        let comparisons: Vec<Comparison> = balances
            .iter()
            .zip(asymmetries)
            .map(|(balance, asymmetry)| Comparison { balance_ppm: *balance, asymmetry_ppm: asymmetry, ..comparison(90.0, 100.0, None, None) })
            .collect();
        let figures = figures(&medians, &["met1"], &comparisons).unwrap();
        assert_eq!(figure(&figures, "coupling_median_pct_met1"), Some(6.0));
        assert_eq!(figure(&figures, "ground_median_pct_met1"), Some(7.0));
        assert_eq!(figure(&figures, "coupling_median_pct_li1"), None);
        assert_eq!(figure(&figures, "ground_median_pct_li1"), None);
        assert_eq!(figure(&figures, "worst_balance_ppm"), Some(0.7));
        assert_eq!(figure(&figures, "worst_asymmetry_ppm"), Some(0.9));
        assert_eq!(figures.len(), 4);
    }
    let none = figures(&medians, &[], &[comparison(90.0, 100.0, None, None)]).unwrap();
    assert_eq!(none.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["worst_balance_ppm", "worst_asymmetry_ppm"]);
}

#[test]
fn bins_hold_edges_and_the_tails() {
    let count = |values: &[f64]| bin_counts(values);
    let only = |bin: usize| {
        let mut counts = vec![0; BINS];
        counts[bin] = 1;
        counts
    };
    assert_eq!(count(&[-20.0]), only(0));
    assert_eq!(count(&[-18.0]), only(1));
    assert_eq!(count(&[0.0]), only(10));
    assert_eq!(count(&[2.0]), only(11));
    assert_eq!(count(&[18.0]), only(BINS - 1));
    assert_eq!(count(&[20.0]), only(BINS - 1));
    assert_eq!(count(&[-25.0]), only(0));
    assert_eq!(count(&[-1e9]), only(0));
    assert_eq!(count(&[25.0]), only(BINS - 1));
    assert_eq!(count(&[1e9]), only(BINS - 1));
    assert_eq!(count(&[-19.9, -20.1, 19.9, 20.1]).iter().sum::<usize>(), 4);
    assert_eq!(count(&[-19.9, -20.1, 19.9, 20.1])[0], 2);
    assert_eq!(count(&[-19.9, -20.1, 19.9, 20.1])[BINS - 1], 2);
}

#[test]
fn error_figures_match_a_hand_calculation() {
    let pair = comparison(90.0, 100.0, Some(112.0), Some(100.0));
    assert_eq!(pair.ground_error_pct(), -10.0);
    assert_eq!(pair.coupling_error_pct(), Some(12.0));
    assert_eq!(comparison(90.0, 100.0, None, None).coupling_error_pct(), None);
}


#[test]
fn medians_take_the_centre_line_of_three_in_both_orders() {
    use anrc::bench::medians;

    let single = Comparison { geometry: Geometry::single("met1", 0.14), ..comparison(90.0, 100.0, None, None) };
    let pair = Comparison { geometry: Geometry::pair("met1", 0.14, 0.14), ..comparison(103.0, 100.0, Some(101.0), Some(100.0)) };
    let three = Comparison { geometry: Geometry::three("met1", 0.14, 0.14), ..comparison(250.0, 100.0, Some(96.0), Some(100.0)) };
    let other = Comparison { geometry: Geometry::three("met2", 0.14, 0.14), ..comparison(100.0, 100.0, Some(100.0), Some(100.0)) };
    let layers = vec!["met1".to_string(), "met2".to_string()];
    for order in [vec![single.clone(), pair.clone(), three.clone(), other.clone()], vec![other, three, pair, single]] {
        let found = medians(&layers, &order).unwrap();
        // Cc of met1 from the pair (+1%) and the centre line (-4%); Cg from the single (-10%), the pair (+3%) and the centre line (+150%)
        assert_eq!(found[0].0, "met1");
        assert!((found[0].1 - 2.5).abs() < 1e-9 && (found[0].2 - 10.0).abs() < 1e-9, "{found:?}");
        assert_eq!(found[1], ("met2".to_string(), 0.0, 0.0));
    }
}

#[test]
fn a_layer_without_values_has_no_median() {
    use anrc::bench::medians;

    let single = Comparison { geometry: Geometry::single("met1", 0.14), ..comparison(90.0, 100.0, None, None) };
    let error = medians(&["met1".to_string()], &[single]).unwrap_err().to_string();
    assert!(error.contains("Cc errors of met1") && error.contains("no values"), "{error}");
}

#[test]
fn victim_and_neighbour_of_each_kind_of_section() {
    let single = Geometry::single("met1", 0.14);
    let pair = Geometry::pair("met1", 0.14, 0.28);
    let three = Geometry::three("met1", 0.14, 0.28);
    assert_eq!((single.victim(), single.neighbour()), (0, None));
    assert_eq!((pair.victim(), pair.neighbour()), (0, Some(1)));
    assert_eq!((three.victim(), three.neighbour()), (1, Some(2)));
    let lefts = three.lefts();
    assert!((lefts[1] - 0.42).abs() < 1e-12 && (lefts[2] - 0.84).abs() < 1e-12, "{lefts:?}");
    assert_eq!(three.label(), "met1 3 lines w=0.140 s=0.280");
}
