//! The short form of the linearity and supply benches (reviews E1 to E3).
//!
//! One DC sweep runs a few fit codes and a fixed check set. From the fit
//! codes' node voltages the KCL at VOUT and at every ladder node gives every
//! leg's, rung's and joining unit's conductance, up to one scale. Each leg
//! state's switch node against its reference, over two or more currents,
//! gives that state's resistance and the leakage into the node. The drawn
//! VREFH current sets the scale. The per-code solve then rebuilds all codes,
//! and every check code's VOUT must agree with it within `CHECK_LSB`.
//!
//! The bench reads only nets that the schematic names and the drawn top cell
//! is to label once each: VOUT, the ladder nodes, every leg's switch node and
//! the termination's switch node, and the currents of the bench's own
//! sources.

use crate::ladder::{Drive, Ladder, Leak, Mode, Switch};
use crate::linearity::{Extreme, Line, Linearity};
use crate::rails::{At, Wire, Wires};
use anyhow::{bail, ensure, Context, Result};
use std::collections::HashSet;
use std::fmt::Write;

/// Largest difference of a check code's VOUT from the rebuild.
pub const CHECK_LSB: f64 = 0.02;

/// Size of the check set at the corners and in the fault runs.
pub const CORNER_CHECKS: usize = 256;

/// Codes swept around the rebuild's largest VREFH current, and how far each
/// may be from the rebuild.
pub const WINDOW: usize = 16;
pub const WINDOW_TOLERANCE: f64 = 0.01;

/// An index at or above this drives the code `index - DIRECT` (the supply window).
pub const DIRECT: usize = 100_000;

/// The file that each deck writes its sweep to, in the run folder.
pub const SWEEP_FILE: &str = "shortform.txt";
pub const WINDOW_FILE: &str = "window.txt";
/// The command file that gives the supply deck its window.
pub const WINDOW_COMMANDS: &str = "window.ctl";

/// The command file that sets the supply deck's window sweep, from its first code.
pub fn window_commands(first: usize) -> String {
    format!(
        "* window of the supply bench, written by delrung shortform window\n.control\nlet from = {}\nlet to = {}\n.endc\n.end\n",
        DIRECT + first,
        DIRECT + first + WINDOW - 1
    )
}

/// The codes of the short form, in the order that the deck's index drives them.
#[derive(Clone, Debug, PartialEq)]
pub struct Codes {
    pub msb: u32,
    pub lsb: u32,
    /// Codes whose operating points the fit reads.
    pub fit: Vec<usize>,
    /// Both ends and both sides of every MSB carry: the check set of a sample.
    pub sample: Vec<usize>,
    /// The rest of the corner check set: every ladder bit's carry at five
    /// upper codes, and codes spread over the range.
    pub corner: Vec<usize>,
}

impl Codes {
    pub fn new(msb: u32, lsb: u32) -> Result<Codes> {
        ensure!(msb >= 1 && lsb >= 2 && msb + lsb <= 14, "the short form takes splits of 3 to 14 bits with two ladder bits or more, not {msb}+{lsb}");
        let total = 1usize << (msb + lsb);
        let lower = 1usize << lsb;
        let legs = (1usize << msb) - 1;

        let mut sample = vec![0, total - 1];
        for u in 1..=legs {
            sample.extend([u * lower - 1, u * lower]);
        }
        sample.sort_unstable();

        let mut taken: HashSet<usize> = sample.iter().copied().collect();
        let mut corner = Vec::new();
        let mut uppers = vec![0, (legs + 1) / 4, (legs + 1) / 2, 3 * (legs + 1) / 4, legs];
        uppers.dedup();
        for &u in &uppers {
            for bit in 1..lsb {
                for code in [u * lower + (1 << bit) - 1, u * lower + (1 << bit)] {
                    if taken.insert(code) {
                        corner.push(code);
                    }
                }
            }
        }

        // one fit code for each upper code, two more where the first and the
        // last thermometer leg are alone in their state
        let mut fit = Vec::new();
        let mut pick = |u: usize, seed: usize, taken: &mut HashSet<usize>| {
            let mut l = 1 + (37 * u + seed) % (lower - 2);
            while taken.contains(&(u * lower + l)) {
                l = 1 + l % (lower - 2);
            }
            taken.insert(u * lower + l);
            fit.push(u * lower + l);
        };
        for u in 0..=legs {
            pick(u, 11, &mut taken);
        }
        for u in [0, legs] {
            pick(u, 59, &mut taken);
            pick(u, 97, &mut taken);
        }
        fit.sort_unstable();

        let want = CORNER_CHECKS.min(total - fit.len());
        let mut j = 0;
        while sample.len() + corner.len() < want {
            let code = (j * 1601 + 523) % total;
            if taken.insert(code) {
                corner.push(code);
            }
            j += 1;
        }
        corner.sort_unstable();
        Ok(Codes { msb, lsb, fit, sample, corner })
    }

    /// Every code in index order.
    pub fn all(&self) -> Vec<usize> {
        self.fit.iter().chain(&self.sample).chain(&self.corner).copied().collect()
    }

    /// Number of indices a sample and a corner run sweep.
    pub fn sample_sweep(&self) -> usize {
        self.fit.len() + self.sample.len()
    }

    pub fn corner_sweep(&self) -> usize {
        self.fit.len() + self.sample.len() + self.corner.len()
    }
}

/// Names of the vectors that the decks write, in the schematic's terms.
pub struct Probes {
    pub thermometer: Vec<String>,
    pub bits: Vec<String>,
    pub nodes: Vec<String>,
}

pub const CODE: &str = "v(code)";
pub const ENC: &str = "v(enc)";
pub const VOUT: &str = "v(vout)";
pub const VREFH: &str = "v(vrefh)";
pub const VREFL: &str = "v(vrefl)";
pub const IREFH: &str = "i(VREFH)";
/// The bias block's supply current in the supply window.
pub const IBIAS: &str = "i(VDDB)";
pub const TERMINATION: &str = "v(xdac.e_s)";
pub const SCALE: &str = "v-sweep";

impl Probes {
    pub fn new(msb: u32, lsb: u32) -> Probes {
        Probes {
            thermometer: (1..1usize << msb).map(|k| format!("v(xdac.t{k}_s)")).collect(),
            bits: (0..lsb).map(|i| format!("v(xdac.b{i}_s)")).collect(),
            nodes: (0..lsb).map(|i| format!("v(xdac.n{i})")).collect(),
        }
    }

    /// Every vector of the sweep file after its scale.
    pub fn vectors(&self) -> Vec<String> {
        let mut all: Vec<String> = [CODE, ENC, VOUT, VREFH, VREFL, IREFH].iter().map(|s| s.to_string()).collect();
        all.extend(self.nodes.iter().cloned());
        all.extend(self.thermometer.iter().cloned());
        all.extend(self.bits.iter().cloned());
        all.push(TERMINATION.into());
        all
    }
}

/// A file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn parse(text: &str) -> Result<Table> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let (_, header) = lines.next().context("the file is empty")?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        ensure!(names.len() >= 2, "the header names {} vector(s)", names.len());
        let mut seen = HashSet::new();
        for name in &names {
            ensure!(name.parse::<f64>().is_err(), "the first line holds the number {name}, not a vector name");
            ensure!(seen.insert(name), "the header names {name} twice");
        }
        let mut rows = Vec::new();
        for (index, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            ensure!(fields.len() == names.len(), "line {} has {} fields for {} vectors", index + 1, fields.len(), names.len());
            let mut row = Vec::with_capacity(fields.len());
            for field in fields {
                match field.parse::<f64>() {
                    Ok(v) if v.is_finite() => row.push(v),
                    _ => bail!("line {}: '{field}' is not a number", index + 1),
                }
            }
            rows.push(row);
        }
        ensure!(!rows.is_empty(), "the file holds no rows");
        Ok(Table { names, rows })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>> {
        let at = self.names.iter().position(|n| n == name).with_context(|| format!("no vector {name} in the file"))?;
        Ok(self.rows.iter().map(|r| r[at]).collect())
    }
}

/// One swept code's operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub code: usize,
    /// The code that the fixture re-encoded.
    pub enc: f64,
    pub vout: f64,
    pub vrefh: f64,
    pub vrefl: f64,
    /// Current drawn from VREFH.
    pub drawn: f64,
    pub nodes: Vec<f64>,
    /// Switch node of thermometer leg k at k - 1.
    pub thermometer: Vec<f64>,
    pub bits: Vec<f64>,
    pub termination: f64,
}

/// The points of a sweep file, each index held to the code that `expected` gives it.
pub fn points(table: &Table, probes: &Probes, expected: impl Fn(f64) -> Result<usize>) -> Result<Vec<Point>> {
    let col = |name: &str| table.column(name);
    let scale = col(SCALE)?;
    let (code, enc, vout, vrefh, vrefl, current) = (col(CODE)?, col(ENC)?, col(VOUT)?, col(VREFH)?, col(VREFL)?, col(IREFH)?);
    let many = |names: &[String]| -> Result<Vec<Vec<f64>>> { names.iter().map(|n| col(n)).collect() };
    let (nodes, thermometer, bits) = (many(&probes.nodes)?, many(&probes.thermometer)?, many(&probes.bits)?);
    let termination = col(TERMINATION)?;
    let mut out = Vec::with_capacity(scale.len());
    for r in 0..scale.len() {
        let want = expected(scale[r])?;
        ensure!(
            (code[r] - want as f64).abs() < 1e-6,
            "index {} drove the code {} where the short form's table holds {want}",
            scale[r],
            code[r]
        );
        out.push(Point {
            code: want,
            enc: enc[r],
            vout: vout[r],
            vrefh: vrefh[r],
            vrefl: vrefl[r],
            drawn: -current[r],
            nodes: nodes.iter().map(|c| c[r]).collect(),
            thermometer: thermometer.iter().map(|c| c[r]).collect(),
            bits: bits.iter().map(|c| c[r]).collect(),
            termination: termination[r],
        });
    }
    Ok(out)
}

/// The code of each index of the linearity sweep.
pub fn index_code(codes: &Codes) -> impl Fn(f64) -> Result<usize> + '_ {
    let all = codes.all();
    move |index: f64| {
        ensure!(index >= 0.0 && (index - index.round()).abs() < 1e-6, "index {index} is not a whole number");
        let i = index.round() as usize;
        all.get(i).copied().with_context(|| format!("index {i} is past the table's {} codes", all.len()))
    }
}

/// The code of each index of the supply window.
pub fn direct_code(total: usize) -> impl Fn(f64) -> Result<usize> {
    move |index: f64| {
        let code = index - DIRECT as f64;
        ensure!(code > -0.5 && (code - code.round()).abs() < 1e-6, "window index {index} is not a code");
        let code = code.round() as usize;
        ensure!(code < total, "window code {code} is past the last code");
        Ok(code)
    }
}

/// Largest |difference of the re-encoded code from the driven one|.
pub fn code_error(points: &[Point]) -> Result<f64> {
    points.iter().try_fold(0.0, |worst: f64, p| Ok(worst.max(code_miss(p.code, p.enc)?)))
}

/// How far the re-encoded code `enc` lies from the driven `code`.
fn code_miss(code: usize, enc: f64) -> Result<f64> {
    ensure!((enc - enc.round()).abs() < 1e-6, "the fixture re-encoded code {code} as {enc}, no whole code");
    Ok((enc.round() - code as f64).abs())
}

/// Least squares by Householder QR; `rows` is m by n with m >= n.
pub fn least_squares(rows: &[Vec<f64>], rhs: &[f64], names: &dyn Fn(usize) -> String) -> Result<Vec<f64>> {
    let m = rows.len();
    ensure!(m == rhs.len() && m > 0, "{m} rows against {} right-hand sides", rhs.len());
    let n = rows[0].len();
    ensure!(m >= n, "{m} equations for {n} unknowns");
    let mut a: Vec<Vec<f64>> = rows.to_vec();
    let mut b = rhs.to_vec();
    let scale: Vec<f64> = (0..n).map(|j| a.iter().map(|r| r[j] * r[j]).sum::<f64>().sqrt()).collect();
    let largest = scale.iter().copied().fold(0.0, f64::max);
    for j in 0..n {
        ensure!(scale[j] > 1e-12 * largest, "no equation reads {}", names(j));
        for row in a.iter_mut() {
            row[j] /= scale[j];
        }
    }
    let mut diag = vec![0.0; n];
    for j in 0..n {
        let norm = (j..m).map(|i| a[i][j] * a[i][j]).sum::<f64>().sqrt();
        ensure!(norm > 1e-10, "the equations do not separate {} from the others", names(j));
        let alpha = if a[j][j] > 0.0 { -norm } else { norm };
        let mut v: Vec<f64> = (j..m).map(|i| a[i][j]).collect();
        v[0] -= alpha;
        let vv: f64 = v.iter().map(|x| x * x).sum();
        if vv > 0.0 {
            for k in j..n {
                let dot: f64 = (j..m).map(|i| v[i - j] * a[i][k]).sum();
                let f = 2.0 * dot / vv;
                for i in j..m {
                    a[i][k] -= f * v[i - j];
                }
            }
            let dot: f64 = (j..m).map(|i| v[i - j] * b[i]).sum();
            let f = 2.0 * dot / vv;
            for i in j..m {
                b[i] -= f * v[i - j];
            }
        }
        diag[j] = a[j][j];
    }
    let mut x = vec![0.0; n];
    for j in (0..n).rev() {
        let mut s = b[j];
        for k in j + 1..n {
            s -= a[j][k] * x[k];
        }
        x[j] = s / diag[j];
    }
    Ok(x.iter().zip(&scale).map(|(x, s)| x / s).collect())
}

/// A line d = slope * i + offset through points of distinct currents.
pub fn line(points: &[(f64, f64)], what: &str) -> Result<(f64, f64)> {
    ensure!(points.len() >= 2, "{what}: {} operating point(s), and two at different currents are needed", points.len());
    let largest = points.iter().map(|p| p.0.abs()).fold(0.0, f64::max);
    let (low, high) = points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), p| (lo.min(p.0), hi.max(p.0)));
    ensure!(
        high - low > 1e-3 * largest && largest > 0.0,
        "{what}: the currents span {:.3e} to {:.3e}, too little to tell resistance from leakage",
        low,
        high
    );
    let count = points.len() as f64;
    let mean_i = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_d = points.iter().map(|p| p.1).sum::<f64>() / count;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_i).powi(2)).sum();
    let sxy: f64 = points.iter().map(|p| (p.0 - mean_i) * (p.1 - mean_d)).sum();
    let slope = sxy / sxx;
    Ok((slope, mean_d - slope * mean_i))
}

/// What the fit gives: the network, its drive and how well it holds the fit codes.
#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub ladder: Ladder,
    pub drive: Drive,
    /// Largest |VOUT difference| at the fit codes, in volts.
    pub vout_residual: f64,
    /// Largest |drawn current difference| at the fit codes, over the largest drawn current.
    pub current_residual: f64,
}

/// Fit the network to the fit codes' operating points; `leakage` false
/// takes every state as a resistance alone.
pub fn fit(msb: u32, lsb: u32, points: &[Point], leakage: bool) -> Result<Fit> {
    fit_wired(msb, lsb, points, leakage, &Wires::NONE)
}

/// A wire's fitted scale outside 1 / WIRE_SPAN to WIRE_SPAN of its report
/// fails the run: the report does not describe the swept netlist.
pub const WIRE_SPAN: f64 = 10.0;

/// Hold a wire's fitted scale to `WIRE_SPAN`.
pub fn check_scale(net: &str, scale: f64) -> Result<()> {
    ensure!(
        scale.is_finite() && scale >= 1.0 / WIRE_SPAN && scale <= WIRE_SPAN,
        "the {net} wire fits to {scale:.4e} times its report, outside 1/{WIRE_SPAN} to {WIRE_SPAN}: the report does not describe the swept netlist"
    );
    Ok(())
}

/// Largest number of rounds of the wires' fits, each a least-squares solve.
pub const WIRE_ROUNDS: usize = 100;
/// A round that moves no figure by more than this fraction ends the fit.
const SETTLED: f64 = 1e-10;

/// Fit the network with the shared wires of a wire report (review E4): the
/// bus's scale beside the conductances, each rail's beside the switch states.
/// Each leg state is fitted against its own tap. With no wires this is the
/// plain fit.
pub fn fit_wired(msb: u32, lsb: u32, points: &[Point], leakage: bool, wires: &Wires) -> Result<Fit> {
    let n = lsb as usize;
    let legs = (1usize << msb) - 1;
    ensure!(!points.is_empty(), "no fit codes");
    for p in points {
        ensure!(
            p.nodes.len() == n && p.bits.len() == n && p.thermometer.len() == legs,
            "code {} holds {} nodes, {} bit and {} thermometer switch nodes for {msb}+{lsb}",
            p.code,
            p.nodes.len(),
            p.bits.len(),
            p.thermometer.len()
        );
    }
    wires.check(msb, lsb)?;
    let drive = Drive { high: points[0].vrefh, low: points[0].vrefl };
    for p in points {
        ensure!(
            (p.vrefh - drive.high).abs() < 1e-9 && (p.vrefl - drive.low).abs() < 1e-9,
            "VREFH and VREFL move during the sweep ({} and {} V at code {})",
            p.vrefh,
            p.vrefl,
            p.code
        );
    }

    let bit = |i: usize| legs + i;
    let rung = |i: usize| legs + n + i;
    let join = legs + 2 * n - 1;
    let stage = conductances(msb, lsb, points, wires.vout.as_ref())?;
    let g = &stage.g;

    // every switched leg at every fit code: its state, the current from its
    // top node and its switch node
    let mut ladder = Ladder::nominal(msb, lsb, 1.0, Switch::IDEAL, Mode::Voltage)?;
    let mut switched: Vec<Switched> = Vec::with_capacity(legs + n + 1);
    for k in 0..legs {
        let samples = points.iter().enumerate().map(|(j, p)| ((p.code >> lsb) > k, g[k] * (stage.tops[j][k] - p.thermometer[k]), p.thermometer[k])).collect();
        switched.push(Switched { what: format!("thermometer leg {}", k + 1), at: At::Thermometer(k + 1), low_only: false, samples });
    }
    for i in 0..n {
        let samples = points.iter().map(|p| ((p.code >> i) & 1 == 1, g[bit(i)] * (p.nodes[i] - p.bits[i]), p.bits[i])).collect();
        switched.push(Switched { what: format!("ladder bit {i}"), at: At::Bit(i), low_only: false, samples });
    }
    let samples = points.iter().map(|p| (false, p.nodes[0] - p.termination, p.termination)).collect();
    switched.push(Switched { what: "the termination".into(), at: At::Termination, low_only: true, samples });
    let (states, rail_scales) = switch_states(&switched, drive, leakage, wires)?;

    let split = |conductance: f64| [0.5 / conductance, 0.5 / conductance];
    for k in 0..legs {
        ladder.thermometer[k].units = split(g[k]);
        (ladder.thermometer[k].switch, ladder.thermometer[k].leak) = states[k];
    }
    for i in 0..n {
        ladder.bits[i].units = split(g[bit(i)]);
        (ladder.bits[i].switch, ladder.bits[i].leak) = states[legs + i];
    }
    let (switch, leak) = states[legs + n];
    ladder.termination.units = split(1.0);
    ladder.termination.switch = Switch { high: switch.low, low: switch.low };
    ladder.termination.leak = Leak { high: leak.low, low: leak.low };
    for i in 0..n - 1 {
        ladder.rungs[i] = 1.0 / g[rung(i)];
    }
    ladder.rungs[n - 1] = 1.0 / g[join];
    let mut fitted = wires.clone();
    if let (Some(w), Some(scale)) = (fitted.vout.as_mut(), stage.bus_scale) {
        w.scale = scale;
    }
    for (w, scale) in [(fitted.vrefh.as_mut(), rail_scales[0]), (fitted.vrefl.as_mut(), rail_scales[1])] {
        if let (Some(w), Some(scale)) = (w, scale) {
            w.scale = scale;
        }
    }
    for (net, w) in fitted.each() {
        ensure!(
            w.scale > 0.0,
            "the {net} wire fits to a scale of zero or below ({:.3e} in the fit's units): the report does not describe the swept netlist",
            w.scale
        );
    }
    let mut ladder = ladder.with_wires(fitted)?;

    // the drawn VREFH current sets the scale
    let model: Vec<f64> = points.iter().map(|p| ladder.solve(p.code, drive).map(|o| o.reference_current)).collect::<Result<_>>()?;
    let smm: f64 = model.iter().map(|m| m * m).sum();
    let smy: f64 = model.iter().zip(points).map(|(m, p)| m * p.drawn).sum();
    let alpha = smy / smm;
    ensure!(alpha.is_finite() && alpha > 0.0, "the drawn VREFH current does not scale the network ({alpha})");
    for leg in ladder.legs_mut() {
        leg.units = [leg.units[0] / alpha, leg.units[1] / alpha];
        leg.switch = Switch { high: leg.switch.high / alpha, low: leg.switch.low / alpha };
        leg.leak = Leak { high: leg.leak.high * alpha, low: leg.leak.low * alpha };
    }
    for r in ladder.rungs.iter_mut() {
        *r /= alpha;
    }
    for (_, w) in ladder.wires.each_mut() {
        w.scale /= alpha;
    }
    for (net, w) in ladder.wires.each() {
        check_scale(net, w.scale)?;
    }

    let mut vout_residual: f64 = 0.0;
    let mut current_residual: f64 = 0.0;
    let largest = points.iter().map(|p| p.drawn.abs()).fold(0.0, f64::max);
    for p in points {
        let op = ladder.solve(p.code, drive)?;
        vout_residual = vout_residual.max((op.output - p.vout).abs());
        current_residual = current_residual.max((op.reference_current - p.drawn).abs() / largest);
    }
    Ok(Fit { ladder, drive, vout_residual, current_residual })
}

/// The conductances of the first stage, in units of the termination's, and
/// what the bus gives each thermometer leg's top.
struct Conductances {
    /// Thermometer legs, bit legs, rungs, the joining unit.
    g: Vec<f64>,
    /// The bus's scale in units of the termination, where there is a bus.
    bus_scale: Option<f64>,
    /// The top of thermometer leg k at fit code j: VOUT, or its bus tap.
    tops: Vec<Vec<f64>>,
}

/// KCL at VOUT and at every ladder node. With a bus, each thermometer leg and
/// the joining unit meet VOUT at their own taps, which sit below VOUT by the
/// bus's scale times its transfer resistances times the currents drawn; the
/// scale and the conductances are fitted together, a linearised round at a
/// time from the plain fit, until a round moves nothing.
fn conductances(msb: u32, lsb: u32, points: &[Point], bus: Option<&Wire>) -> Result<Conductances> {
    let n = lsb as usize;
    let legs = (1usize << msb) - 1;
    let bit = |i: usize| legs + i;
    let rung = |i: usize| legs + n + i;
    let join = legs + 2 * n - 1;
    let plain = legs + 2 * n;
    let names = |j: usize| -> String {
        if j < legs {
            format!("thermometer leg {}", j + 1)
        } else if j < legs + n {
            format!("ladder bit {}", j - legs)
        } else if j < join {
            format!("rung {}", j - legs - n)
        } else if j == join {
            "the joining unit".into()
        } else {
            "the scale of the VOUT bus".into()
        }
    };
    // bus taps: each thermometer leg's and the joining unit's
    let taps: Option<(Vec<Vec<f64>>, Vec<usize>, usize)> = match bus {
        Some(w) => {
            let z = w.resistances();
            let leg_taps = (1..=legs).map(|k| w.tap(At::Thermometer(k)).unwrap()).collect();
            Some((z, leg_taps, w.tap(At::Join).unwrap()))
        }
        None => None,
    };
    // a round: the linearised equations about (g, scale) with the drops d of
    // the currents at the bus's taps (thermometer legs, then the joining unit)
    let round = |last: Option<(&[f64], f64, &[Vec<f64>])>| -> Result<Vec<f64>> {
        let unknowns = if last.is_some() { plain + 1 } else { plain };
        let mut rows = Vec::new();
        let mut rhs = Vec::new();
        for (j, p) in points.iter().enumerate() {
            let (drop, g0, s0) = match last {
                Some((g0, s0, d)) => (&d[j][..], g0, s0),
                None => (&[][..], &[][..], 0.0),
            };
            let d = |t: usize| if drop.is_empty() { 0.0 } else { drop[t] };
            let mut row = vec![0.0; unknowns];
            let mut pull = 0.0;
            for k in 0..legs {
                row[k] = p.vout - s0 * d(k) - p.thermometer[k];
                if !g0.is_empty() {
                    pull += g0[k] * d(k);
                }
            }
            row[join] = p.vout - s0 * d(legs) - p.nodes[n - 1];
            if !g0.is_empty() {
                pull += g0[join] * d(legs);
                row[plain] = -pull;
            }
            rows.push(row);
            rhs.push(-s0 * pull);
            for i in 0..n {
                let mut row = vec![0.0; unknowns];
                let mut right = if i == 0 { -(p.nodes[0] - p.termination) } else { 0.0 };
                row[bit(i)] = p.nodes[i] - p.bits[i];
                if i > 0 {
                    row[rung(i - 1)] = p.nodes[i] - p.nodes[i - 1];
                }
                if i + 1 < n {
                    row[rung(i)] = p.nodes[i] - p.nodes[i + 1];
                } else {
                    row[join] = p.nodes[i] - p.vout + s0 * d(legs);
                    if !g0.is_empty() {
                        row[plain] = g0[join] * d(legs);
                        right += s0 * g0[join] * d(legs);
                    }
                }
                rows.push(row);
                rhs.push(right);
            }
        }
        least_squares(&rows, &rhs, &names)
    };
    // every conductance positive; the bus's scale is held to its span at the end
    let positive = |x: &[f64]| -> Result<()> {
        for (j, &value) in x.iter().enumerate() {
            ensure!(value.is_finite() && (j == plain || value > 0.0), "{} fits to {value}", if j < plain { format!("{} (a conductance)", names(j)) } else { names(j) });
        }
        Ok(())
    };
    let mut g = round(None)?;
    positive(&g)?;
    let plain_tops = || points.iter().map(|p| vec![p.vout; legs]).collect();
    let Some((z, leg_taps, join_tap)) = taps else {
        return Ok(Conductances { g, bus_scale: None, tops: plain_tops() });
    };

    // currents drawn at the bus's taps and the tops they give, for (g, scale)
    let at_taps = |g: &[f64], scale: f64| -> Result<(Vec<Vec<f64>>, Vec<Vec<f64>>)> {
        let mut drops = Vec::with_capacity(points.len());
        let mut tops = Vec::with_capacity(points.len());
        let size = z.len();
        for p in points {
            // tap t draws g_t * (VOUT - scale * (Z c)_t - far_t)
            let mut a = vec![vec![0.0; size]; size];
            let mut b = vec![0.0; size];
            let mut put = |tap: usize, gt: f64, far: f64| {
                for u in 0..size {
                    a[tap][u] += scale * gt * z[tap][u];
                }
                a[tap][tap] += 1.0;
                b[tap] = gt * (p.vout - far);
            };
            for k in 0..legs {
                put(leg_taps[k], g[k], p.thermometer[k]);
            }
            put(join_tap, g[join], p.nodes[n - 1]);
            let c = crate::rails::dense_solve(a, b)?;
            let v: Vec<f64> = (0..size).map(|t| (0..size).map(|u| z[t][u] * c[u]).sum::<f64>()).collect();
            let mut d: Vec<f64> = leg_taps.iter().map(|&t| v[t]).collect();
            d.push(v[join_tap]);
            tops.push(leg_taps.iter().map(|&t| p.vout - scale * v[t]).collect());
            drops.push(d);
        }
        Ok((drops, tops))
    };
    let mut scale = 0.0;
    for _ in 0..WIRE_ROUNDS {
        let (drops, _) = at_taps(&g, scale)?;
        let x = round(Some((&g, scale, &drops)))?;
        positive(&x)?;
        // the scale's move as the move of the taps, against the legs' drop
        let reach = drops.iter().flatten().fold(0.0f64, |m, d| m.max(d.abs()));
        let span = points.iter().flat_map(|p| p.thermometer.iter().map(move |s| (p.vout - s).abs())).fold(0.0f64, f64::max);
        let moved = x[..plain].iter().zip(&g).map(|(a, b)| ((a - b) / b).abs()).fold((x[plain] - scale).abs() * reach / span, f64::max);
        g = x[..plain].to_vec();
        scale = x[plain];
        if moved < SETTLED {
            let (_, tops) = at_taps(&g, scale)?;
            return Ok(Conductances { g, bus_scale: Some(scale), tops });
        }
    }
    bail!("the fit of the VOUT bus does not settle in {WIRE_ROUNDS} rounds")
}

/// One switched leg at every fit code: (high, current from its top node into
/// its switch node, the switch node).
struct Switched {
    what: String,
    at: At,
    low_only: bool,
    samples: Vec<(bool, f64, f64)>,
}

/// Every leg state from its switch node against its tap: the node sits at the
/// tap plus R * (I + L), and with a rail the tap sits at the port plus the
/// rail's scale times its transfer resistances times the currents that the
/// switches put into it. Each rail's scale is fitted across every state that
/// meets it, each state's line then takes the rest; rounds repeat, since the
/// currents hold the leakages, until one moves nothing. Returns every leg's
/// states in the order given and the scales of the VREFH and VREFL rails.
fn switch_states(legs: &[Switched], drive: Drive, leakage: bool, wires: &Wires) -> Result<(Vec<(Switch, Leak)>, [Option<f64>; 2])> {
    let rails = [wires.vrefh.as_ref(), wires.vrefl.as_ref()];
    let count = legs.first().map_or(0, |l| l.samples.len());
    let z: Vec<Option<(Vec<Vec<f64>>, Vec<usize>)>> = rails
        .iter()
        .map(|r| r.map(|w| (w.resistances(), legs.iter().map(|l| w.tap(l.at).unwrap()).collect())))
        .collect();
    let mut states = vec![(Switch::IDEAL, Leak::NONE); legs.len()];
    let mut scales: [Option<f64>; 2] = [None, None];
    for _ in 0..WIRE_ROUNDS {
        // the rise at every leg's tap on each rail at every fit code
        let rise = |slot: usize| -> Vec<Vec<f64>> {
            let Some((z, taps)) = &z[slot] else { return vec![vec![0.0; legs.len()]; count] };
            let high_rail = slot == 0;
            (0..count)
                .map(|j| {
                    let mut into = vec![0.0; z.len()];
                    for (l, leg) in legs.iter().enumerate() {
                        let (high, current, _) = leg.samples[j];
                        let (_, leak) = states[l];
                        into[taps[l]] += if high == high_rail {
                            current + if high { leak.high } else { leak.low }
                        } else {
                            -(if high { leak.high } else { leak.low })
                        };
                    }
                    taps.iter().map(|&t| (0..z.len()).map(|u| z[t][u] * into[u]).sum()).collect()
                })
                .collect()
        };
        let rises = [rise(0), rise(1)];
        // each state's points: (current, offset from the port, rise at its tap)
        let groups = |l: usize, high: bool| -> Vec<(f64, f64, f64)> {
            let slot = if high { 0 } else { 1 };
            let reference = if high { drive.high } else { drive.low };
            legs[l].samples.iter().enumerate().filter(|(_, s)| s.0 == high).map(|(j, s)| (s.1, s.2 - reference, rises[slot][j][l])).collect()
        };
        let mut new_scales: [Option<f64>; 2] = [None, None];
        for slot in 0..2 {
            if z[slot].is_none() {
                continue;
            }
            let high = slot == 0;
            let (mut sdd, mut sdy, mut total) = (0.0, 0.0, 0.0);
            for l in 0..legs.len() {
                let g = groups(l, high);
                total += g.iter().map(|p| p.2 * p.2).sum::<f64>();
                let rd = residual(&g, |p| p.2, leakage);
                let ry = residual(&g, |p| p.1, leakage);
                sdd += rd.iter().map(|r| r * r).sum::<f64>();
                sdy += rd.iter().zip(&ry).map(|(a, b)| a * b).sum::<f64>();
            }
            let net = if high { "VREFH" } else { "VREFL" };
            ensure!(sdd > 1e-12 * total && total > 0.0, "the fit codes do not tell the scale of the {net} rail from the switch states");
            let scale = sdy / sdd;
            ensure!(scale.is_finite(), "the {net} rail fits to a scale of {scale}");
            new_scales[slot] = Some(scale);
        }
        let mut new_states = Vec::with_capacity(legs.len());
        for (l, leg) in legs.iter().enumerate() {
            let mut result = [(0.0, 0.0); 2];
            for (slot, high) in [(0, true), (1, false)] {
                let kappa = new_scales[slot].unwrap_or(0.0);
                let line_points: Vec<(f64, f64)> = groups(l, high).iter().map(|p| (p.0, p.1 - kappa * p.2)).collect();
                let state_name = if high { "high" } else { "low" };
                if line_points.is_empty() && high && leg.low_only {
                    continue;
                }
                ensure!(!line_points.is_empty(), "{}: never {state_name} at the fit codes", leg.what);
                let (ohm, offset) = if leakage {
                    line(&line_points, &format!("{}, {state_name} state", leg.what))?
                } else {
                    // one resistance through the origin
                    let sxx: f64 = line_points.iter().map(|p| p.0 * p.0).sum();
                    let sxy: f64 = line_points.iter().map(|p| p.0 * p.1).sum();
                    (sxy / sxx, 0.0)
                };
                ensure!(ohm.is_finite() && ohm > 0.0, "{}, {state_name} state: the switch fits to {ohm} (in units of the termination)", leg.what);
                result[slot] = (ohm, offset / ohm);
            }
            new_states.push((Switch { high: result[0].0, low: result[1].0 }, Leak { high: result[0].1, low: result[1].1 }));
        }
        // every move as a move of the switch nodes, against their largest offset
        let no_rails = z.iter().all(Option::is_none);
        let span = (0..legs.len()).flat_map(|l| groups(l, true).into_iter().chain(groups(l, false))).fold(0.0f64, |m, p| m.max(p.1.abs()));
        let mut moved: f64 = 0.0;
        for slot in 0..2 {
            if let Some(b) = new_scales[slot] {
                let reach = rises[slot].iter().flatten().fold(0.0f64, |m, r| m.max(r.abs()));
                moved = moved.max(scales[slot].map_or(f64::INFINITY, |a| (a - b).abs() * reach / span));
            }
        }
        for (a, b) in new_states.iter().zip(&states) {
            let offsets = |s: &(Switch, Leak)| [s.0.high * s.1.high, s.0.low * s.1.low];
            for (p, q) in offsets(a).iter().zip(&offsets(b)) {
                moved = moved.max((p - q).abs() / span);
            }
        }
        states = new_states;
        scales = new_scales;
        if no_rails || moved < SETTLED {
            return Ok((states, scales));
        }
    }
    bail!("the fit of the rails does not settle in {WIRE_ROUNDS} rounds")
}

/// What is left of f over a state's points once a line in the current
/// (through the origin without leakage) is taken out.
fn residual(points: &[(f64, f64, f64)], f: impl Fn(&(f64, f64, f64)) -> f64, leakage: bool) -> Vec<f64> {
    let m = points.len() as f64;
    if points.is_empty() {
        return Vec::new();
    }
    if leakage {
        let mean_i = points.iter().map(|p| p.0).sum::<f64>() / m;
        let mean_f = points.iter().map(&f).sum::<f64>() / m;
        let sxx: f64 = points.iter().map(|p| (p.0 - mean_i).powi(2)).sum();
        let sxf: f64 = points.iter().map(|p| (p.0 - mean_i) * (f(p) - mean_f)).sum();
        let slope = if sxx > 0.0 { sxf / sxx } else { 0.0 };
        points.iter().map(|p| f(p) - mean_f - slope * (p.0 - mean_i)).collect()
    } else {
        let sxx: f64 = points.iter().map(|p| p.0 * p.0).sum();
        let sxf: f64 = points.iter().map(|p| p.0 * f(p)).sum();
        let slope = if sxx > 0.0 { sxf / sxx } else { 0.0 };
        points.iter().map(|p| f(p) - slope * p.0).collect()
    }
}


/// The rebuild against the check codes.
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    /// Largest |VOUT difference| in LSB of the rebuild, at its code.
    pub worst: Extreme,
    pub codes: usize,
}

/// Every check point's VOUT against the rebuilt curve, in LSB of its endpoint line.
pub fn check(curve: &[f64], points: &[Point]) -> Result<Check> {
    ensure!(!points.is_empty(), "no check codes");
    let lsb = Linearity::of(curve, Line::Endpoint)?.lsb;
    let worst = worst_difference(curve, points, |p| p.vout, lsb, "curve")?;
    Ok(Check { worst, codes: points.len() })
}

/// Every check point's drawn VREFH current against the rebuild's, as a
/// share of the largest current drawn at the check codes, at its code.
pub fn current_check(currents: &[f64], points: &[Point]) -> Result<Extreme> {
    ensure!(!points.is_empty(), "no check codes");
    let largest = points.iter().map(|p| p.drawn.abs()).fold(0.0, f64::max);
    ensure!(largest > 0.0 && largest.is_finite(), "the check codes draw no VREFH current");
    worst_difference(currents, points, |p| p.drawn, largest, "currents")
}

/// The largest |measured - rebuilt| / unit over the check points, the first
/// of equal ones kept.
fn worst_difference(rebuilt: &[f64], points: &[Point], measured: impl Fn(&Point) -> f64, unit: f64, what: &str) -> Result<Extreme> {
    let mut worst = Extreme { code: points[0].code, value: 0.0 };
    for p in points {
        let value = *rebuilt.get(p.code).with_context(|| format!("check code {} is past the {what}", p.code))?;
        let difference = (measured(p) - value) / unit;
        if difference.abs() > worst.value.abs() {
            worst = Extreme { code: p.code, value: difference };
        }
    }
    Ok(worst)
}

/// Window of `WINDOW` codes around `peak`, inside 0 to `total - 1`.
pub fn window(peak: usize, total: usize) -> Result<Vec<usize>> {
    ensure!(total >= WINDOW && peak < total, "code {peak} of {total} has no window of {WINDOW}");
    let first = peak.saturating_sub(WINDOW / 2 - 1).min(total - WINDOW);
    Ok((first..first + WINDOW).collect())
}

/// First code of the largest current.
pub fn peak(currents: &[f64]) -> Result<Extreme> {
    ensure!(!currents.is_empty(), "no currents");
    let mut best = Extreme { code: 0, value: currents[0] };
    for (code, &value) in currents.iter().enumerate() {
        ensure!(value.is_finite(), "the current at code {code} is {value}");
        if value > best.value {
            best = Extreme { code, value };
        }
    }
    Ok(best)
}

/// The window's measured currents against the rebuild.
#[derive(Clone, Debug, PartialEq)]
pub struct Supply {
    /// Largest measured current in the window, at its code.
    pub measured: Extreme,
    /// The rebuild's largest current over all codes.
    pub rebuilt: Extreme,
    /// Largest |measured - rebuilt| over the rebuilt current in the window, at its code.
    pub worst: Extreme,
}

/// Hold the window to the rebuild: every code within `WINDOW_TOLERANCE`,
/// and the measured peak inside the window, not on either edge.
pub fn supply(currents: &[f64], window_points: &[(usize, f64)]) -> Result<Supply> {
    let rebuilt = peak(currents)?;
    let codes = window(rebuilt.code, currents.len())?;
    let swept: Vec<usize> = window_points.iter().map(|p| p.0).collect();
    ensure!(swept == codes, "the window swept codes {swept:?}, not the {WINDOW} codes {codes:?} around the rebuild's peak at {}", rebuilt.code);
    let mut measured = Extreme { code: codes[0], value: f64::NEG_INFINITY };
    let mut worst = Extreme { code: codes[0], value: 0.0 };
    for &(code, amp) in window_points {
        ensure!(amp.is_finite(), "the window's current at code {code} is {amp}");
        if amp > measured.value {
            measured = Extreme { code, value: amp };
        }
        let off = (amp - currents[code]) / currents[code];
        if off.abs() > worst.value.abs() {
            worst = Extreme { code, value: off };
        }
    }
    ensure!(
        worst.value.abs() <= WINDOW_TOLERANCE,
        "the window draws {:.4} % off the rebuild at code {:#05x}, over {} %",
        100.0 * worst.value,
        worst.code,
        100.0 * WINDOW_TOLERANCE
    );
    ensure!(
        measured.code != codes[0] && measured.code != codes[WINDOW - 1],
        "the window's largest current, {:.4} uA at {:#05x}, is on its edge ({:#05x} to {:#05x})",
        measured.value * 1e6,
        measured.code,
        codes[0],
        codes[WINDOW - 1]
    );
    Ok(Supply { measured, rebuilt, worst })
}

/// A B-source that gives each index its code.
fn code_source(codes: &[usize], direct: bool) -> String {
    let mut s = String::from("BCODE code 0 V = ");
    if direct {
        write!(s, "v(index) > {}.5 ? v(index) - {DIRECT} : ", DIRECT - 1).unwrap();
    }
    s.push_str("pwl(v(index),");
    for (i, chunk) in codes.chunks(8).enumerate() {
        s.push_str("\n+");
        for (j, code) in chunk.iter().enumerate() {
            let index = (8 * i + j) as f64;
            write!(s, " {}, {code}, {}, {code},", index - 0.25, index + 0.25).unwrap();
        }
    }
    s.pop();
    s.push(')');
    s
}

/// The code fixture: thermometer steps at half-integer thresholds (review R7),
/// the bits of the count and of the rest, and the bits added back up.
fn fixture(msb: u32, lsb: u32) -> String {
    let lower = 1usize << lsb;
    let legs = (1usize << msb) - 1;
    let mut s = String::new();
    writeln!(s, "BSTEP step 0 V = floor((v(code) + 0.5) / {lower})").unwrap();
    write!(s, "BUP upper 0 V =").unwrap();
    for k in 0..legs {
        let plus = if k + 1 < legs { " +" } else { "" };
        let lead = if k == 0 { " " } else { "+ " };
        writeln!(s, "{lead}(v(step) > {k}.5 ? 1 : 0){plus}").unwrap();
    }
    writeln!(s, "BLOW lower 0 V = v(code) - {lower} * v(upper)").unwrap();
    let bits = msb + lsb;
    for b in (0..bits).rev() {
        let (from, shift) = if b >= lsb { ("upper", b - lsb) } else { ("lower", b) };
        writeln!(
            s,
            "BD{b} d{b} 0 V = (floor((v({from}) + 0.5) / {}) - 2 * floor((v({from}) + 0.5) / {})) > 0.5 ? v(vdd) : 0",
            1usize << shift,
            1usize << (shift + 1)
        )
        .unwrap();
    }
    write!(s, "BENC enc 0 V =").unwrap();
    for b in (0..bits).rev() {
        let plus = if b > 0 { " +" } else { "" };
        let lead = if b == bits - 1 { " " } else { "+ " };
        writeln!(s, "{lead}{} * (v(d{b}) > v(vdd) / 2 ? 1 : 0){plus}", 1usize << b).unwrap();
    }
    s
}

fn instance(msb: u32, lsb: u32) -> String {
    let bits: Vec<String> = (0..msb + lsb).rev().map(|b| format!("d{b}")).collect();
    format!("XDAC {} vrefh vrefl vout vdd 0 dac12", bits.join(" "))
}

fn preamble(codes: &Codes, title: &str, source: &str, direct: bool, what: &str) -> String {
    let probes = Probes::new(codes.msb, codes.lsb);
    let legs = probes.thermometer.len();
    let mut s = String::new();
    writeln!(s, "{title}").unwrap();
    writeln!(s, "* Generated by `delrung shortform decks` from {source}; do not edit.").unwrap();
    s.push_str(what);
    writeln!(s, "* It reads VOUT, VREFH, VREFL and these nets of dac12 by their schematic").unwrap();
    writeln!(s, "* names: n0 to n{}, t1_s to t{legs}_s, b0_s to b{}_s and e_s.", codes.lsb - 1, codes.lsb - 1).unwrap();
    writeln!(s, "* Fit codes: {}", codes.fit.len()).unwrap();
    writeln!(s, "* Check codes: {} in a sample, {} at a corner", codes.sample.len(), codes.sample.len() + codes.corner.len()).unwrap();
    writeln!(s, "\n.param vrefh = {{vdd}}\n.options reltol=1e-6 abstol=1e-15 vntol=1e-9\n").unwrap();
    writeln!(s, "VDD vdd 0 {{vdd}}\nVREFH vrefh 0 {{vrefh}}\nVREFL vrefl 0 0\nVINDEX index 0 0\n").unwrap();
    writeln!(s, "* the code of each index").unwrap();
    writeln!(s, "{}\n", code_source(&codes.all(), direct)).unwrap();
    writeln!(s, "* code fixture").unwrap();
    s.push_str(&fixture(codes.msb, codes.lsb));
    writeln!(s, "\n{}\n", instance(codes.msb, codes.lsb)).unwrap();
    s
}

fn write_sweep(file: &str, codes: &Codes) -> String {
    let probes = Probes::new(codes.msb, codes.lsb);
    format!("set numdgt = 16\nset wr_singlescale\nset wr_vecnames\nwrdata {file} {}\n", probes.vectors().join(" "))
}

/// The short-form linearity deck; its post is `delrung shortform linearity`.
pub fn linearity_deck(codes: &Codes, source: &str) -> String {
    let what = "\
* One DC sweep of an index drives the fit codes, then the check codes: the
* sample set in a mismatch sample (MC_MM_SWITCH set), the whole corner set
* otherwise. The sweep goes to shortform.txt in the run folder, and the post
* fits the network, rebuilds every code and checks the check codes.
";
    let mut s = preamble(codes, "Short form of the linearity bench of dac12", source, false, what);
    writeln!(s, ".csparam mcsw = {{MC_MM_SWITCH}}\n").unwrap();
    writeln!(s, ".control").unwrap();
    writeln!(s, "if mcsw > 0.5\n  dc VINDEX 0 {} 1\nelse\n  dc VINDEX 0 {} 1\nend", codes.sample_sweep() - 1, codes.corner_sweep() - 1).unwrap();
    s.push_str(&write_sweep(SWEEP_FILE, codes));
    writeln!(s, "let swept = length(v(code))\necho \"swept = $&swept\"\n.endc\n.end").unwrap();
    s
}

/// The short-form supply deck; its post is `delrung shortform supply`.
pub fn supply_deck(codes: &Codes, source: &str) -> String {
    let what = format!(
        "\
* One DC sweep of the fit codes goes to shortform.txt. `delrung shortform
* window` rebuilds every code's VREFH current from it, leakage included, and
* writes the {WINDOW} codes around the largest to window.ctl, which a second sweep
* drives directly (index {DIRECT} and up) into window.txt. The post holds the
* window to the rebuild, and adds ibias's supply current from the window to
* the largest VREFH current for the supply row.
"
    );
    let mut s = preamble(codes, "Short form of the supply bench of dac12", source, true, &what);
    writeln!(s, "* the bias block on its own supply source, every output at mid-supply").unwrap();
    let outputs = vec!["bmid"; 2 * crate::bias::OUTPUTS].join(" ");
    writeln!(s, "VDDB vddb 0 {{vdd}}\nVBMID bmid 0 {{vdd/2}}\nXBIAS {outputs} vddb 0 {}\n", crate::bias::CELL).unwrap();
    writeln!(s, ".control").unwrap();
    writeln!(s, "dc VINDEX 0 {} 1", codes.fit.len() - 1).unwrap();
    s.push_str(&write_sweep(SWEEP_FILE, codes));
    // ngspice lowercases a backquoted command but not a shell line, so the
    // window comes back as a command file; sourcing it loads an empty
    // circuit, and setcirc 2 returns to the DAC's
    writeln!(s, "shell $ROOT/target/release/delrung shortform window {SWEEP_FILE} --design $ROOT/{source} --out {WINDOW_COMMANDS}").unwrap();
    writeln!(s, "source {WINDOW_COMMANDS}\nsetcirc 2\ndc VINDEX $&from $&to 1").unwrap();
    writeln!(s, "wrdata {WINDOW_FILE} {CODE} {ENC} {IREFH} {IBIAS}").unwrap();
    writeln!(s, ".endc\n.end").unwrap();
    s
}

/// Which check set a run must have swept, from signoff's SIGNOFF_SEED:
/// empty at a corner, a number in a sample, and unset outside signoff.
pub fn expected_set(seed: Option<&str>) -> Option<bool> {
    seed.map(|s| !s.trim().is_empty())
}

/// What the linearity post finds in one run folder.
#[derive(Clone, Debug, PartialEq)]
pub struct LinearityReport {
    pub swept: usize,
    pub fit_codes: usize,
    pub sample_set: bool,
    pub code_error: f64,
    pub drive: Drive,
    pub figures: Linearity,
    pub check: Check,
    pub fit_lsb: f64,
    pub fit_current: f64,
    /// The drawn VREFH current at the check codes against the rebuild's, a
    /// figure that no limit holds (the model takes a low leg's leakage as
    /// drawn from VREFH, and a network that draws it elsewhere misses here).
    pub check_current: Extreme,
    /// The rebuild's VREFH current at code 0, all of it leakage.
    pub leak: f64,
    /// The VREFH current that the sweep drew at code 0 (a check code).
    pub swept_leak: f64,
    /// Each shared wire's fitted scale against its report.
    pub wire_scales: Vec<(&'static str, f64)>,
    pub curve: Vec<f64>,
}

impl LinearityReport {
    /// The bench's figures, one "name = value" a line.
    pub fn text(&self) -> String {
        let (dnl, inl) = (self.figures.worst_dnl(), self.figures.worst_inl());
        let mut s = String::new();
        let mut put = |name: &str, value: String| writeln!(s, "{name} = {value}").unwrap();
        put("swept", self.swept.to_string());
        put("fit_codes", self.fit_codes.to_string());
        put("check_codes", self.check.codes.to_string());
        put("code_error", format!("{}", self.code_error));
        put("vrefh_v", format!("{}", (self.drive.high * 1e9).round() / 1e9));
        put("lsb_uv", format!("{:.6}", self.figures.lsb * 1e6));
        put("dnl_lsb", format!("{:.6}", dnl.value.abs()));
        put("dnl_signed", format!("{:.6}", dnl.value));
        put("dnl_code", dnl.code.to_string());
        put("inl_lsb", format!("{:.6}", inl.value.abs()));
        put("inl_signed", format!("{:.6}", inl.value));
        put("inl_code", inl.code.to_string());
        put("check_lsb", format!("{:.6}", self.check.worst.value.abs()));
        put("check_code", self.check.worst.code.to_string());
        put("check_current_pct", format!("{:.3e}", 100.0 * self.check_current.value.abs()));
        put("check_current_code", self.check_current.code.to_string());
        put("fit_lsb", format!("{:.3e}", self.fit_lsb));
        put("fit_current_pct", format!("{:.3e}", 100.0 * self.fit_current));
        put("leak_na", format!("{:.4}", self.leak * 1e9));
        put("swept_leak_na", format!("{:.4}", self.swept_leak * 1e9));
        s.push_str(&scale_lines(&self.wire_scales));
        s
    }

    /// The check: every check code's VOUT within `CHECK_LSB` of the rebuild.
    pub fn verdict(&self) -> Result<()> {
        let worst = self.check.worst;
        ensure!(
            worst.value.abs() <= CHECK_LSB,
            "check code {:#05x} is {:+.4} LSB from the rebuild, over {CHECK_LSB} LSB",
            worst.code,
            worst.value
        );
        Ok(())
    }
}

fn read_table(path: &std::path::Path) -> Result<Table> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    Table::parse(&text).with_context(|| format!("bad sweep file {}", path.display()))
}

/// Fit and rebuild from a sweep of the fit codes, with leakage.
pub fn fit_file(path: &std::path::Path, codes: &Codes, wires: &Wires) -> Result<(Fit, Vec<Point>)> {
    let probes = Probes::new(codes.msb, codes.lsb);
    let points = points(&read_table(path)?, &probes, index_code(codes)).with_context(|| format!("in {}", path.display()))?;
    let fit_count = codes.fit.len();
    ensure!(points.len() >= fit_count, "{} holds {} codes, fewer than the {fit_count} fit codes", path.display(), points.len());
    let fitted = fit_wired(codes.msb, codes.lsb, &points[..fit_count], true, wires).with_context(|| format!("fitting {}", path.display()))?;
    Ok((fitted, points))
}

/// The linearity post on a run folder; `expect_sample` names the check set
/// that the run must have swept, when known.
pub fn linearity_run(run: &std::path::Path, codes: &Codes, expect_sample: Option<bool>, wires: &Wires) -> Result<LinearityReport> {
    let path = run.join(SWEEP_FILE);
    let (fitted, points) = fit_file(&path, codes, wires)?;
    let swept = points.len();
    let sample_set = if swept == codes.sample_sweep() {
        true
    } else if swept == codes.corner_sweep() {
        false
    } else {
        bail!("{} holds {swept} codes, neither a sample's {} nor a corner's {}", path.display(), codes.sample_sweep(), codes.corner_sweep());
    };
    if let Some(sample) = expect_sample {
        let name = |s: bool| if s { "a sample's" } else { "a corner's" };
        ensure!(sample == sample_set, "the run swept {} check set where signoff ran {}", name(sample_set), name(sample));
    }
    let curve = fitted.ladder.transfer(fitted.drive);
    let figures = Linearity::of(&curve, Line::Endpoint)?;
    let check = check(&curve, &points[codes.fit.len()..])?;
    let check_current = current_check(&fitted.ladder.reference_currents(fitted.drive), &points[codes.fit.len()..])?;
    let leak = fitted.ladder.solve(0, fitted.drive)?.reference_current;
    let swept_leak = points[codes.fit.len()..].iter().find(|p| p.code == 0).context("the sweep holds no code 0")?.drawn;
    Ok(LinearityReport {
        swept,
        fit_codes: codes.fit.len(),
        sample_set,
        code_error: code_error(&points)?,
        drive: fitted.drive,
        fit_lsb: fitted.vout_residual / figures.lsb,
        fit_current: fitted.current_residual,
        figures,
        check,
        check_current,
        leak,
        swept_leak,
        wire_scales: wire_scales(&fitted),
        curve,
    })
}

/// Each shared wire's fitted scale against its wire report.
pub fn wire_scales(fitted: &Fit) -> Vec<(&'static str, f64)> {
    fitted.ladder.wires.each().into_iter().map(|(net, w)| (net, w.scale)).collect()
}

/// "scale_vrefh = ..." lines, none without wires.
fn scale_lines(scales: &[(&'static str, f64)]) -> String {
    scales.iter().map(|(net, scale)| format!("scale_{} = {scale:.6}\n", net.to_lowercase())).collect()
}

/// Every code's VREFH current from the rebuild, leakage included.
pub fn currents(fitted: &Fit) -> Result<Vec<f64>> {
    Ok(fitted.ladder.reference_currents(fitted.drive))
}

/// What the supply post finds in one run folder.
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyReport {
    pub supply: Supply,
    /// ibias's supply current
    pub bias: f64,
    pub code_error: f64,
    pub leak: f64,
    pub fit_current: f64,
    pub wire_scales: Vec<(&'static str, f64)>,
}

impl SupplyReport {
    pub fn text(&self) -> String {
        let s = &self.supply;
        format!(
            "current_ua = {:.6}\nbias_ua = {:.6}\nvrefh_ua = {:.6}\nvrefh_code = {}\nrebuilt_ua = {:.6}\nrebuilt_code = {}\nwindow_pct = {:.4}\nwindow_code = {}\ncode_error = {}\nleak_na = {:.4}\nfit_current_pct = {:.3e}\n",
            (s.measured.value + self.bias) * 1e6,
            self.bias * 1e6,
            s.measured.value * 1e6,
            s.measured.code,
            s.rebuilt.value * 1e6,
            s.rebuilt.code,
            100.0 * s.worst.value.abs(),
            s.worst.code,
            self.code_error,
            self.leak * 1e9,
            100.0 * self.fit_current
        ) + &scale_lines(&self.wire_scales)
    }
}

/// First code of the supply window, from the fit sweep.
pub fn window_start(path: &std::path::Path, codes: &Codes, wires: &Wires) -> Result<usize> {
    let (fitted, _) = fit_file(path, codes, wires)?;
    let all = currents(&fitted)?;
    Ok(window(peak(&all)?.code, all.len())?[0])
}

/// ibias's supply current over the window, which must not move with the
/// DAC's code: the largest, drawn from the source, and within 0.1 % of the least.
pub fn bias_current(column: &[f64]) -> Result<f64> {
    ensure!(!column.is_empty(), "no bias current");
    let drawn: Vec<f64> = column.iter().map(|i| -i).collect();
    ensure!(drawn.iter().all(|i| i.is_finite() && *i > 0.0), "the bias block draws no current: {:?}", &drawn[..drawn.len().min(4)]);
    let (least, most) = drawn.iter().fold((f64::INFINITY, 0.0_f64), |(l, m), &i| (l.min(i), m.max(i)));
    ensure!(most <= least * 1.001, "the bias current moves with the code, {least:e} to {most:e} A");
    Ok(most)
}

/// The supply post on a run folder.
pub fn supply_run(run: &std::path::Path, codes: &Codes, wires: &Wires) -> Result<SupplyReport> {
    let (fitted, points) = fit_file(&run.join(SWEEP_FILE), codes, wires)?;
    ensure!(points.len() == codes.fit.len(), "the supply sweep holds {} codes, not the {} fit codes", points.len(), codes.fit.len());
    let all = currents(&fitted)?;
    let path = run.join(WINDOW_FILE);
    let table = read_table(&path)?;
    let total = all.len();
    let scale = table.column(SCALE)?;
    let (code, enc, current, bias) = (table.column(CODE)?, table.column(ENC)?, table.column(IREFH)?, table.column(IBIAS)?);
    let mut window_points = Vec::new();
    let mut error: f64 = 0.0;
    for r in 0..scale.len() {
        let want = direct_code(total)(scale[r]).with_context(|| format!("in {}", path.display()))?;
        ensure!((code[r] - want as f64).abs() < 1e-6, "{}: index {} drove the code {}, not {want}", path.display(), scale[r], code[r]);
        error = error.max(code_miss(want, enc[r]).with_context(|| format!("in {}", path.display()))?);
        window_points.push((want, -current[r]));
    }
    let supply = supply(&all, &window_points)?;
    let bias = bias_current(&bias).with_context(|| format!("in {}", path.display()))?;
    Ok(SupplyReport { supply, bias, code_error: error.max(code_error(&points)?), leak: all[0], fit_current: fitted.current_residual, wire_scales: wire_scales(&fitted) })
}

/// The rebuild of a run against a full sweep of the same netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Against {
    /// Largest |VOUT difference| in LSB of the full sweep, at its code.
    pub worst: Extreme,
    pub rebuilt: (Extreme, Extreme),
    pub full: (Extreme, Extreme),
}

impl Against {
    pub fn dnl_gap(&self) -> f64 {
        (self.rebuilt.0.value.abs() - self.full.0.value.abs()).abs()
    }

    pub fn inl_gap(&self) -> f64 {
        (self.rebuilt.1.value.abs() - self.full.1.value.abs()).abs()
    }
}

/// Every code of the rebuild against the full sweep, and the worst DNL and
/// INL of each, all within `CHECK_LSB`.
pub fn against(rebuilt: &[f64], full: &[f64]) -> Result<Against> {
    let agreement = crate::compare::curve_agreement(rebuilt, full)?;
    let worst = Extreme { code: agreement.code, value: agreement.tool - agreement.ngspice };
    let ours = Linearity::of(rebuilt, Line::Endpoint)?;
    let theirs = Linearity::of(full, Line::Endpoint)?;
    let result = Against { worst, rebuilt: (ours.worst_dnl(), ours.worst_inl()), full: (theirs.worst_dnl(), theirs.worst_inl()) };
    ensure!(
        worst.value.abs() <= CHECK_LSB,
        "code {:#05x} is {:+.4} LSB from the full sweep, over {CHECK_LSB} LSB",
        worst.code,
        worst.value
    );
    ensure!(result.dnl_gap() <= CHECK_LSB, "worst |DNL| {:.4} LSB rebuilt against {:.4} LSB swept", result.rebuilt.0.value.abs(), result.full.0.value.abs());
    ensure!(result.inl_gap() <= CHECK_LSB, "worst |INL| {:.4} LSB rebuilt against {:.4} LSB swept", result.rebuilt.1.value.abs(), result.full.1.value.abs());
    Ok(result)
}
