use delrung::design::Design;
use delrung::layout::{self, check, leg, unit, wires, Cell, Rect};
use delrung::netlist;
use std::path::Path;

const RING: [&str; 3] = ["psubdiff", "locali", "metal1"];

fn design() -> Design {
    Design::load(Path::new("design/dac12.toml")).unwrap()
}

fn designs() -> Vec<Design> {
    let mut all = Vec::new();
    for width in [1.41, 2.85] {
        for segments in 1..=8 {
            let mut d = design();
            d.unit.width_um = width;
            d.unit.segments = segments;
            all.push(d);
        }
    }
    all
}

#[test]
fn one_ring_around_both_units_for_every_segment_count() {
    for d in designs() {
        let cell = leg::build(netlist::LEG, &d);
        let label = format!("{} x {}", d.unit.segments, d.unit.width_um);
        check::one_ring_around_all(&cell, &RING).unwrap_or_else(|e| panic!("{label}: {e:#}"));
        check::ring_closed(&cell, &RING).unwrap_or_else(|e| panic!("{label}: {e:#}"));
        assert_eq!(cell.on("ppolyres").count(), 2 * d.unit.segments as usize, "{label}");
    }
}

#[test]
fn one_label_per_net_in_every_top_cell() {
    for d in designs() {
        for cell in layout::all(&d).unwrap() {
            let ports: &[&str] = match cell.name.as_str() {
                netlist::UNIT => &netlist::UNIT_PORTS,
                netlist::SWITCH => &netlist::SWITCH_PORTS,
                _ => &netlist::LEG_PORTS,
            };
            check::ports_on_metal(&cell, ports).unwrap_or_else(|e| panic!("{e:#}"));
            check::labels_apart(&cell).unwrap_or_else(|e| panic!("{} segments: {e:#}", d.unit.segments));
        }
    }
}

#[test]
fn two_labels_on_one_net_fail() {
    let mut cell = leg::build(netlist::LEG, &design());
    let vss = cell.ports.iter().find(|p| p.name == "VSS").unwrap().clone();
    cell.port("GND", vss.layer, vss.rect);
    assert!(check::labels_apart(&cell).is_err());
}

#[test]
fn rings_around_each_unit_alone_fail() {
    // two unit_res cells side by side: every stripe is ringed, the pair is not
    let d = design();
    let single = unit::build(netlist::UNIT, &d.unit);
    let width = single.bbox().unwrap().width();
    let mut pair = Cell::new("pair");
    pair.absorb(&single, false, 0, 0);
    pair.absorb(&single, false, width + 2000, 0);
    check::ring_closed(&pair, &RING).unwrap();
    assert!(check::one_ring_around_all(&pair, &RING).is_err());
}

#[test]
fn leg_ends_stay_off_the_ring() {
    let cell = leg::build(netlist::LEG, &design());
    for port in ["TOP", "VREFH", "VREFL", "D"] {
        check::clear_of_taps(&cell, port).unwrap_or_else(|e| panic!("{e:#}"));
    }
}

#[test]
fn top_joined_to_the_ring_fails() {
    // a via where TOP's metal2 crosses the ring's metal1
    let mut cell = leg::build(netlist::LEG, &design());
    let top = check::net(&cell, "TOP").unwrap();
    let wire = top.iter().map(|&i| &cell.shapes[i]).find(|s| s.layer == "metal2" && s.rect.height() > 2000).unwrap().rect;
    let ring = cell.ports.iter().find(|p| p.name == "VSS").unwrap().rect;
    let x = wire.center().0 / 5 * 5;
    let y = ring.center().1 / 5 * 5;
    cell.paint("via1", Rect::new(x - 130, y - 130, x + 130, y + 130));
    assert!(check::clear_of_taps(&cell, "TOP").is_err());
}

#[test]
fn leg_is_on_the_grid() {
    for d in designs() {
        for shape in &leg::build(netlist::LEG, &d).shapes {
            let r = shape.rect;
            assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % 5 == 0), "{} {}", shape.layer, r);
        }
    }
}

#[test]
fn values_just_past_the_limits_are_refused() {
    let cases: Vec<Box<dyn Fn(&mut Design)>> = vec![
        Box::new(|d| d.unit.segments = 0),
        Box::new(|d| d.unit.segments = 9),
        Box::new(|d| d.unit.segment_length_um = 49.995),
        Box::new(|d| d.unit.segment_length_um = 600.005),
        Box::new(|d| d.unit.width_um = 1.415),
        Box::new(|d| d.switch.vrefh_pfet_w_um = 32.005),
        Box::new(|d| d.switch.vrefl_pfet_w_um = 0.415),
        Box::new(|d| d.switch.l_um = 0.175),
        Box::new(|d| d.driver.nfet_w_um = 8.005),
    ];
    for (k, case) in cases.iter().enumerate() {
        let mut d = design();
        case(&mut d);
        assert!(layout::all(&d).is_err(), "case {k}");
    }
    for (segments, length) in [(1, 50.0), (8, 600.0)] {
        let mut d = design();
        d.unit.segments = segments;
        d.unit.segment_length_um = length;
        assert_eq!(layout::all(&d).unwrap().len(), 3);
    }
}

fn tech() -> wires::Tech {
    wires::Tech::load(&design().kit().unwrap()).unwrap()
}

#[test]
fn strap_by_hand() {
    // metal1 at 0.125 ohm/sq across one 1.89 um pitch of the 2.105 um high head
    // metal, and two heads of 4 by 6 mcon cuts at 9.3 ohm each
    let drawn = leg::draw(netlist::LEG, &design());
    let strap = drawn.wires.iter().find(|w| w.name == "units").unwrap();
    let hand = 0.125 * 1890.0 / 2105.0 + 2.0 * 9.3 / 24.0;
    let ohm = tech().wire_ohm(strap).unwrap();
    assert!((ohm - hand).abs() < 1e-9, "{ohm} against {hand}");
}

#[test]
fn every_wire_in_series_is_reported() {
    for d in designs() {
        let drawn = leg::draw(netlist::LEG, &d);
        let names: Vec<&str> = drawn.wires.iter().map(|w| w.name.as_str()).collect();
        let segments = d.unit.segments as usize;
        assert_eq!(names.len(), 2 * segments + 1, "{names:?}");
        assert_eq!(names.iter().filter(|n| **n == "units").count(), 1);
        assert!(names.contains(&"top") && names.contains(&"switch"));
    }
}

#[test]
fn switch_wire_lands_on_out_through_cut_arrays() {
    let tech = tech();
    for d in designs() {
        let drawn = leg::draw(netlist::LEG, &d);
        let wire = drawn.wires.iter().find(|w| w.name == "switch").unwrap();
        let mut seen = Vec::new();
        for piece in &wire.pieces {
            if let wires::Piece::Cuts { layer: layer @ ("via1" | "via2"), area } = piece {
                let (_, squares) = tech.contact[layer];
                assert!(squares.count(area) >= 4, "{layer} at {area}");
                seen.push(*layer);
            }
        }
        // the wire reaches metal2 through via1 and the switch's OUT pad through via2
        for layer in ["via1", "via2"] {
            assert!(seen.contains(&layer), "the switch wire has no {layer} array: {:?}", wire.pieces);
        }
        assert!(tech.wire_ohm(wire).unwrap() < 3.0);
    }
}

#[test]
fn wire_limit_is_a_share_of_2r() {
    let limit = wires::limit_ohm(&design()).unwrap();
    // 6 segments of 1.41 by 285.16 um, about 66 kohm each at tt
    assert!(limit > 19.0 && limit < 20.5, "{limit}");
}

#[test]
fn a_wire_just_over_the_limit_fails() {
    let tech = tech();
    let drawn = leg::draw(netlist::LEG, &design());
    let (name, worst) = drawn
        .wires
        .iter()
        .map(|w| (w.name.clone(), tech.wire_ohm(w).unwrap()))
        .fold((String::new(), 0.0), |a, b| if b.1 > a.1 { b } else { a });
    assert!(wires::report(&tech, &drawn.wires, worst * 1.0001, "leg").is_ok());
    let message = format!("{:#}", wires::report(&tech, &drawn.wires, worst * 0.9999, "leg").unwrap_err());
    assert!(message.contains(&format!("{name} is")) && message.matches(" is ").count() == 1, "{message}");
    assert!(wires::report(&tech, &[], 20.0, "leg").is_err());
}

#[test]
fn worst_wire_is_named_in_either_order() {
    let tech = tech();
    let long = wires::Wire { name: "long".into(), pieces: vec![wires::Piece::Run { layer: "metal2", length: 400_000, width: 400 }] };
    let short = wires::Wire { name: "short".into(), pieces: vec![wires::Piece::Run { layer: "metal2", length: 4_000, width: 400 }] };
    for order in [vec![long.clone(), short.clone()], vec![short, long]] {
        let message = format!("{:#}", wires::report(&tech, &order, 100.0, "leg").unwrap_err());
        assert!(message.contains("long is 125.00") && !message.contains("short"), "{message}");
    }
}

#[test]
fn technology_file_without_a_value_fails() {
    let path = delrung::kit::Kit::named("sky130").unwrap().magic_tech().unwrap();
    let text = std::fs::read_to_string(path).unwrap();
    let without = text.replacen("contact m2c", "contact m2x", 1);
    assert!(wires::Tech::parse(&without).is_err());
    let garbled = text.replacen("resist (allm2)/metal2\t\t   125", "resist (allm2)/metal2 lots", 1);
    assert!(wires::Tech::parse(&garbled).is_err());
    assert!(wires::Tech::parse("").is_err());
    let tech = wires::Tech::parse(&text).unwrap();
    assert_eq!(tech.sheet["metal2"], 0.125);
    assert_eq!(tech.contact["via1"].0, 4.5);
}

#[test]
fn cut_count_of_a_contact_area() {
    let squares = wires::Squares { border: 0, size: 170, spacing: 190 };
    assert_eq!(squares.count(&Rect::new(0, 0, 170, 170)), 1);
    assert_eq!(squares.count(&Rect::new(0, 0, 529, 170)), 1);
    assert_eq!(squares.count(&Rect::new(0, 0, 530, 170)), 2);
    assert_eq!(squares.count(&Rect::new(0, 0, 160, 170)), 0);
    let tech = tech();
    let none = wires::Piece::Cuts { layer: "via1", area: Rect::new(0, 0, 200, 200) };
    assert!(tech.ohm(&none).is_err());
}

/// The count the guard-ring check holds each drawn cell to.
#[test]
fn resistor_count_of_every_cell() {
    for d in designs() {
        for cell in layout::all(&d).unwrap() {
            let expected = match cell.name.as_str() {
                netlist::UNIT => d.unit.segments as usize,
                netlist::SWITCH => 0,
                _ => 2 * d.unit.segments as usize,
            };
            assert_eq!(cell.resistors(), expected, "{} with {} segments", cell.name, d.unit.segments);
            assert_eq!(
                cell.resistor_view(),
                format!("# poly resistors as the tiler drew them, written by delrung tile\ncell {}\nresistors {expected}\n", cell.name)
            );
        }
    }
}

#[test]
fn touching_resistor_rectangles_are_one_resistor() {
    let mut cell = Cell::new("r");
    cell.paint("ppolyres", Rect::new(0, 0, 1410, 10_000));
    cell.paint("ppolyres", Rect::new(0, 10_000, 1410, 20_000));
    cell.paint("ppolyres", Rect::new(500, 5_000, 900, 6_000));
    assert_eq!(cell.resistors(), 1);
    cell.paint("ppolyres", Rect::new(1890, 0, 3300, 10_000));
    assert_eq!(cell.resistors(), 2);
    // a third piece joins the two across the gap
    cell.paint("ppolyres", Rect::new(1410, 0, 1890, 100));
    assert_eq!(cell.resistors(), 1);
}
