//! The shared wires of dac12: the VREFH and VREFL rails, which every leg
//! switch reaches, and the VOUT bus, which every thermometer leg and the
//! joining unit reach (review E4).
//!
//! Each wire is a chain of taps with a segment between neighbours and one or
//! more pin taps where its port joins it. A wire report gives, for each shared
//! wire, every tap in order, the leg or unit at it, the segment to the next
//! tap in ohms and the pin taps:
//!
//! ```text
//! # shared wires of dac12 ...
//! net tap at to_next_ohm pin
//! VREFH 1 t1 0.0526 pin
//! VREFH 2 t2 0.0526 -
//! ...
//! VREFH 39 t31 - -
//! ```
//!
//! net is VREFH, VREFL or VOUT; at is t1 up (a thermometer leg), b0 up (a
//! ladder bit), e (the termination) or, on VOUT only, j (the joining unit). A
//! rail's tap is a leg switch's reference pin, a bus tap the top of a
//! thermometer leg's upper unit or the VOUT end of the joining unit. A net
//! that the report leaves out is not wired.

use anyhow::{bail, ensure, Context, Result};
use std::collections::HashSet;
use std::path::Path;

/// What sits at a tap.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum At {
    /// Thermometer leg k, from 1.
    Thermometer(usize),
    /// Ladder bit i, from the LSB.
    Bit(usize),
    Termination,
    /// The unit from the top ladder node to VOUT.
    Join,
}

impl At {
    fn parse(word: &str) -> Option<At> {
        let number = |rest: &str| rest.parse::<usize>().ok().filter(|_| !rest.starts_with('+'));
        match word {
            "e" => Some(At::Termination),
            "j" => Some(At::Join),
            _ if word.starts_with('t') => number(&word[1..]).filter(|k| *k >= 1).map(At::Thermometer),
            _ if word.starts_with('b') => number(&word[1..]).map(At::Bit),
            _ => None,
        }
    }

    pub fn name(&self) -> String {
        match self {
            At::Thermometer(k) => format!("t{k}"),
            At::Bit(i) => format!("b{i}"),
            At::Termination => "e".into(),
            At::Join => "j".into(),
        }
    }
}

/// One shared wire.
#[derive(Clone, Debug, PartialEq)]
pub struct Wire {
    /// Every tap in order along the wire.
    pub taps: Vec<At>,
    /// Segment from tap i to tap i + 1, in ohms before `scale`.
    pub segments: Vec<f64>,
    /// Taps where the port joins the wire.
    pub pins: Vec<usize>,
    /// Multiplies every segment: 1 as reported, and what the short form fits.
    pub scale: f64,
}

/// Where a tap sits in a network of the wire: at the port or at inner node i.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    Port,
    Inner(usize),
}

impl Wire {
    /// The node of every tap: taps joined by a zero segment share one, and
    /// any node that holds a pin is the port. Also the inner node count.
    pub fn places(&self) -> (Vec<Place>, usize) {
        let mut group = vec![0usize];
        for &ohm in &self.segments {
            let last = *group.last().unwrap();
            group.push(if ohm > 0.0 { last + 1 } else { last });
        }
        let pinned: HashSet<usize> = self.pins.iter().map(|&p| group[p]).collect();
        let mut inner = std::collections::HashMap::new();
        let places = group
            .iter()
            .map(|g| {
                if pinned.contains(g) {
                    Place::Port
                } else {
                    let next = inner.len();
                    Place::Inner(*inner.entry(*g).or_insert(next))
                }
            })
            .collect();
        (places, inner.len())
    }

    /// Every segment of non-zero resistance as its two ends and its
    /// conductance at the wire's scale.
    pub fn branches(&self) -> Vec<(Place, Place, f64)> {
        let (places, _) = self.places();
        self.segments
            .iter()
            .enumerate()
            .filter(|(_, ohm)| **ohm > 0.0)
            .map(|(i, ohm)| (places[i], places[i + 1], 1.0 / (self.scale * ohm)))
            .filter(|(a, b, _)| a != b)
            .collect()
    }

    /// Transfer resistances at scale 1 with the port held: entry [t][u] is
    /// the rise at tap t, against the port, for one ampere put into the wire
    /// at tap u.
    pub fn resistances(&self) -> Vec<Vec<f64>> {
        let unit = Wire { scale: 1.0, ..self.clone() };
        let (places, inner) = unit.places();
        let mut a = vec![vec![0.0; inner]; inner];
        for (p, q, g) in unit.branches() {
            for (x, y) in [(p, q), (q, p)] {
                if let Place::Inner(i) = x {
                    a[i][i] += g;
                    if let Place::Inner(j) = y {
                        a[i][j] -= g;
                    }
                }
            }
        }
        // the resistance of every inner node pair, a column at a time
        let factor = cholesky(&a).expect("a wire's inner nodes reach its port");
        let columns: Vec<Vec<f64>> = (0..inner)
            .map(|j| {
                let mut rhs = vec![0.0; inner];
                rhs[j] = 1.0;
                cholesky_solve(&factor, &rhs)
            })
            .collect();
        let taps = self.taps.len();
        let mut z = vec![vec![0.0; taps]; taps];
        for t in 0..taps {
            for u in 0..taps {
                if let (Place::Inner(i), Place::Inner(j)) = (places[t], places[u]) {
                    z[t][u] = columns[j][i];
                }
            }
        }
        z
    }

    /// Tap of `at`, if the wire holds it.
    pub fn tap(&self, at: At) -> Option<usize> {
        self.taps.iter().position(|a| *a == at)
    }
}

/// The shared wires of one DAC; a wire left out is not there.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Wires {
    pub vrefh: Option<Wire>,
    pub vrefl: Option<Wire>,
    pub vout: Option<Wire>,
}

pub const NETS: [&str; 3] = ["VREFH", "VREFL", "VOUT"];
const HEADER: [&str; 5] = ["net", "tap", "at", "to_next_ohm", "pin"];

impl Wires {
    pub const NONE: Wires = Wires { vrefh: None, vrefl: None, vout: None };

    pub fn is_none(&self) -> bool {
        self.vrefh.is_none() && self.vrefl.is_none() && self.vout.is_none()
    }

    /// Each wire with its net's name.
    pub fn each(&self) -> Vec<(&'static str, &Wire)> {
        let all = [(NETS[0], &self.vrefh), (NETS[1], &self.vrefl), (NETS[2], &self.vout)];
        all.into_iter().filter_map(|(n, w)| w.as_ref().map(|w| (n, w))).collect()
    }

    pub fn each_mut(&mut self) -> Vec<(&'static str, &mut Wire)> {
        let all = [(NETS[0], &mut self.vrefh), (NETS[1], &mut self.vrefl), (NETS[2], &mut self.vout)];
        all.into_iter().filter_map(|(n, w)| w.as_mut().map(|w| (n, w))).collect()
    }

    /// A wire report, held to the legs of an msb+lsb DAC.
    pub fn read(path: &Path, msb: u32, lsb: u32) -> Result<Wires> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the wire report {}", path.display()))?;
        Wires::parse(&text, msb, lsb).with_context(|| format!("bad wire report {}", path.display()))
    }

    pub fn parse(text: &str, msb: u32, lsb: u32) -> Result<Wires> {
        let mut rows = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.trim_start().starts_with('#'));
        let (_, header) = rows.next().context("the report holds no rows")?;
        ensure!(header.split_whitespace().eq(HEADER), "the first row is '{}', not the header '{}'", header.trim(), HEADER.join(" "));
        let mut wires = Wires::NONE;
        // segments with a '-' for the last tap, as read
        let mut open: Vec<(&'static str, Vec<Option<f64>>)> = Vec::new();
        for (index, line) in rows {
            let line_no = index + 1;
            let fields: Vec<&str> = line.split_whitespace().collect();
            ensure!(fields.len() == 5, "line {line_no} has {} fields, not 5: {}", fields.len(), line.trim());
            let net = NETS.iter().find(|n| **n == fields[0]).with_context(|| format!("line {line_no}: net {} is not one of {}", fields[0], NETS.join(", ")))?;
            let slot = match *net {
                "VREFH" => &mut wires.vrefh,
                "VREFL" => &mut wires.vrefl,
                _ => &mut wires.vout,
            };
            let wire = slot.get_or_insert_with(|| Wire { taps: Vec::new(), segments: Vec::new(), pins: Vec::new(), scale: 1.0 });
            let next = wire.taps.len() + 1;
            ensure!(fields[1] == next.to_string(), "line {line_no}: tap {} of {net}, where tap {next} comes next", fields[1]);
            let at = At::parse(fields[2]).with_context(|| format!("line {line_no}: '{}' names no leg or unit", fields[2]))?;
            let ohm = match fields[3] {
                "-" => None,
                word => {
                    let v: f64 = word.parse().ok().filter(|v: &f64| v.is_finite() && *v >= 0.0).with_context(|| format!("line {line_no}: '{word}' is not a resistance"))?;
                    Some(v)
                }
            };
            match fields[4] {
                "pin" => wire.pins.push(wire.taps.len()),
                "-" => {}
                other => bail!("line {line_no}: pin is '{other}', not 'pin' or '-'"),
            }
            wire.taps.push(at);
            match open.iter_mut().find(|(n, _)| n == net) {
                Some((_, list)) => list.push(ohm),
                None => open.push((net, vec![ohm])),
            }
        }
        ensure!(!open.is_empty(), "the report holds no tap");
        for (net, list) in &open {
            let (last, rest) = list.split_last().unwrap();
            ensure!(last.is_none() && rest.iter().all(Option::is_some), "{net} must give a segment at every tap but its last, and '-' at its last");
            let wire = match *net {
                "VREFH" => wires.vrefh.as_mut(),
                "VREFL" => wires.vrefl.as_mut(),
                _ => wires.vout.as_mut(),
            }
            .unwrap();
            wire.segments = rest.iter().map(|o| o.unwrap()).collect();
        }
        wires.check(msb, lsb)?;
        Ok(wires)
    }

    /// Every rail taps every switched leg once, the bus every thermometer
    /// leg and the joining unit once, and each wire has a pin.
    pub fn check(&self, msb: u32, lsb: u32) -> Result<()> {
        let legs = (1usize << msb) - 1;
        let thermometer = (1..=legs).map(At::Thermometer);
        let rail: HashSet<At> = thermometer.clone().chain((0..lsb as usize).map(At::Bit)).chain([At::Termination]).collect();
        let bus: HashSet<At> = thermometer.chain([At::Join]).collect();
        for (net, wire) in self.each() {
            let want = if net == "VOUT" { &bus } else { &rail };
            let seen: HashSet<At> = wire.taps.iter().copied().collect();
            ensure!(seen.len() == wire.taps.len(), "{net} names one leg at two taps");
            ensure!(
                wire.taps.len() == want.len() && seen == *want,
                "{net} has {} taps where the {msb}+{lsb} DAC has {} ({})",
                wire.taps.len(),
                want.len(),
                if net == "VOUT" { "every thermometer leg and the joining unit" } else { "every leg switch" }
            );
            ensure!(!wire.pins.is_empty(), "{net} has no pin tap");
            ensure!(wire.segments.len() + 1 == wire.taps.len(), "{net} has {} segments for {} taps", wire.segments.len(), wire.taps.len());
            ensure!(wire.scale.is_finite() && wire.scale > 0.0, "{net} has the scale {}", wire.scale);
        }
        Ok(())
    }
}

/// Cholesky factor of a symmetric positive definite matrix.
pub fn cholesky(a: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    let n = a.len();
    let mut l = vec![vec![0.0; n]; n];
    for i in 0..n {
        for j in 0..=i {
            let mut s = a[i][j];
            for k in 0..j {
                s -= l[i][k] * l[j][k];
            }
            if i == j {
                ensure!(s > 0.0 && s.is_finite(), "the network is singular at node {i}");
                l[i][i] = s.sqrt();
            } else {
                l[i][j] = s / l[j][j];
            }
        }
    }
    Ok(l)
}

/// Solve with a Cholesky factor.
pub fn cholesky_solve(l: &[Vec<f64>], rhs: &[f64]) -> Vec<f64> {
    let n = l.len();
    let mut y = vec![0.0; n];
    for i in 0..n {
        let mut s = rhs[i];
        for k in 0..i {
            s -= l[i][k] * y[k];
        }
        y[i] = s / l[i][i];
    }
    let mut x = vec![0.0; n];
    for i in (0..n).rev() {
        let mut s = y[i];
        for k in i + 1..n {
            s -= l[k][i] * x[k];
        }
        x[i] = s / l[i][i];
    }
    x
}

/// Gaussian elimination with partial pivoting.
pub fn dense_solve(mut a: Vec<Vec<f64>>, mut b: Vec<f64>) -> Result<Vec<f64>> {
    let n = b.len();
    for col in 0..n {
        let pivot = (col..n).max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs())).unwrap();
        ensure!(a[pivot][col].abs() > 0.0 && a[pivot][col].is_finite(), "the equations are singular");
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let f = a[row][col] / a[col][col];
            if f != 0.0 {
                for k in col..n {
                    a[row][k] -= f * a[col][k];
                }
                b[row] -= f * b[col];
            }
        }
    }
    let mut x = vec![0.0; n];
    for i in (0..n).rev() {
        let s: f64 = (i + 1..n).map(|k| a[i][k] * x[k]).sum();
        x[i] = (b[i] - s) / a[i][i];
    }
    Ok(x)
}
