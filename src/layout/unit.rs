//! Unit resistor: equal res_high_po stripes in series inside a p+ tap ring on VSS.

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
        let mcon = if top {
            Rect::new(body.x0 + RES_MCON_INSET_X, body.y1 + RES_MCON_Y0, body.x1 - RES_MCON_INSET_X, body.y1 + RES_MCON_Y1)
        } else {
            Rect::new(body.x0 + RES_MCON_INSET_X, body.y0 - RES_MCON_Y1, body.x1 - RES_MCON_INSET_X, body.y0 - RES_MCON_Y0)
        };
        cell.paint("viali", mcon);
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

/// Paints a closed p+ tap ring with contacts and metal1 around `inner`.
/// Contact strips stop short of the corners so that each stays one rectangle.
pub fn paint_ring(cell: &mut Cell, inner: Rect) -> Rect {
    let diff = ring_sides(inner, RING_DIFF);
    for side in diff {
        cell.paint("psubdiff", side);
    }
    let mid = (RING_DIFF - CONTACT) / 2;
    let li_in = inner.grow((RING_DIFF - RING_LI) / 2);
    for side in ring_sides(li_in, RING_LI) {
        cell.paint("locali", side);
    }
    let m1_in = inner.grow((RING_DIFF - RING_M1) / 2);
    let m1_sides = ring_sides(m1_in, RING_M1);
    for side in m1_sides {
        cell.paint("metal1", side);
    }
    let c = inner.grow(mid);
    let corner = RING_DIFF + 300;
    let strips = [
        Rect::new(inner.x0 + corner - RING_DIFF, c.y0 - CONTACT, inner.x1 - corner + RING_DIFF, c.y0),
        Rect::new(inner.x0 + corner - RING_DIFF, c.y1, inner.x1 - corner + RING_DIFF, c.y1 + CONTACT),
        Rect::new(c.x0 - CONTACT, inner.y0 + corner - RING_DIFF, c.x0, inner.y1 - corner + RING_DIFF),
        Rect::new(c.x1, inner.y0 + corner - RING_DIFF, c.x1 + CONTACT, inner.y1 - corner + RING_DIFF),
    ];
    for strip in strips {
        cell.paint("psubdiffcont", strip);
        cell.paint("viali", strip);
    }
    m1_sides[0]
}

pub fn build(name: &str, unit: &Unit) -> Cell {
    let mut cell = Cell::new(name);
    let bodies = stripes(unit);
    for body in &bodies {
        paint_stripe(&mut cell, *body);
    }

    // series straps, alternating top and bottom
    for i in 0..bodies.len().saturating_sub(1) {
        let top = i % 2 == 0;
        let strap = head_metal(&bodies[i], top).union(&head_metal(&bodies[i + 1], top));
        cell.paint("metal1", strap);
    }

    let last = bodies.len() - 1;
    let b_top = last.is_multiple_of(2);
    cell.port("A", "metal1", head_metal(&bodies[0], false));
    cell.port("B", "metal1", head_metal(&bodies[last], b_top));

    let extent = bodies[0].union(&bodies[last]).grow_xy(0, RES_HEAD);
    let ring_metal = paint_ring(&mut cell, extent.grow(RES_TO_TAP));
    cell.port("VSS", "metal1", ring_metal);
    cell
}
