//! Unit resistor: equal res_high_po stripes in series, as a ringless core and as
//! the unit_res cell inside its own p+ tap ring on VSS.

use super::geom::{from_um, Rect};
use super::rules::*;
use super::Cell;
use crate::design::Unit;

/// Stripe bodies, left to right, each the drawn ppolyres.
pub fn stripes(unit: &Unit) -> Vec<Rect> {
    let width = from_um(unit.width_um);
    let length = from_um(unit.segment_length_um);
    (0..unit.segments as i64)
        .map(|i| Rect::new(i * (width + RES_SPACING), 0, i * (width + RES_SPACING) + width, length))
        .collect()
}

/// Head metal of a stripe at its top or bottom end.
pub fn head_metal(body: &Rect, top: bool) -> Rect {
    if top {
        Rect::new(body.x0 + RES_M1_INSET_X, body.y1 + RES_M1_Y0, body.x1 - RES_M1_INSET_X, body.y1 + RES_M1_Y1)
    } else {
        Rect::new(body.x0 + RES_M1_INSET_X, body.y0 - RES_M1_Y1, body.x1 - RES_M1_INSET_X, body.y0 - RES_M1_Y0)
    }
}

/// Contact area on a stripe's head, from the poly contact up to metal1.
pub fn head_cuts(body: &Rect, top: bool) -> Rect {
    if top {
        Rect::new(body.x0 + RES_MCON_INSET_X, body.y1 + RES_MCON_Y0, body.x1 - RES_MCON_INSET_X, body.y1 + RES_MCON_Y1)
    } else {
        Rect::new(body.x0 + RES_MCON_INSET_X, body.y0 - RES_MCON_Y1, body.x1 - RES_MCON_INSET_X, body.y0 - RES_MCON_Y0)
    }
}

/// Paints one stripe with both heads.
pub fn paint_stripe(cell: &mut Cell, body: Rect) {
    cell.paint("ppolyres", body);
    for top in [false, true] {
        let head = if top {
            Rect::new(body.x0, body.y1, body.x1, body.y1 + RES_HEAD)
        } else {
            Rect::new(body.x0, body.y0 - RES_HEAD, body.x1, body.y0)
        };
        cell.paint("xpolycontact", head);
        cell.paint("viali", head_cuts(&body, top));
        cell.paint("metal1", head_metal(&body, top));
    }
}

/// The four sides of a tap ring whose inner edge is `inner`, as band rectangles.
pub fn ring_sides(inner: Rect, band: i64) -> [Rect; 4] {
    let outer = inner.grow(band);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

/// Contact centres along a run from `from` to `to`, evenly spaced at most `pitch` apart.
pub fn contact_centres(from: i64, to: i64, pitch: i64) -> Vec<i64> {
    let gaps = ((to - from) + pitch - 1) / pitch;
    let gaps = gaps.max(1);
    (0..=gaps).map(|k| snap_down(from + (to - from) * k / gaps)).collect()
}

fn snap_down(nm: i64) -> i64 {
    nm.div_euclid(5) * 5
}

/// Paints a closed p+ tap ring with local interconnect and metal1 around `inner`,
/// and returns its bottom metal1 side. Contacts stand at most RING_CONTACT_PITCH apart,
/// because a continuous row of them gives Magic's resistance extraction a mesh of
/// thousands of resistors on VSS.
pub fn paint_ring(cell: &mut Cell, inner: Rect) -> Rect {
    for side in ring_sides(inner, RING_DIFF) {
        cell.paint("psubdiff", side);
    }
    let li_in = inner.grow((RING_DIFF - RING_LI) / 2);
    for side in ring_sides(li_in, RING_LI) {
        cell.paint("locali", side);
    }
    let m1_in = inner.grow((RING_DIFF - RING_M1) / 2);
    let m1_sides = ring_sides(m1_in, RING_M1);
    for side in m1_sides {
        cell.paint("metal1", side);
    }

    // contacts on the band's centre line, clear of the corners
    let line = inner.grow(RING_DIFF / 2);
    let half = CONTACT / 2;
    let (x0, x1) = (inner.x0 + RING_CORNER, inner.x1 - RING_CORNER);
    let (y0, y1) = (inner.y0 + RING_CORNER, inner.y1 - RING_CORNER);
    let mut cuts = Vec::new();
    for x in contact_centres(x0, x1, RING_CONTACT_PITCH) {
        cuts.push((x, line.y0));
        cuts.push((x, line.y1));
    }
    for y in contact_centres(y0, y1, RING_CONTACT_PITCH) {
        cuts.push((line.x0, y));
        cuts.push((line.x1, y));
    }
    for (x, y) in cuts {
        let cut = Rect::new(x - half, y - half, x + half, y + half);
        cell.paint("psubdiffcont", cut);
        cell.paint("viali", cut);
    }
    m1_sides[0]
}

/// Ends of a unit core: A, where its first stripe starts, and B, where its last one ends.
pub struct Core {
    pub cell: Cell,
    pub a: Rect,
    pub b: Rect,
}

/// Stripes with their heads and series straps, without a ring. A sits on the
/// first stripe's lower head, and B on the top head of the last stripe for an odd
/// count and on its lower head for an even one.
pub fn core(name: &str, unit: &Unit) -> Core {
    let mut cell = Cell::new(name);
    let bodies = stripes(unit);
    for body in &bodies {
        paint_stripe(&mut cell, *body);
    }
    for i in 0..bodies.len().saturating_sub(1) {
        let top = i % 2 == 0;
        let strap = head_metal(&bodies[i], top).union(&head_metal(&bodies[i + 1], top));
        cell.paint("metal1", strap);
    }
    let last = bodies.len() - 1;
    Core {
        a: head_metal(&bodies[0], false),
        b: head_metal(&bodies[last], last.is_multiple_of(2)),
        cell,
    }
}

/// Extent of a core's stripes and heads.
pub fn core_extent(unit: &Unit) -> Rect {
    let bodies = stripes(unit);
    bodies[0].union(&bodies[bodies.len() - 1]).grow_xy(0, RES_HEAD)
}

pub fn build(name: &str, unit: &Unit) -> Cell {
    let core = core(name, unit);
    let mut cell = core.cell;
    cell.port("A", "metal1", core.a);
    cell.port("B", "metal1", core.b);
    let ring_metal = paint_ring(&mut cell, core_extent(unit).grow(RES_TO_TAP));
    cell.port("VSS", "metal1", ring_metal);
    cell
}
