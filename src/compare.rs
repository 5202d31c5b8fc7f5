//! delrung's dac12 predictions against ngspice runs of the same schematic:
//! the nominal INL curve, one mismatch sample rebuilt from its operating
//! points, and the VREFH current at every code and its worst.

use crate::dac::{self, Dac, Role};
use crate::design::Design;
use crate::kit::{Corner, Level, Process};
use crate::ladder::{Drive, Ladder, Leg, Mode, Switch};
use crate::linearity::{Line, Linearity};
use crate::models::{Models, Poly};
use anyhow::{bail, ensure, Context, Result};
use std::collections::HashMap;
use std::fmt::Write;

/// Nominal curves: the largest INL difference allowed at any code.
pub const NOMINAL_TOLERANCE_LSB: f64 = 0.002;

/// A mismatch sample rebuilt from its operating points: the largest output
/// difference allowed at any code (review S1).
pub const SAMPLE_TOLERANCE_LSB: f64 = 0.02;

/// The op runs must reproduce the sample's own sweep at their codes to this,
/// or they drew another sample.
pub const SAME_DRAW_LSB: f64 = 0.005;

/// Worst VREFH current: relative difference allowed, also at every code as
/// a share of the bench's worst, and how close to the bench's worst the
/// bench's current at the tool's code must be when the two codes differ.
pub const CURRENT_TOLERANCE: f64 = 0.01;
pub const CURRENT_NEAR: f64 = 0.001;

/// The switch table's extracted states against the switch bench on signoff's
/// extraction: the part above the schematic may differ by this fraction.
pub const WIRING_TOLERANCE: f64 = 0.1;

/// Values of `names` from "name = value" lines, each printed exactly once.
pub fn figures(text: &str, names: &[&str]) -> Result<Vec<f64>> {
    let mut values = vec![None; names.len()];
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let Some(slot) = names.iter().position(|n| *n == name.trim()) else { continue };
        ensure!(values[slot].is_none(), "{} is printed twice", names[slot]);
        match value.trim().parse::<f64>() {
            Ok(v) if v.is_finite() => values[slot] = Some(v),
            _ => bail!("{} = '{}' is not a number", names[slot], value.trim()),
        }
    }
    names
        .iter()
        .zip(values)
        .map(|(name, value)| value.with_context(|| format!("no line '{name} = number'")))
        .collect()
}

/// Both states' resistances from the switch bench's log.
pub fn read_switch(text: &str) -> Result<Switch> {
    let values = figures(text, &["r_high_ohm", "r_low_ohm"])?;
    for (name, value) in [("r_high_ohm", values[0]), ("r_low_ohm", values[1])] {
        ensure!(value > 0.0, "{name} = {value} is not a resistance");
    }
    Ok(Switch { high: values[0], low: values[1] })
}

/// The conditions that a signoff bench ran at, from the title line that
/// ngspice echoes: "Circuit: * run at ss, 1.62 v, 125 c, res high, cap high",
/// or without the res and cap fields at their nominal level.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Conditions {
    pub process: Process,
    pub vdd: f64,
    pub temp: f64,
    pub res: Level,
    pub cap: Level,
}

pub fn bench_conditions(text: &str) -> Result<Conditions> {
    let line = text
        .lines()
        .find_map(|l| l.trim().strip_prefix("Circuit:").and_then(|rest| rest.split_once("run at ").map(|p| p.1.to_string())))
        .context("no 'Circuit: * run at' line")?;
    let fields: Vec<&str> = line.split(',').map(str::trim).collect();
    ensure!(fields.len() == 3 || fields.len() == 5, "an unreadable run line: run at {line}");
    let number = |field: &str, unit: &str| -> Result<f64> {
        let value = field.strip_suffix(unit).with_context(|| format!("'{field}' is not in {unit}"))?;
        value.trim().parse::<f64>().with_context(|| format!("'{field}' is not a number"))
    };
    let level = |field: Option<&&str>, name: &str| -> Result<Level> {
        match field {
            None => Ok(Level::Nominal),
            Some(field) => {
                let value = field.strip_prefix(name).and_then(|v| v.strip_prefix(' ')).with_context(|| format!("'{field}' is not the {name} level"))?;
                Level::named(value.trim())
            }
        }
    };
    Ok(Conditions {
        process: Process::named(fields[0])?,
        vdd: number(fields[1], " v")?,
        temp: number(fields[2], " c")?,
        res: level(fields.get(3), "res")?,
        cap: level(fields.get(4), "cap")?,
    })
}

/// A bench log must have run at `corner`: its process, supply, temperature
/// and resistor and capacitor levels.
pub fn check_conditions(text: &str, corner: &Corner) -> Result<()> {
    let ran = bench_conditions(text)?;
    let same = ran.process == corner.process
        && (ran.vdd - corner.vdd).abs() < 1e-6
        && (ran.temp - corner.temp).abs() < 1e-6
        && ran.res == corner.res
        && ran.cap == corner.cap;
    let show = |p: Process, v: f64, t: f64, r: Level, c: Level| format!("{}, {v} V, {t} C, res {}, cap {}", p.name(), r.parameter_suffix(), c.parameter_suffix());
    ensure!(
        same,
        "the log ran at {}, not at {}'s {}",
        show(ran.process, ran.vdd, ran.temp, ran.res, ran.cap),
        corner.name,
        show(corner.process, corner.vdd, corner.temp, corner.res, corner.cap)
    );
    Ok(())
}

/// One unit of the design at a corner, from the kit's model files.
pub fn unit_ohm(design: &Design, models: &Models, corner: &Corner) -> Result<f64> {
    let kit = design.kit()?;
    let length = kit.res_extracted_length_um(design.unit.segment_length_um);
    let segment = models.segment(Poly::High, design.unit.width_um, length, corner)?;
    Ok(f64::from(design.unit.segments) * segment.ohm())
}

pub fn nominal(design: &Design, unit_ohm: f64, switch: Switch) -> Result<Ladder> {
    Ladder::nominal(design.split.msb, design.split.lsb, unit_ohm, switch, Mode::Voltage)
}

/// The worst difference of two curves at one code.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Agreement {
    pub code: usize,
    pub tool: f64,
    pub ngspice: f64,
}

impl Agreement {
    pub fn difference(&self) -> f64 {
        (self.tool - self.ngspice).abs()
    }

    pub fn within(&self, tolerance: f64, what: &str) -> Result<()> {
        ensure!(
            self.difference() <= tolerance,
            "{what}: {:+.5} LSB from delrung against {:+.5} LSB from ngspice at {:#05x}, {:.5} apart, over {tolerance}",
            self.tool,
            self.ngspice,
            self.code,
            self.difference()
        );
        Ok(())
    }
}

fn worst(tool: &[f64], ngspice: &[f64]) -> Result<Agreement> {
    ensure!(tool.len() == ngspice.len(), "{} codes from delrung against {} from ngspice", tool.len(), ngspice.len());
    ensure!(!tool.is_empty(), "no codes to compare");
    let mut worst = Agreement { code: 0, tool: tool[0], ngspice: ngspice[0] };
    for (code, (&t, &n)) in tool.iter().zip(ngspice).enumerate() {
        ensure!(t.is_finite() && n.is_finite(), "code {code:#x} is {t} from delrung and {n} from ngspice");
        if (t - n).abs() > worst.difference() {
            worst = Agreement { code, tool: t, ngspice: n };
        }
    }
    Ok(worst)
}

/// INL of both curves, each against its own endpoint line, code by code.
pub fn inl_agreement(tool: &[f64], ngspice: &[f64]) -> Result<Agreement> {
    let ours = Linearity::of(tool, Line::Endpoint)?;
    let theirs = Linearity::of(ngspice, Line::Endpoint)?;
    worst(&ours.inl, &theirs.inl)
}

/// Both curves in LSB of the ngspice curve's endpoint line, code by code.
pub fn curve_agreement(tool: &[f64], ngspice: &[f64]) -> Result<Agreement> {
    let lsb = Linearity::of(ngspice, Line::Endpoint)?.lsb;
    let scale = |curve: &[f64]| curve.iter().map(|v| v / lsb).collect::<Vec<f64>>();
    worst(&scale(tool), &scale(ngspice))
}

/// Codes of the op runs: every thermometer leg low and every ladder leg
/// high, the two sides of the MSB step, and every thermometer leg high with
/// every ladder leg low. Each leg is seen in both states, and each reading
/// is kept from the code where its element carries the most current.
///
/// Four codes keep the run to seconds, because every control line of the
/// deck costs ngspice milliseconds and one code reads 124 elements. The least
/// current is then about 34 nA (ladder bit 0 low), which is enough: the op
/// runs reproduce the sample's sweep to about 1e-9 LSB.
pub fn op_codes(msb: u32, lsb: u32) -> Vec<usize> {
    let lower = (1usize << lsb) - 1;
    let top = ((1usize << msb) - 1) << lsb;
    let middle = 1usize << (msb + lsb - 1);
    vec![lower, middle - 1, middle, top]
}

/// A net of dac12 as ngspice names it in the bench, where the DAC is XDAC.
fn net(name: &str) -> String {
    match name {
        dac::VOUT | "VREFH" | "VREFL" => format!("v({})", name.to_lowercase()),
        dac::VSS => "0".into(),
        other => format!("v(xdac.{})", other.to_lowercase()),
    }
}

/// Current from a to b of a unit, through the body of its first segment. A
/// unit of the design's length is a unit_res instance, any other is written
/// out as kit segments (`netlist::dac12_of`).
fn unit_current(unit: &dac::Unit, design: &Design) -> String {
    let name = unit.name.to_lowercase();
    if unit.segment_length_um == design.unit.segment_length_um {
        format!("@r.xdac.xu{name}.xr1.x0.rbody[i]")
    } else {
        format!("@r.xdac.xu{name}_1.x0.rbody[i]")
    }
}

/// The full-sweep linearity bench's deck of one sample with its analysis replaced by
/// operating points at `codes`. The circuit lines are kept as they are, so
/// that ngspice draws the same mismatch from the same seed.
pub fn op_deck(run_deck: &str, design: &Design, dac: &Dac, codes: &[usize]) -> Result<String> {
    let start = run_deck.lines().position(|l| l.trim().eq_ignore_ascii_case(".control")).context("the deck has no .control line")?;
    ensure!(run_deck.lines().any(|l| l.trim_start().to_uppercase().starts_with("XDAC ")), "the deck has no XDAC instance");
    let mut s = String::new();
    for line in run_deck.lines().take(start) {
        writeln!(s, "{line}")?;
    }
    writeln!(s, ".control\nset numdgt=12")?;
    for &code in codes {
        writeln!(s, "alter vcode dc = {code}\nop\necho \"op {code}\"\nlet dv = v(vout)\nprint dv")?;
        for unit in dac.units.iter().filter(|u| !matches!(u.role, Role::Dummy { .. })) {
            writeln!(s, "echo \"unit {}\"", unit.name)?;
            writeln!(s, "let dv = {} - {}", net(&unit.a), net(&unit.b))?;
            writeln!(s, "let amp = {}\nprint dv amp", unit_current(unit, design))?;
        }
        for switch in &dac.switches {
            let lower = dac
                .units
                .iter()
                .find(|u| u.b == switch.out)
                .with_context(|| format!("no unit ends at switch {} output {}", switch.name, switch.out))?;
            writeln!(s, "echo \"switch {}\"", switch.name)?;
            writeln!(s, "let high = v(vrefh) - {}\nlet low = {} - v(vrefl)", net(&switch.out), net(&switch.out))?;
            writeln!(s, "let amp = -{}\nprint high low amp", unit_current(lower, design))?;
        }
    }
    writeln!(s, "echo \"ops: done\"\n.endc\n.end")?;
    Ok(s)
}

/// A resistance and the current it was taken at.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Reading {
    pub ohm: f64,
    pub amp: f64,
    pub code: usize,
}

/// What the op runs give: every unit, both states of every switch, and VOUT
/// at each code.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Measured {
    pub units: HashMap<String, Reading>,
    pub high: HashMap<String, Reading>,
    pub low: HashMap<String, Reading>,
    pub vout: Vec<(usize, f64)>,
}

/// Which leg a switch serves, from the net that selects its state.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Slot {
    Thermometer(usize),
    Bit(usize),
    Termination,
}

fn slot(dac: &Dac, switch: &crate::dac::Switch) -> Result<Slot> {
    if switch.d == dac::VSS {
        return Ok(Slot::Termination);
    }
    if let Some(k) = (1..1usize << dac.msb).find(|&k| dac::step(k) == switch.d) {
        return Ok(Slot::Thermometer(k));
    }
    if let Some(bit) = (0..dac.lsb).find(|&bit| dac::code_bit(bit) == switch.d) {
        return Ok(Slot::Bit(bit as usize));
    }
    bail!("switch {} is selected by {}, which is no leg of dac12", switch.name, switch.d)
}

/// Whether switch `name` of the DAC is high at `code`.
fn switch_high(dac: &Dac, name: &str, code: usize) -> Result<bool> {
    let switch = dac.switches.iter().find(|s| s.name == name).with_context(|| format!("switch {name} is not in dac12"))?;
    Ok(match slot(dac, switch)? {
        Slot::Thermometer(k) => code >> dac.lsb >= k,
        Slot::Bit(bit) => (code >> bit) & 1 == 1,
        Slot::Termination => false,
    })
}

fn keep(map: &mut HashMap<String, Reading>, name: &str, reading: Reading) {
    let better = map.get(name).is_none_or(|old| reading.amp.abs() > old.amp.abs());
    if better {
        map.insert(name.to_string(), reading);
    }
}

/// Read the op deck's output, keeping each element's reading at its largest current.
pub fn read_ops(text: &str, dac: &Dac) -> Result<Measured> {
    let mut measured = Measured::default();
    let mut code = None;
    let mut element: Option<(bool, String)> = None;
    let mut values: HashMap<&str, f64> = HashMap::new();
    let mut done = false;

    let finish = |element: &mut Option<(bool, String)>, values: &mut HashMap<&str, f64>, code: Option<usize>, measured: &mut Measured| -> Result<()> {
        let Some((is_unit, name)) = element.take() else { return Ok(()) };
        let code = code.context("an element before any op")?;
        let get = |values: &HashMap<&str, f64>, key: &str| values.get(key).copied().with_context(|| format!("{name} at code {code}: no {key}"));
        let amp = get(values, "amp")?;
        if is_unit {
            let dv = get(values, "dv")?;
            keep(&mut measured.units, &name, Reading { ohm: dv / amp, amp, code });
        } else {
            let high = switch_high(dac, &name, code)?;
            let dv = if high { get(values, "high")? } else { -get(values, "low")? };
            let map = if high { &mut measured.high } else { &mut measured.low };
            keep(map, &name, Reading { ohm: dv / amp, amp, code });
        }
        values.clear();
        Ok(())
    };

    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let at = || format!("line {}", number + 1);
        if let Some(rest) = line.strip_prefix("op ") {
            finish(&mut element, &mut values, code, &mut measured)?;
            code = Some(rest.trim().parse().with_context(|| format!("{}: op code '{rest}'", at()))?);
            values.clear();
        } else if let Some(name) = line.strip_prefix("unit ") {
            finish(&mut element, &mut values, code, &mut measured)?;
            element = Some((true, name.trim().to_string()));
        } else if let Some(name) = line.strip_prefix("switch ") {
            finish(&mut element, &mut values, code, &mut measured)?;
            element = Some((false, name.trim().to_string()));
        } else if line == "ops: done" {
            finish(&mut element, &mut values, code, &mut measured)?;
            done = true;
        } else if let Some((name, value)) = line.split_once(" = ") {
            let key = match name.trim() {
                "dv" => "dv",
                "amp" => "amp",
                "high" => "high",
                "low" => "low",
                _ => continue,
            };
            let value: f64 = match value.trim().parse() {
                Ok(v) if f64::is_finite(v) => v,
                _ => bail!("{}: {key} = '{}' is not a number", at(), value.trim()),
            };
            if element.is_none() && key == "dv" {
                let code = code.with_context(|| format!("{}: VOUT before any op", at()))?;
                measured.vout.push((code, value));
            } else {
                ensure!(element.is_some(), "{}: {key} outside an element", at());
                ensure!(values.insert(key, value).is_none(), "{}: {key} printed twice", at());
            }
        }
    }
    ensure!(done, "the op run did not finish (no 'ops: done' line)");
    Ok(measured)
}

/// The nodal network of the measured sample, every unit placed by its role
/// and every switch by the net that selects it.
pub fn sample_ladder(dac: &Dac, measured: &Measured) -> Result<Ladder> {
    let reading = |map: &HashMap<String, Reading>, name: &str, what: &str| -> Result<f64> {
        let r = map.get(name).with_context(|| format!("{what} {name} was not measured"))?;
        ensure!(r.ohm > 0.0 && r.amp != 0.0, "{what} {name} reads {} ohm at {} A", r.ohm, r.amp);
        Ok(r.ohm)
    };
    let mut ladder = Ladder::nominal(dac.msb, dac.lsb, 1.0, Switch::IDEAL, Mode::Voltage)?;
    let lsb = dac.lsb as usize;
    for unit in &dac.units {
        let place = match unit.role {
            Role::Thermometer { leg, half } => &mut ladder.thermometer[leg - 1].units[half],
            Role::Bit { bit, half } => &mut ladder.bits[bit].units[half],
            Role::Termination { half } => &mut ladder.termination.units[half],
            Role::Rung { node } => &mut ladder.rungs[node],
            Role::Join => &mut ladder.rungs[lsb - 1],
            Role::Dummy { .. } => continue,
        };
        *place = reading(&measured.units, &unit.name, "unit")?;
    }
    for switch in &dac.switches {
        let low = reading(&measured.low, &switch.name, "the low state of switch")?;
        let (leg, high): (&mut Leg, f64) = match slot(dac, switch)? {
            Slot::Thermometer(k) => (&mut ladder.thermometer[k - 1], reading(&measured.high, &switch.name, "the high state of switch")?),
            Slot::Bit(bit) => (&mut ladder.bits[bit], reading(&measured.high, &switch.name, "the high state of switch")?),
            Slot::Termination => (&mut ladder.termination, low),
        };
        leg.switch = Switch { high, low };
    }
    Ok(ladder)
}

/// VOUT of the op runs against the sample's own sweep, in LSB of that sweep.
pub fn same_draw(measured: &Measured, ngspice: &[f64]) -> Result<f64> {
    ensure!(!measured.vout.is_empty(), "the op runs printed no VOUT");
    let lsb = Linearity::of(ngspice, Line::Endpoint)?.lsb;
    let mut largest: f64 = 0.0;
    for &(code, vout) in &measured.vout {
        let swept = *ngspice.get(code).with_context(|| format!("code {code} is outside the sweep"))?;
        largest = largest.max((vout - swept).abs() / lsb);
    }
    ensure!(
        largest <= SAME_DRAW_LSB,
        "VOUT of the op runs is up to {largest:.4} LSB from the sample's sweep, so they drew another sample"
    );
    Ok(largest)
}

/// The full-sweep supply bench's largest VREFH current, in amperes, and its code.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Supply {
    pub amp: f64,
    pub code: usize,
}

pub fn read_supply(text: &str) -> Result<Supply> {
    let values = figures(text, &["vrefh_ua", "vrefh_code"])?;
    ensure!(values[0] > 0.0, "vrefh_ua = {} is not a current drawn from VREFH", values[0]);
    ensure!(values[1] >= 0.0 && values[1].fract() == 0.0, "vrefh_code = {} is not a code", values[1]);
    Ok(Supply { amp: values[0] * 1e-6, code: values[1] as usize })
}

/// The tool's worst current against the bench's.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CurrentAgreement {
    pub tool: Supply,
    pub bench: Supply,
    /// The bench's current at the tool's worst code.
    pub bench_at_tool_code: f64,
    /// The largest difference of the two currents at one code, and its code.
    pub largest: f64,
    pub largest_code: usize,
}

impl CurrentAgreement {
    pub fn relative(&self) -> f64 {
        (self.tool.amp - self.bench.amp).abs() / self.bench.amp
    }
}

pub fn current_agreement(tool: &[f64], bench: Supply, bench_currents: &[f64]) -> Result<CurrentAgreement> {
    ensure!(tool.len() == bench_currents.len(), "{} codes from delrung against {} from the bench", tool.len(), bench_currents.len());
    let mut code = 0;
    for (c, &amp) in tool.iter().enumerate() {
        ensure!(amp.is_finite(), "delrung's current at code {c:#x} is {amp}");
        if amp > tool[code] {
            code = c;
        }
    }
    let largest = bench_currents.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    ensure!(bench.code < bench_currents.len(), "the bench's worst code {} is outside its sweep", bench.code);
    ensure!(
        (largest - bench.amp).abs() <= 1e-6 * bench.amp && bench_currents[bench.code] == largest,
        "the bench printed {:.6} uA at {:#05x}, but its current file's largest is {:.6} uA",
        bench.amp * 1e6,
        bench.code,
        largest * 1e6
    );
    let (mut largest_code, mut largest_difference) = (0, 0.0);
    for (c, (&ours, &theirs)) in tool.iter().zip(bench_currents).enumerate() {
        if (ours - theirs).abs() > largest_difference {
            (largest_code, largest_difference) = (c, (ours - theirs).abs());
        }
    }
    let agreement = CurrentAgreement {
        tool: Supply { amp: tool[code], code },
        bench,
        bench_at_tool_code: bench_currents[code],
        largest: largest_difference,
        largest_code,
    };
    ensure!(
        agreement.relative() <= CURRENT_TOLERANCE,
        "worst VREFH current {:.4} uA from delrung against {:.4} uA from the bench, {:.2} % apart, over {} %",
        agreement.tool.amp * 1e6,
        bench.amp * 1e6,
        100.0 * agreement.relative(),
        100.0 * CURRENT_TOLERANCE
    );
    ensure!(
        largest_difference <= CURRENT_TOLERANCE * bench.amp,
        "VREFH current {:.4} uA from delrung against {:.4} uA from the bench at {largest_code:#05x}, {:.2} % of the bench's worst apart, over {} %",
        tool[largest_code] * 1e6,
        bench_currents[largest_code] * 1e6,
        100.0 * largest_difference / bench.amp,
        100.0 * CURRENT_TOLERANCE
    );
    ensure!(
        code == bench.code || agreement.bench_at_tool_code >= (1.0 - CURRENT_NEAR) * bench.amp,
        "delrung's worst code {code:#05x} draws {:.4} uA in the bench, more than {} % under the bench's worst {:.4} uA at {:#05x}",
        agreement.bench_at_tool_code * 1e6,
        100.0 * CURRENT_NEAR,
        bench.amp * 1e6,
        bench.code
    );
    Ok(agreement)
}

/// The drive of a corner: VREFH at VDD and VREFL at 0 V.
pub fn drive(corner: &Corner) -> Drive {
    Drive { high: corner.vdd, low: 0.0 }
}

/// Each state's part above the schematic, in the table and in the bench.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Wiring {
    pub table: [f64; 2],
    pub bench: [f64; 2],
}

impl Wiring {
    /// The larger difference of the two parts, as a fraction of the bench's.
    pub fn worst(&self) -> f64 {
        (0..2).map(|k| (self.table[k] - self.bench[k]).abs() / self.bench[k].abs()).fold(0.0, f64::max)
    }
}

/// The wiring part of both states of the table's extracted cell against that
/// of the switch bench on signoff's extraction, each above the schematic.
pub fn wiring_agreement(table: Switch, bench: Switch, schematic: Switch) -> Result<Wiring> {
    let part = |s: Switch| [s.high - schematic.high, s.low - schematic.low];
    let wiring = Wiring { table: part(table), bench: part(bench) };
    for (k, state) in ["high", "low"].iter().enumerate() {
        ensure!(
            wiring.bench[k] > 0.0,
            "the bench's {state} state is {:.2} ohm, not above the schematic's {:.2} ohm",
            [bench.high, bench.low][k],
            [schematic.high, schematic.low][k]
        );
        let off = (wiring.table[k] - wiring.bench[k]).abs();
        ensure!(
            off <= WIRING_TOLERANCE * wiring.bench[k],
            "the table's {state} state has {:.2} ohm of wiring against the bench's {:.2} ohm, {:.1} % apart (tolerance {} %)",
            wiring.table[k],
            wiring.bench[k],
            100.0 * off / wiring.bench[k],
            100.0 * WIRING_TOLERANCE
        );
    }
    Ok(wiring)
}
