//! SPICE subcircuits of the cells, with devices named as Magic extracts them.

use crate::design::Design;
use anyhow::Result;
use std::fmt::Write;

pub const UNIT: &str = "unit_res";
pub const SWITCH: &str = "leg_switch";

pub const UNIT_PORTS: [&str; 3] = ["A", "B", "VSS"];
pub const SWITCH_PORTS: [&str; 6] = ["D", "VREFH", "VREFL", "OUT", "VDD", "VSS"];

/// A number as SPICE reads it, without trailing zeros.
pub fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn unit(design: &Design, source: &str) -> Result<String> {
    let kit = design.kit()?;
    let unit = &design.unit;
    let device = kit.res_high_po(unit.width_um);
    let length = kit.res_extracted_length_um(unit.segment_length_um);
    let mut s = String::new();
    writeln!(s, "* {UNIT}, written by delrung netlist from {source}")?;
    writeln!(s, ".subckt {UNIT} {}", UNIT_PORTS.join(" "))?;
    for i in 1..=unit.segments {
        let a = if i == 1 { "A".to_string() } else { format!("n{}", i - 1) };
        let b = if i == unit.segments { "B".to_string() } else { format!("n{i}") };
        writeln!(s, "XR{i} {a} {b} VSS {device} l={}", number(length))?;
    }
    writeln!(s, ".ends {UNIT}")?;
    Ok(s)
}

pub fn switch(design: &Design, source: &str) -> Result<String> {
    let kit = design.kit()?;
    let (nfet, pfet) = (kit.nfet(), kit.pfet());
    let sw = &design.switch;
    let drv = &design.driver;
    let mut s = String::new();
    writeln!(s, "* {SWITCH}, written by delrung netlist from {source}")?;
    writeln!(s, ".subckt {SWITCH} {}", SWITCH_PORTS.join(" "))?;
    writeln!(s, "* inverter pair")?;
    writeln!(s, "XMN1 DN D VSS VSS {nfet} w={} l={}", number(drv.nfet_w_um), number(drv.l_um))?;
    writeln!(s, "XMP1 DN D VDD VDD {pfet} w={} l={}", number(drv.pfet_w_um), number(drv.l_um))?;
    writeln!(s, "XMN2 DP DN VSS VSS {nfet} w={} l={}", number(drv.nfet_w_um), number(drv.l_um))?;
    writeln!(s, "XMP2 DP DN VDD VDD {pfet} w={} l={}", number(drv.pfet_w_um), number(drv.l_um))?;
    writeln!(s, "* VREFH gate, on for D high")?;
    writeln!(s, "XMN3 OUT DP VREFH VSS {nfet} w={} l={}", number(sw.nfet_w_um), number(sw.l_um))?;
    writeln!(s, "XMP3 OUT DN VREFH VDD {pfet} w={} l={}", number(sw.pfet_w_um), number(sw.l_um))?;
    writeln!(s, "* VREFL gate, on for D low")?;
    writeln!(s, "XMN4 OUT DN VREFL VSS {nfet} w={} l={}", number(sw.nfet_w_um), number(sw.l_um))?;
    writeln!(s, "XMP4 OUT DP VREFL VDD {pfet} w={} l={}", number(sw.pfet_w_um), number(sw.l_um))?;
    writeln!(s, ".ends {SWITCH}")?;
    Ok(s)
}

/// Every cell's name and netlist.
pub fn all(design: &Design, source: &str) -> Result<Vec<(&'static str, String)>> {
    Ok(vec![(UNIT, unit(design, source)?), (SWITCH, switch(design, source)?)])
}
