//! Settling of VOUT after a code step, from the nodal network with every
//! segment's capacitance to substrate.
//!
//! After the step the network is linear and fixed, so we solve it exactly by
//! modes: with w = C^1/2 (v - v_final), w' = -A w for the symmetric
//! A = C^-1/2 G C^-1/2, and VOUT is its final value plus a sum of decaying
//! exponentials. We find the last exit from the band by bisection, with a
//! bound on the modes that clears whole intervals, so no excursion can hide
//! between samples.

use crate::ladder::{Drive, Switch};
use anyhow::{bail, ensure, Result};

pub const CODES: usize = 4096;
pub const MSB_BELOW: usize = 0x7FF;
pub const MSB_ABOVE: usize = 0x800;

/// Splits taken: M + N = 12 with 2 <= M <= 5.
pub const BITS: u32 = 12;
pub const MSB_RANGE: (u32, u32) = (2, 5);

/// Interval bisections allowed in one search before it is called undecided.
pub const SEARCH_STEPS: usize = 200_000;

/// A search interval is not split below this fraction of the searched span.
const RESOLUTION: f64 = 1e-10;

/// One unit: `segments` kit resistors in series, each a pi section with half
/// of its capacitance to substrate at each end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Unit {
    pub segments: u32,
    pub segment_ohm: f64,
    pub segment_farad: f64,
}

/// The voltage-output array: thermometer legs at VOUT, the R-2R ladder, and
/// the load on VOUT.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Array {
    pub msb: u32,
    pub lsb: u32,
    pub unit: Unit,
    pub switch: Switch,
    pub drive: Drive,
    pub load_farad: f64,
}

/// How thermometer legs that share their state before and after the step are built.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Legs {
    /// One leg of R/n and n times C per segment for each group of n.
    Lumped,
    /// Every leg on its own.
    Separate,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub initial: f64,
    pub final_value: f64,
    /// Time after which VOUT stays within the tolerance of its final value, or
    /// None when that lies beyond the searched window.
    pub time: Option<f64>,
}

/// 0x7FF to 0x800 and back.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MsbSettling {
    pub tolerance: f64,
    pub rising: Step,
    pub falling: Step,
    /// The later of the two times, or None when either has not settled.
    pub later: Option<f64>,
}

impl Array {
    pub fn new(msb: u32, lsb: u32, unit: Unit, switch: Switch, drive: Drive, load_farad: f64) -> Result<Array> {
        let array = Array { msb, lsb, unit, switch, drive, load_farad };
        array.check()?;
        Ok(array)
    }

    pub fn check(&self) -> Result<()> {
        ensure!(
            self.msb + self.lsb == BITS && (MSB_RANGE.0..=MSB_RANGE.1).contains(&self.msb),
            "split {}+{} is not M+N = {BITS} with {} <= M <= {}",
            self.msb,
            self.lsb,
            MSB_RANGE.0,
            MSB_RANGE.1
        );
        ensure!(self.unit.segments >= 1, "a unit needs at least one segment");
        positive("segment resistance (ohm)", self.unit.segment_ohm)?;
        positive("segment capacitance (F)", self.unit.segment_farad)?;
        positive("load capacitance (F)", self.load_farad)?;
        let (high, low) = (self.switch.high, self.switch.low);
        ensure!(
            high.is_finite() && low.is_finite() && high >= 0.0 && low >= 0.0,
            "switch resistances {high} and {low} ohm must be finite and not negative"
        );
        // an ideal state drops the leg's bottom node, so both states must agree on it
        ensure!(
            (high == 0.0) == (low == 0.0),
            "a switch ideal in one state only ({high} and {low} ohm) is not modelled"
        );
        ensure!(
            self.drive.high.is_finite() && self.drive.low.is_finite() && self.drive.high > self.drive.low,
            "VREFH {} V must be above VREFL {} V",
            self.drive.high,
            self.drive.low
        );
        Ok(())
    }

    /// Half an LSB of the reference span.
    pub fn half_lsb(&self) -> f64 {
        (self.drive.high - self.drive.low) / CODES as f64 / 2.0
    }

    /// DC value of VOUT at a code.
    pub fn output(&self, code: usize) -> Result<f64> {
        let (network, out) = self.network(code, code, Legs::Lumped)?;
        Ok(network.levels(State::After)?[out])
    }

    pub fn step(&self, from: usize, to: usize, tolerance: f64, window: f64) -> Result<Step> {
        self.step_with(from, to, tolerance, window, Legs::Lumped)
    }

    pub fn step_with(&self, from: usize, to: usize, tolerance: f64, window: f64, legs: Legs) -> Result<Step> {
        let (network, out) = self.network(from, to, legs)?;
        network.step(out, tolerance, window)
    }

    /// 0x7FF to 0x800 and back, each to half an LSB.
    pub fn msb_settling(&self, window: f64) -> Result<MsbSettling> {
        let tolerance = self.half_lsb();
        let rising = self.step(MSB_BELOW, MSB_ABOVE, tolerance, window)?;
        let falling = self.step(MSB_ABOVE, MSB_BELOW, tolerance, window)?;
        let later = match (rising.time, falling.time) {
            (Some(a), Some(b)) => Some(a.max(b)),
            _ => None,
        };
        Ok(MsbSettling { tolerance, rising, falling, later })
    }

    fn network(&self, from: usize, to: usize, legs: Legs) -> Result<(Network, usize)> {
        self.check()?;
        for code in [from, to] {
            ensure!(code < CODES, "code {code} is outside 0 to {}", CODES - 1);
        }
        let n = self.lsb as usize;
        let mut builder = Builder { array: self, network: Network::default() };
        let out = builder.network.node(self.load_farad);
        let ladder: Vec<usize> = (0..n).map(|_| builder.network.node(0.0)).collect();

        // thermometer legs, grouped by their states before and after
        let (upper_from, upper_to) = (from >> n, to >> n);
        let thermometer_legs = (1usize << self.msb) - 1;
        let mut groups: Vec<((bool, bool), usize)> = Vec::new();
        for k in 1..=thermometer_legs {
            let states = (upper_from >= k, upper_to >= k);
            match (legs, groups.iter_mut().find(|(s, _)| *s == states)) {
                (Legs::Lumped, Some((_, count))) => *count += 1,
                _ => groups.push((states, 1)),
            }
        }
        for ((before, after), count) in groups {
            builder.leg(out, before, after, count as f64);
        }

        // bit legs, rungs and termination
        for (bit, &node) in ladder.iter().enumerate() {
            builder.leg(node, (from >> bit) & 1 == 1, (to >> bit) & 1 == 1, 1.0);
        }
        for i in 0..n {
            let next = if i + 1 < n { ladder[i + 1] } else { out };
            builder.chain(ladder[i], Some(next), self.unit.segments as usize, 1.0);
        }
        builder.leg(ladder[0], false, false, 1.0);
        Ok((builder.network, out))
    }
}

fn positive(what: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite() && value > 0.0, "{what} {value} must be positive");
    Ok(())
}

struct Builder<'a> {
    array: &'a Array,
    network: Network,
}

impl Builder<'_> {
    /// Segments in series from `top`, `multiple` legs in parallel; returns the far node.
    fn chain(&mut self, top: usize, end: Option<usize>, segments: usize, multiple: f64) -> usize {
        let unit = self.array.unit;
        let mut previous = top;
        for index in 0..segments {
            let next = match end {
                Some(node) if index + 1 == segments => node,
                _ => self.network.node(0.0),
            };
            self.network.resistor(previous, next, unit.segment_ohm / multiple);
            self.network.capacitor(previous, multiple * unit.segment_farad / 2.0);
            self.network.capacitor(next, multiple * unit.segment_farad / 2.0);
            previous = next;
        }
        previous
    }

    /// Two units from `top` and the leg switch.
    fn leg(&mut self, top: usize, before: bool, after: bool, multiple: f64) {
        let array = self.array;
        let segments = 2 * array.unit.segments as usize;
        let level = |high: bool| if high { array.drive.high } else { array.drive.low };
        let switch = |high: bool| if high { array.switch.high } else { array.switch.low };
        if array.switch.high == 0.0 {
            // the last segment runs straight into the reference, and its far half capacitance is driven
            let bottom = self.chain(top, None, segments - 1, multiple);
            self.network.capacitor(bottom, multiple * array.unit.segment_farad / 2.0);
            let ohm = array.unit.segment_ohm / multiple;
            self.network.source(bottom, Source { ohm, volts: level(before) }, Source { ohm, volts: level(after) });
        } else {
            let bottom = self.chain(top, None, segments, multiple);
            self.network.source(
                bottom,
                Source { ohm: switch(before) / multiple, volts: level(before) },
                Source { ohm: switch(after) / multiple, volts: level(after) },
            );
        }
    }
}

/// A reference level behind a resistance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Source {
    pub ohm: f64,
    pub volts: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State {
    Before,
    After,
}

/// A linear RC network whose sources step at t = 0. Every node has its own
/// capacitance to ground.
#[derive(Clone, Debug, Default)]
pub struct Network {
    capacitance: Vec<f64>,
    resistors: Vec<(usize, usize, f64)>,
    sources: Vec<(usize, Source, Source)>,
}

impl Network {
    pub fn new() -> Network {
        Network::default()
    }

    pub fn size(&self) -> usize {
        self.capacitance.len()
    }

    /// A new node with `farad` to ground.
    pub fn node(&mut self, farad: f64) -> usize {
        self.capacitance.push(farad);
        self.capacitance.len() - 1
    }

    pub fn capacitor(&mut self, node: usize, farad: f64) {
        self.capacitance[node] += farad;
    }

    pub fn resistor(&mut self, a: usize, b: usize, ohm: f64) {
        self.resistors.push((a, b, ohm));
    }

    /// A reference behind a resistance, switched from `before` to `after` at t = 0.
    pub fn source(&mut self, node: usize, before: Source, after: Source) {
        self.sources.push((node, before, after));
    }

    fn check(&self) -> Result<()> {
        let size = self.size();
        ensure!(size > 0, "the network has no nodes");
        for (node, &farad) in self.capacitance.iter().enumerate() {
            ensure!(farad.is_finite() && farad > 0.0, "node {node} has capacitance {farad} F");
        }
        for &(a, b, ohm) in &self.resistors {
            ensure!(a < size && b < size, "resistor {a}-{b} names a node outside 0 to {}", size - 1);
            ensure!(a != b, "resistor {a}-{b} joins a node to itself");
            ensure!(ohm.is_finite() && ohm > 0.0, "resistor {a}-{b} of {ohm} ohm");
        }
        for &(node, before, after) in &self.sources {
            ensure!(node < size, "source at node {node} outside 0 to {}", size - 1);
            for source in [before, after] {
                ensure!(
                    source.ohm.is_finite() && source.ohm > 0.0 && source.volts.is_finite(),
                    "source at node {node}: {} V behind {} ohm",
                    source.volts,
                    source.ohm
                );
            }
        }
        Ok(())
    }

    /// Conductance matrix (row-major) and source currents in one state.
    fn conductance(&self, state: State) -> (Vec<f64>, Vec<f64>) {
        let size = self.size();
        let mut g = vec![0.0; size * size];
        let mut rhs = vec![0.0; size];
        for &(a, b, ohm) in &self.resistors {
            let y = 1.0 / ohm;
            g[a * size + a] += y;
            g[b * size + b] += y;
            g[a * size + b] -= y;
            g[b * size + a] -= y;
        }
        for &(node, before, after) in &self.sources {
            let source = if state == State::Before { before } else { after };
            let y = 1.0 / source.ohm;
            g[node * size + node] += y;
            rhs[node] += y * source.volts;
        }
        (g, rhs)
    }

    /// DC node voltages in one state.
    pub fn levels(&self, state: State) -> Result<Vec<f64>> {
        self.check()?;
        let (g, rhs) = self.conductance(state);
        cholesky_solve(g, self.size(), rhs)
    }

    /// Node `output` from the DC state before the step to the first time after
    /// which it stays within `tolerance` of the DC state after it. The search
    /// looks at most `window` seconds ahead.
    pub fn step(&self, output: usize, tolerance: f64, window: f64) -> Result<Step> {
        self.check()?;
        ensure!(output < self.size(), "output node {output} outside 0 to {}", self.size() - 1);
        positive("tolerance (V)", tolerance)?;
        positive("window (s)", window)?;
        let size = self.size();
        let initial = self.levels(State::Before)?;
        let (g, rhs) = self.conductance(State::After);
        let last = cholesky_solve(g.clone(), size, rhs)?;

        // symmetric form A = C^-1/2 G C^-1/2
        let root: Vec<f64> = self.capacitance.iter().map(|c| c.sqrt()).collect();
        let mut a = g;
        for row in 0..size {
            for column in 0..size {
                a[row * size + column] /= root[row] * root[column];
            }
        }
        let start: Vec<f64> = (0..size).map(|i| root[i] * (initial[i] - last[i])).collect();
        let mut pick = vec![0.0; size];
        pick[output] = 1.0;
        let mut vectors = [start, pick];
        let rates = eigen(a, size, &mut vectors)?;
        let [start, pick] = vectors;
        let modes = Modes {
            rates,
            amplitudes: (0..size).map(|k| start[k] * pick[k] / root[output]).collect(),
        };

        // the modes must give back the step at t = 0
        let jump = initial[output] - last[output];
        let at_zero = modes.error(0.0);
        ensure!(
            (at_zero - jump).abs() <= 1e-3 * tolerance,
            "the modes give {at_zero} V at t = 0 against a step of {jump} V"
        );

        let time = modes.last_exit(tolerance, window)?;
        Ok(Step { initial: initial[output], final_value: last[output], time })
    }
}

/// VOUT minus its final value as a sum of decaying exponentials.
struct Modes {
    rates: Vec<f64>,
    amplitudes: Vec<f64>,
}

impl Modes {
    fn error(&self, t: f64) -> f64 {
        self.rates.iter().zip(&self.amplitudes).map(|(rate, amplitude)| amplitude * (-rate * t).exp()).sum()
    }

    /// True when |error| stays within `tolerance` over all of [left, right],
    /// from the value at `right` and the largest change any mode can make.
    fn inside(&self, left: f64, right: f64, tolerance: f64) -> bool {
        let mut value = 0.0;
        let mut swing = 0.0;
        for (rate, amplitude) in self.rates.iter().zip(&self.amplitudes) {
            let at_right = (-rate * right).exp();
            value += amplitude * at_right;
            swing += amplitude.abs() * ((-rate * left).exp() - at_right);
        }
        value.abs() + swing <= tolerance
    }

    /// Last time |error| exceeds `tolerance`: Some(0) when it never does,
    /// None when the last exit lies beyond `window`.
    fn last_exit(&self, tolerance: f64, window: f64) -> Result<Option<f64>> {
        let slowest = self.rates.iter().copied().fold(f64::INFINITY, f64::min);
        ensure!(slowest.is_finite() && slowest > 0.0, "the network has a mode of rate {slowest} /s");
        let total: f64 = self.amplitudes.iter().map(|a| a.abs()).sum();
        if total <= tolerance {
            return Ok(Some(0.0));
        }

        // every mode is inside the band past `bound`
        let bound = (total / tolerance).ln() / slowest;
        let mut search = Search { modes: self, tolerance, steps: 0, resolution: bound * RESOLUTION };
        if bound > window {
            if search.last_exit(window, bound)?.is_some() {
                return Ok(None);
            }
            return Ok(Some(search.last_exit(0.0, window)?.unwrap_or(0.0)));
        }
        Ok(Some(search.last_exit(0.0, bound)?.unwrap_or(0.0)))
    }
}

struct Search<'a> {
    modes: &'a Modes,
    tolerance: f64,
    steps: usize,
    resolution: f64,
}

impl Search<'_> {
    /// Latest exit in [left, right], knowing the band holds from `right` on.
    /// Right halves go first, and a half the bound clears is never split again.
    fn last_exit(&mut self, left: f64, right: f64) -> Result<Option<f64>> {
        self.steps += 1;
        if self.steps > SEARCH_STEPS {
            bail!("the settling search is undecided after {SEARCH_STEPS} intervals");
        }
        if self.modes.inside(left, right, self.tolerance) {
            return Ok(None);
        }
        if right - left <= self.resolution {
            return Ok(Some(right));
        }
        let middle = 0.5 * (left + right);
        if let Some(time) = self.last_exit(middle, right)? {
            return Ok(Some(time));
        }
        self.last_exit(left, middle)
    }
}

/// Solve G x = rhs for a symmetric positive definite G (row-major, consumed).
fn cholesky_solve(mut g: Vec<f64>, size: usize, mut rhs: Vec<f64>) -> Result<Vec<f64>> {
    for j in 0..size {
        let mut pivot = g[j * size + j];
        for k in 0..j {
            pivot -= g[j * size + k] * g[j * size + k];
        }
        if !pivot.is_finite() || pivot <= 0.0 {
            bail!("node {j} has no DC path to a source");
        }
        let pivot = pivot.sqrt();
        g[j * size + j] = pivot;
        for i in j + 1..size {
            let mut sum = g[i * size + j];
            for k in 0..j {
                sum -= g[i * size + k] * g[j * size + k];
            }
            g[i * size + j] = sum / pivot;
        }
    }
    for i in 0..size {
        let mut sum = rhs[i];
        for k in 0..i {
            sum -= g[i * size + k] * rhs[k];
        }
        rhs[i] = sum / g[i * size + i];
    }
    for i in (0..size).rev() {
        let mut sum = rhs[i];
        for k in i + 1..size {
            sum -= g[k * size + i] * rhs[k];
        }
        rhs[i] = sum / g[i * size + i];
    }
    Ok(rhs)
}

/// Eigenvalues of a symmetric matrix (row-major, consumed), and each vector
/// in `vectors` expressed in the eigenvector basis (entry k is its product
/// with eigenvector k). Householder reduction to tridiagonal form, then
/// implicit QL.
fn eigen(mut a: Vec<f64>, size: usize, vectors: &mut [Vec<f64>]) -> Result<Vec<f64>> {
    let mut diagonal = vec![0.0; size];
    let mut off = vec![0.0; size];

    // Householder reduction, each reflection also applied to the vectors
    let mut v = vec![0.0; size];
    let mut p = vec![0.0; size];
    for k in 0..size.saturating_sub(2) {
        let first = k + 1;
        let x0 = a[first * size + k];
        let tail = (first + 1..size).map(|i| a[i * size + k].powi(2)).sum::<f64>();
        if tail == 0.0 {
            off[k] = x0;
            continue;
        }
        let norm = (x0 * x0 + tail).sqrt();
        let alpha = if x0 > 0.0 { -norm } else { norm };
        for i in first..size {
            v[i] = a[i * size + k];
        }
        v[first] -= alpha;
        let beta = 2.0 / (first..size).map(|i| v[i] * v[i]).sum::<f64>();

        // trailing block A22 <- H A22 H, with H = I - beta v v^T
        for i in first..size {
            p[i] = beta * (first..size).map(|j| a[i * size + j] * v[j]).sum::<f64>();
        }
        let half = 0.5 * beta * (first..size).map(|i| v[i] * p[i]).sum::<f64>();
        for i in first..size {
            p[i] -= half * v[i];
        }
        for i in first..size {
            for j in first..size {
                a[i * size + j] -= v[i] * p[j] + p[i] * v[j];
            }
        }
        off[k] = alpha;
        for y in vectors.iter_mut() {
            let dot = beta * (first..size).map(|i| v[i] * y[i]).sum::<f64>();
            for i in first..size {
                y[i] -= dot * v[i];
            }
        }
    }
    for i in 0..size {
        diagonal[i] = a[i * size + i];
    }
    if size >= 2 {
        off[size - 2] = a[(size - 1) * size + size - 2];
    }
    off[size - 1] = 0.0;

    // implicit QL with Wilkinson shifts, rotations applied to the vectors
    let d = &mut diagonal;
    let e = &mut off;
    for l in 0..size {
        let mut iterations = 0;
        loop {
            let mut m = l;
            while m + 1 < size {
                let scale = d[m].abs() + d[m + 1].abs();
                if e[m].abs() <= f64::EPSILON * scale {
                    break;
                }
                m += 1;
            }
            if m == l {
                break;
            }
            iterations += 1;
            if iterations > 60 {
                bail!("the eigenvalue iteration did not converge at row {l}");
            }
            let mut g = (d[l + 1] - d[l]) / (2.0 * e[l]);
            let mut r = g.hypot(1.0);
            g = d[m] - d[l] + e[l] / (g + r.copysign(g));
            let (mut s, mut c, mut shift) = (1.0, 1.0, 0.0);
            let mut i = m;
            let mut deflated = false;
            while i > l {
                i -= 1;
                let f = s * e[i];
                let b = c * e[i];
                r = f.hypot(g);
                e[i + 1] = r;
                if r == 0.0 {
                    d[i + 1] -= shift;
                    e[m] = 0.0;
                    deflated = true;
                    break;
                }
                s = f / r;
                c = g / r;
                g = d[i + 1] - shift;
                r = (d[i] - g) * s + 2.0 * c * b;
                shift = s * r;
                d[i + 1] = g + shift;
                g = c * r - b;
                for y in vectors.iter_mut() {
                    let f = y[i + 1];
                    y[i + 1] = s * y[i] + c * f;
                    y[i] = c * y[i] - s * f;
                }
            }
            if deflated {
                continue;
            }
            d[l] -= shift;
            e[l] = g;
            e[m] = 0.0;
        }
    }
    Ok(diagonal)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eigen_vectors_diagonalise() {
        // a small symmetric matrix with a zero column below the diagonal
        let size = 6;
        let mut a = vec![0.0; size * size];
        let mut seed = 7u64;
        for i in 0..size {
            for j in 0..=i {
                seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                let value = (seed >> 11) as f64 / (1u64 << 53) as f64 - 0.5;
                let value = if i == 3 && j == 1 || i == 2 && j == 0 || i == 4 && j == 0 { 0.0 } else { value };
                a[i * size + j] = value;
                a[j * size + i] = value;
            }
        }
        let mut vectors: Vec<Vec<f64>> = (0..size).map(|j| (0..size).map(|i| if i == j { 1.0 } else { 0.0 }).collect()).collect();
        let values = eigen(a.clone(), size, &mut vectors).unwrap();

        // vectors[j][k] is component j of eigenvector k
        for k in 0..size {
            for i in 0..size {
                let product: f64 = (0..size).map(|j| a[i * size + j] * vectors[j][k]).sum();
                assert!((product - values[k] * vectors[i][k]).abs() < 1e-12, "mode {k} row {i}");
            }
            let norm: f64 = (0..size).map(|j| vectors[j][k].powi(2)).sum();
            assert!((norm - 1.0).abs() < 1e-12);
        }
    }
}
