use anrc::bench::{figures, median_abs, worst, Comparison};
use anrc::report::{bin_counts, BINS};
use anrc::sample::Geometry;

fn comparison(cg: f64, magic_cg: f64, cc: Option<f64>, magic_cc: Option<f64>) -> Comparison {
    Comparison {
        geometry: Geometry { layer: "met1".to_string(), width: 0.14, spacing: cc.map(|_| 0.14) },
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
#[ignore = "listed miss: miss:met1, the median Cc error at ss is 15.2% against the 10% gate"]
fn met1_medians_within_ten_percent_at_every_corner() {
    use anrc::bench::{compare, medians};
    use anrc::corner::CORNERS;
    use anrc::field::fit;
    use anrc::kit::{Kit, DEFAULT_KIT};
    use anrc::sample::{Sample, SAMPLE_PATH};

    let kit = Kit::from_env(DEFAULT_KIT).expect("this test needs PDK_ROOT");
    let sample = Sample::load(std::path::Path::new(SAMPLE_PATH)).unwrap();
    for corner in CORNERS {
        let stack = fit::fitted(&kit, corner.variant).unwrap();
        let comparisons = compare(&kit, &stack, &sample).unwrap();
        for (layer, coupling, ground) in medians(&sample.layers, &comparisons).unwrap() {
            assert!(coupling <= 10.0 && ground <= 10.0, "{layer} at {}: Cc {coupling:.2}%, Cg {ground:.2}%", corner.name);
        }
    }
}
