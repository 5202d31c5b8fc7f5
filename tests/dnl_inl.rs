use delrung::linearity::{Extreme, Line, Linearity};

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-12
}

// Endpoint: LSB = (0.93 - 0) / 3 = 0.31.
// DNL 0.3/0.31 - 1, 0.35/0.31 - 1, 0.28/0.31 - 1; INL 0, 0.3/0.31 - 1, 0.65/0.31 - 2, 0.
#[test]
fn endpoint_figures() {
    let f = Linearity::of(&[0.0, 0.3, 0.65, 0.93], Line::Endpoint).unwrap();
    assert!(near(f.lsb, 0.31));
    let dnl = [0.3 / 0.31 - 1.0, 0.35 / 0.31 - 1.0, 0.28 / 0.31 - 1.0];
    let inl = [0.0, 0.3 / 0.31 - 1.0, 0.65 / 0.31 - 2.0, 0.0];
    assert!(f.dnl.iter().zip(dnl).all(|(a, b)| near(*a, b)), "{:?}", f.dnl);
    assert!(f.inl.iter().zip(inl).all(|(a, b)| near(*a, b)), "{:?}", f.inl);
    assert_eq!(f.worst_dnl().code, 2);
    assert!(near(f.worst_dnl().value, 0.35 / 0.31 - 1.0));
    assert_eq!(f.worst_inl().code, 2);
}

// Best fit of 0, 1, 2, 4: slope 6.5 / 5 = 1.3, offset 1.75 - 1.3 * 1.5 = -0.2.
#[test]
fn best_fit_figures() {
    let f = Linearity::of(&[0.0, 1.0, 2.0, 4.0], Line::BestFit).unwrap();
    assert!(near(f.lsb, 1.3));
    let inl = [0.2 / 1.3, -0.1 / 1.3, -0.4 / 1.3, 0.3 / 1.3];
    assert!(f.inl.iter().zip(inl).all(|(a, b)| near(*a, b)), "{:?}", f.inl);
    let dnl = [1.0 / 1.3 - 1.0, 1.0 / 1.3 - 1.0, 2.0 / 1.3 - 1.0];
    assert!(f.dnl.iter().zip(dnl).all(|(a, b)| near(*a, b)), "{:?}", f.dnl);
    assert_eq!(f.worst_dnl(), Extreme { code: 3, value: f.dnl[2] });
    assert_eq!(f.worst_inl(), Extreme { code: 2, value: f.inl[2] });
}

// The largest |DNL| first, then last, with a smaller one of the other sign.
#[test]
fn worst_dnl_in_both_orders() {
    let first = Linearity::of(&[0.0, 1.5, 2.0, 2.8, 4.0, 5.0], Line::Endpoint).unwrap();
    assert_eq!(first.worst_dnl().code, 1);
    assert!(near(first.worst_dnl().value, 0.5));
    let last = Linearity::of(&[0.0, 1.0, 1.8, 2.0, 3.0, 5.0], Line::Endpoint).unwrap();
    assert_eq!(last.worst_dnl().code, 5);
    assert!(near(last.worst_dnl().value, 1.0));
    let (low, high) = last.dnl_range();
    assert_eq!((low.code, high.code), (3, 5));
    assert!(near(low.value, -0.8) && near(high.value, 1.0));
}

#[test]
fn worst_inl_in_both_orders_and_signs() {
    let negative_first = Linearity::of(&[0.0, 0.5, 2.2, 3.0, 4.0], Line::Endpoint).unwrap();
    assert_eq!(negative_first.worst_inl(), Extreme { code: 1, value: negative_first.inl[1] });
    assert!(negative_first.worst_inl().value < 0.0);
    let positive_last = Linearity::of(&[0.0, 0.8, 2.0, 3.5, 4.0], Line::Endpoint).unwrap();
    assert_eq!(positive_last.worst_inl().code, 3);
    assert!(near(positive_last.worst_inl().value, 0.5));
    let (low, high) = positive_last.inl_range();
    assert_eq!((low.code, high.code), (1, 3));
}

// Equal magnitudes keep the first code.
#[test]
fn tie_keeps_the_first_code() {
    let f = Linearity::of(&[0.0, 1.25, 2.0, 2.75, 4.0], Line::Endpoint).unwrap();
    assert_eq!(f.worst_dnl().code, 1);
    assert!(near(f.worst_dnl().value, 0.25));
}

#[test]
fn a_falling_curve_has_a_negative_lsb() {
    let f = Linearity::of(&[3.0, 2.0, 1.0, 0.0], Line::Endpoint).unwrap();
    assert!(near(f.lsb, -1.0));
    assert!(f.dnl.iter().chain(&f.inl).all(|v| v.abs() < 1e-12));
}

#[test]
fn bad_curves_fail() {
    let error = |curve: &[f64], line| format!("{:#}", Linearity::of(curve, line).unwrap_err());
    for line in [Line::Endpoint, Line::BestFit] {
        assert!(error(&[], line).contains("at least two codes"));
        assert!(error(&[1.0], line).contains("at least two codes"));
        Linearity::of(&[0.0, 1.0], line).unwrap();
        assert!(error(&[2.0, 2.0, 2.0], line).contains("no slope"));
        assert!(error(&[0.0, f64::NAN, 2.0], line).contains("code 1"));
        assert!(error(&[0.0, 1.0, f64::INFINITY], line).contains("code 2"));
    }
    // the endpoints alone can be equal while the best fit still has a slope
    assert!(error(&[0.0, 1.0, 0.0], Line::Endpoint).contains("no slope"));
}
