//! SPICE subcircuits of the cells, with devices named as Magic extracts them.

use crate::dac::{self, Dac};
use crate::decoder::{Decoder, Kind};
use crate::design::Design;
use crate::layout::geom::from_um;
use crate::layout::switch::split;
use crate::ladder::{Drive, Ladder, Leg, Mode};
use anyhow::{bail, ensure, Result};
use std::fmt::Write;

pub const UNIT: &str = "unit_res";
pub const SWITCH: &str = "leg_switch";
pub const LEG: &str = "leg";
pub const DECODER: &str = "decoder";
pub const DAC: &str = "dac12";

pub const UNIT_PORTS: [&str; 3] = ["A", "B", "VSS"];
pub const SWITCH_PORTS: [&str; 6] = ["D", "VREFH", "VREFL", "OUT", "VDD", "VSS"];
pub const LEG_PORTS: [&str; 6] = ["D", "VREFH", "VREFL", "TOP", "VDD", "VSS"];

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
    // equal fingers as one kit device: m multiplies the device, and the kit's
    // mult narrows its mismatch to that of the fingers together
    let fingered = |s: &mut String, name: &str, pins: &str, model: &str, width: f64| -> Result<()> {
        let groups = finger_groups(width);
        for (k, (finger, count)) in groups.iter().enumerate() {
            let device = finger_device(name, groups.len(), k);
            let multiple = if *count == 1 { String::new() } else { format!(" m={count} mult={count}") };
            writeln!(s, "{device} {pins} {model} w={} l={}{multiple}", number(*finger), number(sw.l_um))?;
        }
        Ok(())
    };
    writeln!(s, "* VREFH gate, on for D high")?;
    fingered(&mut s, "XMN3", "OUT DP VREFH VSS", nfet, sw.vrefh_nfet_w_um)?;
    fingered(&mut s, "XMP3", "OUT DN VREFH VDD", pfet, sw.vrefh_pfet_w_um)?;
    writeln!(s, "* VREFL gate, on for D low")?;
    fingered(&mut s, "XMN4", "OUT DN VREFL VSS", nfet, sw.vrefl_nfet_w_um)?;
    fingered(&mut s, "XMP4", "OUT DP VREFL VDD", pfet, sw.vrefl_pfet_w_um)?;
    writeln!(s, ".ends {SWITCH}")?;
    Ok(s)
}

/// The tiler's fingers of a switch device, as (width in um, count), widest first.
pub fn finger_groups(width_um: f64) -> Vec<(f64, usize)> {
    let mut groups: Vec<(f64, usize)> = Vec::new();
    for finger in split(from_um(width_um)) {
        let width = finger as f64 / 1000.0;
        match groups.last_mut() {
            Some((w, count)) if *w == width => *count += 1,
            _ => groups.push((width, 1)),
        }
    }
    groups
}

/// Instance name of group `index` of a device drawn as `groups` finger groups.
pub fn finger_device(name: &str, groups: usize, index: usize) -> String {
    if groups == 1 { name.to_string() } else { format!("{name}_{}", index + 1) }
}

/// Two units from TOP down to the switch, which holds OUT at VREFH or VREFL.
pub fn leg(design: &Design, source: &str) -> Result<String> {
    design.check()?;
    let mut s = String::new();
    writeln!(s, "* {LEG}, written by delrung netlist from {source}")?;
    writeln!(s, ".subckt {LEG} {}", LEG_PORTS.join(" "))?;
    writeln!(s, "XU1 TOP MID VSS {UNIT}")?;
    writeln!(s, "XU2 MID OUT VSS {UNIT}")?;
    writeln!(s, "XS D VREFH VREFL OUT VDD VSS {SWITCH}")?;
    writeln!(s, ".ends {LEG}")?;
    Ok(s)
}

/// Ports of dac12, the code bus from its MSB down.
pub fn dac_ports() -> Vec<String> {
    let mut ports: Vec<String> = (0..crate::design::BITS).rev().map(dac::code_bit).collect();
    ports.extend(["VREFH", "VREFL", "VOUT", "VDD", "VSS"].map(String::from));
    ports
}

/// The decoder's three gates, each device at the design's decoder size.
pub fn gates(design: &Design) -> Result<String> {
    let kit = design.kit()?;
    let (n, p) = (kit.nfet(), kit.pfet());
    let g = &design.decoder;
    let (wn, wp, l) = (number(g.nfet_w_um), number(g.pfet_w_um), number(g.l_um));
    let mut s = String::new();
    writeln!(s, ".subckt {} A Y VDD VSS", Kind::Inv.cell())?;
    writeln!(s, "XMN Y A VSS VSS {n} w={wn} l={l}")?;
    writeln!(s, "XMP Y A VDD VDD {p} w={wp} l={l}")?;
    writeln!(s, ".ends {}", Kind::Inv.cell())?;
    writeln!(s, ".subckt {} A B Y VDD VSS", Kind::Nand2.cell())?;
    writeln!(s, "XMNA Y A X VSS {n} w={wn} l={l}")?;
    writeln!(s, "XMNB X B VSS VSS {n} w={wn} l={l}")?;
    writeln!(s, "XMPA Y A VDD VDD {p} w={wp} l={l}")?;
    writeln!(s, "XMPB Y B VDD VDD {p} w={wp} l={l}")?;
    writeln!(s, ".ends {}", Kind::Nand2.cell())?;
    writeln!(s, ".subckt {} A B Y VDD VSS", Kind::Nor2.cell())?;
    writeln!(s, "XMNA Y A VSS VSS {n} w={wn} l={l}")?;
    writeln!(s, "XMNB Y B VSS VSS {n} w={wn} l={l}")?;
    writeln!(s, "XMPA X A VDD VDD {p} w={wp} l={l}")?;
    writeln!(s, "XMPB Y B X VDD {p} w={wp} l={l}")?;
    writeln!(s, ".ends {}", Kind::Nor2.cell())?;
    Ok(s)
}

/// The thermometer decoder of `bits` inputs, A0 (LSB) up, and outputs T1 up.
pub fn decoder(decoder: &Decoder) -> Result<String> {
    let mut ports = decoder.inputs();
    ports.extend(decoder.outputs());
    let mut s = String::new();
    writeln!(s, ".subckt {DECODER} {} VDD VSS", ports.join(" "))?;
    for (index, gate) in decoder.gates.iter().enumerate() {
        writeln!(s, "XG{} {} {} VDD VSS {}", index + 1, gate.inputs.join(" "), gate.output, gate.kind.cell())?;
    }
    writeln!(s, ".ends {DECODER}")?;
    Ok(s)
}

/// The top cell: every unit, a leg switch for every leg, and the decoder. Units
/// of the design's length are unit_res cells; any other is written out as its
/// own segments.
pub fn dac12(design: &Design, source: &str) -> Result<String> {
    dac12_of(design, &Dac::of(design)?, source)
}

/// The top cell of a given unit list.
pub fn dac12_of(design: &Design, dac: &Dac, source: &str) -> Result<String> {
    let kit = design.kit()?;
    let logic = Decoder::new(dac.msb)?;
    let mut s = String::new();
    writeln!(s, "* {DAC} {}+{}, written by delrung netlist from {source}", dac.msb, dac.lsb)?;
    s.push_str(&gates(design)?);
    s.push_str(&decoder(&logic)?);
    writeln!(s, ".subckt {DAC} {}", dac_ports().join(" "))?;

    writeln!(s, "* units")?;
    let device = kit.res_high_po(design.unit.width_um);
    for u in &dac.units {
        if u.segment_length_um == design.unit.segment_length_um {
            writeln!(s, "XU{} {} {} VSS {UNIT}", u.name, u.a, u.b)?;
            continue;
        }
        let length = number(kit.res_extracted_length_um(u.segment_length_um));
        for i in 1..=design.unit.segments {
            let a = if i == 1 { u.a.clone() } else { format!("u{}_{}", u.name.to_lowercase(), i - 1) };
            let b = if i == design.unit.segments { u.b.clone() } else { format!("u{}_{i}", u.name.to_lowercase()) };
            writeln!(s, "XU{}_{i} {a} {b} VSS {device} l={length}", u.name)?;
        }
    }

    writeln!(s, "* leg switches")?;
    for sw in &dac.switches {
        writeln!(s, "X{} {} VREFH VREFL {} VDD VSS {SWITCH}", sw.name, sw.d, sw.out)?;
    }

    writeln!(s, "* decoder of D[11:{}]", dac.lsb)?;
    let inputs: Vec<String> = (dac.lsb..crate::design::BITS).map(dac::code_bit).collect();
    let outputs: Vec<String> = (1..1usize << dac.msb).map(dac::step).collect();
    writeln!(s, "XDEC {} {} VDD VSS {DECODER}", inputs.join(" "), outputs.join(" "))?;
    writeln!(s, ".ends {DAC}")?;
    Ok(s)
}

/// Every cell's name and netlist.
/// Every cell, the DAC's and ibias.
pub fn all(design: &Design, source: &str) -> Result<Vec<(&'static str, String)>> {
    Ok(vec![
        (UNIT, unit(design, source)?),
        (SWITCH, switch(design, source)?),
        (LEG, leg(design, source)?),
        (DAC, dac12(design, source)?),
        (crate::bias::CELL, crate::bias::netlist(design.bias()?, design.kit()?, source)?),
    ])
}

/// A value with every digit that makes it round-trip.
fn exact(value: f64) -> String {
    format!("{value:e}")
}

/// Resistor-only deck of a voltage-mode ladder, swept over every code in one
/// .dc analysis, that writes the output curve to `curve_file` in its run folder.
///
/// Each unit is its own resistor. Each leg switch is a B-source that holds its
/// far end at VREFH or VREFL behind that state's resistance, taken from the
/// current through a zero-volt sense source, so an ideal switch (0 ohm) needs
/// no special case. The run exits with status 1 and a "ladder check: FAIL" line
/// when the sweep is short or the decoded legs do not add back up to the swept
/// code, and prints "ladder check: pass" only after it has written the curve.
pub fn ladder_deck(ladder: &Ladder, drive: Drive, curve_file: &str) -> Result<String> {
    ensure!(ladder.mode == Mode::Voltage, "the ladder deck is written for voltage mode only");
    ensure!(
        !curve_file.is_empty() && curve_file.chars().all(|c| c.is_ascii_graphic() && c != ';'),
        "curve file name '{curve_file}' is not one word"
    );
    ensure!(
        drive.high.is_finite() && drive.low.is_finite() && drive.high != drive.low,
        "VREFH {} V and VREFL {} V must be finite and differ",
        drive.high,
        drive.low
    );
    if let Some(bad) = ladder.units().into_iter().find(|r| !(r.is_finite() && *r > 0.0)) {
        bail!("unit resistance {bad} ohm is not positive");
    }
    let legs = ladder.thermometer.iter().chain(&ladder.bits).chain(std::iter::once(&ladder.termination));
    for leg in legs {
        for state in [leg.switch.high, leg.switch.low] {
            ensure!(state.is_finite() && state >= 0.0, "switch resistance {state} ohm is negative or not finite");
        }
    }

    let n = ladder.lsb as usize;
    let codes = ladder.codes();
    let mut s = String::new();
    writeln!(s, "delrung ladder {}+{}, voltage mode, resistor-only model check", ladder.msb, ladder.lsb)?;
    writeln!(s, "* written by delrung from the ladder model, {} units, ideal switches of two resistances", ladder.unit_count())?;
    writeln!(s)?;
    writeln!(s, "VREFH vrefh 0 {}", exact(drive.high))?;
    writeln!(s, "VREFL vrefl 0 {}", exact(drive.low))?;
    writeln!(s, "VCODE code 0 0")?;

    // ngspice 45 reads some integer literals one ulp high, so every threshold
    // sits halfway between codes (review R7)
    writeln!(s)?;
    writeln!(s, "* decoder")?;
    for bit in 0..n {
        writeln!(
            s,
            "BD{bit} d{bit} 0 V = (floor((v(code) + 0.5) / {}) - 2 * floor((v(code) + 0.5) / {})) > 0.5 ? 1 : 0",
            1u64 << bit,
            1u64 << (bit + 1)
        )?;
    }
    for k in 1..=ladder.thermometer.len() {
        writeln!(s, "BT{k} t{k} 0 V = v(code) > {}.5 ? 1 : 0", (k << n) - 1)?;
    }
    let mut sum: Vec<String> = (0..n).map(|bit| format!("{} * v(d{bit})", 1u64 << bit)).collect();
    sum.extend((1..=ladder.thermometer.len()).map(|k| format!("{} * v(t{k})", 1u64 << n)));
    writeln!(s, "BENC enc 0 V = {}", sum.join(" + "))?;

    writeln!(s)?;
    writeln!(s, "* thermometer legs")?;
    for (index, l) in ladder.thermometer.iter().enumerate() {
        let k = index + 1;
        switched_leg(&mut s, &format!("t{k}"), "out", l, Some(&format!("t{k}")))?;
    }
    writeln!(s)?;
    writeln!(s, "* R-2R ladder")?;
    for (bit, l) in ladder.bits.iter().enumerate() {
        switched_leg(&mut s, &format!("b{bit}"), &format!("n{bit}"), l, Some(&format!("d{bit}")))?;
    }
    for (i, &rung) in ladder.rungs.iter().enumerate() {
        let next = if i + 1 < n { format!("n{}", i + 1) } else { "out".to_string() };
        writeln!(s, "RR{i} n{i} {next} {}", exact(rung))?;
    }
    switched_leg(&mut s, "term", "n0", &ladder.termination, None)?;

    writeln!(s)?;
    writeln!(s, ".control")?;
    writeln!(s, "dc VCODE 0 {} 1", codes - 1)?;
    writeln!(s, "let rows = length(v(code))")?;
    writeln!(s, "let mismatch = vecmax(abs(v(enc) - v(code)))")?;
    writeln!(s, "if rows = {codes}")?;
    writeln!(s, "  if mismatch < 0.25")?;
    writeln!(s, "    set numdgt = 16")?;
    writeln!(s, "    set wr_singlescale")?;
    writeln!(s, "    wrdata {curve_file} v(out)")?;
    writeln!(s, "    echo \"ladder check: pass, {codes} codes\"")?;
    writeln!(s, "    quit 0")?;
    writeln!(s, "  end")?;
    writeln!(s, "  echo \"ladder check: FAIL, decoded legs miss the code by $&mismatch\"")?;
    writeln!(s, "  quit 1")?;
    writeln!(s, "end")?;
    writeln!(s, "echo \"ladder check: FAIL, the sweep did not give {codes} codes\"")?;
    writeln!(s, "quit 1")?;
    writeln!(s, ".endc")?;
    writeln!(s, ".end")?;
    Ok(s)
}

/// Two units from `top` and the switch; `state` names the decoder node, or
/// None for a leg held in the low state.
fn switched_leg(s: &mut String, name: &str, top: &str, leg: &Leg, state: Option<&str>) -> Result<()> {
    writeln!(s, "RU{name}a {top} {name}_m {}", exact(leg.units[0]))?;
    writeln!(s, "RU{name}b {name}_m {name}_s {}", exact(leg.units[1]))?;
    writeln!(s, "VS{name} {name}_s {name}_x 0")?;
    let (high, low) = (exact(leg.switch.high), exact(leg.switch.low));
    match state {
        Some(state) => writeln!(
            s,
            "BS{name} {name}_x 0 V = v({state}) > 0.5 ? v(vrefh) + {high} * i(VS{name}) : v(vrefl) + {low} * i(VS{name})"
        )?,
        None => writeln!(s, "BS{name} {name}_x 0 V = v(vrefl) + {low} * i(VS{name})")?,
    }
    Ok(())
}
