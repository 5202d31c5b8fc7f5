//! Area of the DAC from the tiler's own geometry.

use crate::design::{Design, Unit};
use crate::layout::rules::{RES_HEAD, RES_SPACING};
use crate::layout::{geom::from_um, switch, unit};
use crate::netlist::{SWITCH, UNIT};
use anyhow::{Context, Result};

/// Estimates that the tiler cannot draw yet, from the sizing input.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Allowance {
    pub decoder_um2_per_leg: f64,
    pub route_pitch_um: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Area {
    pub width_um: f64,
    pub height_um: f64,
    pub array_um2: f64,
}

impl Area {
    pub fn um2(&self) -> f64 {
        self.width_um * self.height_um
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// One row of ringless unit cores with a dummy at each end inside one ring,
/// a routing channel on either side of it, the switch row and the decoder.
pub fn dac(msb: u32, lsb: u32, design: &Design, allowance: &Allowance) -> Result<Area> {
    let unit: &Unit = &design.unit;
    let units = 3 * lsb as usize + (1usize << (msb + 1)) + 2;
    let switches = (1usize << msb) - 1 + lsb as usize + 1;

    // unit cores abut at the stripe spacing
    let pitch = unit.segments as i64 * (from_um(unit.width_um) + RES_SPACING);
    let row = units as i64 * pitch - RES_SPACING;
    let core_height = from_um(unit.segment_length_um) + 2 * RES_HEAD;

    // the ring adds what it adds around the drawn unit_res
    let ringed = unit::build(UNIT, unit).bbox().context("the unit drew nothing")?;
    let ring_x = ringed.width() - (pitch - RES_SPACING);
    let ring_y = ringed.height() - core_height;
    let array_width = um(row + ring_x);
    let array_height = um(core_height + ring_y);

    let cell = switch::build(SWITCH, design);
    let bbox = cell.bbox().context("the leg switch drew nothing")?;
    let (switch_width, switch_height) = (um(bbox.width()), um(bbox.height()));
    let per_row = ((array_width / switch_width).floor() as usize).max(1);
    let switch_rows = switches.div_ceil(per_row);
    let width = array_width.max(switch_width * switches.min(per_row) as f64);

    // a track for every leg and ladder node above the array and below it
    let tracks = (switches + lsb as usize) as f64;
    let channels = 2.0 * tracks * allowance.route_pitch_um;
    let decoder = ((1usize << msb) - 1) as f64 * allowance.decoder_um2_per_leg / width;
    let height = array_height + channels + switch_rows as f64 * switch_height + decoder;
    Ok(Area { width_um: width, height_um: height, array_um2: array_width * array_height })
}
