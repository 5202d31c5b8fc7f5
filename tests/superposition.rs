use delrung::analytic::{higher_dnl, shunt_codes, shunt_dnl};
use delrung::ladder::{Ladder, Mode, Switch};
use delrung::study::superposition::{AGREEMENT, Case, Change, LADDER_BITS, Row, apply, cases, check, nodal_dnl};

fn find<'a>(cases: &'a [Case], name: &str) -> &'a Case {
    cases.iter().find(|c| c.name.starts_with(name)).unwrap()
}

#[test]
fn every_case_agrees_with_its_formula() {
    let cases = cases().unwrap();
    assert_eq!(cases.len(), 4);
    check(&cases).unwrap();
    for case in &cases {
        assert!(case.largest_error() < AGREEMENT, "{}", case.name);
        for row in &case.rows {
            assert!(row.count > 0 && row.spread() < 1e-9, "{} {}", case.name, row.codes);
        }
    }
}

#[test]
fn papers_shunt_case() {
    let cases = cases().unwrap();
    let case = find(&cases, "shunt 2 (bit 9)");
    let formulas: Vec<f64> = case.rows.iter().map(|r| r.formula).collect();
    let expected = [-0.512, 0.256, 0.128, 0.0];
    for (got, want) in formulas.iter().zip(expected) {
        assert!((got - want).abs() < 1e-12, "{got} against {want}");
    }
    assert_eq!(case.rows[0].codes, "2^9+n*2^10");
    assert_eq!(case.rows[0].count, 16);
    assert!((case.rows[0].nodal + 0.511).abs() < 5e-4, "{}", case.rows[0].nodal);
    assert!((case.rows[1].nodal - 0.256).abs() < 5e-4);
    assert!((case.rows[2].nodal - 0.128).abs() < 5e-4);
}

#[test]
fn matrix_leg_case() {
    let cases = cases().unwrap();
    let row = &find(&cases, "R-matrix leg 4").rows[0];
    assert_eq!((row.codes.as_str(), row.count), ("4*2^11", 1));
    assert!((row.formula + 2.048).abs() < 1e-12);
    assert!((row.nodal + 2.046).abs() < 5e-4, "{}", row.nodal);
}

#[test]
fn both_modes_give_the_same_curve() {
    for case in cases().unwrap() {
        assert!(case.mode_gap < 1e-9, "{}: {}", case.name, case.mode_gap);
    }
    let changes = [Change::Shunt(2, 0.1)];
    let current = nodal_dnl(&changes, Mode::Current).unwrap();
    let voltage = nodal_dnl(&changes, Mode::Voltage).unwrap();
    assert!((current[511] - voltage[511]).abs() < 1e-9 && current[511] < -0.5);
}

#[test]
fn a_wrong_shunt_or_sign_misses_the_formula() {
    let codes = shunt_codes(14, LADDER_BITS, 2).unwrap();
    let formula = shunt_dnl(LADDER_BITS, 2, 0.1, 0.0).unwrap();
    let error = |changes: &[Change]| {
        let dnl = nodal_dnl(changes, Mode::Current).unwrap();
        codes.iter().map(|&c| (dnl[c - 1] - formula).abs()).fold(0.0, f64::max)
    };
    assert!(error(&[Change::Shunt(2, 0.1)]) < AGREEMENT);
    assert!(error(&[Change::Shunt(2, -0.1)]) > 1.0);
    assert!(error(&[Change::Shunt(3, 0.1)]) > 0.2);
    assert!(error(&[Change::Shunt(2, 0.05)]) > 0.2);

    // the higher-code formula counts from the changed shunt
    let bit10 = higher_dnl(LADDER_BITS, 2, 1, 0.1, 0.0).unwrap();
    let dnl = nodal_dnl(&[Change::Shunt(3, 0.1)], Mode::Current).unwrap();
    assert!((dnl[(1 << 10) - 1] - bit10).abs() > 0.1);
}

#[test]
fn agreement_limit() {
    let row = |nodal: f64| Row {
        codes: "n*2^11".to_string(),
        equation: "6, s=0".to_string(),
        formula: 0.128,
        count: 7,
        nodal,
        low: nodal,
        high: nodal,
    };
    let case = |rows: Vec<Row>| Case { name: "test".to_string(), changes: vec![], rows, mode_gap: 0.0 };
    assert!(check(&[case(vec![row(0.128 + 0.0049)])]).is_ok());
    assert!(check(&[case(vec![row(0.128 - 0.0049)])]).is_ok());
    assert!(check(&[case(vec![row(0.128 + 0.0051)])]).is_err());
    assert!(check(&[case(vec![row(0.128 - 0.0051)])]).is_err());
    assert!(check(&[case(vec![row(0.128), row(0.128 + 0.0051)])]).is_err());
    assert!(check(&[case(vec![row(0.128 + 0.0051), row(0.128)])]).is_err());
    assert!(check(&[case(vec![row(f64::NAN)])]).is_err());
}

#[test]
fn changes_outside_the_network_fail() {
    let mut ladder = Ladder::nominal(3, 11, 1e4, Switch::IDEAL, Mode::Current).unwrap();
    assert!(apply(&mut ladder, Change::Leg(0, 0.1)).is_err());
    assert!(apply(&mut ladder, Change::Leg(8, 0.1)).is_err());
    assert!(apply(&mut ladder, Change::Shunt(0, 0.1)).is_err());
    assert!(apply(&mut ladder, Change::Shunt(12, 0.1)).is_err());
    assert!(apply(&mut ladder, Change::Rung(11, 0.1)).is_err());
    apply(&mut ladder, Change::Shunt(2, 0.1)).unwrap();
    assert!((ladder.bits[9].units[0] / 1e4 - 1.001).abs() < 1e-12);
    apply(&mut ladder, Change::Leg(7, 0.1)).unwrap();
    assert!((ladder.thermometer[6].resistance(true) / 2e4 - 1.001).abs() < 1e-12);
}
