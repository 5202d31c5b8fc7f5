//! The whole DAC as unit resistors, leg switches and decoder outputs, with
//! the nets that join them. The netlister writes dac12 from this list, and the
//! array tiler is to place the same units, so a unit's length is set here only.

use crate::design::Design;
use anyhow::Result;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    /// Thermometer leg k, from 1, upper (0) or lower (1) unit.
    Thermometer { leg: usize, half: usize },
    /// Ladder bit i, from the LSB.
    Bit { bit: usize, half: usize },
    Termination { half: usize },
    /// Rung from node i to node i + 1.
    Rung { node: usize },
    /// From the top ladder node to VOUT.
    Join,
    Dummy { end: usize },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub name: String,
    pub role: Role,
    pub a: String,
    pub b: String,
    pub segment_length_um: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub name: String,
    /// The decoder output, code bit or VSS that selects the state.
    pub d: String,
    pub out: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Dac {
    pub msb: u32,
    pub lsb: u32,
    pub units: Vec<Unit>,
    pub switches: Vec<Switch>,
}

pub const VOUT: &str = "VOUT";
pub const VSS: &str = "VSS";

/// Bus port of code bit `bit`.
pub fn code_bit(bit: u32) -> String {
    format!("D[{bit}]")
}

/// Decoder output that selects thermometer leg k.
pub fn step(leg: usize) -> String {
    format!("th{leg}")
}

pub fn node(i: usize) -> String {
    format!("n{i}")
}

impl Dac {
    pub fn of(design: &Design) -> Result<Dac> {
        design.check()?;
        let (msb, lsb) = (design.split.msb, design.split.lsb);
        let length = design.unit.segment_length_um;
        let mut units = Vec::new();
        let mut switches = Vec::new();
        let mut leg = |prefix: &str, top: &str, d: String, role: &dyn Fn(usize) -> Role| {
            let middle = format!("{prefix}_m");
            let out = format!("{prefix}_s");
            let nets = [(top.to_string(), middle.clone()), (middle, out.clone())];
            for (half, (a, b)) in nets.into_iter().enumerate() {
                let name = format!("{}{}", prefix.to_uppercase(), ["A", "B"][half]);
                units.push(Unit { name, role: role(half), a, b, segment_length_um: length });
            }
            switches.push(Switch { name: format!("S{}", prefix.to_uppercase()), d, out });
        };

        for k in 1..1usize << msb {
            leg(&format!("t{k}"), VOUT, step(k), &|half| Role::Thermometer { leg: k, half });
        }
        for i in 0..lsb as usize {
            leg(&format!("b{i}"), &node(i), code_bit(i as u32), &|half| Role::Bit { bit: i, half });
        }
        leg("e", &node(0), VSS.to_string(), &|half| Role::Termination { half });

        for i in 0..lsb as usize - 1 {
            units.push(Unit { name: format!("R{i}"), role: Role::Rung { node: i }, a: node(i), b: node(i + 1), segment_length_um: length });
        }
        let top = node(lsb as usize - 1);
        units.push(Unit { name: "J".into(), role: Role::Join, a: top, b: VOUT.into(), segment_length_um: length });
        for end in 0..2 {
            units.push(Unit { name: format!("DUM{}", end + 1), role: Role::Dummy { end }, a: VSS.into(), b: VSS.into(), segment_length_um: length });
        }
        Ok(Dac { msb, lsb, units, switches })
    }

    /// Units that carry current: all but the dummies.
    pub fn active_units(&self) -> usize {
        self.units.iter().filter(|u| !matches!(u.role, Role::Dummy { .. })).count()
    }
}
