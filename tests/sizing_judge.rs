use delrung::sizing::judge::{judge, pick, Bounds, Figures, Refusal};

const BOUNDS: Bounds = Bounds { probability: 0.99, supply_ua: 90.0, settle_us: 1.8, area_um2: 270_000.0 };

fn inside() -> Figures {
    Figures {
        nominal_dnl: 0.05,
        nominal_inl: 0.1,
        dnl: 0.4,
        inl: 0.5,
        meets_dnl: 0.99,
        meets_inl: 0.99,
        meets_stretch: 0.3,
        current_ua: 25.0,
        leakage_ua: 1.0,
        supply_ua: 90.0,
        settle_us: 1.8,
        area_um2: 270_000.0,
    }
}

#[test]
fn figures_on_their_bounds_are_accepted() {
    assert!(judge(&inside(), &BOUNDS).is_empty());
}

#[test]
fn a_figure_just_past_each_bound_is_refused() {
    let cases: [(fn(&mut Figures), Refusal); 5] = [
        (|f| f.supply_ua = 90.001, Refusal::Supply),
        (|f| f.settle_us = 1.8001, Refusal::Settle),
        (|f| f.area_um2 = 270_000.5, Refusal::Area),
        (|f| f.meets_dnl = 0.9899, Refusal::Dnl),
        (|f| f.meets_inl = 0.9899, Refusal::Inl),
    ];
    for (change, refusal) in cases {
        let mut figures = inside();
        change(&mut figures);
        assert_eq!(judge(&figures, &BOUNDS), vec![refusal]);
    }
}

#[test]
fn a_figure_that_is_not_a_number_is_refused() {
    let mut figures = inside();
    figures.settle_us = f64::NAN;
    figures.meets_dnl = f64::NAN;
    assert_eq!(judge(&figures, &BOUNDS), vec![Refusal::Dnl, Refusal::Settle]);
    figures.settle_us = f64::INFINITY;
    assert!(judge(&figures, &BOUNDS).contains(&Refusal::Settle));
}

fn entry(name: &str, stretch: f64, area: f64, refused: bool) -> (String, Figures, Vec<Refusal>) {
    let mut figures = inside();
    figures.meets_stretch = stretch;
    figures.area_um2 = area;
    (name.to_string(), figures, if refused { vec![Refusal::Settle] } else { vec![] })
}

#[test]
fn the_pick_does_not_depend_on_order() {
    // the better stretch chance wins
    let a = entry("4+8", 0.2, 150_000.0, false);
    let b = entry("5+7", 0.7, 210_000.0, false);
    assert_eq!(pick(&[a.clone(), b.clone()]), Some(1));
    assert_eq!(pick(&[b.clone(), a.clone()]), Some(0));

    // on equal chances the smaller area wins
    let c = entry("3+9", 0.7, 120_000.0, false);
    assert_eq!(pick(&[b.clone(), c.clone()]), Some(1));
    assert_eq!(pick(&[c.clone(), b.clone()]), Some(0));

    // a refused candidate never wins
    let d = entry("2+10", 1.0, 100_000.0, true);
    assert_eq!(pick(&[d.clone(), a.clone()]), Some(1));
    assert_eq!(pick(&[a, d.clone()]), Some(0));
    assert_eq!(pick(&[d]), None);
}
