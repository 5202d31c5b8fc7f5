//! Probability that a set of mismatch samples meets the linearity rows.
//!
//! Every draw uses the same normal numbers at every corner, so a corner only
//! changes the unit value and the switch states. A rare failure is bounded by
//! the first-order spread as well: the chance that any code's DNL or INL,
//! Gaussian about the nominal curve of that corner, leaves the row. That bound
//! is summed over codes, so it can only overstate the failure rate.

use crate::analytic::{erfc, Spread};
use crate::ladder::{Drive, Ladder, Mode, Switch};
use crate::linearity::{Line, Linearity};
use crate::montecarlo::{Distribution, Stream};
use anyhow::{ensure, Result};

/// One corner's network: nominal unit and switch states, and the relative
/// sigma of each switch state.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerCase {
    pub name: String,
    pub unit_ohm: f64,
    pub switch: Switch,
    pub switch_sigma: [f64; 2],
}

/// Linearity limits that decide a draw.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rows {
    pub dnl: f64,
    pub inl: f64,
    pub inl_stretch: f64,
    pub samples: usize,
}

#[derive(Clone, Debug)]
pub struct CornerYield {
    pub name: String,
    pub nominal_dnl: f64,
    pub nominal_inl: f64,
    pub dnl: Distribution,
    pub inl: Distribution,
    /// Single-draw failure rates used for each row.
    pub fail_dnl: f64,
    pub fail_inl: f64,
    pub fail_stretch: f64,
    /// Upper bounds from the first-order spread.
    pub bound_dnl: f64,
    pub bound_inl: f64,
}

impl CornerYield {
    /// Chance that every one of `samples` draws meets a row, from its single-draw failure rate.
    pub fn meets(fail: f64, samples: usize) -> f64 {
        (1.0 - fail.clamp(0.0, 1.0)).powi(samples as i32)
    }

    /// Quantile `q` of the worst of `samples` draws.
    pub fn worst_of(distribution: &Distribution, samples: usize, q: f64) -> f64 {
        distribution.percentile(100.0 * q.powf(1.0 / samples as f64))
    }
}

fn tail(mean: f64, sigma: f64, limit: f64) -> f64 {
    if sigma <= 0.0 {
        return if mean.abs() > limit { 1.0 } else { 0.0 };
    }
    let scale = sigma * std::f64::consts::SQRT_2;
    0.5 * erfc((limit - mean) / scale) + 0.5 * erfc((limit + mean) / scale)
}

/// Sum over codes of the chance that one code leaves the band.
pub fn union_bound(nominal: &[f64], sigma: &[f64], limit: f64) -> f64 {
    nominal.iter().zip(sigma).map(|(m, s)| tail(*m, *s, limit)).sum::<f64>().min(1.0)
}

/// `count` draws of `msb`+`lsb` at every corner.
pub fn corners(
    msb: u32,
    lsb: u32,
    unit_sigma: f64,
    cases: &[CornerCase],
    rows: Rows,
    count: usize,
    seed: u64,
    threads: usize,
) -> Result<Vec<CornerYield>> {
    ensure!(count >= 1 && threads >= 1, "a Monte Carlo needs a draw and a thread");
    ensure!(unit_sigma.is_finite() && unit_sigma >= 0.0, "unit sigma {unit_sigma} is not usable");
    ensure!(!cases.is_empty(), "no corner to draw at");
    let nominal: Vec<Ladder> = cases
        .iter()
        .map(|c| Ladder::nominal(msb, lsb, c.unit_ohm, c.switch, Mode::Voltage))
        .collect::<Result<_>>()?;
    let spread = Spread::of(msb, lsb, unit_sigma)?;

    // worst |DNL| and |INL| of draw `index` at every corner
    let one = |index: u64| -> Result<Vec<(f64, f64)>> {
        let mut stream = Stream::new(seed, index);
        let unit_z: Vec<f64> = (0..nominal[0].unit_count()).map(|_| stream.normal()).collect();
        let legs = nominal[0].thermometer.len() + nominal[0].bits.len() + 1;
        let switch_z: Vec<[f64; 2]> = (0..legs).map(|_| [stream.normal(), stream.normal()]).collect();
        let mut out = Vec::with_capacity(cases.len());
        for (case, ladder) in cases.iter().zip(&nominal) {
            let mut drawn = ladder.clone();
            let units: Vec<f64> = unit_z.iter().map(|z| case.unit_ohm * (1.0 + unit_sigma * z)).collect();
            drawn.set_units(&units)?;
            for (leg, z) in drawn.legs_mut().zip(&switch_z) {
                leg.switch.high *= 1.0 + case.switch_sigma[0] * z[0];
                leg.switch.low *= 1.0 + case.switch_sigma[1] * z[1];
            }
            let linearity = Linearity::of(&drawn.transfer(Drive::UNIT), Line::Endpoint)?;
            out.push((linearity.worst_dnl().value.abs(), linearity.worst_inl().value.abs()));
        }
        Ok(out)
    };

    let chunk = count.div_ceil(threads);
    let parts: Vec<Result<Vec<Vec<(f64, f64)>>>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..count)
            .step_by(chunk)
            .map(|start| {
                let end = (start + chunk).min(count);
                scope.spawn(move || (start..end).map(|i| one(i as u64)).collect())
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("a Monte Carlo thread panicked")).collect()
    });
    let mut draws = Vec::with_capacity(count);
    for part in parts {
        draws.extend(part?);
    }

    let mut result = Vec::with_capacity(cases.len());
    for (index, (case, ladder)) in cases.iter().zip(&nominal).enumerate() {
        let linearity = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint)?;
        let dnl: Vec<f64> = draws.iter().map(|d| d[index].0).collect();
        let inl: Vec<f64> = draws.iter().map(|d| d[index].1).collect();
        let rate = |values: &[f64], limit: f64| values.iter().filter(|v| **v > limit).count() as f64 / count as f64;
        let bound_dnl = union_bound(&linearity.dnl, &spread.dnl, rows.dnl);
        let bound_inl = union_bound(&linearity.inl, &spread.inl, rows.inl);
        result.push(CornerYield {
            name: case.name.clone(),
            nominal_dnl: linearity.worst_dnl().value.abs(),
            nominal_inl: linearity.worst_inl().value.abs(),
            fail_dnl: rate(&dnl, rows.dnl).max(bound_dnl),
            fail_inl: rate(&inl, rows.inl).max(bound_inl),
            fail_stretch: rate(&inl, rows.inl_stretch),
            bound_dnl,
            bound_inl,
            dnl: Distribution::of(&dnl)?,
            inl: Distribution::of(&inl)?,
        });
    }
    Ok(result)
}
