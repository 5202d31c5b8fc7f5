//! Leg: two unit cores in series inside one p+ tap ring on VSS, with the leg
//! switch below the ring, mirrored so that its VSS tap meets the ring.

use super::geom::{from_um, Rect};
use super::rules::*;
use super::unit::{self, core, core_extent, head_cuts, paint_ring};
use super::wires::{Piece, Wire};
use super::{switch, Cell};
use crate::design::Design;
use crate::netlist::SWITCH;

/// Width of the metal2 wires that leave the ring.
pub const WIRE: i64 = 400;
/// Space between the TOP wire and the switch's left edge.
const SWITCH_CLEAR: i64 = 1000;
/// How far the TOP wire runs below the ring.
const TOP_TAIL: i64 = 2000;
/// Width of the pad that lands the switch wire on OUT.
const LAND: i64 = 2000;
/// Inset of the via1 array from the unit head's metal1, for the 0.085 um end enclosure.
const HEAD_VIA_INSET: i64 = 30;
/// Inset of the via2 array from the landing pad, for the 0.065 um metal3 enclosure.
const VIA2_INSET: i64 = 70;

pub struct Drawn {
    pub cell: Cell,
    /// Inner edge of the guard ring.
    pub ring: Rect,
    /// Every wire in series with the leg, from its top node to the switch.
    pub wires: Vec<Wire>,
}

pub fn build(name: &str, design: &Design) -> Cell {
    draw(name, design).cell
}

/// Centre of a rectangle on the 5 nm grid.
fn centre(rect: &Rect) -> (i64, i64) {
    let (x, y) = rect.center();
    (x.div_euclid(5) * 5, y.div_euclid(5) * 5)
}

fn via(center: (i64, i64)) -> Rect {
    Rect::new(center.0 - VIA / 2, center.1 - VIA / 2, center.0 + VIA / 2, center.1 + VIA / 2)
}

fn run(layer: &'static str, from: i64, to: i64, width: i64) -> Piece {
    Piece::Run { layer, length: (to - from).abs(), width }
}

pub fn draw(name: &str, design: &Design) -> Drawn {
    let unit = &design.unit;
    let segments = unit.segments as usize;
    let pitch = from_um(unit.width_um) + RES_SPACING;
    let length = from_um(unit.segment_length_um);
    let bodies = unit::stripes(unit);

    // second core beside the first, mirrored for an odd count so that its A
    // meets the first core's B at the same end
    let first = core("core", unit);
    let mirror = segments % 2 == 1;
    let dx = segments as i64 * pitch;
    let dy = if mirror { length } else { 0 };
    let place = |r: &Rect| if mirror { r.mirror_y().shift(dx, dy) } else { r.shift(dx, dy) };
    let mut cell = Cell::new(name);
    cell.absorb(&first.cell, false, 0, 0);
    cell.absorb(&first.cell, mirror, dx, dy);
    let second_a = place(&first.a);
    let second_b = place(&first.b);
    let join = first.b.union(&second_a);
    cell.paint("metal1", join);

    // guard ring around both cores
    let extent = core_extent(unit).union(&core_extent(unit).shift(dx, 0));
    let inner = extent.grow(RES_TO_TAP);
    let ring_metal = paint_ring(&mut cell, inner);
    let outer = inner.grow(RING_DIFF);

    // TOP leaves the first stripe's lower head on metal2, down past the ring
    let top_head = centre(&first.a);
    let top_wire = Rect::new(top_head.0 - WIRE / 2, outer.y0 - TOP_TAIL, top_head.0 + WIRE / 2, top_head.1 + WIRE / 2);
    cell.paint("via1", via(top_head));
    cell.paint("metal2", top_wire);
    let top_label = Rect::new(top_wire.x0, top_wire.y0, top_wire.x1, top_wire.y0 + WIRE);

    // switch, mirrored, its VSS tap against the ring's lower side
    let drawn = switch::draw(SWITCH, design);
    let sbox = drawn.cell.bbox().expect("the leg switch drew nothing");
    let sx = (outer.x1 - sbox.x1).max(top_wire.x1 + SWITCH_CLEAR - sbox.x0);
    let sy = outer.y0 + sbox.y0;
    cell.absorb(&drawn.cell, true, sx, sy);
    let port = |name: &str| {
        let p = drawn.cell.ports.iter().find(|p| p.name == name).expect("leg switch port");
        (p.layer, p.rect.mirror_y().shift(sx, sy))
    };
    let (_, rail) = port("VSS");
    let bridge = Rect::new(rail.x0.max(ring_metal.x0), rail.y0, rail.x1.min(ring_metal.x1), ring_metal.y1);
    cell.paint("metal1", bridge);

    // The lower unit's end runs down on metal2 from a via1 array over its head,
    // jogs over the ring's lower side where it must, and drops through a via2
    // array onto the switch's OUT metal3 beside the ring.
    let head = second_b;
    let head_vias = head.grow(-HEAD_VIA_INSET);
    let low_head = centre(&head);
    let jog = outer.y0 + RING_DIFF / 2;
    let landing = drawn.landing.mirror_y().shift(sx, sy);
    let land_width = LAND.min(landing.width() / 10 * 10);
    let land_x = (low_head.0.clamp(landing.x0 + land_width / 2, landing.x1 - land_width / 2)).div_euclid(5) * 5;
    let pad = Rect::new(land_x - land_width / 2, landing.y0, land_x + land_width / 2, jog + WIRE / 2);
    cell.paint("metal2", head);
    cell.paint("via1", head_vias);
    cell.paint("metal2", Rect::new(low_head.0 - WIRE / 2, jog - WIRE / 2, low_head.0 + WIRE / 2, low_head.1 + WIRE / 2));
    cell.paint("metal2", Rect::new(low_head.0.min(land_x) - WIRE / 2, jog - WIRE / 2, low_head.0.max(land_x) + WIRE / 2, jog + WIRE / 2));
    cell.paint("metal2", pad);
    cell.paint("via2", pad.grow(-VIA2_INSET));
    cell.paint("metal3", pad);

    // ports, one label for each net
    for name in ["D", "VREFH", "VREFL"] {
        let (layer, rect) = port(name);
        cell.port(name, layer, rect);
    }
    cell.port("TOP", "metal2", top_label);
    let (layer, vdd) = port("VDD");
    cell.port("VDD", layer, vdd);
    cell.port("VSS", "metal1", ring_metal);

    // wires in series, head to head along the straps, which sit at the top
    // after even stripes and at the bottom after odd ones
    let head_height = first.a.height();
    let strap = |k: usize| -> Wire {
        let top = k % 2 == 0;
        let name = if k + 1 == segments { "units".to_string() } else { format!("strap {}-{}", k + 1, k + 2) };
        let (left, right) = (stripe(&bodies, pitch, k), stripe(&bodies, pitch, k + 1));
        Wire {
            name,
            pieces: vec![
                Piece::Cuts { layer: "viali", area: head_cuts(&left, top) },
                run("metal1", left.center().0, right.center().0, head_height),
                Piece::Cuts { layer: "viali", area: head_cuts(&right, top) },
            ],
        }
    };
    let mut wires = vec![Wire {
        name: "top".to_string(),
        pieces: vec![
            Piece::Cuts { layer: "viali", area: head_cuts(&bodies[0], false) },
            Piece::Cuts { layer: "via1", area: via(top_head) },
            run("metal2", top_head.1, top_label.center().1, WIRE),
        ],
    }];
    wires.extend((0..2 * segments - 1).map(strap));
    let last = stripe(&bodies, pitch, 2 * segments - 1);
    wires.push(Wire {
        name: "switch".to_string(),
        pieces: vec![
            Piece::Cuts { layer: "viali", area: head_cuts(&last, false) },
            Piece::Cuts { layer: "via1", area: head_vias },
            run("metal2", low_head.1, jog, WIRE),
            run("metal2", low_head.0, land_x, WIRE),
            Piece::Cuts { layer: "via2", area: pad.grow(-VIA2_INSET) },
        ],
    });
    Drawn { cell, ring: inner, wires }
}

/// Stripe k of the leg, counting the second core's stripes on from the first's.
fn stripe(bodies: &[Rect], pitch: i64, k: usize) -> Rect {
    let count = bodies.len();
    if k < count {
        bodies[k]
    } else {
        bodies[k - count].shift(count as i64 * pitch, 0)
    }
}
