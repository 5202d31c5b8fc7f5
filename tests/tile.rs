use delrung::design::Design;
use delrung::layout::{check, unit, Cell, Rect};
use delrung::netlist;
use std::path::Path;

fn design() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

const RING: [&str; 3] = ["psubdiff", "locali", "metal1"];

#[test]
fn unit_ring_closed_for_every_segment_count() {
    let mut d = design();
    for segments in 1..=8 {
        d.unit.segments = segments;
        let cell = unit::build("u", &d.unit);
        check::ring_closed(&cell, &RING).unwrap_or_else(|e| panic!("{segments} segments: {e:#}"));
        assert_eq!(cell.on("ppolyres").count(), segments as usize);
    }
}

#[test]
fn unit_ring_closed_at_both_widths() {
    let mut d = design();
    for width in [1.41, 2.85] {
        d.unit.width_um = width;
        check::ring_closed(&unit::build("u", &d.unit), &RING).unwrap();
    }
}

fn without_side(cell: &Cell, layer: &str, pick: impl Fn(&Rect) -> bool) -> Cell {
    let mut cut = cell.clone();
    let before = cut.shapes.len();
    let mut removed = false;
    cut.shapes.retain(|s| {
        let drop = !removed && s.layer == layer && pick(&s.rect);
        removed |= drop;
        !drop
    });
    assert_eq!(cut.shapes.len(), before - 1);
    cut
}

#[test]
fn ring_missing_a_side_fails() {
    let cell = unit::build("u", &design().unit);
    for layer in RING {
        let bbox = cell.on(layer).fold(None, |a: Option<Rect>, r| Some(a.map_or(*r, |a| a.union(r)))).unwrap();
        // the ring's right side is the rightmost tall shape on this layer
        let cut = without_side(&cell, layer, |r| r.x1 == bbox.x1 && r.height() > 10_000);
        assert!(check::ring_closed(&cut, &RING).is_err(), "{layer}");
    }
}

#[test]
fn ring_with_a_gap_fails() {
    let mut cell = unit::build("u", &design().unit);
    let bbox = cell.on("psubdiff").fold(None, |a: Option<Rect>, r| Some(a.map_or(*r, |a| a.union(r)))).unwrap();
    // split the bottom side, leaving a 200 nm gap in the middle
    let index = cell.shapes.iter().position(|s| s.layer == "psubdiff" && s.rect.y0 == bbox.y0).unwrap();
    let side = cell.shapes.remove(index).rect;
    let (mid, _) = side.center();
    cell.paint("psubdiff", Rect::new(side.x0, side.y0, mid - 100, side.y1));
    cell.paint("psubdiff", Rect::new(mid + 100, side.y0, side.x1, side.y1));
    assert!(check::ring_closed(&cell, &["psubdiff"]).is_err());
}

#[test]
fn ring_not_around_a_stripe_fails() {
    let mut cell = unit::build("u", &design().unit);
    let bbox = cell.bbox().unwrap();
    cell.paint("ppolyres", Rect::new(bbox.x1 + 2000, 0, bbox.x1 + 3410, 50_000));
    assert!(check::ring_closed(&cell, &["psubdiff"]).is_err());
}

#[test]
fn unit_ports_on_metal() {
    let cell = unit::build(netlist::UNIT, &design().unit);
    check::ports_on_metal(&cell, &netlist::UNIT_PORTS).unwrap();
}

#[test]
fn port_off_metal_fails() {
    let mut cell = unit::build(netlist::UNIT, &design().unit);
    let port = cell.ports.iter_mut().find(|p| p.name == "A").unwrap();
    port.layer = "xpolycontact";
    assert!(check::ports_on_metal(&cell, &netlist::UNIT_PORTS).is_err());
    let mut cell = unit::build(netlist::UNIT, &design().unit);
    cell.ports.retain(|p| p.name != "B");
    assert!(check::ports_on_metal(&cell, &netlist::UNIT_PORTS).is_err());
}

#[test]
fn unit_ends_stay_off_the_ring() {
    let cell = unit::build(netlist::UNIT, &design().unit);
    check::clear_of_taps(&cell, "A").unwrap();
    check::clear_of_taps(&cell, "B").unwrap();
    assert!(check::clear_of_taps(&cell, "VSS").is_err());
}

#[test]
fn encloses_needs_all_four_sides() {
    let target = Rect::new(0, 0, 100, 100);
    let ring = [
        Rect::new(-50, -50, 150, -10),
        Rect::new(-50, 110, 150, 150),
        Rect::new(-50, -50, -10, 150),
        Rect::new(110, -50, 150, 150),
    ];
    assert!(check::encloses(&ring, &target));
    for skip in 0..4 {
        let open: Vec<Rect> = ring.iter().enumerate().filter(|(i, _)| *i != skip).map(|(_, r)| *r).collect();
        assert!(!check::encloses(&open, &target), "side {skip}");
    }
    assert!(!check::encloses(&[], &target));
}

fn switch_cell() -> Cell {
    delrung::layout::switch::build(netlist::SWITCH, &design())
}

#[test]
fn switch_ports_on_metal() {
    check::ports_on_metal(&switch_cell(), &netlist::SWITCH_PORTS).unwrap();
}

#[test]
fn switch_signals_stay_off_the_taps() {
    let cell = switch_cell();
    for port in ["VREFL", "VREFH", "OUT", "D"] {
        check::clear_of_taps(&cell, port).unwrap_or_else(|e| panic!("{e:#}"));
    }
    assert!(check::clear_of_taps(&cell, "VSS").is_err());
    assert!(check::clear_of_taps(&cell, "VDD").is_err());
}

#[test]
fn vrefl_strapped_to_the_substrate_tap_fails() {
    let mut cell = switch_cell();
    let net = check::net(&cell, "VREFL").unwrap();
    let column = net.iter().map(|&i| cell.shapes[i].clone()).find(|s| s.layer == "metal1").unwrap().rect;
    let vss = cell.ports.iter().find(|p| p.name == "VSS").unwrap().rect;
    cell.paint("metal1", Rect::new(column.x0, vss.y0, column.x1, column.y1));
    assert!(check::clear_of_taps(&cell, "VREFL").is_err());
}

#[test]
#[should_panic(expected = "polycontact is not a Magic type")]
fn misspelt_layer_is_refused() {
    let mut cell = Cell::new("bad");
    cell.paint("polycontact", Rect::new(0, 0, 170, 170));
}
