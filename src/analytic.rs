//! Closed-form linearity of the segmented network: the nonlinearity paper's
//! single-deviation DNL formulas (section II) and the first-order standard
//! deviation of DNL and INL under unit mismatch, with ideal switches.
//!
//! Deviations in the paper's formulas are in percent, as the paper writes them.
//! Shunt k counts R-2R shunts from the top of the ladder, so shunt k is ladder
//! bit L - k, and its equivalent resistance R_e,k is everything below it.

use crate::ladder::MAX_BITS;
use crate::linearity::Extreme;
use anyhow::{Result, ensure};

fn check_shunt(ladder_bits: u32, shunt: u32) -> Result<()> {
    ensure!((1..=MAX_BITS).contains(&ladder_bits), "a ladder of {ladder_bits} bits is outside 1 to {MAX_BITS}");
    ensure!(
        (1..=ladder_bits).contains(&shunt),
        "shunt {shunt} is outside 1 to {ladder_bits} of an {ladder_bits}-bit ladder"
    );
    Ok(())
}

/// Equation 4: DNL at code k·2^L when R-matrix leg k deviates by `delta_pct`.
/// The paper writes 2^(N-M) with N the whole DAC, which is 2^L.
pub fn leg_dnl(ladder_bits: u32, delta_pct: f64) -> f64 {
    -delta_pct * 2f64.powi(ladder_bits as i32) / 100.0
}

/// Equation 5: DNL on the codes where shunt k switches on, from the
/// deviations of Rp_k and of R_e,k.
pub fn shunt_dnl(ladder_bits: u32, shunt: u32, shunt_pct: f64, equivalent_pct: f64) -> Result<f64> {
    check_shunt(ladder_bits, shunt)?;
    Ok((equivalent_pct - shunt_pct) * 2f64.powi((ladder_bits - shunt) as i32) / 100.0)
}

/// Equation 6: DNL on the codes where a higher shunt s (1 to k - 1) switches
/// on, or on the R-matrix codes for s = 0, from the deviations of Rp_k and
/// R_e,k.
pub fn higher_dnl(ladder_bits: u32, shunt: u32, higher: u32, shunt_pct: f64, equivalent_pct: f64) -> Result<f64> {
    check_shunt(ladder_bits, shunt)?;
    ensure!(higher < shunt, "shunt {higher} is not above shunt {shunt}");
    let exponent = ladder_bits as i32 - 2 * shunt as i32 + higher as i32;
    Ok((equivalent_pct + shunt_pct) * 2f64.powi(exponent) / 100.0)
}

/// Deviation of R_e,k-1 that follows from those of Rp_k and R_e,k.
pub fn equivalent_above(shunt_pct: f64, equivalent_pct: f64) -> f64 {
    (shunt_pct + equivalent_pct) / 4.0
}

/// Codes 2^(L-k) + n·2^(L-k+1) of a DAC of `bits` bits, where shunt k switches on.
pub fn shunt_codes(bits: u32, ladder_bits: u32, shunt: u32) -> Result<Vec<usize>> {
    check_shunt(ladder_bits, shunt)?;
    ensure!(bits >= ladder_bits && bits <= MAX_BITS, "{bits} bits cannot hold an {ladder_bits}-bit ladder");
    let first = 1usize << (ladder_bits - shunt);
    Ok((first..1 << bits).step_by(2 * first).collect())
}

/// Codes n·2^L, where an R-matrix leg switches on.
pub fn matrix_codes(bits: u32, ladder_bits: u32) -> Result<Vec<usize>> {
    ensure!(
        ladder_bits >= 1 && bits > ladder_bits && bits <= MAX_BITS,
        "{bits} bits leave no R matrix above {ladder_bits}"
    );
    let step = 1usize << ladder_bits;
    Ok((step..1 << bits).step_by(step).collect())
}

/// DNL at every R-matrix carry when every leg has the same switch resistance
/// s, in either state. The ladder's input settles at 2R + s/3 while a
/// thermometer leg is 2R + s, so the ladder carries a relative s/(3R) more
/// than its 2^N LSB. First order in s/R, for ladders of four bits or more.
pub fn switch_carry_dnl(ladder_bits: u32, unit_ohm: f64, switch_ohm: f64) -> f64 {
    -2f64.powi(ladder_bits as i32) * switch_ohm / (3.0 * unit_ohm)
}

/// Standard deviation of INL and DNL (endpoint line) at every code, in LSB.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub msb: u32,
    pub lsb: u32,
    /// Relative standard deviation of one unit.
    pub sigma: f64,
    pub inl: Vec<f64>,
    /// Step into each code; the first entry is code 1.
    pub dnl: Vec<f64>,
}

impl Spread {
    /// First-order propagation of independent unit deviations of relative
    /// standard deviation `sigma`, ideal switches, either mode.
    pub fn of(msb: u32, lsb: u32, sigma: f64) -> Result<Spread> {
        ensure!(lsb >= 1, "the R-2R ladder needs at least one bit, got {lsb}");
        ensure!(msb + lsb <= MAX_BITS, "{msb}+{lsb} is over {MAX_BITS} bits");
        ensure!(sigma.is_finite() && sigma >= 0.0, "unit sigma {sigma} is not a finite non-negative number");
        let n = lsb as usize;
        let lower = 1usize << n;
        let codes = 1usize << (msb + lsb);
        let legs = (1usize << msb) - 1;
        let full = (codes - 1) as f64;
        let leg_weight = lower as f64;

        // ladder variables: bit legs, rungs, termination
        let count = 2 * n + 1;
        let rung = |i: usize| n + i;
        let termination = 2 * n;
        let mut variance = vec![sigma * sigma / 2.0; count];
        for i in 0..n {
            variance[rung(i)] = sigma * sigma;
        }

        // equivalent resistance below each node, and the ladder's own at i = n
        let mut below = Vec::with_capacity(n + 1);
        let mut start = vec![0.0; count];
        start[termination] = 1.0;
        below.push(start);
        for i in 1..=n {
            let mut d: Vec<f64> = below[i - 1].iter().map(|x| x / 4.0).collect();
            d[i - 1] += 0.25;
            d[rung(i - 1)] += 0.5;
            below.push(d);
        }

        // current into each node, then the bit currents
        let mut weights = vec![vec![0.0; count]; n];
        let mut into: Vec<f64> = below[n].iter().map(|x| -x).collect();
        for i in (0..n).rev() {
            let scale = 2f64.powi(i as i32);
            for v in 0..count {
                let leg = if v == i { 1.0 } else { 0.0 };
                let split = (below[i][v] - leg) / 2.0;
                weights[i][v] = scale * (into[v] + split);
                into[v] -= split;
            }
        }

        // ladder output of each lower code
        let mut partial = vec![vec![0.0; count]; lower];
        for j in 1..lower {
            let top = (usize::BITS - 1 - j.leading_zeros()) as usize;
            let (rest, weight) = (j - (1 << top), &weights[top]);
            partial[j] = partial[rest].iter().zip(weight).map(|(a, b)| a + b).collect();
        }
        let total = partial[lower - 1].clone();

        let leg_variance = sigma * sigma / 2.0 * leg_weight * leg_weight;
        let mut inl = Vec::with_capacity(codes);
        for code in 0..codes {
            let (upper, j) = (code >> n, code & (lower - 1));
            let x = code as f64 / full;
            let ladder: f64 = (0..count).map(|v| variance[v] * (partial[j][v] - x * total[v]).powi(2)).sum();
            let thermometer = leg_variance * (upper as f64 * (1.0 - x).powi(2) + (legs - upper) as f64 * x * x);
            inl.push((ladder + thermometer).sqrt());
        }
        let mut dnl = Vec::with_capacity(codes - 1);
        for code in 1..codes {
            let (j, previous) = (code & (lower - 1), (code - 1) & (lower - 1));
            let ladder: f64 = (0..count)
                .map(|v| variance[v] * (partial[j][v] - partial[previous][v] - total[v] / full).powi(2))
                .sum();
            let thermometer = if j == 0 {
                leg_variance * ((1.0 - 1.0 / full).powi(2) + (legs as f64 - 1.0) / (full * full))
            } else {
                leg_variance * legs as f64 / (full * full)
            };
            dnl.push((ladder + thermometer).sqrt());
        }
        Ok(Spread { msb, lsb, sigma, inl, dnl })
    }

    /// Largest sigma of INL; the first such code on a tie.
    pub fn worst_inl(&self) -> Extreme {
        largest(&self.inl)
    }

    /// Largest sigma of DNL, at the code the step goes into; the first such code on a tie.
    pub fn worst_dnl(&self) -> Extreme {
        let worst = largest(&self.dnl);
        Extreme { code: worst.code + 1, value: worst.value }
    }
}

/// Largest value and its code; the first such code on a tie.
pub fn largest(values: &[f64]) -> Extreme {
    let mut worst = Extreme { code: 0, value: values[0] };
    for (code, &value) in values.iter().enumerate() {
        if value > worst.value {
            worst = Extreme { code, value };
        }
    }
    worst
}

/// Complementary error function (rational Chebyshev fit, relative error
/// under 1.2e-7).
pub fn erfc(x: f64) -> f64 {
    let z = x.abs();
    let t = 1.0 / (1.0 + 0.5 * z);
    let poly = -z * z - 1.265_512_23
        + t * (1.000_023_68
            + t * (0.374_091_96
                + t * (0.096_784_18
                    + t * (-0.186_288_06
                        + t * (0.278_868_07
                            + t * (-1.135_203_98 + t * (1.488_515_87 + t * (-0.822_152_23 + t * 0.170_872_77))))))));
    let value = t * poly.exp();
    if x >= 0.0 { value } else { 2.0 - value }
}

/// Probability that a zero-mean normal value of standard deviation `sigma`
/// lies outside ±t.
fn outside(t: f64, sigma: f64) -> f64 {
    if sigma == 0.0 {
        return if t > 0.0 { 0.0 } else { 1.0 };
    }
    erfc(t / (sigma * std::f64::consts::SQRT_2))
}

/// Bounds on the p-th percentile of the largest |value| over all codes, when
/// each code's value is normal with zero mean and the given sigma and nothing
/// is known of their correlation. The code of largest sigma alone gives the
/// lower bound, and the union bound over every code gives the upper.
pub fn worst_bounds(sigmas: &[f64], p: f64) -> Result<(f64, f64)> {
    ensure!(!sigmas.is_empty(), "no codes");
    ensure!(sigmas.iter().all(|s| s.is_finite() && *s >= 0.0), "a sigma is negative or not finite");
    ensure!(p > 0.0 && p < 100.0, "percentile {p} is outside 0 to 100");
    let tail = 1.0 - p / 100.0;
    let largest = sigmas.iter().copied().fold(0.0, f64::max);
    ensure!(largest > 0.0, "every sigma is zero");
    let solve = |exceed: &dyn Fn(f64) -> f64| {
        let (mut low, mut high) = (0.0, 50.0 * largest);
        for _ in 0..200 {
            let middle = (low + high) / 2.0;
            if exceed(middle) > tail {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low + high) / 2.0
    };
    let lower = solve(&|t| outside(t, largest));
    let upper = solve(&|t| sigmas.iter().map(|s| outside(t, *s)).sum());
    Ok((lower, upper))
}
