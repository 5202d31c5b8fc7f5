use delrung::analytic::switch_carry_dnl;
use delrung::ladder::Switch;
use delrung::montecarlo::Distribution;
use delrung::sizing::yields::{corners, union_bound, CornerCase, CornerYield, Rows};

const ROWS: Rows = Rows { dnl: 0.9, inl: 1.5, inl_stretch: 0.5, samples: 40 };

fn case(name: &str, switch: Switch) -> CornerCase {
    CornerCase { name: name.to_string(), unit_ohm: 280e3, switch, switch_sigma: [0.0, 0.0] }
}

#[test]
fn chance_of_a_set_of_samples() {
    assert_eq!(CornerYield::meets(0.0, 40), 1.0);
    assert!((CornerYield::meets(0.01, 40) - 0.99f64.powi(40)).abs() < 1e-15);
    assert_eq!(CornerYield::meets(1.5, 40), 0.0);
    assert!(CornerYield::meets(0.02, 40) < CornerYield::meets(0.01, 40));
}

#[test]
fn worst_of_a_set_is_a_high_quantile() {
    let values: Vec<f64> = (0..1001).map(|i| i as f64 / 1000.0).collect();
    let distribution = Distribution::of(&values).unwrap();
    // the median of the worst of 40 sits at 0.5^(1/40) of one draw
    let q = 0.5f64.powf(1.0 / 40.0);
    assert!((CornerYield::worst_of(&distribution, 40, 0.5) - q).abs() < 1e-3);
    assert_eq!(CornerYield::worst_of(&distribution, 1, 0.5), 0.5);
}

#[test]
fn union_bound_of_gaussian_codes() {
    // one code at 1.96 sigma each side
    let p = union_bound(&[0.0], &[1.0], 1.959964);
    assert!((p - 0.05).abs() < 1e-5, "{p}");
    // an offset code fails more on its own side, in either sign
    let up = union_bound(&[0.5], &[1.0], 1.959964);
    let down = union_bound(&[-0.5], &[1.0], 1.959964);
    assert!(up > 0.05 && (up - down).abs() < 1e-12);
    // a code outside the band with no spread always fails, and the sum stops at 1
    assert_eq!(union_bound(&[1.0], &[0.0], 0.9), 1.0);
    assert_eq!(union_bound(&[0.0; 100], &[1.0; 100], 1.0), 1.0);
}

#[test]
fn ideal_network_never_fails() {
    let result = corners(4, 8, 0.0, &[case("tt", Switch::equal(0.0))], ROWS, 100, 1, 2).unwrap();
    assert!(result[0].nominal_dnl < 1e-9);
    assert_eq!((result[0].fail_dnl, result[0].fail_inl, result[0].fail_stretch), (0.0, 0.0, 0.0));
}

#[test]
fn nominal_carry_matches_the_switch_formula() {
    let switch = Switch::equal(300.0);
    let result = corners(4, 8, 0.0, &[case("tt", switch)], ROWS, 100, 1, 1).unwrap();
    // the formula is first order in s/R; the solve sits 1.7 % under it here
    let formula = switch_carry_dnl(8, 280e3, 300.0).abs();
    assert!((result[0].nominal_dnl - formula).abs() < 0.05 * formula, "{} {formula}", result[0].nominal_dnl);
}

#[test]
fn draws_agree_with_the_first_order_bound_where_one_code_decides() {
    // at 0.13 % the DNL row fails almost only at the major carry, so the
    // summed bound and the draws' rate must be close
    let result = corners(4, 8, 0.0013, &[case("tt", Switch::equal(0.0))], ROWS, 20000, 7, 4).unwrap();
    let drawn = result[0].dnl.values().iter().filter(|v| **v > 0.9).count() as f64 / 20000.0;
    let bound = result[0].bound_dnl;
    assert!(drawn > 0.01, "{drawn}");
    assert!(bound >= 0.85 * drawn && bound <= 1.3 * drawn, "draws {drawn}, bound {bound}");
}

#[test]
fn corners_share_their_draws_but_not_their_switches() {
    let cases = [case("a", Switch::equal(0.0)), case("b", Switch { high: 300.0, low: 200.0 })];
    let one = corners(4, 8, 0.0005, &cases, ROWS, 200, 3, 1).unwrap();
    let four = corners(4, 8, 0.0005, &cases, ROWS, 200, 3, 4).unwrap();
    assert_eq!(one[1].inl.values(), four[1].inl.values());
    assert_ne!(one[0].inl.values(), one[1].inl.values());
    assert!(corners(4, 8, f64::NAN, &cases, ROWS, 10, 1, 1).is_err());
    assert!(corners(4, 8, 0.001, &[], ROWS, 10, 1, 1).is_err());
}
