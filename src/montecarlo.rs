//! Mismatch draws through the exact solve.
//!
//! Draw i of a study takes its numbers from a stream seeded by the study seed
//! and i alone, so a study gives the same numbers on any number of threads.

use crate::ladder::{Drive, Ladder};
use crate::linearity::{Extreme, Line, Linearity};
use anyhow::{ensure, Result};

/// Relative standard deviations.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    pub unit: f64,
    /// Each switch state of each leg, drawn on its own; zero keeps the switches.
    pub switch: f64,
}

/// Figures of one draw.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub dnl_min: Extreme,
    pub dnl_max: Extreme,
    pub inl_min: Extreme,
    pub inl_max: Extreme,
}

impl Sample {
    pub fn of(curve: &[f64], line: Line) -> Result<Sample> {
        let linearity = Linearity::of(curve, line)?;
        let (dnl_min, dnl_max) = linearity.dnl_range();
        let (inl_min, inl_max) = linearity.inl_range();
        Ok(Sample { dnl_min, dnl_max, inl_min, inl_max })
    }

    /// Largest |DNL|; the positive side on a tie.
    pub fn worst_dnl(&self) -> f64 {
        self.dnl_max.value.abs().max(self.dnl_min.value.abs())
    }

    /// Largest |INL|; the positive side on a tie.
    pub fn worst_inl(&self) -> f64 {
        self.inl_max.value.abs().max(self.inl_min.value.abs())
    }
}

fn mix(mut z: u64) -> u64 {
    z = z.wrapping_add(0x9e37_79b9_7f4a_7c15);
    z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
    z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
    z ^ (z >> 31)
}

/// Standard normal numbers of one draw (SplitMix64 and Box-Muller).
pub struct Stream {
    state: u64,
    spare: Option<f64>,
}

impl Stream {
    pub fn new(seed: u64, index: u64) -> Stream {
        Stream { state: mix(mix(seed) ^ index.wrapping_mul(0xd1b5_4a32_d192_ed03)), spare: None }
    }

    fn uniform(&mut self) -> f64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        // 53 bits in (0, 1]
        ((mix(self.state) >> 11) + 1) as f64 / (1u64 << 53) as f64
    }

    pub fn normal(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = std::f64::consts::TAU * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

/// Draw `index` of a study: units first, then each leg's high and low switch
/// state (thermometer legs, bits, termination).
pub fn draw(nominal: &Ladder, mismatch: &Mismatch, seed: u64, index: u64) -> Ladder {
    let mut stream = Stream::new(seed, index);
    let mut ladder = nominal.clone();
    let units: Vec<f64> = nominal.units().iter().map(|r| r * (1.0 + mismatch.unit * stream.normal())).collect();
    ladder.set_units(&units).expect("a unit drawn below zero ohm");
    if mismatch.switch > 0.0 {
        for leg in ladder.legs_mut() {
            leg.switch.high *= 1.0 + mismatch.switch * stream.normal();
            leg.switch.low *= 1.0 + mismatch.switch * stream.normal();
        }
    }
    ladder
}

/// Draws `first` to `first + count - 1`, each at VREFH = 1 and VREFL = 0.
pub fn run(
    nominal: &Ladder,
    mismatch: &Mismatch,
    line: Line,
    seed: u64,
    first: u64,
    count: usize,
    threads: usize,
) -> Result<Vec<Sample>> {
    ensure!(threads >= 1, "at least one thread is needed");
    ensure!(mismatch.unit >= 0.0 && mismatch.switch >= 0.0, "a standard deviation is negative");
    let one = |index: u64| Sample::of(&draw(nominal, mismatch, seed, index).transfer(Drive::UNIT), line);
    let chunk = count.div_ceil(threads).max(1);
    let parts: Vec<Result<Vec<Sample>>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..count)
            .step_by(chunk)
            .map(|start| {
                let end = (start + chunk).min(count);
                scope.spawn(move || (start..end).map(|i| one(first + i as u64)).collect())
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("a Monte Carlo thread panicked")).collect()
    });
    let mut samples = Vec::with_capacity(count);
    for part in parts {
        samples.extend(part?);
    }
    Ok(samples)
}

/// Order statistics of a set of figures.
#[derive(Clone, Debug, PartialEq)]
pub struct Distribution {
    sorted: Vec<f64>,
}

impl Distribution {
    pub fn of(values: &[f64]) -> Result<Distribution> {
        ensure!(!values.is_empty(), "no values");
        ensure!(values.iter().all(|v| v.is_finite()), "a value is not finite");
        let mut sorted = values.to_vec();
        sorted.sort_by(f64::total_cmp);
        Ok(Distribution { sorted })
    }

    /// Linear interpolation between order statistics, p from 0 to 100.
    pub fn percentile(&self, p: f64) -> f64 {
        let position = (p / 100.0).clamp(0.0, 1.0) * (self.sorted.len() - 1) as f64;
        let below = position.floor() as usize;
        let above = position.ceil() as usize;
        let weight = position - below as f64;
        self.sorted[below] * (1.0 - weight) + self.sorted[above] * weight
    }

    pub fn median(&self) -> f64 {
        self.percentile(50.0)
    }

    pub fn min(&self) -> f64 {
        self.sorted[0]
    }

    pub fn max(&self) -> f64 {
        self.sorted[self.sorted.len() - 1]
    }

    pub fn mean(&self) -> f64 {
        self.sorted.iter().sum::<f64>() / self.sorted.len() as f64
    }

    /// Sample standard deviation; zero for a single value.
    pub fn sigma(&self) -> f64 {
        let n = self.sorted.len();
        if n < 2 {
            return 0.0;
        }
        let mean = self.mean();
        (self.sorted.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1) as f64).sqrt()
    }

    /// Share of the values below `value`, in percent, counting ties as half.
    pub fn rank(&self, value: f64) -> f64 {
        let below = self.sorted.iter().filter(|v| **v < value).count() as f64;
        let equal = self.sorted.iter().filter(|v| **v == value).count() as f64;
        100.0 * (below + 0.5 * equal) / self.sorted.len() as f64
    }

    pub fn values(&self) -> &[f64] {
        &self.sorted
    }
}
