//! The design point: cell parameters read from design/*.toml.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

use crate::bias::Bias;
use crate::kit::Kit;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub split: Split,
    pub unit: Unit,
    pub switch: Switch,
    pub driver: Driver,
    pub decoder: Decoder,
    /// The bias block; a design file for the DAC's cells alone may leave it out.
    pub bias: Option<Bias>,
}

/// Thermometer bits and R-2R bits.
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(deny_unknown_fields)]
pub struct Split {
    pub msb: u32,
    pub lsb: u32,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub width_um: f64,
    pub segments: u32,
    pub segment_length_um: f64,
}

/// The two transmission gates of a leg. With VREFH at VDD and VREFL at 0 V
/// only the VREFH gate's pfet and the VREFL gate's nfet conduct. Their
/// partners matter only when a reference moves off its rail.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Switch {
    pub vrefh_pfet_w_um: f64,
    pub vrefh_nfet_w_um: f64,
    pub vrefl_nfet_w_um: f64,
    pub vrefl_pfet_w_um: f64,
    pub l_um: f64,
}

impl Switch {
    /// (key, width) of the four devices, in the design file's order.
    pub fn widths(&self) -> [(&'static str, f64); 4] {
        [
            ("vrefh_pfet_w_um", self.vrefh_pfet_w_um),
            ("vrefh_nfet_w_um", self.vrefh_nfet_w_um),
            ("vrefl_nfet_w_um", self.vrefl_nfet_w_um),
            ("vrefl_pfet_w_um", self.vrefl_pfet_w_um),
        ]
    }
}

/// The local inverter pair.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub nfet_w_um: f64,
    pub pfet_w_um: f64,
    pub l_um: f64,
}

/// Every gate of the thermometer decoder: inverter, NAND2 and NOR2 alike.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Decoder {
    pub nfet_w_um: f64,
    pub pfet_w_um: f64,
    pub l_um: f64,
}

pub const BITS: u32 = 12;
pub const MSB: (u32, u32) = (2, 5);

/// Widths of res_high_po that the tiler draws.
pub const UNIT_WIDTHS_UM: [f64; 2] = [1.41, 2.85];
pub const SEGMENTS: (u32, u32) = (1, 8);
pub const SEGMENT_LENGTH_UM: (f64, f64) = (50.0, 600.0);
/// Switch devices pass VREFH, so they stay long enough to leak little at ff_hot.
pub const SWITCH_L_UM: (f64, f64) = (0.18, 1.0);
pub const SWITCH_W_UM: (f64, f64) = (0.42, 32.0);
pub const DRIVER_L_UM: (f64, f64) = (0.15, 1.0);
pub const DRIVER_W_UM: (f64, f64) = (0.42, 8.0);

pub(crate) fn within(key: &str, value: f64, range: (f64, f64)) -> Result<()> {
    if !value.is_finite() || value < range.0 || value > range.1 {
        bail!("{key} = {value} is outside {} to {}", range.0, range.1);
    }
    Ok(())
}

pub(crate) fn on_grid(key: &str, value: f64) -> Result<()> {
    let nm = value * 1000.0;
    if (nm / 5.0 - (nm / 5.0).round()).abs() > 1e-6 {
        bail!("{key} = {value} is off the 0.005 um grid");
    }
    Ok(())
}

impl Design {
    pub fn parse(text: &str) -> Result<Design> {
        let design: Design = toml::from_str(text)?;
        design.check()?;
        Ok(design)
    }

    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read design file {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("bad design file {}", path.display()))
    }

    pub fn kit(&self) -> Result<Kit> {
        Kit::named(&self.kit)
    }

    pub fn check(&self) -> Result<()> {
        self.kit()?;
        let unit = &self.unit;
        if !UNIT_WIDTHS_UM.iter().any(|w| (w - unit.width_um).abs() < 1e-9) {
            bail!("unit.width_um = {} is not one of the widths drawn ({:?})", unit.width_um, UNIT_WIDTHS_UM);
        }
        if unit.segments < SEGMENTS.0 || unit.segments > SEGMENTS.1 {
            bail!("unit.segments = {} is outside {} to {}", unit.segments, SEGMENTS.0, SEGMENTS.1);
        }
        within("unit.segment_length_um", unit.segment_length_um, SEGMENT_LENGTH_UM)?;
        on_grid("unit.segment_length_um", unit.segment_length_um)?;

        let split = self.split;
        if split.msb < MSB.0 || split.msb > MSB.1 || split.msb + split.lsb != BITS {
            bail!("split {}+{} is not one of 2+10 to 5+7", split.msb, split.lsb);
        }
        check_switch(&self.switch)?;
        check_driver(&self.driver)?;
        check_decoder(&self.decoder)?;
        if let Some(bias) = &self.bias {
            bias.check()?;
        }
        Ok(())
    }

    /// The [bias] table, which ibias needs.
    pub fn bias(&self) -> Result<&Bias> {
        self.bias.as_ref().context("the design file has no [bias] table, which ibias is netlisted from")
    }

    /// The design file's text under `header`, one comment line per entry.
    pub fn to_toml(&self, header: &[String]) -> String {
        let mut text = String::new();
        for line in header {
            text.push_str(&format!("# {line}\n"));
        }
        let (u, s, d, g) = (&self.unit, &self.switch, &self.driver, &self.decoder);
        text.push_str(&format!("kit = \"{}\"\n\n[split]\nmsb = {}\nlsb = {}\n\n", self.kit, self.split.msb, self.split.lsb));
        text.push_str(&format!(
            "[unit]\nwidth_um = {:?}\nsegments = {}\nsegment_length_um = {:?}\n\n",
            u.width_um, u.segments, u.segment_length_um
        ));
        text.push_str("[switch]\n");
        for (key, width) in s.widths() {
            text.push_str(&format!("{key} = {width:?}\n"));
        }
        text.push_str(&format!("l_um = {:?}\n\n", s.l_um));
        text.push_str(&format!("[driver]\nnfet_w_um = {:?}\npfet_w_um = {:?}\nl_um = {:?}\n\n", d.nfet_w_um, d.pfet_w_um, d.l_um));
        text.push_str(&format!("[decoder]\nnfet_w_um = {:?}\npfet_w_um = {:?}\nl_um = {:?}\n", g.nfet_w_um, g.pfet_w_um, g.l_um));
        if let Some(bias) = &self.bias {
            text.push('\n');
            text.push_str(&bias.toml());
        }
        text
    }
}

pub fn check_switch(switch: &Switch) -> Result<()> {
    for (key, width) in switch.widths() {
        let key = format!("switch.{key}");
        within(&key, width, SWITCH_W_UM)?;
        on_grid(&key, width)?;
    }
    within("switch.l_um", switch.l_um, SWITCH_L_UM)?;
    on_grid("switch.l_um", switch.l_um)
}

pub fn check_driver(driver: &Driver) -> Result<()> {
    check_gates("driver", driver.nfet_w_um, driver.pfet_w_um, driver.l_um)
}

pub fn check_decoder(decoder: &Decoder) -> Result<()> {
    check_gates("decoder", decoder.nfet_w_um, decoder.pfet_w_um, decoder.l_um)
}

fn check_gates(table: &str, nfet_w_um: f64, pfet_w_um: f64, l_um: f64) -> Result<()> {
    for (key, value, range) in [
        ("nfet_w_um", nfet_w_um, DRIVER_W_UM),
        ("pfet_w_um", pfet_w_um, DRIVER_W_UM),
        ("l_um", l_um, DRIVER_L_UM),
    ] {
        let key = format!("{table}.{key}");
        within(&key, value, range)?;
        on_grid(&key, value)?;
    }
    Ok(())
}
