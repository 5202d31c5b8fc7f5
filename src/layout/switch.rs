//! Leg switch: the local inverter pair and the VREFH and VREFL transmission gates.

use super::geom::{from_um, Rect};
use super::rules::{CONTACT, LI_ENCLOSE, M1_SPACING, M2_SPACING, VIA, VIA2, VIA_ENCLOSE};
use super::Cell;
use crate::design::Design;

// devices
const FINGER_MAX: i64 = 4000;
const GRID: i64 = 5;
const GATE_TO_CONTACT: i64 = 55;
const DIFF_ENCLOSE: i64 = 60;
const DIFF_END: i64 = 40;
const POLY_ENDCAP: i64 = 130;
const POLY_ENCLOSE: i64 = 50;
const POLY_ENCLOSE_END: i64 = 80;
const STEP_OVERHANG: i64 = 330;
const STEP_TO_POLY: i64 = 80;

// The gate contact sits 0.25 um from its diffusion, which covers licon.14 (0.19) on the
// NMOS side and licon.9 plus the psdm overlap (0.235) on the PMOS side.
const GATE_CONTACT_GAP: i64 = 250;

// metal
const COLUMN: i64 = 260;
const TRACK: i64 = 260;
const TRACK_PITCH: i64 = 400;
const M1_MIN_LENGTH: i64 = 500;
const ZONE_MIN: i64 = 2 * VIA + 2 * VIA_ENCLOSE + M1_SPACING;

// switch via stacks and straps
const STRIP: i64 = 300;
const VIA_INSET: i64 = 30;
const VIA2_INSET: i64 = 50;
const M3_ENCLOSE: i64 = 70;
const M3_OVERHANG: i64 = 100;
const BRIDGE: i64 = 1000;

// taps and wells
const TAP: i64 = 410;
const TAP_ENCLOSE: i64 = 120;
const TAP_TO_DIFF: i64 = 270;
const RAIL_INSET: i64 = 40;
const NWELL_ENCLOSE: i64 = 180;

// floorplan
const SIDE: i64 = 180;
const ISLAND_GAP: i64 = 270;
pub const STRIPE_PITCH: i64 = 1890;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Net {
    D,
    Dn,
    Dp,
    Vrefh,
    Vrefl,
    Out,
    Vdd,
    Vss,
}

/// One transistor of the schematic, split into fingers.
#[derive(Clone, Debug)]
pub struct Device {
    pub name: &'static str,
    pub gate: Net,
    pub length: i64,
    pub fingers: Vec<i64>,
}

/// A painted gate finger and the device it belongs to.
#[derive(Clone, Debug)]
pub struct Finger {
    pub device: &'static str,
    pub channel: Rect,
}

/// The drawn cell with the facts the tests check.
pub struct Drawn {
    pub cell: Cell,
    /// Metal3 of OUT over the VSS tap, clear of the cell's metal2, where the leg lands its wire.
    pub landing: Rect,
    pub devices: Vec<Device>,
    pub fingers: Vec<Finger>,
}

/// Equal fingers of at most FINGER_MAX, the odd 5 nm steps going to the first ones.
pub fn split(width: i64) -> Vec<i64> {
    let count = (width + FINGER_MAX - 1) / FINGER_MAX;
    let units = width / GRID;
    (0..count)
        .map(|k| (units / count + i64::from(k < units % count)) * GRID)
        .collect()
}

fn device(name: &'static str, gate: Net, width_um: f64, length_um: f64) -> Device {
    Device { name, gate, length: from_um(length_um), fingers: split(from_um(width_um)) }
}

/// Two devices on one diffusion, sharing the junction column between them.
/// Columns alternate from the junction outwards, so the outer net of each side
/// sits on every other column.
struct Pair {
    left: Device,
    right: Device,
    left_net: Net,
    junction: Net,
    right_net: Net,
}

impl Pair {
    /// Gate-to-gate space at each column. Where two fingers differ in width the column
    /// grows, so the wider diffusion runs far enough past its gate to hold a contact
    /// along its whole width (licon.5a) and stays clear of the narrower finger's poly (poly.4).
    fn column_space(&self, i: usize) -> i64 {
        let widths = self.widths();
        if i == 0 || i == widths.len() || widths[i - 1] == widths[i] {
            CONTACT + 2 * GATE_TO_CONTACT
        } else {
            STEP_OVERHANG + STEP_TO_POLY
        }
    }

    /// Column centres, relative to the junction column.
    fn offsets(&self) -> Vec<i64> {
        let left = self.left.fingers.len();
        let length = self.left.length;
        let count = self.columns();
        let mut offsets = vec![0; count];
        for i in (0..left).rev() {
            offsets[i] = offsets[i + 1] - self.column_space(i + 1) / 2 - length - self.column_space(i) / 2;
        }
        for i in left + 1..count {
            offsets[i] = offsets[i - 1] + self.column_space(i - 1) / 2 + length + self.column_space(i) / 2;
        }
        offsets
    }

    fn columns(&self) -> usize {
        self.left.fingers.len() + self.right.fingers.len() + 1
    }

    fn column_net(&self, i: usize) -> Net {
        let left = self.left.fingers.len();
        let far = left.abs_diff(i);
        if far.is_multiple_of(2) {
            self.junction
        } else if i < left {
            self.left_net
        } else {
            self.right_net
        }
    }

    /// Finger widths left to right, the widest next to the junction.
    fn widths(&self) -> Vec<i64> {
        let mut widths: Vec<i64> = self.left.fingers.iter().rev().copied().collect();
        widths.extend(self.right.fingers.iter().copied());
        widths
    }

    fn depth(&self) -> i64 {
        self.widths().into_iter().max().unwrap()
    }

    fn reach_left(&self) -> i64 {
        -self.offsets()[0] + CONTACT / 2 + DIFF_END
    }

    fn reach_right(&self) -> i64 {
        self.offsets().last().unwrap() + CONTACT / 2 + DIFF_END
    }
}

/// A transistor row measured from its diffusion edge on the rail side, inwards to the channel.
#[derive(Clone, Copy)]
struct Row {
    base: i64,
    inward: i64,
    nmos: bool,
    zone: i64,
}

impl Row {
    fn y(&self, a: i64, b: i64) -> (i64, i64) {
        if self.inward > 0 { (self.base + a, self.base + b) } else { (self.base - b, self.base - a) }
    }

    fn rect(&self, x0: i64, x1: i64, a: i64, b: i64) -> Rect {
        let (y0, y1) = self.y(a, b);
        Rect::new(x0, y0, x1, y1)
    }

    fn inner_track(&self) -> (i64, i64) {
        self.y(self.zone - VIA_ENCLOSE - VIA, self.zone - VIA_ENCLOSE)
    }
}

/// An S/D column: its centre, net and contact span along the finger, from the row's base.
#[derive(Clone, Copy)]
struct Column {
    x: i64,
    net: Net,
    span: (i64, i64),
}

/// Where a pair landed: its S/D columns and the gate contact of each device.
struct Placed {
    columns: Vec<Column>,
    contacts: [(i64, Net, Rect); 2],
    fingers: Vec<Finger>,
}

/// Paints a pair. Driver columns carry metal1 out to the row's tracks (`to_tracks`),
/// switch columns keep it over the contacts for the via stacks above.
fn paint_pair(cell: &mut Cell, pair: &Pair, row: Row, junction: i64, rail: Option<(Net, i64)>, to_tracks: bool) -> Placed {
    let (diff, fet, diffc) = if row.nmos { ("ndiff", "nfet", "ndiffc") } else { ("pdiff", "pfet", "pdiffc") };
    let left = pair.left.fingers.len();
    let widths = pair.widths();
    let count = pair.columns();
    let offsets = pair.offsets();
    let x = |i: usize| junction + offsets[i];
    let gate = |k: usize| (x(k) + pair.column_space(k) / 2, x(k + 1) - pair.column_space(k + 1) / 2);
    let end = CONTACT / 2 + DIFF_END;
    let top = pair.depth();

    // diffusion and gates
    let bar = (top + GATE_CONTACT_GAP - POLY_ENCLOSE_END, top + GATE_CONTACT_GAP + CONTACT + POLY_ENCLOSE_END);
    let boundary = |i: usize| {
        if i == 0 {
            x(0) - end
        } else if i == widths.len() {
            x(i) + end
        } else if widths[i - 1] > widths[i] {
            gate(i - 1).1 + STEP_OVERHANG
        } else if widths[i - 1] < widths[i] {
            gate(i).0 - STEP_OVERHANG
        } else {
            x(i)
        }
    };
    for (k, &width) in widths.iter().enumerate() {
        cell.paint(diff, row.rect(boundary(k), boundary(k + 1), 0, width));
    }
    let mut fingers = Vec::new();
    for (k, &width) in widths.iter().enumerate() {
        let (g0, g1) = gate(k);
        cell.paint("poly", row.rect(g0, g1, -POLY_ENDCAP, bar.0));
        let channel = row.rect(g0, g1, 0, width);
        cell.paint(fet, channel);
        let device = if k < left { pair.left.name } else { pair.right.name };
        fingers.push(Finger { device, channel });
    }

    // gate bars, each with its contact next to the junction
    let half = CONTACT / 2 + POLY_ENCLOSE;
    let inner = CONTACT / 2 + GATE_TO_CONTACT;
    let left_contact = junction - inner - half;
    let right_contact = junction + inner + half;
    let left_bar = gate(0).0.min(left_contact - half);
    let right_bar = gate(count - 2).1.max(right_contact + half);
    cell.paint("poly", row.rect(left_bar, junction - inner, bar.0, bar.1));
    cell.paint("poly", row.rect(junction + inner, right_bar, bar.0, bar.1));
    let contact_depth = (top + GATE_CONTACT_GAP, top + GATE_CONTACT_GAP + CONTACT);
    let mut contacts = Vec::new();
    for (center, net) in [(left_contact, pair.left.gate), (right_contact, pair.right.gate)] {
        let pad = row.rect(center - CONTACT / 2 - LI_ENCLOSE, center + CONTACT / 2 + LI_ENCLOSE, contact_depth.0, contact_depth.1);
        cell.paint("locali", pad);
        let contact = row.rect(center - CONTACT / 2, center + CONTACT / 2, contact_depth.0, contact_depth.1);
        cell.paint("polycont", contact);
        contacts.push((center, net, contact));
    }

    // source and drain columns
    let mut columns = Vec::new();
    for i in 0..count {
        let net = pair.column_net(i);
        let extent = match i {
            0 => widths[0],
            i if i == count - 1 => widths[i - 1],
            i => widths[i - 1].max(widths[i]),
        };
        let (c0, c1) = (x(i) - CONTACT / 2, x(i) + CONTACT / 2);
        cell.paint("locali", row.rect(c0, c1, DIFF_ENCLOSE - LI_ENCLOSE, extent - DIFF_ENCLOSE + LI_ENCLOSE));
        let cut = row.rect(c0, c1, DIFF_ENCLOSE, extent - DIFF_ENCLOSE);
        cell.paint(diffc, cut);
        cell.paint("viali", cut);
        let reach = if to_tracks { row.zone } else { extent };
        let mut metal = row.rect(x(i) - COLUMN / 2, x(i) + COLUMN / 2, 0, reach);
        if let Some((rail_net, rail_y)) = rail
            && net == rail_net
        {
            metal = metal.union(&Rect::new(metal.x0, rail_y, metal.x1, rail_y));
        }
        cell.paint("metal1", metal);
        columns.push(Column { x: x(i), net, span: (0, extent) });
    }
    Placed { columns, contacts: [contacts[0], contacts[1]], fingers }
}

fn snap(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

pub fn build(name: &str, design: &Design) -> Cell {
    draw(name, design).cell
}

pub fn draw(name: &str, design: &Design) -> Drawn {
    let sw = &design.switch;
    let drv = &design.driver;
    let mn1 = device("MN1", Net::D, drv.nfet_w_um, drv.l_um);
    let mp1 = device("MP1", Net::D, drv.pfet_w_um, drv.l_um);
    let mn2 = device("MN2", Net::Dn, drv.nfet_w_um, drv.l_um);
    let mp2 = device("MP2", Net::Dn, drv.pfet_w_um, drv.l_um);
    let mn3 = device("MN3", Net::Dp, sw.vrefh_nfet_w_um, sw.l_um);
    let mp3 = device("MP3", Net::Dn, sw.vrefh_pfet_w_um, sw.l_um);
    let mn4 = device("MN4", Net::Dn, sw.vrefl_nfet_w_um, sw.l_um);
    let mp4 = device("MP4", Net::Dp, sw.vrefl_pfet_w_um, sw.l_um);
    let devices = vec![mn1.clone(), mp1.clone(), mn2.clone(), mp2.clone(), mn3.clone(), mp3.clone(), mn4.clone(), mp4.clone()];

    let n_driver = Pair { left: mn1, right: mn2, left_net: Net::Dn, junction: Net::Vss, right_net: Net::Dp };
    let p_driver = Pair { left: mp1, right: mp2, left_net: Net::Dn, junction: Net::Vdd, right_net: Net::Dp };
    let n_switch = Pair { left: mn3, right: mn4, left_net: Net::Vrefh, junction: Net::Out, right_net: Net::Vrefl };
    let p_switch = Pair { left: mp3, right: mp4, left_net: Net::Vrefh, junction: Net::Out, right_net: Net::Vrefl };

    // columns of the two rows line up at each junction, so the gate contacts of
    // the NMOS and PMOS devices stacked there share an x
    let driver_junction = SIDE + n_driver.reach_left().max(p_driver.reach_left());
    let driver_right = driver_junction + n_driver.reach_right().max(p_driver.reach_right());
    let switch_junction = driver_right + ISLAND_GAP + n_switch.reach_left().max(p_switch.reach_left());
    let switch_right = switch_junction + n_switch.reach_right().max(p_switch.reach_right());
    let width = (switch_right + SIDE + STRIPE_PITCH - 1) / STRIPE_PITCH * STRIPE_PITCH;

    // heights, bottom up
    let gate_band = GATE_CONTACT_GAP + CONTACT + POLY_ENCLOSE_END;
    let n_depth = n_driver.depth().max(n_switch.depth());
    let p_depth = p_driver.depth().max(p_switch.depth());
    let n_zone = ZONE_MIN.max(n_depth);
    let p_zone = ZONE_MIN.max(p_depth);
    let vss_tap = Rect::new(SIDE, 0, width - SIDE, TAP);
    let n_base = TAP + TAP_TO_DIFF;
    let tracks_y = n_base + (n_zone + M1_SPACING).max(n_depth + gate_band);
    let track = |k: i64| (tracks_y + k * TRACK_PITCH, tracks_y + k * TRACK_PITCH + TRACK);
    let tracks_top = track(4).1;
    let p_base = tracks_top + (p_zone + M1_SPACING).max(p_depth + gate_band);
    let vdd_tap = Rect::new(SIDE, p_base + TAP_TO_DIFF, width - SIDE, p_base + TAP_TO_DIFF + TAP);
    let nrow = Row { base: n_base, inward: 1, nmos: true, zone: n_zone };
    let prow = Row { base: p_base, inward: -1, nmos: false, zone: p_zone };

    let mut cell = Cell::new(name);

    // taps, rails and well
    let vss_rail = paint_tap(&mut cell, vss_tap, "psubdiff", "psubdiffcont", width);
    let vdd_rail = paint_tap(&mut cell, vdd_tap, "nsubdiff", "nsubdiffcont", width);
    let well_bottom = (track(2).0 + track(2).1) / 2;
    cell.paint("nwell", Rect::new(0, well_bottom, width, vdd_tap.y1 + NWELL_ENCLOSE));

    // devices
    let placed = [
        paint_pair(&mut cell, &n_driver, nrow, driver_junction, Some((Net::Vss, vss_rail.y0)), true),
        paint_pair(&mut cell, &n_switch, nrow, switch_junction, None, false),
        paint_pair(&mut cell, &p_driver, prow, driver_junction, Some((Net::Vdd, vdd_rail.y1)), true),
        paint_pair(&mut cell, &p_switch, prow, switch_junction, None, false),
    ];
    let rows = [nrow, nrow, prow, prow];
    let drivers = [0, 2];
    let switches = [1, 3];

    // driver risers from row to row on metal2
    let xs = |net: Net| -> Vec<i64> {
        drivers.iter().flat_map(|&k| placed[k].columns.iter()).filter(|c| c.net == net).map(|c| c.x).collect()
    };
    let risers = [(Net::Dn, *xs(Net::Dn).iter().min().unwrap()), (Net::Dp, *xs(Net::Dp).iter().max().unwrap())];
    for (_, x) in risers {
        cell.paint("metal2", Rect::new(x - VIA / 2, nrow.inner_track().0, x + VIA / 2, prow.inner_track().1));
    }

    // driver tracks
    let reach = VIA / 2 + VIA_ENCLOSE;
    for k in drivers {
        let row = rows[k];
        let (y0, y1) = row.inner_track();
        for (net, riser) in risers {
            let mut cols: Vec<i64> = placed[k].columns.iter().filter(|c| c.net == net).map(|c| c.x).collect();
            if cols.is_empty() {
                continue;
            }
            for &x in &cols {
                cell.paint("via1", Rect::new(x - VIA / 2, y0, x + VIA / 2, y1));
            }
            cols.push(riser);
            let x0 = cols.iter().min().unwrap() - reach;
            let x1 = cols.iter().max().unwrap() + reach;
            cell.paint("metal2", Rect::new(x0, y0, x1, y1));
        }
    }

    // Every switch column gets a via1 array along its finger under a metal2 strip.
    // OUT strips go on up through via2 arrays into the metal3 plate over both rows,
    // and VREFH and VREFL strips run into their own metal2 plates in the gate
    // channel, so no finger current runs along a thin line.
    let columns: Vec<(Column, Row)> =
        switches.iter().flat_map(|&k| placed[k].columns.iter().map(move |c| (*c, rows[k]))).collect();
    let first = columns.iter().map(|(c, _)| c.x).min().unwrap();
    let last = columns.iter().map(|(c, _)| c.x).max().unwrap();
    let plates = (n_base + n_depth + M2_SPACING, p_base - p_depth - M2_SPACING);
    let middle = (plates.0 + plates.1) / 2;
    for (column, row) in &columns {
        let (x, (a, b)) = (column.x, column.span);
        cell.paint("via1", row.rect(x - VIA / 2, x + VIA / 2, a + VIA_INSET, b - VIA_INSET));
        let mut strip = row.rect(x - STRIP / 2, x + STRIP / 2, a, b);
        if column.net == Net::Out {
            cell.paint("via2", row.rect(x - VIA2 / 2, x + VIA2 / 2, a + VIA2_INSET, b - VIA2_INSET));
        } else {
            strip = strip.union(&Rect::new(strip.x0, middle, strip.x1, middle));
        }
        cell.paint("metal2", strip);
    }
    let vrefh_plate = Rect::new(first - STRIP / 2, plates.0, switch_junction - M2_SPACING / 2, plates.1);
    let vrefl_plate = Rect::new(switch_junction + M2_SPACING / 2, plates.0, last + STRIP / 2, plates.1);
    cell.paint("metal2", vrefh_plate);
    cell.paint("metal2", vrefl_plate);

    // OUT on metal3: a band over each row, joined by a bridge over the junction.
    // The lower band runs on over the VSS tap, where the leg lands its wire.
    let band = VIA2 / 2 + M3_ENCLOSE;
    let n_band = Rect::new(first - band, RAIL_INSET, last + band, n_base + n_depth + M3_OVERHANG);
    let p_band = Rect::new(first - band, p_base - p_depth - M3_OVERHANG, last + band, p_base + M3_OVERHANG);
    let bridge = Rect::new(switch_junction - BRIDGE / 2, n_band.y1, switch_junction + BRIDGE / 2, p_band.y0);
    for rect in [n_band, p_band, bridge] {
        cell.paint("metal3", rect);
    }
    let landing = Rect::new(n_band.x0, n_band.y0, n_band.x1, n_base - M2_SPACING);

    // gate channel: the NMOS gates land on the lower tracks, the PMOS gates on the
    // upper ones, and D in the middle is shared by both
    let n_tracks = [(Net::Dp, 0), (Net::Dn, 1), (Net::D, 2)];
    let p_tracks = [(Net::D, 2), (Net::Dn, 3), (Net::Dp, 4)];
    let mut spans: Vec<(i64, Vec<i64>)> = (0..5).map(|k| (k, Vec::new())).collect();
    for (place, row) in placed.iter().zip(rows) {
        let table = if row.nmos { &n_tracks } else { &p_tracks };
        for (x, net, contact) in place.contacts {
            let k = table.iter().find(|t| t.0 == net).unwrap().1;
            let (t0, t1) = track(k);
            let cut = Rect::new(x - CONTACT / 2, t0 + (TRACK - CONTACT) / 2, x + CONTACT / 2, t1 - (TRACK - CONTACT) / 2);
            // Local interconnect painted over a poly contact turns it back into li, so the
            // stub starts at the contact's edge.
            let stub = if cut.y0 > contact.y1 {
                Rect::new(cut.x0, contact.y1, cut.x1, cut.y1)
            } else {
                Rect::new(cut.x0, cut.y0, cut.x1, contact.y0)
            };
            cell.paint("locali", stub);
            cell.paint("viali", cut);
            spans[k as usize].1.push(x);
        }
    }
    for (net, x) in risers {
        for (k, track_net) in [(0, Net::Dp), (1, Net::Dn), (3, Net::Dn), (4, Net::Dp)] {
            if net == track_net {
                let (t0, t1) = track(k);
                cell.paint("via1", Rect::new(x - VIA / 2, t0, x + VIA / 2, t1));
                spans[k as usize].1.push(x);
            }
        }
    }
    let mut d_track = None;
    for (k, xs) in &spans {
        let (t0, t1) = track(*k);
        let mut x0 = xs.iter().min().unwrap() - reach;
        let mut x1 = xs.iter().max().unwrap() + reach;
        if x1 - x0 < M1_MIN_LENGTH {
            let middle = (x0 + x1) / 2;
            x0 = snap(middle - M1_MIN_LENGTH / 2);
            x1 = x0 + M1_MIN_LENGTH;
        }
        let rect = Rect::new(x0, t0, x1, t1);
        cell.paint("metal1", rect);
        if *k == 2 {
            d_track = Some(rect);
        }
    }

    // ports
    cell.port("D", "metal1", d_track.unwrap());
    cell.port("VREFH", "metal2", vrefh_plate);
    cell.port("VREFL", "metal2", vrefl_plate);
    cell.port("OUT", "metal3", bridge);
    cell.port("VDD", "metal1", vdd_rail);
    cell.port("VSS", "metal1", vss_rail);

    let fingers = placed.into_iter().flat_map(|p| p.fingers).collect();
    Drawn { cell, landing, devices, fingers }
}

/// A tap strip with one contact row, its local interconnect and a metal1 rail across the cell.
fn paint_tap(cell: &mut Cell, tap: Rect, diff: &'static str, contact: &'static str, width: i64) -> Rect {
    cell.paint(diff, tap);
    let cut = tap.grow(-TAP_ENCLOSE);
    cell.paint("locali", cut.grow_xy(LI_ENCLOSE, 0));
    cell.paint(contact, cut);
    cell.paint("viali", cut);
    let rail = Rect::new(0, tap.y0 + RAIL_INSET, width, tap.y1 - RAIL_INSET);
    cell.paint("metal1", rail);
    rail
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::cell::METALS;
    use crate::netlist::SWITCH_PORTS;

    /// Switch widths as (VREFH pfet, VREFH nfet, VREFL nfet, VREFL pfet, L).
    fn design(switch: (f64, f64, f64, f64, f64), driver: (f64, f64, f64)) -> Design {
        let text = format!(
            "kit = \"sky130\"\n[split]\nmsb = 4\nlsb = 8\n[unit]\nwidth_um = 1.41\nsegments = 4\nsegment_length_um = 300.0\n\
             [switch]\nvrefh_pfet_w_um = {}\nvrefh_nfet_w_um = {}\nvrefl_nfet_w_um = {}\nvrefl_pfet_w_um = {}\nl_um = {}\n\
             [driver]\nnfet_w_um = {}\npfet_w_um = {}\nl_um = {}\n\
             [decoder]\nnfet_w_um = 1.0\npfet_w_um = 2.0\nl_um = 0.15\n",
            switch.0, switch.1, switch.2, switch.3, switch.4, driver.0, driver.1, driver.2
        );
        Design::parse(&text).unwrap()
    }

    fn corners() -> Vec<Design> {
        vec![
            design((16.0, 4.0, 4.0, 16.0, 0.18), (1.0, 2.0, 0.15)),
            design((0.42, 0.42, 0.42, 0.42, 1.0), (0.42, 0.42, 1.0)),
            design((32.0, 32.0, 32.0, 32.0, 0.18), (8.0, 8.0, 0.15)),
            design((32.0, 0.42, 0.42, 32.0, 0.18), (8.0, 0.42, 0.15)),
            design((0.42, 32.0, 32.0, 0.42, 1.0), (0.42, 8.0, 1.0)),
            design((16.005, 4.005, 4.005, 16.005, 0.185), (1.005, 4.005, 0.155)),
            design((32.0, 0.42, 7.0, 0.42, 0.18), (1.0, 2.0, 0.18)),
            design((0.42, 7.0, 0.42, 32.0, 0.18), (1.0, 2.0, 0.18)),
            design((4.0, 16.0, 0.42, 0.42, 0.18), (1.0, 2.0, 0.18)),
        ]
    }

    fn width_of(design: &Design, name: &str) -> i64 {
        let (sw, drv) = (&design.switch, &design.driver);
        from_um(match name {
            "MN1" | "MN2" => drv.nfet_w_um,
            "MP1" | "MP2" => drv.pfet_w_um,
            "MN3" => sw.vrefh_nfet_w_um,
            "MP3" => sw.vrefh_pfet_w_um,
            "MN4" => sw.vrefl_nfet_w_um,
            _ => sw.vrefl_pfet_w_um,
        })
    }

    #[test]
    fn ports_are_labelled_once_on_metal() {
        for design in corners() {
            let cell = build("leg_switch", &design);
            for name in SWITCH_PORTS {
                let ports: Vec<_> = cell.ports.iter().filter(|p| p.name == name).collect();
                assert_eq!(ports.len(), 1, "{name}");
                let port = ports[0];
                assert!(METALS.contains(&port.layer), "{name} on {}", port.layer);
                assert!(cell.on(port.layer).any(|r| r.contains(&port.rect)), "{name} label off its metal");
            }
            assert_eq!(cell.ports.len(), SWITCH_PORTS.len());
        }
    }

    #[test]
    fn fingers_add_up_to_the_design_widths() {
        for design in corners() {
            let drawn = draw("leg_switch", &design);
            for device in &drawn.devices {
                let fingers: Vec<_> = drawn.fingers.iter().filter(|f| f.device == device.name).collect();
                assert_eq!(fingers.len(), device.fingers.len(), "{}", device.name);
                let total: i64 = fingers.iter().map(|f| f.channel.height()).sum();
                assert_eq!(total, width_of(&design, device.name), "{}", device.name);
                for finger in fingers {
                    assert_eq!(finger.channel.width(), device.length, "{}", device.name);
                    assert!(finger.channel.height() <= FINGER_MAX && finger.channel.height() >= 420);
                }
            }
        }
    }

    #[test]
    fn vrefl_stays_off_the_taps() {
        let taps = ["psubdiff", "psubdiffcont", "nsubdiff", "nsubdiffcont"];
        for design in corners() {
            let cell = build("leg_switch", &design);
            let port = cell.ports.iter().find(|p| p.name == "VREFL").unwrap();
            let metal: Vec<Rect> = cell.on(port.layer).filter(|r| r.touches(&port.rect)).copied().collect();
            for shape in cell.shapes.iter().filter(|s| taps.contains(&s.layer)) {
                for rect in &metal {
                    assert!(!shape.rect.touches(rect), "{} at {} touches VREFL", shape.layer, shape.rect);
                }
            }
        }
    }

    #[test]
    fn coordinates_sit_on_the_grid() {
        for design in corners() {
            let cell = build("leg_switch", &design);
            for shape in &cell.shapes {
                let r = shape.rect;
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % GRID == 0), "{} {}", shape.layer, r);
            }
            assert_eq!(cell.bbox().unwrap().width() % STRIPE_PITCH, 0);
        }
    }

    #[test]
    fn table_sizes_fit_six_stripe_pitches() {
        for vrefh in [4.0, 8.0, 16.0, 24.0, 32.0] {
            for vrefl in [1.0, 2.0, 4.0, 7.0, 12.0, 16.0] {
                for partner in [0.42, 1.0] {
                    let design = design((vrefh, partner, vrefl, partner, 0.18), (1.0, 2.0, 0.18));
                    let width = build("leg_switch", &design).bbox().unwrap().width();
                    assert!(width <= 6 * STRIPE_PITCH, "{vrefh}/{partner}/{vrefl}/{partner}: {width} nm");
                }
            }
        }
    }

    #[test]
    fn switch_columns_carry_via_arrays() {
        for design in corners() {
            let drawn = draw("leg_switch", &design);
            for finger in drawn.fingers.iter().filter(|f| ["MN3", "MP3", "MN4", "MP4"].contains(&f.device)) {
                let (x, _) = finger.channel.center();
                let beside = |layer: &str| {
                    drawn.cell.on(layer).any(|r| {
                        let covers = r.y0 <= finger.channel.y0 + 100 && r.y1 >= finger.channel.y1 - 100;
                        covers && (r.center().0 - x).abs() < finger.channel.width() / 2 + 500
                    })
                };
                assert!(beside("via1"), "{} at {}", finger.device, finger.channel);
            }
        }
    }
}
