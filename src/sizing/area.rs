//! Area of the DAC from the tiler's own geometry.

use crate::design::{Design, Driver, Switch, Unit};
use crate::layout::rules::{RES_HEAD, RES_SPACING};
use crate::layout::{geom::from_um, switch, unit};
use crate::netlist::{SWITCH, UNIT};
use anyhow::{ensure, Context, Result};

/// Estimates for what the tiler does not draw yet, from the sizing input and
/// the kit's sheet resistances.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Allowance {
    pub decoder_gates_per_leg: f64,
    pub decoder_gate_width_um: f64,
    pub route_pitch_um: f64,
    /// End-to-end bound of each shared wire (VREFH and VREFL rails, VOUT bus).
    pub shared_wire_ohm: f64,
    pub metal4_ohm_sq: f64,
    pub metal5_ohm_sq: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Area {
    pub width_um: f64,
    pub height_um: f64,
    pub array_um2: f64,
    /// Widths of the VREFH rail (metal4) and the VREFL rail (metal5) over
    /// the switch row, and of the VOUT bus (metal4) over the array.
    pub rails_um: (f64, f64),
    pub bus_um: f64,
    pub decoder_rows: usize,
    pub decoder_height_um: f64,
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
/// The shared rails run on metal4 and metal5 over the switch row and the
/// VOUT bus over the array, so they only add height where the switch row is
/// narrower than the wider rail.
pub fn dac(msb: u32, lsb: u32, design: &Design, allowance: &Allowance) -> Result<Area> {
    ensure!(allowance.shared_wire_ohm > 0.0, "the shared wires' bound is not positive");
    let unit: &Unit = &design.unit;
    let units = 3 * lsb as usize + (1usize << (msb + 1)) + 2;
    let legs = (1usize << msb) - 1;
    let switches = legs + lsb as usize + 1;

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

    // shared wires end to end
    let wide = |sheet: f64, length: f64| sheet * length / allowance.shared_wire_ohm;
    let rails = (wide(allowance.metal4_ohm_sq, width), wide(allowance.metal5_ohm_sq, width));
    let bus = wide(allowance.metal4_ohm_sq, array_width);
    let switch_band = (switch_rows as f64 * switch_height).max(rails.0).max(rails.1);
    ensure!(bus <= array_height, "a VOUT bus of {bus:.1} um does not fit over the array");

    // decoder: rows of our own gates, each as tall as the leg switch drawn
    // at the decoder's device widths
    let gate = &design.decoder;
    let mut gates_design = design.clone();
    gates_design.switch = Switch {
        vrefh_pfet_w_um: gate.pfet_w_um,
        vrefh_nfet_w_um: gate.nfet_w_um,
        vrefl_nfet_w_um: gate.nfet_w_um,
        vrefl_pfet_w_um: gate.pfet_w_um,
        l_um: gate.l_um,
    };
    gates_design.driver = Driver { nfet_w_um: gate.nfet_w_um, pfet_w_um: gate.pfet_w_um, l_um: gate.l_um };
    let gate_row = um(switch::build(SWITCH, &gates_design).bbox().context("the gate row drew nothing")?.height());
    let gate_run = legs as f64 * allowance.decoder_gates_per_leg * allowance.decoder_gate_width_um;
    let decoder_rows = (gate_run / width).ceil() as usize;
    let decoder_height = decoder_rows as f64 * gate_row;

    let height = array_height + channels + switch_band + decoder_height;
    Ok(Area {
        width_um: width,
        height_um: height,
        array_um2: array_width * array_height,
        rails_um: rails,
        bus_um: bus,
        decoder_rows,
        decoder_height_um: decoder_height,
    })
}
