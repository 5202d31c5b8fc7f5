//! DNL and INL of a transfer curve.
//!
//! The endpoint form takes the LSB and the line through the first and last
//! codes (the nonlinearity paper, section II, equations 1 to 3). The best-fit
//! form takes the least-squares line and its slope as the LSB (the thesis,
//! section 1.2).

use anyhow::{bail, ensure, Context, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Line {
    Endpoint,
    BestFit,
}

impl Line {
    pub fn name(self) -> &'static str {
        match self {
            Line::Endpoint => "endpoint",
            Line::BestFit => "best-fit",
        }
    }
}

/// A signed value at a code.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Extreme {
    pub code: usize,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Linearity {
    pub line: Line,
    /// Output change of one LSB, in the curve's unit.
    pub lsb: f64,
    /// DNL of the step into each code; the first entry is code 1.
    pub dnl: Vec<f64>,
    pub inl: Vec<f64>,
}

impl Linearity {
    pub fn of(curve: &[f64], line: Line) -> Result<Linearity> {
        ensure!(curve.len() >= 2, "a transfer curve needs at least two codes, got {}", curve.len());
        if let Some(code) = curve.iter().position(|v| !v.is_finite()) {
            bail!("output of code {code} is {}", curve[code]);
        }
        let last = (curve.len() - 1) as f64;
        let (offset, lsb) = match line {
            Line::Endpoint => (curve[0], (curve[curve.len() - 1] - curve[0]) / last),
            Line::BestFit => {
                let mean_x = last / 2.0;
                let mean_y = curve.iter().sum::<f64>() / curve.len() as f64;
                let mut sxy = 0.0;
                let mut sxx = 0.0;
                for (code, value) in curve.iter().enumerate() {
                    let dx = code as f64 - mean_x;
                    sxy += dx * (value - mean_y);
                    sxx += dx * dx;
                }
                let slope = sxy / sxx;
                (mean_y - slope * mean_x, slope)
            }
        };
        ensure!(lsb.is_finite() && lsb != 0.0, "the curve has no slope, so it has no LSB");
        let inl = curve.iter().enumerate().map(|(code, v)| (v - offset) / lsb - code as f64).collect();
        let dnl = curve.windows(2).map(|pair| (pair[1] - pair[0]) / lsb - 1.0).collect();
        Ok(Linearity { line, lsb, dnl, inl })
    }

    /// Largest |DNL|, at the code the step goes into; the first such code on a tie.
    pub fn worst_dnl(&self) -> Extreme {
        let worst = largest(&self.dnl);
        Extreme { code: worst.code + 1, value: worst.value }
    }

    /// Largest |INL|; the first such code on a tie.
    pub fn worst_inl(&self) -> Extreme {
        largest(&self.inl)
    }

    /// Most negative and most positive DNL.
    pub fn dnl_range(&self) -> (Extreme, Extreme) {
        let (low, high) = range(&self.dnl);
        (Extreme { code: low.code + 1, ..low }, Extreme { code: high.code + 1, ..high })
    }

    /// Most negative and most positive INL.
    pub fn inl_range(&self) -> (Extreme, Extreme) {
        range(&self.inl)
    }
}

fn range(values: &[f64]) -> (Extreme, Extreme) {
    let mut low = Extreme { code: 0, value: values[0] };
    let mut high = low;
    for (code, &value) in values.iter().enumerate() {
        if value < low.value {
            low = Extreme { code, value };
        }
        if value > high.value {
            high = Extreme { code, value };
        }
    }
    (low, high)
}

fn largest(values: &[f64]) -> Extreme {
    let mut worst = Extreme { code: 0, value: values[0] };
    for (code, &value) in values.iter().enumerate() {
        if value.abs() > worst.value.abs() {
            worst = Extreme { code, value };
        }
    }
    worst
}

/// Read a transfer curve of `codes` rows, each the code and the output, as
/// ngspice's wrdata writes a DC sweep of one vector.
pub fn read_curve(text: &str, codes: usize) -> Result<Vec<f64>> {
    let mut curve = Vec::with_capacity(codes);
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.trim().is_empty() {
            bail!("line {number} is empty");
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        ensure!(
            fields.len() == 2,
            "line {number} has {} field(s), expected two: the code and the output",
            fields.len()
        );
        let parse = |field: &str| -> Result<f64> {
            match field.parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => bail!("line {number}: '{field}' is not a number"),
            }
        };
        let code = parse(fields[0])?;
        let value = parse(fields[1])?;
        let expected = curve.len();
        ensure!(
            (code - expected as f64).abs() < 1e-6,
            "line {number} holds code {code}, expected {expected}"
        );
        curve.push(value);
    }
    ensure!(!curve.is_empty(), "the file holds no codes");
    ensure!(curve.len() == codes, "the file holds {} codes, expected {codes}", curve.len());
    Ok(curve)
}

/// What the linearity bench printed: largest |DNL| and |INL| in LSB against the
/// endpoint line, and the codes where they occur.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Printed {
    pub dnl: Extreme,
    pub inl: Extreme,
}

/// Read the bench's "name = value" lines. Each of dnl_lsb, dnl_code, inl_lsb
/// and inl_code must appear exactly once.
pub fn read_printed(text: &str) -> Result<Printed> {
    let names = ["dnl_lsb", "dnl_code", "inl_lsb", "inl_code"];
    let mut values = [None; 4];
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let Some(slot) = names.iter().position(|n| *n == name.trim()) else { continue };
        ensure!(values[slot].is_none(), "{} is printed twice", names[slot]);
        let number: f64 = match value.trim().parse() {
            Ok(v) if f64::is_finite(v) => v,
            _ => bail!("{} = '{}' is not a number", names[slot], value.trim()),
        };
        values[slot] = Some(number);
    }
    let mut got = [0.0; 4];
    for (slot, value) in values.iter().enumerate() {
        got[slot] = value.with_context(|| format!("the bench printed no {}", names[slot]))?;
    }
    let code = |slot: usize| -> Result<usize> {
        let value = got[slot];
        ensure!(value >= 0.0 && value.fract() == 0.0, "{} = {value} is not a code", names[slot]);
        Ok(value as usize)
    };
    for slot in [0, 2] {
        ensure!(got[slot] >= 0.0, "{} = {} is negative, but it is a magnitude", names[slot], got[slot]);
    }
    Ok(Printed { dnl: Extreme { code: code(1)?, value: got[0] }, inl: Extreme { code: code(3)?, value: got[2] } })
}

/// The curve's own worst DNL and INL against what the bench printed: the
/// magnitudes within `tolerance` LSB and the codes equal.
pub fn agree(figures: &Linearity, printed: &Printed, tolerance: f64) -> Result<()> {
    ensure!(figures.line == Line::Endpoint, "the bench prints endpoint figures");
    for (name, ours, theirs) in [("DNL", figures.worst_dnl(), printed.dnl), ("INL", figures.worst_inl(), printed.inl)] {
        let difference = (ours.value.abs() - theirs.value).abs();
        ensure!(
            difference <= tolerance,
            "worst |{name}| is {:.6} LSB from the curve and {:.6} LSB from the bench, {difference:.2e} apart",
            ours.value.abs(),
            theirs.value
        );
        ensure!(
            ours.code == theirs.code,
            "worst |{name}| is at code {:#x} from the curve and at {:#x} from the bench",
            ours.code,
            theirs.code
        );
    }
    Ok(())
}
