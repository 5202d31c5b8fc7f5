use delrung::analytic::largest;
use delrung::ladder::Switch;
use delrung::predict::{Options, analytic, predict, quantiles};

fn options(draws: usize) -> Options {
    Options { sigma: 5e-4, unit_ohm: 280e3, switch: Switch::IDEAL, draws, seed: 1, threads: 1, vrefh: 1.8 }
}

#[test]
fn options_refuse_bad_values() {
    assert!(options(10).check().is_ok());
    for bad in [
        Options { sigma: 0.0, ..options(10) },
        Options { sigma: -5e-4, ..options(10) },
        Options { sigma: f64::NAN, ..options(10) },
        Options { unit_ohm: 0.0, ..options(10) },
        Options { unit_ohm: f64::INFINITY, ..options(10) },
        Options { threads: 0, ..options(10) },
        Options { vrefh: 0.0, ..options(10) },
        options(0),
    ] {
        assert!(bad.check().is_err(), "{bad:?}");
        assert!(predict(4, &bad).is_err());
    }
    assert!(predict(12, &options(10)).is_err());
    let negative_switch = Options { switch: Switch { high: -1.0, low: 0.0 }, ..options(10) };
    assert!(predict(4, &negative_switch).is_err());
}

#[test]
fn largest_in_either_order() {
    assert_eq!(largest(&[1.0, 3.0, 2.0]).code, 1);
    assert_eq!(largest(&[2.0, 3.0, 1.0]).code, 1);
    assert_eq!(largest(&[1.0, 2.0]).code, 1);
    assert_eq!(largest(&[2.0, 1.0]).code, 0);
    assert_eq!(largest(&[2.0, 2.0]).code, 0);
}

#[test]
fn quantiles_of_known_values() {
    let values: Vec<f64> = (0..=100).rev().map(f64::from).collect();
    let q = quantiles(&values).unwrap();
    assert_eq!((q.median, q.p99), (50.0, 99.0));
    assert!(quantiles(&[]).is_err());
    assert!(quantiles(&[1.0, f64::NAN]).is_err());
}

#[test]
fn worst_reference_current_is_off_the_middle() {
    // 4+8 with ideal switches: 2.885 VREFH/R at 0x7AB against 2 VREFH/R at the middle
    let p = predict(4, &options(20)).unwrap();
    let unit = 1.8 / 280e3;
    assert_eq!(p.reference.code, 0x7ab);
    assert!((p.reference.value / unit - 2.885).abs() < 5e-4, "{}", p.reference.value / unit);
    assert!((p.reference_middle / unit - 2.0).abs() < 1e-9);
    assert_eq!(p.units, 56);
}

#[test]
fn nodal_figures_follow_the_switches() {
    let ideal = predict(4, &options(20)).unwrap();
    assert!(ideal.nodal_dnl.value.abs() < 1e-9 && ideal.nodal_inl.value.abs() < 1e-9);

    // a high state above the low state bows the curve one way, and the
    // swapped switch bows it the other
    let high = Options { switch: Switch { high: 100.0, low: 0.0 }, ..options(20) };
    let low = Options { switch: Switch { high: 0.0, low: 100.0 }, ..options(20) };
    let (a, b) = (predict(4, &high).unwrap().nodal_inl, predict(4, &low).unwrap().nodal_inl);
    assert!(a.value.abs() > 0.05 && b.value.abs() > 0.05, "{} {}", a.value, b.value);
    assert!(a.value * b.value < 0.0);
}

#[test]
fn analytic_bounds_hold_the_monte_carlo_median() {
    let p = predict(4, &Options { threads: 2, ..options(400) }).unwrap();
    assert_eq!(p.sigma_dnl.code, 0x100);
    for (bounds, q) in [(p.dnl_bounds, p.monte_carlo_dnl), (p.inl_bounds, p.monte_carlo_inl)] {
        assert!(bounds[0].0 <= bounds[0].1 && bounds[1].0 <= bounds[1].1);
        assert!(bounds[0].0 < q.median && q.median < bounds[0].1, "{bounds:?} {q:?}");
        assert!(q.median < q.p99);
    }
    let (spread, dnl, _) = analytic(4, 5e-4).unwrap();
    assert_eq!(dnl, p.dnl_bounds);
    assert_eq!(spread.worst_inl(), p.sigma_inl);
}

#[test]
fn monte_carlo_does_not_depend_on_threads() {
    let one = predict(3, &options(64)).unwrap();
    let three = predict(3, &Options { threads: 3, ..options(64) }).unwrap();
    assert_eq!(one, three);
}
