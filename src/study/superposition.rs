//! The nonlinearity paper's single-deviation cases (section II): DNL by its
//! equations 4 to 6 beside the exact nodal solve of the same network.
//!
//! The paper's DAC is 14 bits in current mode, a 3-bit R matrix over an
//! 11-bit R-2R ladder, with ideal switches. The normalised curve does not
//! depend on the unit resistance, and with ideal switches it is the same in
//! voltage mode, which each case also solves.

use crate::analytic::{equivalent_above, higher_dnl, leg_dnl, matrix_codes, shunt_codes, shunt_dnl};
use crate::ladder::{Drive, Ladder, Mode, Switch};
use crate::linearity::{Line, Linearity};
use anyhow::{Result, ensure};

pub const MATRIX_BITS: u32 = 3;
pub const LADDER_BITS: u32 = 11;
const UNIT_OHM: f64 = 10e3;

/// Largest formula error the study accepts, in LSB.
pub const AGREEMENT: f64 = 0.005;

/// One resistor change, in percent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Change {
    /// R-matrix leg k, from 1.
    Leg(usize, f64),
    /// Shunt k of the ladder, from its top, so ladder bit L - k.
    Shunt(u32, f64),
    /// Rung i, between ladder nodes i and i + 1.
    Rung(usize, f64),
}

/// A set of codes that one formula covers, with the nodal DNL over it.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub codes: String,
    pub equation: String,
    pub formula: f64,
    pub count: usize,
    /// Nodal DNL farthest from the formula.
    pub nodal: f64,
    pub low: f64,
    pub high: f64,
}

impl Row {
    pub fn error(&self) -> f64 {
        (self.nodal - self.formula).abs()
    }

    pub fn spread(&self) -> f64 {
        self.high - self.low
    }
}

impl Case {
    pub fn largest_error(&self) -> f64 {
        self.rows.iter().map(Row::error).fold(0.0, f64::max)
    }
}

/// Fails when a row of any case misses its formula by more than `AGREEMENT`.
pub fn check(cases: &[Case]) -> Result<()> {
    for case in cases {
        for row in &case.rows {
            ensure!(
                row.error() <= AGREEMENT,
                "{}: nodal DNL {:+.4} on codes {} misses equation {} ({:+.4}) by more than {AGREEMENT} LSB",
                case.name,
                row.nodal,
                row.codes,
                row.equation,
                row.formula
            );
        }
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    pub changes: Vec<Change>,
    /// The formula rows, then every other code against zero.
    pub rows: Vec<Row>,
    /// Largest DNL difference between current and voltage mode over all codes.
    pub mode_gap: f64,
}

struct Set {
    codes: Vec<usize>,
    label: String,
    equation: String,
    formula: f64,
}

pub fn apply(ladder: &mut Ladder, change: Change) -> Result<()> {
    let scale = |pct: f64| 1.0 + pct / 100.0;
    match change {
        Change::Leg(k, pct) => {
            ensure!(k >= 1 && k <= ladder.thermometer.len(), "R-matrix leg {k} does not exist");
            for unit in ladder.thermometer[k - 1].units.iter_mut() {
                *unit *= scale(pct);
            }
        }
        Change::Shunt(k, pct) => {
            ensure!(k >= 1 && k <= ladder.lsb, "shunt {k} does not exist");
            let bit = (ladder.lsb - k) as usize;
            for unit in ladder.bits[bit].units.iter_mut() {
                *unit *= scale(pct);
            }
        }
        Change::Rung(i, pct) => {
            ensure!(i < ladder.rungs.len(), "rung {i} does not exist");
            ladder.rungs[i] *= scale(pct);
        }
    }
    Ok(())
}

/// DNL of the changed network in one mode.
pub fn nodal_dnl(changes: &[Change], mode: Mode) -> Result<Vec<f64>> {
    let mut ladder = Ladder::nominal(MATRIX_BITS, LADDER_BITS, UNIT_OHM, Switch::IDEAL, mode)?;
    for &change in changes {
        apply(&mut ladder, change)?;
    }
    Ok(Linearity::of(&ladder.transfer(Drive::UNIT), Line::Endpoint)?.dnl)
}

fn shunt_set(k: u32, label: &str, equation: &str, formula: f64) -> Result<Set> {
    Ok(Set {
        codes: shunt_codes(MATRIX_BITS + LADDER_BITS, LADDER_BITS, k)?,
        label: label.to_string(),
        equation: equation.to_string(),
        formula,
    })
}

fn matrix_set(equation: &str, formula: f64) -> Result<Set> {
    Ok(Set {
        codes: matrix_codes(MATRIX_BITS + LADDER_BITS, LADDER_BITS)?,
        label: format!("n*2^{LADDER_BITS}"),
        equation: equation.to_string(),
        formula,
    })
}

fn case(name: &str, changes: Vec<Change>, sets: Vec<Set>) -> Result<Case> {
    let current = nodal_dnl(&changes, Mode::Current)?;
    let voltage = nodal_dnl(&changes, Mode::Voltage)?;
    let mode_gap = current.iter().zip(&voltage).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);

    // the step into code c is entry c - 1
    let mut covered = vec![false; current.len() + 1];
    let mut rows = Vec::new();
    let mut row = |codes: &[usize], label: String, equation: String, formula: f64| {
        let values: Vec<f64> = codes.iter().map(|&c| current[c - 1]).collect();
        let nodal = values
            .iter()
            .copied()
            .fold(formula, |far, v| if (v - formula).abs() > (far - formula).abs() { v } else { far });
        let low = values.iter().copied().fold(f64::INFINITY, f64::min);
        let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        rows.push(Row { codes: label, equation, formula, count: codes.len(), nodal, low, high });
    };
    for set in sets {
        for &code in &set.codes {
            ensure!(!covered[code], "code {code} is in two sets of case {name}");
            covered[code] = true;
        }
        row(&set.codes, set.label, set.equation, set.formula);
    }
    let others: Vec<usize> = (1..covered.len()).filter(|&c| !covered[c]).collect();
    row(&others, "other".to_string(), "none".to_string(), 0.0);
    Ok(Case { name: name.to_string(), changes, rows, mode_gap })
}

/// The paper's cases, and one R-matrix leg for equation 4.
pub fn cases() -> Result<Vec<Case>> {
    let l = LADDER_BITS;
    let bit9 = format!("2^{}+n*2^{}", l - 2, l - 1);
    let bit10 = format!("2^{}+n*2^{}", l - 1, l);
    let below_bit9 = (l - 3) as usize;
    let raised = equivalent_above(0.1, 0.1);
    let leg = 4;
    Ok(vec![
        case(
            "shunt 2 (bit 9) +0.1 %",
            vec![Change::Shunt(2, 0.1)],
            vec![
                shunt_set(2, &bit9, "5", shunt_dnl(l, 2, 0.1, 0.0)?)?,
                shunt_set(1, &bit10, "6, s=1", higher_dnl(l, 2, 1, 0.1, 0.0)?)?,
                matrix_set("6, s=0", higher_dnl(l, 2, 0, 0.1, 0.0)?)?,
            ],
        )?,
        // rung 8 at +0.2 % raises R_e,2 by exactly 0.1 %
        case(
            "shunt 2 and R_e,2 +0.1 %",
            vec![Change::Shunt(2, 0.1), Change::Rung(below_bit9, 0.2)],
            vec![
                shunt_set(2, &bit9, "5", shunt_dnl(l, 2, 0.1, 0.1)?)?,
                shunt_set(1, &bit10, "6, s=1", higher_dnl(l, 2, 1, 0.1, 0.1)?)?,
                matrix_set("6, s=0", higher_dnl(l, 2, 0, 0.1, 0.1)?)?,
            ],
        )?,
        case(
            "as above, shunt 1 +0.05 %",
            vec![Change::Shunt(2, 0.1), Change::Rung(below_bit9, 0.2), Change::Shunt(1, raised)],
            vec![
                shunt_set(2, &bit9, "5, k=2", shunt_dnl(l, 2, 0.1, 0.1)?)?,
                shunt_set(1, &bit10, "5, k=1", shunt_dnl(l, 1, raised, raised)?)?,
                matrix_set("6, k=1", higher_dnl(l, 1, 0, raised, raised)?)?,
            ],
        )?,
        case(
            &format!("R-matrix leg {leg} +0.1 %"),
            vec![Change::Leg(leg, 0.1)],
            vec![Set {
                codes: vec![leg << l],
                label: format!("{leg}*2^{l}"),
                equation: "4".to_string(),
                formula: leg_dnl(l, 0.1),
            }],
        )?,
    ])
}

/// The study as a table.
pub fn report(cases: &[Case]) -> String {
    let mut text = format!(
        "Nonlinearity paper, section II: {} bits, {}-bit R matrix, {}-bit R-2R ladder, current mode, ideal switches\n\
         DNL in LSB (endpoint line), formula beside the nodal solve over every code of each set\n\n",
        MATRIX_BITS + LADDER_BITS,
        MATRIX_BITS,
        LADDER_BITS
    );
    text += &format!(
        "{:<27} {:<13} {:<8} {:>5} {:>8} {:>8} {:>8} {:>8}\n",
        "case", "codes", "equation", "count", "formula", "nodal", "error", "spread"
    );
    for case in cases {
        for (index, row) in case.rows.iter().enumerate() {
            let name = if index == 0 { case.name.as_str() } else { "" };
            text += &format!(
                "{:<27} {:<13} {:<8} {:>5} {:>+8.4} {:>+8.4} {:>8.4} {:>8.1e}\n",
                name,
                row.codes,
                row.equation,
                row.count,
                row.formula,
                row.nodal,
                row.error(),
                row.spread()
            );
        }
    }
    let largest = cases.iter().map(Case::largest_error).fold(0.0, f64::max);
    text += "\nnodal: the DNL of the set farthest from the formula; spread: largest less smallest DNL of the set\n";
    text += &format!("largest error {largest:.4} LSB against a limit of {AGREEMENT} LSB\n\n");
    text += "Voltage mode, same networks: largest DNL difference from current mode over all codes\n";
    for case in cases {
        text += &format!("  {:<27} {:.1e} LSB\n", case.name, case.mode_gap);
    }
    text
}
