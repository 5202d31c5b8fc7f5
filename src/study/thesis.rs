//! The thesis's mismatch study against our own draws.
//!
//! Section 2.2 of "Design of a 12-bit digital-to-analog converter with a
//! segmented resistor network" gives, for four splits, the largest and smallest
//! DNL and INL over 100 draws (Table 1). One extreme of 100 draws scatters
//! widely, so we run many independent batches of 100 and say where each of the
//! thesis's figures falls in our distribution of batch extremes.

use crate::ladder::{Drive, Ladder, Mode, Switch};
use crate::linearity::{Line, Linearity};
use crate::montecarlo::{self, Distribution, Mismatch, Sample};
use crate::plot::{self, Panel};
use anyhow::{ensure, Context, Result};
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const BITS: u32 = 12;

/// Percentiles that bound the band a thesis figure should fall in.
pub const BAND: (f64, f64) = (1.0, 99.0);

/// Section 3.3 draws start here, so they never share numbers with a batch.
pub const CIRCUIT_FIRST_DRAW: u64 = 1 << 40;

/// Batches handed to the Monte Carlo runner at once, to bound memory.
const CHUNK_BATCHES: usize = 50;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Figure {
    DnlMax,
    DnlMin,
    InlMax,
    InlMin,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::DnlMax, Figure::DnlMin, Figure::InlMax, Figure::InlMin];

    pub fn name(self) -> &'static str {
        match self {
            Figure::DnlMax => "DNL max",
            Figure::DnlMin => "DNL min",
            Figure::InlMax => "INL max",
            Figure::InlMin => "INL min",
        }
    }

    pub fn index(self) -> usize {
        self as usize
    }

    pub fn of(self, sample: &Sample) -> f64 {
        match self {
            Figure::DnlMax => sample.dnl_max.value,
            Figure::DnlMin => sample.dnl_min.value,
            Figure::InlMax => sample.inl_max.value,
            Figure::InlMin => sample.inl_min.value,
        }
    }

    /// True when a batch keeps the largest value, false when it keeps the smallest.
    pub fn upper(self) -> bool {
        matches!(self, Figure::DnlMax | Figure::InlMax)
    }

    /// The batch extreme of two values.
    pub fn extreme(self, a: f64, b: f64) -> f64 {
        if self.upper() { a.max(b) } else { a.min(b) }
    }
}

/// Draw set-up of section 2.2.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Setup {
    pub unit_ohm: f64,
    pub sigma_ohm: f64,
    /// Draws behind each of Table 1's figures.
    pub draws: usize,
}

/// One column of Table 1.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Split {
    pub msb: u32,
    pub lsb: u32,
    pub dnl_max: f64,
    pub dnl_min: f64,
    pub inl_max: f64,
    pub inl_min: f64,
}

impl Split {
    pub fn figure(&self, figure: Figure) -> f64 {
        match figure {
            Figure::DnlMax => self.dnl_max,
            Figure::DnlMin => self.dnl_min,
            Figure::InlMax => self.inl_max,
            Figure::InlMin => self.inl_min,
        }
    }

    pub fn name(&self) -> String {
        format!("{}+{}", self.msb, self.lsb)
    }
}

/// One row half of Table 12: runs whose extreme falls in the open interval.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Interval {
    pub figure: Figure,
    pub low: f64,
    pub high: f64,
    pub count: u64,
}

impl Interval {
    pub fn holds(&self, value: f64) -> bool {
        value > self.low && value < self.high
    }
}

/// Section 3.3 and the resistor it used.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CircuitRuns {
    pub msb: u32,
    pub lsb: u32,
    pub draws: usize,
    pub unit_ohm: f64,
    pub sigma_relative: f64,
    pub interval: Vec<Interval>,
}

/// The thesis's figures, as kept in tests/fixtures/thesis_tables.toml.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub mismatch: Setup,
    pub split: Vec<Split>,
    pub monte_carlo: CircuitRuns,
}

fn check_split(msb: u32, lsb: u32) -> Result<()> {
    ensure!(lsb >= 1 && msb + lsb == BITS, "split {msb}+{lsb} is not a {BITS}-bit split with a ladder");
    Ok(())
}

fn check_positive(name: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite() && value > 0.0, "{name} is {value}, not a positive number");
    Ok(())
}

impl Reference {
    pub fn parse(text: &str) -> Result<Reference> {
        let reference: Reference = toml::from_str(text).context("cannot parse the thesis tables")?;
        reference.check()?;
        Ok(reference)
    }

    pub fn load(path: &Path) -> Result<Reference> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Reference::parse(&text).with_context(|| format!("bad thesis tables {}", path.display()))
    }

    fn check(&self) -> Result<()> {
        check_positive("mismatch.unit_ohm", self.mismatch.unit_ohm)?;
        check_positive("mismatch.sigma_ohm", self.mismatch.sigma_ohm)?;
        ensure!(self.mismatch.draws >= 1, "mismatch.draws is zero");
        ensure!(!self.split.is_empty(), "Table 1 holds no split");
        for (index, split) in self.split.iter().enumerate() {
            check_split(split.msb, split.lsb)?;
            ensure!(
                !self.split[..index].iter().any(|other| other.msb == split.msb),
                "split {} is listed twice",
                split.name()
            );
            for figure in Figure::ALL {
                let value = split.figure(figure);
                ensure!(value.is_finite(), "{} of split {} is {value}", figure.name(), split.name());
            }
            ensure!(split.dnl_min <= split.dnl_max, "split {}: DNL min is above DNL max", split.name());
            ensure!(split.inl_min <= split.inl_max, "split {}: INL min is above INL max", split.name());
        }

        let runs = &self.monte_carlo;
        check_split(runs.msb, runs.lsb)?;
        ensure!(runs.draws >= 1, "monte_carlo.draws is zero");
        check_positive("monte_carlo.unit_ohm", runs.unit_ohm)?;
        check_positive("monte_carlo.sigma_relative", runs.sigma_relative)?;
        ensure!(!runs.interval.is_empty(), "Table 12 holds no interval");
        for interval in &runs.interval {
            ensure!(
                interval.low.is_finite() && interval.high.is_finite() && interval.low < interval.high,
                "{} interval ({}, {}) is empty",
                interval.figure.name(),
                interval.low,
                interval.high
            );
        }
        Ok(())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Options {
    pub batches: usize,
    pub seed: u64,
    pub threads: usize,
}

/// Where a thesis figure falls among our batch extremes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Placement {
    pub thesis: f64,
    pub median: f64,
    /// Percentile `BAND.0` of our batch extremes.
    pub low: f64,
    /// Percentile `BAND.1`.
    pub high: f64,
    /// Share of our batch extremes below the thesis figure, in percent.
    pub rank: f64,
    pub miss: bool,
}

pub fn place(extremes: &[f64], thesis: f64) -> Result<Placement> {
    ensure!(thesis.is_finite(), "thesis figure {thesis} is not a number");
    let distribution = Distribution::of(extremes)?;
    let low = distribution.percentile(BAND.0);
    let high = distribution.percentile(BAND.1);
    Ok(Placement {
        thesis,
        median: distribution.median(),
        low,
        high,
        rank: distribution.rank(thesis),
        miss: thesis < low || thesis > high,
    })
}

/// Each figure's extreme over consecutive batches of `size` samples.
pub fn batch_extremes(samples: &[Sample], size: usize) -> Result<[Vec<f64>; 4]> {
    ensure!(size >= 1, "a batch needs at least one draw");
    ensure!(
        !samples.is_empty() && samples.len().is_multiple_of(size),
        "{} draws do not make whole batches of {size}",
        samples.len()
    );
    let mut extremes: [Vec<f64>; 4] = Default::default();
    for batch in samples.chunks(size) {
        for figure in Figure::ALL {
            let worst = batch.iter().map(|s| figure.of(s)).reduce(|a, b| figure.extreme(a, b)).unwrap();
            extremes[figure.index()].push(worst);
        }
    }
    Ok(extremes)
}

/// Voltage mode, ideal switches, every unit at `unit` ohms.
pub fn nominal(msb: u32, lsb: u32, unit: f64) -> Result<Ladder> {
    Ladder::nominal(msb, lsb, unit, Switch::IDEAL, Mode::Voltage)
}

impl Setup {
    pub fn mismatch(&self) -> Mismatch {
        Mismatch { unit: self.sigma_ohm / self.unit_ohm, switch: 0.0 }
    }
}

/// Batch extremes of one split, in `Figure::ALL` order, one entry per batch.
#[derive(Clone, Debug, PartialEq)]
pub struct SplitStudy {
    pub split: Split,
    pub extremes: [Vec<f64>; 4],
}

impl SplitStudy {
    pub fn placement(&self, figure: Figure) -> Result<Placement> {
        place(&self.extremes[figure.index()], self.split.figure(figure))
    }
}

/// Batch b holds draws b * draws to b * draws + draws - 1 of the study seed.
pub fn run_split(setup: &Setup, split: &Split, options: &Options) -> Result<SplitStudy> {
    ensure!(options.batches >= 1, "at least one batch is needed");
    let ladder = nominal(split.msb, split.lsb, setup.unit_ohm)?;
    let mismatch = setup.mismatch();
    let mut extremes: [Vec<f64>; 4] = Default::default();
    let mut batch = 0;
    while batch < options.batches {
        let count = CHUNK_BATCHES.min(options.batches - batch);
        let first = (batch * setup.draws) as u64;
        let samples = montecarlo::run(
            &ladder,
            &mismatch,
            Line::BestFit,
            options.seed,
            first,
            count * setup.draws,
            options.threads,
        )?;
        let chunk = batch_extremes(&samples, setup.draws)?;
        for figure in Figure::ALL {
            extremes[figure.index()].extend(&chunk[figure.index()]);
        }
        batch += count;
    }
    Ok(SplitStudy { split: split.clone(), extremes })
}

/// Our counts in Table 12's intervals.
#[derive(Clone, Debug, PartialEq)]
pub struct CircuitComparison {
    pub counts: Vec<u64>,
    /// Each figure's extreme over every draw, in `Figure::ALL` order.
    pub extremes: [f64; 4],
}

pub fn run_circuit(runs: &CircuitRuns, options: &Options) -> Result<CircuitComparison> {
    let ladder = nominal(runs.msb, runs.lsb, runs.unit_ohm)?;
    let mismatch = Mismatch { unit: runs.sigma_relative, switch: 0.0 };
    let samples = montecarlo::run(
        &ladder,
        &mismatch,
        Line::BestFit,
        options.seed,
        CIRCUIT_FIRST_DRAW,
        runs.draws,
        options.threads,
    )?;
    let counts = runs
        .interval
        .iter()
        .map(|interval| samples.iter().filter(|s| interval.holds(interval.figure.of(s))).count() as u64)
        .collect();
    let all = batch_extremes(&samples, samples.len())?;
    let extremes = Figure::ALL.map(|figure| all[figure.index()][0]);
    Ok(CircuitComparison { counts, extremes })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Study {
    pub options: Options,
    pub splits: Vec<SplitStudy>,
    pub circuit: CircuitComparison,
}

pub fn run(reference: &Reference, options: &Options) -> Result<Study> {
    ensure!(options.threads >= 1, "at least one thread is needed");
    let splits = reference
        .split
        .iter()
        .map(|split| run_split(&reference.mismatch, split, options))
        .collect::<Result<Vec<_>>>()?;
    let circuit = run_circuit(&reference.monte_carlo, options)?;
    Ok(Study { options: *options, splits, circuit })
}

impl Study {
    pub fn misses(&self) -> Result<Vec<(String, Figure, Placement)>> {
        let mut misses = Vec::new();
        for split in &self.splits {
            for figure in Figure::ALL {
                let placement = split.placement(figure)?;
                if placement.miss {
                    misses.push((split.split.name(), figure, placement));
                }
            }
        }
        Ok(misses)
    }
}

pub fn report(reference: &Reference, study: &Study) -> Result<String> {
    let setup = &reference.mismatch;
    let options = &study.options;
    let mut text = String::new();
    writeln!(
        text,
        "Table 1 (thesis section 2.2) against {} batches of {} draws, seed {}",
        options.batches, setup.draws, options.seed
    )?;
    writeln!(
        text,
        "unit {} ohm, sigma {} ohm, 2R as two units, ideal switches, VREFH 1 V, VREFL 0 V,",
        setup.unit_ohm, setup.sigma_ohm
    )?;
    writeln!(text, "best-fit line, its slope is the LSB of both DNL and INL")?;
    writeln!(text)?;
    writeln!(
        text,
        "{:<6} {:<8} {:>8} {:>8} {:>8} {:>8} {:>6}",
        "split", "figure", "thesis", "median", "p1", "p99", "rank %"
    )?;
    for split in &study.splits {
        for figure in Figure::ALL {
            let p = split.placement(figure)?;
            writeln!(
                text,
                "{:<6} {:<8} {:>+8.3} {:>+8.3} {:>+8.3} {:>+8.3} {:>6.1}{}",
                split.split.name(),
                figure.name(),
                p.thesis,
                p.median,
                p.low,
                p.high,
                p.rank,
                if p.miss { "  miss" } else { "" }
            )?;
        }
    }
    let misses = study.misses()?;
    let total = study.splits.len() * Figure::ALL.len();
    writeln!(text, "{} of {total} figures outside the 1st to 99th percentile", misses.len())?;

    let runs = &reference.monte_carlo;
    writeln!(text)?;
    writeln!(
        text,
        "Table 12 (thesis section 3.3) against {} draws of {}+{}, unit {} ohm, sigma {:.3} %, ideal switches",
        runs.draws,
        runs.msb,
        runs.lsb,
        runs.unit_ohm,
        runs.sigma_relative * 100.0
    )?;
    writeln!(
        text,
        "The thesis ran its circuit with switches and transmission gates in a circuit simulator; not a pass or fail check."
    )?;
    writeln!(text)?;
    writeln!(text, "{:<8} {:>18} {:>7} {:>7}", "figure", "interval", "thesis", "ours")?;
    for (interval, ours) in runs.interval.iter().zip(&study.circuit.counts) {
        let bounds = format!("({:+.3}, {:+.3})", interval.low, interval.high);
        writeln!(text, "{:<8} {:>18} {:>7} {:>7}", interval.figure.name(), bounds, interval.count, ours)?;
    }
    let extremes: Vec<String> = Figure::ALL
        .iter()
        .map(|figure| format!("{} {:+.3}", figure.name(), study.circuit.extremes[figure.index()]))
        .collect();
    writeln!(text, "our extremes over every draw: {}", extremes.join(", "))?;
    Ok(text)
}

/// DNL and INL of draw 0 of a split under the section 2.2 set-up.
pub fn first_draw(setup: &Setup, msb: u32, lsb: u32, seed: u64) -> Result<Linearity> {
    let ladder = montecarlo::draw(&nominal(msb, lsb, setup.unit_ohm)?, &setup.mismatch(), seed, 0);
    Linearity::of(&ladder.transfer(Drive::UNIT), Line::BestFit)
}

/// Histograms of the batch extremes of every split, and the curves of the
/// first 4+8 draw. Returns the files written.
pub fn plots(reference: &Reference, study: &Study, dir: &Path) -> Result<Vec<PathBuf>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let mut written = Vec::new();
    for split in &study.splits {
        let panels: Vec<Panel> = Figure::ALL
            .iter()
            .map(|&figure| Panel {
                title: format!("{} of each batch", figure.name()),
                values: &split.extremes[figure.index()],
                marker: Some(split.split.figure(figure)),
            })
            .collect();
        let path = dir.join(format!("extremes_{}_{}.svg", split.split.msb, split.split.lsb));
        let title = format!(
            "{} split, {} batches of {} draws (line: thesis Table 1)",
            split.split.name(),
            study.options.batches,
            reference.mismatch.draws
        );
        plot::histograms(&path, &title, "LSB", &panels)?;
        written.push(path);
    }

    let (msb, lsb) = (4, 8);
    let linearity = first_draw(&reference.mismatch, msb, lsb, study.options.seed)?;
    let path = dir.join(format!("first_draw_{msb}_{lsb}.svg"));
    let title = format!("{msb}+{lsb} split, draw 0 of seed {}", study.options.seed);
    plot::curves(&path, &title, &linearity)?;
    written.push(path);
    Ok(written)
}
