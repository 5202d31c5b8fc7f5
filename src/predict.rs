//! Linearity and reference current of each 12-bit split, predicted three
//! ways: the first-order closed form, the nodal solve of the nominal network
//! and a Monte Carlo of unit mismatch through the nodal solve.

use crate::analytic::{Spread, largest, worst_bounds};
use crate::ladder::{Drive, Ladder, Mode, Switch};
use crate::linearity::{Extreme, Line, Linearity};
use crate::montecarlo::{Distribution, Mismatch, run};
use anyhow::{Result, ensure};

pub const BITS: u32 = 12;

/// Thermometer bits of the splits 2+10 to 5+7.
pub const SPLITS: [u32; 4] = [2, 3, 4, 5];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Options {
    /// Relative standard deviation of one unit.
    pub sigma: f64,
    pub unit_ohm: f64,
    pub switch: Switch,
    pub draws: usize,
    pub seed: u64,
    pub threads: usize,
    /// VREFH for the reference current, VREFL at 0 V.
    pub vrefh: f64,
}

impl Options {
    pub fn check(&self) -> Result<()> {
        ensure!(self.sigma.is_finite() && self.sigma > 0.0, "unit sigma {} is not positive", self.sigma);
        ensure!(
            self.unit_ohm.is_finite() && self.unit_ohm > 0.0,
            "unit resistance {} ohm is not positive",
            self.unit_ohm
        );
        ensure!(self.draws >= 1, "at least one Monte Carlo draw is needed");
        ensure!(self.threads >= 1, "at least one thread is needed");
        ensure!(self.vrefh.is_finite() && self.vrefh > 0.0, "VREFH {} V is not positive", self.vrefh);
        Ok(())
    }
}

/// Bounds on the median and on the 99th percentile of a worst value.
pub type Bounds = [(f64, f64); 2];

/// Median and 99th percentile.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Quantiles {
    pub median: f64,
    pub p99: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub msb: u32,
    pub lsb: u32,
    pub units: usize,
    /// Largest first-order sigma of DNL and INL over the codes.
    pub sigma_dnl: Extreme,
    pub sigma_inl: Extreme,
    /// Of the worst |DNL| and |INL|.
    pub dnl_bounds: Bounds,
    pub inl_bounds: Bounds,
    /// Nominal network, no mismatch.
    pub nodal_dnl: Extreme,
    pub nodal_inl: Extreme,
    pub monte_carlo_dnl: Quantiles,
    pub monte_carlo_inl: Quantiles,
    /// Largest VREFH current over all codes, in amperes.
    pub reference: Extreme,
    /// VREFH current at the middle code.
    pub reference_middle: f64,
}

pub fn quantiles(values: &[f64]) -> Result<Quantiles> {
    let distribution = Distribution::of(values)?;
    Ok(Quantiles { median: distribution.median(), p99: distribution.percentile(99.0) })
}

/// Analytic figures of one split.
pub fn analytic(msb: u32, sigma: f64) -> Result<(Spread, Bounds, Bounds)> {
    let spread = Spread::of(msb, BITS - msb, sigma)?;
    let dnl = [worst_bounds(&spread.dnl, 50.0)?, worst_bounds(&spread.dnl, 99.0)?];
    let inl = [worst_bounds(&spread.inl, 50.0)?, worst_bounds(&spread.inl, 99.0)?];
    Ok((spread, dnl, inl))
}

pub fn nominal(msb: u32, options: &Options) -> Result<Ladder> {
    ensure!(msb < BITS, "a {msb}+{} split has no ladder", BITS as i32 - msb as i32);
    Ladder::nominal(msb, BITS - msb, options.unit_ohm, options.switch, Mode::Voltage)
}

pub fn predict(msb: u32, options: &Options) -> Result<Prediction> {
    options.check()?;
    let ladder = nominal(msb, options)?;
    let (spread, dnl_bounds, inl_bounds) = analytic(msb, options.sigma)?;

    let nodal = Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint)?;

    let mismatch = Mismatch { unit: options.sigma, switch: 0.0 };
    let samples = run(&ladder, &mismatch, Line::Endpoint, options.seed, 0, options.draws, options.threads)?;
    let dnl: Vec<f64> = samples.iter().map(|s| s.worst_dnl()).collect();
    let inl: Vec<f64> = samples.iter().map(|s| s.worst_inl()).collect();

    let drive = Drive { high: options.vrefh, low: 0.0 };
    let currents = ladder.reference_currents(drive);
    let reference = largest(&currents);

    Ok(Prediction {
        msb,
        lsb: BITS - msb,
        units: ladder.unit_count(),
        sigma_dnl: spread.worst_dnl(),
        sigma_inl: spread.worst_inl(),
        dnl_bounds,
        inl_bounds,
        nodal_dnl: nodal.worst_dnl(),
        nodal_inl: nodal.worst_inl(),
        monte_carlo_dnl: quantiles(&dnl)?,
        monte_carlo_inl: quantiles(&inl)?,
        reference,
        reference_middle: currents[currents.len() / 2],
    })
}
