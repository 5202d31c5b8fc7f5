//! The leg rows of signoff/dac12.toml against review R1's budget for the
//! switches with no mismatch: 0.1 LSB of DNL and 0.2 LSB of INL.

use delrung::design::Design;
use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::linearity::{Line, Linearity};
use std::path::Path;

const DNL: f64 = 0.1;
const INL: f64 = 0.2;
const STATE_PPM: f64 = 1000.0;
const DIFF_PPM: f64 = 159.0;

/// Worst |DNL| and |INL| of the design's split with every leg's switch part at
/// `high` and `low` ppm of 2R.
fn worst(high: f64, low: f64) -> (f64, f64) {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let r = 197_900.0;
    let switch = Switch { high: high * 1e-6 * 2.0 * r, low: low * 1e-6 * 2.0 * r };
    let ladder = Ladder::nominal(design.split.msb, design.split.lsb, r, switch, Mode::Voltage).unwrap();
    let figures = Linearity::of(&ladder.transfer(Drive { high: 1.8, low: 0.0 }), Line::Endpoint).unwrap();
    (figures.worst_dnl().value.abs(), figures.worst_inl().value.abs())
}

fn corners(diff: f64) -> [(f64, f64); 3] {
    [(STATE_PPM, STATE_PPM - diff), (STATE_PPM - diff, STATE_PPM), (STATE_PPM, STATE_PPM)]
}

#[test]
fn rows_hold_the_budget() {
    for (high, low) in corners(DIFF_PPM) {
        let (dnl, inl) = worst(high, low);
        assert!(dnl <= DNL && inl <= INL, "{high} {low} ppm: DNL {dnl} INL {inl}");
    }
}

#[test]
fn one_ppm_more_difference_breaks_it() {
    let over = corners(DIFF_PPM + 1.0).iter().any(|&(h, l)| {
        let (dnl, inl) = worst(h, l);
        dnl > DNL || inl > INL
    });
    assert!(over);
}

#[test]
fn the_ratio_does_not_depend_on_r() {
    // the rows are in ppm of 2R, so they hold at every corner's R
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let at = |r: f64| {
        let switch = Switch { high: 1000e-6 * 2.0 * r, low: 841e-6 * 2.0 * r };
        let ladder = Ladder::nominal(design.split.msb, design.split.lsb, r, switch, Mode::Voltage).unwrap();
        Linearity::of(&ladder.transfer(Drive { high: 1.8, low: 0.0 }), Line::Endpoint).unwrap().worst_inl().value
    };
    assert!((at(160_000.0) - at(240_000.0)).abs() < 1e-9);
}

