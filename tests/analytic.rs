use delrung::analytic::{
    Spread, equivalent_above, erfc, higher_dnl, leg_dnl, matrix_codes, shunt_codes, shunt_dnl, switch_carry_dnl,
    worst_bounds,
};
use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::linearity::{Line, Linearity};
use delrung::montecarlo::{Distribution, Mismatch, draw};

const SEED: u64 = 20_531;

// paper's formulas

#[test]
fn formulas_give_the_papers_figures() {
    assert!((leg_dnl(11, 0.1) + 2.048).abs() < 1e-12);
    assert!((shunt_dnl(11, 2, 0.1, 0.0).unwrap() + 0.512).abs() < 1e-12);
    assert!((higher_dnl(11, 2, 1, 0.1, 0.0).unwrap() - 0.256).abs() < 1e-12);
    assert!((higher_dnl(11, 2, 0, 0.1, 0.0).unwrap() - 0.128).abs() < 1e-12);
    assert!((equivalent_above(0.1, 0.1) - 0.05).abs() < 1e-15);

    // a lower resistance draws more current, so the sign turns
    assert!(leg_dnl(11, -0.1) > 0.0);
    assert!(shunt_dnl(11, 2, -0.1, 0.0).unwrap() > 0.0);
}

#[test]
fn formulas_refuse_shunts_outside_the_ladder() {
    assert!(shunt_dnl(11, 0, 0.1, 0.0).is_err());
    assert!(shunt_dnl(11, 12, 0.1, 0.0).is_err());
    assert!(shunt_dnl(11, 11, 0.1, 0.0).is_ok());
    assert!(higher_dnl(11, 2, 2, 0.1, 0.0).is_err());
    assert!(higher_dnl(11, 2, 1, 0.1, 0.0).is_ok());
    assert!(shunt_codes(14, 11, 12).is_err());
    assert!(shunt_codes(10, 11, 1).is_err());
    assert!(matrix_codes(11, 11).is_err());
}

#[test]
fn code_sets() {
    let codes = shunt_codes(14, 11, 2).unwrap();
    assert_eq!(codes.len(), 16);
    assert_eq!(&codes[..3], &[512, 1536, 2560]);
    assert!(codes.iter().all(|c| c & 0x3ff == 512));
    assert_eq!(shunt_codes(14, 11, 11).unwrap().len(), 1 << 13);
    assert_eq!(matrix_codes(14, 11).unwrap(), (1..8).map(|n| n << 11).collect::<Vec<_>>());
}

// first-order spread

#[test]
fn spread_against_a_hand_calculation() {
    // 1+1 split. With relative leg deviations t (thermometer), b (bit),
    // x (termination) and r (rung), in units of VREF/2R the thermometer leg
    // carries 1 - t and the bit (1 - d)(1 + (x - b)/2)/2 with d = r/2 + (b + x)/4,
    // so to first order
    // INL(1) = 2/3 (t - r/2 - 3b/4 + x/4) and INL(2) = -INL(1).
    // Legs carry sigma^2/2 and the rung sigma^2, so
    // var INL(1) = 4/9 sigma^2 (1/2 + 1/4 + 9/32 + 1/32) = 0.472222 sigma^2.
    let sigma = 1e-3;
    let spread = Spread::of(1, 1, sigma).unwrap();
    let inl = (4.0 / 9.0 * 1.0625f64).sqrt() * sigma;
    assert!((spread.inl[1] - inl).abs() < 1e-9 * inl, "{} against {inl}", spread.inl[1]);
    assert!((spread.inl[2] - inl).abs() < 1e-9 * inl);
    assert!(spread.inl[0] == 0.0 && spread.inl[3] < 1e-18);
    assert!((spread.dnl[1] - 2.0 * inl).abs() < 1e-9 * inl, "DNL into code 2");

    // the exact solve of one deviation at a time gives the same slopes
    let nominal = Ladder::nominal(1, 1, 1000.0, Switch::IDEAL, Mode::Voltage).unwrap();
    let mut variance = 0.0;
    for unit in 0..nominal.unit_count() {
        let mut units = nominal.units();
        units[unit] *= 1.0 + 1e-7;
        let mut ladder = nominal.clone();
        ladder.set_units(&units).unwrap();
        let inl = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint).unwrap().inl[1];
        variance += (inl / 1e-7 * sigma).powi(2);
    }
    assert!((variance.sqrt() - spread.inl[1]).abs() < 1e-5 * spread.inl[1]);
}

#[test]
fn spread_refuses_bad_input() {
    assert!(Spread::of(4, 0, 1e-3).is_err());
    assert!(Spread::of(8, 9, 1e-3).is_err());
    assert!(Spread::of(4, 8, -1e-3).is_err());
    assert!(Spread::of(4, 8, f64::NAN).is_err());
    assert!(Spread::of(0, 4, 1e-3).is_ok());
}

#[test]
fn worst_picks_the_largest_in_either_order() {
    let spread = |inl: Vec<f64>, dnl: Vec<f64>| Spread { msb: 1, lsb: 1, sigma: 1.0, inl, dnl };
    let rising = spread(vec![0.0, 1.0, 2.0, 0.0], vec![1.0, 3.0, 2.0]);
    let falling = spread(vec![0.0, 2.0, 1.0, 0.0], vec![2.0, 3.0, 1.0]);
    assert_eq!((rising.worst_inl().code, rising.worst_inl().value), (2, 2.0));
    assert_eq!((falling.worst_inl().code, falling.worst_inl().value), (1, 2.0));
    assert_eq!((rising.worst_dnl().code, falling.worst_dnl().code), (2, 2));
    let tie = spread(vec![0.0, 2.0, 2.0, 0.0], vec![1.0, 1.0, 1.0]);
    assert_eq!((tie.worst_inl().code, tie.worst_dnl().code), (1, 1));
}

/// Sigma over `draws` Monte Carlo draws of INL at `inl_code` and of DNL into `dnl_code`.
fn monte_carlo(msb: u32, lsb: u32, sigma: f64, draws: u64, inl_code: usize, dnl_code: usize) -> (f64, f64) {
    let nominal = Ladder::nominal(msb, lsb, 280e3, Switch::IDEAL, Mode::Voltage).unwrap();
    let mismatch = Mismatch { unit: sigma, switch: 0.0 };
    let (mut inl, mut dnl) = (Vec::new(), Vec::new());
    for index in 0..draws {
        let curve = draw(&nominal, &mismatch, SEED, index).transfer(Drive::UNIT);
        let figures = Linearity::of(&curve, Line::Endpoint).unwrap();
        inl.push(figures.inl[inl_code]);
        dnl.push(figures.dnl[dnl_code - 1]);
    }
    (Distribution::of(&inl).unwrap().sigma(), Distribution::of(&dnl).unwrap().sigma())
}

fn check_against_monte_carlo(msb: u32, lsb: u32) {
    // 4000 draws put the sigma's own relative error near 1.1 %
    let sigma = 5e-4;
    let spread = Spread::of(msb, lsb, sigma).unwrap();
    let (inl, dnl) = (spread.worst_inl(), spread.worst_dnl());
    let (mc_inl, mc_dnl) = monte_carlo(msb, lsb, sigma, 4000, inl.code, dnl.code);
    println!(
        "{msb}+{lsb}: sigma INL at {:#x} {:.4} (Monte Carlo {:.4}), sigma DNL at {:#x} {:.4} (Monte Carlo {:.4})",
        inl.code, inl.value, mc_inl, dnl.code, dnl.value, mc_dnl
    );
    assert!((mc_inl / inl.value - 1.0).abs() < 0.10, "INL {} against {mc_inl}", inl.value);
    assert!((mc_dnl / dnl.value - 1.0).abs() < 0.10, "DNL {} against {mc_dnl}", dnl.value);
}

#[test]
fn spread_against_monte_carlo_4_8() {
    check_against_monte_carlo(4, 8);
}

#[test]
fn spread_against_monte_carlo_5_7() {
    check_against_monte_carlo(5, 7);
}

// bounds on the worst over codes

#[test]
fn erfc_at_known_points() {
    assert!((erfc(0.0) - 1.0).abs() < 1e-7);
    assert!((erfc(1.0) - 0.157_299_207).abs() < 1e-7);
    assert!((erfc(-1.0) - 1.842_700_793).abs() < 1e-7);
    assert!((erfc(2.0) / 4.677_734_981e-3 - 1.0).abs() < 1e-6);
}

#[test]
fn bounds_of_the_worst() {
    // one code: both bounds are the normal quantile
    let (low, high) = worst_bounds(&[1.0], 99.0).unwrap();
    assert!((low - 2.575_829).abs() < 1e-5 && (high - low).abs() < 1e-9);

    // two equal codes: the union bound puts 0.5 % outside each
    let (low, high) = worst_bounds(&[1.0, 1.0], 99.0).unwrap();
    assert!((low - 2.575_829).abs() < 1e-5 && (high - 2.807_034).abs() < 1e-5);

    // the lower bound follows the largest sigma in either order
    for sigmas in [[1.0, 2.0], [2.0, 1.0]] {
        let (low, high) = worst_bounds(&sigmas, 99.0).unwrap();
        assert!((low - 2.0 * 2.575_829).abs() < 1e-4, "{sigmas:?}");
        assert!(high > low && high < 2.0 * 2.807_034);
    }

    assert!(worst_bounds(&[], 99.0).is_err());
    assert!(worst_bounds(&[1.0, -1.0], 99.0).is_err());
    assert!(worst_bounds(&[0.0, 0.0], 99.0).is_err());
    assert!(worst_bounds(&[1.0], 100.0).is_err());
    assert!(worst_bounds(&[1.0], 0.0).is_err());
}

#[test]
fn switch_resistance_at_the_carries() {
    // 4+8 at 280 kOhm: -0.106 LSB for 348.1 Ohm
    assert!((switch_carry_dnl(8, 280e3, 348.1) + 0.1061).abs() < 1e-4);
    for (msb, lsb, ohm) in [(4, 8, 348.1), (4, 8, 268.9), (5, 7, 348.1), (2, 10, 100.0)] {
        let ladder = Ladder::nominal(msb, lsb, 280e3, Switch::equal(ohm), Mode::Voltage).unwrap();
        let dnl = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint).unwrap().dnl;
        let formula = switch_carry_dnl(lsb, 280e3, ohm);
        let nodal = dnl[(1 << (msb + lsb - 1)) - 1];
        assert!((nodal / formula - 1.0).abs() < 0.05, "{msb}+{lsb} at {ohm}: {nodal} against {formula}");
    }
}
