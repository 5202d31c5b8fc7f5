//! The design point: cell parameters read from design/*.toml.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

use crate::kit::Kit;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub unit: Unit,
    pub switch: Switch,
    pub driver: Driver,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unit {
    pub width_um: f64,
    pub segments: u32,
    pub segment_length_um: f64,
}

/// The two transmission gates of a leg.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Switch {
    pub nfet_w_um: f64,
    pub pfet_w_um: f64,
    pub l_um: f64,
}

/// The local inverter pair.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub nfet_w_um: f64,
    pub pfet_w_um: f64,
    pub l_um: f64,
}

/// Widths of res_high_po that the tiler draws.
pub const UNIT_WIDTHS_UM: [f64; 2] = [1.41, 2.85];
pub const SEGMENTS: (u32, u32) = (1, 8);
pub const SEGMENT_LENGTH_UM: (f64, f64) = (50.0, 600.0);
/// Switch devices pass VREFH, so they stay long enough to leak little at ff_hot.
pub const SWITCH_L_UM: (f64, f64) = (0.18, 1.0);
pub const SWITCH_W_UM: (f64, f64) = (0.42, 32.0);
pub const DRIVER_L_UM: (f64, f64) = (0.15, 1.0);
pub const DRIVER_W_UM: (f64, f64) = (0.42, 8.0);

fn within(key: &str, value: f64, range: (f64, f64)) -> Result<()> {
    if !value.is_finite() || value < range.0 || value > range.1 {
        bail!("{key} = {value} is outside {} to {}", range.0, range.1);
    }
    Ok(())
}

fn on_grid(key: &str, value: f64) -> Result<()> {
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

        for (key, value, range) in [
            ("switch.nfet_w_um", self.switch.nfet_w_um, SWITCH_W_UM),
            ("switch.pfet_w_um", self.switch.pfet_w_um, SWITCH_W_UM),
            ("switch.l_um", self.switch.l_um, SWITCH_L_UM),
            ("driver.nfet_w_um", self.driver.nfet_w_um, DRIVER_W_UM),
            ("driver.pfet_w_um", self.driver.pfet_w_um, DRIVER_W_UM),
            ("driver.l_um", self.driver.l_um, DRIVER_L_UM),
        ] {
            within(key, value, range)?;
            on_grid(key, value)?;
        }
        Ok(())
    }
}
