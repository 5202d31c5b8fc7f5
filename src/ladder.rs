//! The segmented network: 2^M - 1 thermometer legs and an N-bit R-2R ladder,
//! built from unit resistors, with the exact solve of every code.
//!
//! In voltage mode (dac12) each leg ends in a switch to VREFH or VREFL and the
//! output node is left open. In current mode (the nonlinearity paper's DAC) the
//! top node is driven from the reference, every leg ends in a switch to one of
//! two current outputs held at the same potential, and the output is the current
//! into the high-state line.
//!
//! A leg's switch has its own resistance in each state, so the network changes
//! with the code and one factorisation does not serve every code. The solve
//! therefore rebuilds each code's network. It is still cheap, because the ladder
//! is tridiagonal and the thermometer legs only meet at the output.

use crate::rails::{At, Wire, Wires};
use anyhow::{bail, ensure, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    Voltage,
    Current,
}

/// Resistance of a leg switch in each state, in ohms.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Switch {
    pub high: f64,
    pub low: f64,
}

impl Switch {
    pub const IDEAL: Switch = Switch { high: 0.0, low: 0.0 };

    pub fn equal(ohm: f64) -> Switch {
        Switch { high: ohm, low: ohm }
    }
}

/// Current into a leg's switch node from anything but the leg and its
/// closed gate, in each state, in amperes: the off gate's leakage (review E1).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Leak {
    pub high: f64,
    pub low: f64,
}

impl Leak {
    pub const NONE: Leak = Leak { high: 0.0, low: 0.0 };
}

/// Two units in series and a switch.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Leg {
    pub units: [f64; 2],
    pub switch: Switch,
    /// Voltage mode only; the current mode leaves it out.
    pub leak: Leak,
}

impl Leg {
    pub fn resistance(&self, high: bool) -> f64 {
        self.units[0] + self.units[1] + self.switch_ohm(high)
    }

    fn switch_ohm(&self, high: bool) -> f64 {
        if high { self.switch.high } else { self.switch.low }
    }

    fn leak_amp(&self, high: bool) -> f64 {
        if high { self.leak.high } else { self.leak.low }
    }

    fn conductance(&self, high: bool) -> f64 {
        1.0 / self.resistance(high)
    }

    /// Thevenin source of the leg seen from its top node: the switch node
    /// sits at `level + R_switch * (I + leak)`, so the leg is its resistance
    /// to `level + R_switch * leak`.
    fn source(&self, high: bool, level: f64) -> f64 {
        level + self.switch_ohm(high) * self.leak_amp(high)
    }
}

/// Reference levels. In voltage mode these are VREFH and VREFL. In current
/// mode `high` drives the top node and `low` is the potential of both current
/// outputs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drive {
    pub high: f64,
    pub low: f64,
}

impl Drive {
    pub const UNIT: Drive = Drive { high: 1.0, low: 0.0 };
}

/// One code's node voltages, output and reference current.
#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    /// Ladder nodes n0 to n(N-1).
    pub nodes: Vec<f64>,
    /// VOUT in voltage mode, the current into the high-state line in current mode.
    pub output: f64,
    /// Current drawn from `Drive::high`.
    pub reference_current: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Ladder {
    pub msb: u32,
    pub lsb: u32,
    pub mode: Mode,
    /// Leg k (from 1) is high when the upper code is k or more; stored at k - 1.
    pub thermometer: Vec<Leg>,
    /// Bit i hangs from ladder node i.
    pub bits: Vec<Leg>,
    /// Rung i joins node i to node i + 1; the last rung joins n(N-1) to the output.
    pub rungs: Vec<f64>,
    /// From n0, always in the low state.
    pub termination: Leg,
    /// The shared rails and bus, voltage mode only; none in the plain
    /// network, where the solve is tridiagonal.
    pub wires: Wires,
}

pub const MAX_BITS: u32 = 16;

impl Ladder {
    /// Every unit at `unit` ohms and every switch alike.
    pub fn nominal(msb: u32, lsb: u32, unit: f64, switch: Switch, mode: Mode) -> Result<Ladder> {
        ensure!(lsb >= 1, "the R-2R ladder needs at least one bit, got {lsb}");
        ensure!(msb + lsb <= MAX_BITS, "{msb}+{lsb} is over {MAX_BITS} bits");
        ensure!(unit.is_finite() && unit > 0.0, "unit resistance {unit} ohm is not positive");
        ensure!(
            switch.high.is_finite() && switch.low.is_finite() && switch.high >= 0.0 && switch.low >= 0.0,
            "switch resistances {} and {} ohm must be finite and not negative",
            switch.high,
            switch.low
        );
        let leg = Leg { units: [unit; 2], switch, leak: Leak::NONE };
        Ok(Ladder {
            msb,
            lsb,
            mode,
            thermometer: vec![leg; (1usize << msb) - 1],
            bits: vec![leg; lsb as usize],
            rungs: vec![unit; lsb as usize],
            termination: leg,
            wires: Wires::NONE,
        })
    }

    pub fn codes(&self) -> usize {
        1 << (self.msb + self.lsb)
    }

    fn ladder_codes(&self) -> usize {
        1 << self.lsb
    }

    pub fn unit_count(&self) -> usize {
        2 * self.thermometer.len() + 3 * self.bits.len() + 2
    }

    /// Every unit in a fixed order: thermometer legs, bit legs, rungs, termination.
    pub fn units(&self) -> Vec<f64> {
        let mut all = Vec::with_capacity(self.unit_count());
        for leg in self.thermometer.iter().chain(&self.bits) {
            all.extend(leg.units);
        }
        all.extend(&self.rungs);
        all.extend(self.termination.units);
        all
    }

    pub fn set_units(&mut self, values: &[f64]) -> Result<()> {
        ensure!(
            values.len() == self.unit_count(),
            "{} unit values for a ladder of {} units",
            values.len(),
            self.unit_count()
        );
        if let Some(bad) = values.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
            bail!("unit resistance {bad} ohm is not positive");
        }
        let mut next = values.iter().copied();
        let mut take = || next.next().unwrap();
        for leg in self.thermometer.iter_mut().chain(self.bits.iter_mut()) {
            leg.units = [take(), take()];
        }
        for rung in self.rungs.iter_mut() {
            *rung = take();
        }
        self.termination.units = [take(), take()];
        Ok(())
    }

    /// Every switched leg: thermometer legs, bit legs, termination.
    pub fn legs_mut(&mut self) -> impl Iterator<Item = &mut Leg> {
        self.thermometer.iter_mut().chain(self.bits.iter_mut()).chain(std::iter::once(&mut self.termination))
    }

    /// True when no leg's resistance depends on its state.
    pub fn states_equal(&self) -> bool {
        self.thermometer.iter().chain(&self.bits).all(|leg| leg.switch.high == leg.switch.low)
    }

    /// A leg's source in the solve: with its leakage in voltage mode.
    fn source(&self, leg: &Leg, high: bool, level: f64) -> f64 {
        match self.mode {
            Mode::Voltage => leg.source(high, level),
            Mode::Current => level,
        }
    }

    fn upper(&self, code: usize) -> usize {
        code >> self.lsb
    }

    fn bit(&self, code: usize, bit: usize) -> bool {
        (code >> bit) & 1 == 1
    }

    fn check_code(&self, code: usize) -> Result<()> {
        ensure!(code < self.codes(), "code {code} is outside 0 to {}", self.codes() - 1);
        Ok(())
    }

    /// Full nodal solve of one code.
    pub fn solve(&self, code: usize, drive: Drive) -> Result<Operating> {
        self.check_code(code)?;
        if !self.wires.is_none() {
            return self.solve_wired(code, drive, &self.prepare());
        }
        let n = self.lsb as usize;
        let upper = self.upper(code);
        let level = |high: bool| match self.mode {
            Mode::Voltage if high => drive.high,
            _ => drive.low,
        };

        // tridiagonal rows: ladder nodes, and in voltage mode the output
        let size = match self.mode {
            Mode::Voltage => n + 1,
            Mode::Current => n,
        };
        let mut diag = vec![0.0; size];
        let mut off = vec![0.0; size];
        let mut rhs = vec![0.0; size];
        let g = self.termination.conductance(false);
        diag[0] += g;
        rhs[0] += g * self.source(&self.termination, false, level(false));
        for (i, leg) in self.bits.iter().enumerate() {
            let high = self.bit(code, i);
            let g = leg.conductance(high);
            diag[i] += g;
            rhs[i] += g * self.source(leg, high, level(high));
        }
        for (i, &rung) in self.rungs.iter().enumerate() {
            let g = 1.0 / rung;
            diag[i] += g;
            if i + 1 < size {
                diag[i + 1] += g;
                off[i] = -g;
            } else {
                rhs[i] += g * drive.high;
            }
        }
        if self.mode == Mode::Voltage {
            for (k, leg) in self.thermometer.iter().enumerate() {
                let high = k < upper;
                let g = leg.conductance(high);
                diag[n] += g;
                rhs[n] += g * self.source(leg, high, level(high));
            }
        }
        let volts = thomas(&diag, &off, &rhs);

        let nodes = volts[..n].to_vec();
        match self.mode {
            Mode::Voltage => {
                let output = volts[n];
                // a high leg draws its own current and its node's leakage
                // through the closed gate; a low leg's leakage is taken as
                // drawn from VREFH through its open VREFH gate
                let drawn = |leg: &Leg, high: bool, top: f64| {
                    if high {
                        (leg.source(true, drive.high) - top) * leg.conductance(true) - leg.leak.high
                    } else {
                        leg.leak.low
                    }
                };
                let mut current = drawn(&self.termination, false, nodes[0]);
                for (k, leg) in self.thermometer.iter().enumerate() {
                    current += drawn(leg, k < upper, output);
                }
                for (i, leg) in self.bits.iter().enumerate() {
                    current += drawn(leg, self.bit(code, i), nodes[i]);
                }
                Ok(Operating { nodes, output, reference_current: current })
            }
            Mode::Current => {
                let mut output = 0.0;
                let mut current = (drive.high - nodes[n - 1]) / self.rungs[n - 1];
                for (k, leg) in self.thermometer.iter().enumerate() {
                    let high = k < upper;
                    let i = (drive.high - drive.low) * leg.conductance(high);
                    current += i;
                    if high {
                        output += i;
                    }
                }
                for (i, leg) in self.bits.iter().enumerate() {
                    if self.bit(code, i) {
                        output += (nodes[i] - drive.low) * leg.conductance(true);
                    }
                }
                Ok(Operating { nodes, output, reference_current: current })
            }
        }
    }

    /// The network with shared wires, held to its legs.
    pub fn with_wires(mut self, wires: Wires) -> Result<Ladder> {
        ensure!(self.mode == Mode::Voltage || wires.is_none(), "shared wires belong to a voltage-mode network");
        wires.check(self.msb, self.lsb)?;
        self.wires = wires;
        Ok(self)
    }

    /// Solve of one code with the shared wires. Each wire enters through its
    /// transfer resistances: a tap sits at its port plus the wire's scale
    /// times the currents that every tap puts in, so the unknowns are the
    /// ladder nodes, VOUT, every leg's current and the joining unit's, and
    /// the wires' own nodes never meet the legs' conductances in one matrix.
    fn solve_wired(&self, code: usize, drive: Drive, prepared: &Prepared) -> Result<Operating> {
        ensure!(self.mode == Mode::Voltage, "shared wires belong to a voltage-mode network");
        let n = self.lsb as usize;
        let upper = self.upper(code);
        // every switched leg in prepare's order, with its state and its top (a ladder node, or the bus)
        let mut legs: Vec<(&Leg, bool, Option<usize>)> = Vec::with_capacity(self.thermometer.len() + n + 1);
        for (k, leg) in self.thermometer.iter().enumerate() {
            legs.push((leg, k < upper, None));
        }
        for (i, leg) in self.bits.iter().enumerate() {
            legs.push((leg, self.bit(code, i), Some(i)));
        }
        legs.push((&self.termination, false, Some(0)));
        let count = legs.len();
        let out = n;
        let current = |l: usize| n + 1 + l;
        let join = n + 1 + count;
        let size = join + 1;

        let Prepared { rails, bus } = prepared;
        let ports = [drive.high, drive.low];
        let slot = |high: bool| if high { 0 } else { 1 };

        let mut a = vec![vec![0.0; size]; size];
        let mut rhs = vec![0.0; size];
        // KCL at every ladder node and at the bus, whose port draws nothing
        for (l, &(_, _, top)) in legs.iter().enumerate() {
            match top {
                Some(i) => a[i][current(l)] += 1.0,
                None => a[out][current(l)] += 1.0,
            }
        }
        for i in 0..n - 1 {
            let g = 1.0 / self.rungs[i];
            a[i][i] += g;
            a[i][i + 1] -= g;
            a[i + 1][i + 1] += g;
            a[i + 1][i] -= g;
        }
        a[n - 1][join] += 1.0;
        a[out][join] -= 1.0;
        // the drop along the bus from VOUT to a tap, for the currents drawn there
        let bus_drop = |row: &mut Vec<f64>, tap: usize, g: f64| {
            if let Some((z, taps, join_tap)) = &bus {
                for (k, &t) in taps.iter().enumerate() {
                    row[current(k)] -= g * z[tap][t];
                }
                row[join] += g * z[tap][*join_tap];
            }
        };
        // every leg: g (top - tap - R L) = I, its tap raised by what the rail carries
        for (l, &(leg, high, top)) in legs.iter().enumerate() {
            let g = leg.conductance(high);
            let row = &mut a[join - count + l];
            let mut right = g * (leg.switch_ohm(high) * leg.leak_amp(high) + ports[slot(high)]);
            match top {
                Some(i) => row[i] += g,
                None => {
                    row[out] += g;
                    if let Some((_, taps, _)) = &bus {
                        bus_drop(row, taps[l], g);
                    }
                }
            }
            row[current(l)] -= 1.0;
            if let Some((z, taps)) = &rails[slot(high)] {
                for (m, &(other, other_high, _)) in legs.iter().enumerate() {
                    let r = z[taps[l]][taps[m]];
                    if other_high == high {
                        row[current(m)] -= g * r;
                        right += g * r * other.leak_amp(other_high);
                    } else {
                        right -= g * r * other.leak_amp(other_high);
                    }
                }
            }
            rhs[join - count + l] = right;
        }
        // the joining unit from the top ladder node to its bus tap
        let g = 1.0 / self.rungs[n - 1];
        let row = &mut a[join];
        row[n - 1] += g;
        row[out] -= g;
        if let Some((_, _, join_tap)) = &bus {
            // the tap sits below VOUT: the row takes the drop with its sign turned
            let mut drop = vec![0.0; size];
            bus_drop(&mut drop, *join_tap, g);
            for (x, d) in row.iter_mut().zip(drop) {
                *x -= d;
            }
        }
        row[join] -= 1.0;
        let x = crate::rails::dense_solve(a, rhs)?;

        // a high leg draws its own current and its node's leakage from its
        // VREFH tap; a low leg's leakage is taken as drawn from VREFH
        let mut drawn = 0.0;
        for (l, &(leg, high, _)) in legs.iter().enumerate() {
            drawn += if high { -(x[current(l)] + leg.leak.high) } else { leg.leak.low };
        }
        Ok(Operating { nodes: x[..n].to_vec(), output: x[out], reference_current: drawn })
    }

    /// Output of every code, exact for any switch resistances.
    ///
    /// The ladder is reduced once for each lower code, and the thermometer legs
    /// are added at the output, so a curve costs about 2^N * N + 2^(M+N) steps.
    /// With shared wires every code is a nodal solve of its own.
    pub fn transfer(&self, drive: Drive) -> Vec<f64> {
        if !self.wires.is_none() {
            let prepared = self.prepare();
            return (0..self.codes()).map(|code| self.solve_wired(code, drive, &prepared).expect("the wired network solves").output).collect();
        }
        let lower = self.ladder_codes();
        let legs = self.thermometer.len();
        let mut curve = Vec::with_capacity(self.codes());
        match self.mode {
            Mode::Voltage => {
                // Norton form of the ladder at the output for each lower code
                let ladder: Vec<(f64, f64)> = (0..lower).map(|j| self.ladder_norton(j, drive)).collect();

                // thermometer legs with the first k high
                let mut g_sum = vec![0.0; legs + 1];
                let mut i_sum = vec![0.0; legs + 1];
                for k in 0..=legs {
                    for (index, leg) in self.thermometer.iter().enumerate() {
                        let high = index < k;
                        let g = leg.conductance(high);
                        g_sum[k] += g;
                        i_sum[k] += g * leg.source(high, if high { drive.high } else { drive.low });
                    }
                }
                for k in 0..=legs {
                    for &(g, i) in &ladder {
                        curve.push((i + i_sum[k]) / (g + g_sum[k]));
                    }
                }
            }
            Mode::Current => {
                // with every thermometer leg low, only the ladder feeds the output
                let ladder: Vec<f64> = (0..lower).map(|j| self.solve(j, drive).unwrap().output).collect();
                let span = drive.high - drive.low;
                let mut thermometer = 0.0;
                for k in 0..=legs {
                    if k > 0 {
                        thermometer += span * self.thermometer[k - 1].conductance(true);
                    }
                    curve.extend(ladder.iter().map(|i| i + thermometer));
                }
            }
        }
        curve
    }

    /// Reference current of every code.
    pub fn reference_currents(&self, drive: Drive) -> Vec<f64> {
        let prepared = self.prepare();
        let solve = |code| if self.wires.is_none() { self.solve(code, drive) } else { self.solve_wired(code, drive, &prepared) };
        (0..self.codes()).map(|code| solve(code).unwrap().reference_current).collect()
    }

    /// Every wire's transfer resistances at its scale, and its taps: the
    /// rails' for every switched leg in solve order, the bus's for every
    /// thermometer leg and the joining unit.
    fn prepare(&self) -> Prepared {
        let scaled = |wire: &Wire| -> Vec<Vec<f64>> { wire.resistances().into_iter().map(|row| row.into_iter().map(|r| r * wire.scale).collect()).collect() };
        let switched: Vec<At> = (1..=self.thermometer.len())
            .map(At::Thermometer)
            .chain((0..self.bits.len()).map(At::Bit))
            .chain([At::Termination])
            .collect();
        let rail = |wire: &Option<Wire>| wire.as_ref().map(|w| (scaled(w), switched.iter().map(|&at| w.tap(at).unwrap()).collect()));
        Prepared {
            rails: [rail(&self.wires.vrefh), rail(&self.wires.vrefl)],
            bus: self.wires.vout.as_ref().map(|w| {
                let taps = (1..=self.thermometer.len()).map(|k| w.tap(At::Thermometer(k)).unwrap()).collect();
                (scaled(w), taps, w.tap(At::Join).unwrap())
            }),
        }
    }

    /// Voltage mode: the ladder seen from the output for lower code j, as a
    /// conductance and a short-circuit current.
    fn ladder_norton(&self, j: usize, drive: Drive) -> (f64, f64) {
        let level = |high: bool| if high { drive.high } else { drive.low };
        let g_term = self.termination.conductance(false);
        let mut g = g_term;
        let mut i = g_term * self.termination.source(false, drive.low);
        for (bit, leg) in self.bits.iter().enumerate() {
            if bit > 0 {
                let through = 1.0 / (1.0 / g + self.rungs[bit - 1]);
                i *= through / g;
                g = through;
            }
            let high = self.bit(j, bit);
            let g_leg = leg.conductance(high);
            g += g_leg;
            i += g_leg * leg.source(high, level(high));
        }
        let last = *self.rungs.last().unwrap();
        let through = 1.0 / (1.0 / g + last);
        (through, i * through / g)
    }

    /// Each leg's share of the output for a network that does not change with
    /// the code, factored once with every switch in the low state: thermometer
    /// legs first, then the bits. The output of a code is `drive.low` (voltage
    /// mode) or zero (current mode) plus the shares of its high legs times the
    /// span.
    ///
    /// When the two states differ this misses the bow of the true curve
    /// (review S1), so it is only a model of the superposition method and
    /// never the solve.
    pub fn superposition_shares(&self) -> Vec<f64> {
        assert!(self.wires.is_none(), "the superposition model takes no shared wires");
        let mut flat = self.clone();
        for leg in flat.legs_mut() {
            leg.switch.high = leg.switch.low;
        }
        let drive = Drive::UNIT;
        let base = flat.solve(0, drive).unwrap().output;
        let n = flat.lsb as usize;
        let mut shares = Vec::with_capacity(flat.thermometer.len() + n);
        for k in 0..flat.thermometer.len() {
            shares.push(flat.thermometer_alone(k, drive) - base);
        }
        for bit in 0..n {
            shares.push(flat.solve(1 << bit, drive).unwrap().output - base);
        }
        shares
    }

    /// Output with only thermometer leg k (from 0) high.
    fn thermometer_alone(&self, k: usize, drive: Drive) -> f64 {
        let mut single = self.clone();
        // move leg k to the first slot, which is the only one high at upper code 1
        single.thermometer.swap(0, k);
        single.solve(1 << self.lsb, drive).unwrap().output
    }

    /// Output of every code by superposing `superposition_shares`.
    pub fn superposed_transfer(&self, drive: Drive) -> Vec<f64> {
        let shares = self.superposition_shares();
        let legs = self.thermometer.len();
        let base = match self.mode {
            Mode::Voltage => drive.low,
            Mode::Current => 0.0,
        };
        let span = drive.high - drive.low;
        let lower = self.ladder_codes();
        let mut ladder = vec![0.0; lower];
        for j in 1..lower {
            let top = usize::BITS - 1 - j.leading_zeros();
            ladder[j] = ladder[j - (1 << top)] + shares[legs + top as usize];
        }
        let mut curve = Vec::with_capacity(self.codes());
        let mut thermometer = 0.0;
        for k in 0..=legs {
            if k > 0 {
                thermometer += shares[k - 1];
            }
            curve.extend(ladder.iter().map(|l| base + span * (thermometer + l)));
        }
        curve
    }
}

/// The wires of a network ready for its solves: each rail's transfer
/// resistances and every switched leg's tap, and the bus's with every
/// thermometer leg's tap and the joining unit's.
struct Prepared {
    rails: [Option<(Vec<Vec<f64>>, Vec<usize>)>; 2],
    bus: Option<(Vec<Vec<f64>>, Vec<usize>, usize)>,
}

/// Solve a symmetric tridiagonal system; `off[i]` joins rows i and i + 1.
fn thomas(diag: &[f64], off: &[f64], rhs: &[f64]) -> Vec<f64> {
    let size = diag.len();
    let mut d = diag.to_vec();
    let mut r = rhs.to_vec();
    for i in 1..size {
        let factor = off[i - 1] / d[i - 1];
        d[i] -= factor * off[i - 1];
        r[i] -= factor * r[i - 1];
    }
    let mut x = vec![0.0; size];
    x[size - 1] = r[size - 1] / d[size - 1];
    for i in (0..size - 1).rev() {
        x[i] = (r[i] - off[i] * x[i + 1]) / d[i];
    }
    x
}
