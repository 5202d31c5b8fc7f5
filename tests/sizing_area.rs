use delrung::design::Design;
use delrung::layout;
use delrung::sizing::area::{dac, Allowance};
use std::path::Path;

const NONE: Allowance = Allowance { decoder_um2_per_leg: 0.0, route_pitch_um: 0.0 };

fn design() -> Design {
    let mut design = Design::load(Path::new("design/dac12.toml")).unwrap();
    design.unit.width_um = 1.41;
    design.unit.segments = 4;
    design.unit.segment_length_um = 300.0;
    design
}

#[test]
fn array_by_hand() {
    // 4+8: 56 units and 2 dummies of four 1.41 um stripes at a 1.89 um pitch,
    // 300 um bodies with 2.16 um heads, inside the unit cell's own ring
    let design = design();
    let area = dac(4, 8, &design, &NONE).unwrap();
    let cells = layout::all(&design).unwrap();
    let unit = cells[0].bbox().unwrap();
    let ring_x = unit.width() as f64 / 1000.0 - (4.0 * 1.89 - 0.48);
    let ring_y = unit.height() as f64 / 1000.0 - (300.0 + 2.0 * 2.16);
    let width = 58.0 * 4.0 * 1.89 - 0.48 + ring_x;
    let height = 300.0 + 2.0 * 2.16 + ring_y;
    assert!((area.array_um2 - width * height).abs() < 1e-6 * width * height, "{} {}", area.array_um2, width * height);
    assert!(ring_x > 2.0 && ring_x < 4.0 && ring_y > 2.0 && ring_y < 4.0, "{ring_x} {ring_y}");
}

#[test]
fn switch_row_and_decoder_add_height() {
    let design = design();
    let bare = dac(4, 8, &design, &NONE).unwrap();
    let switch = layout::all(&design).unwrap()[1].bbox().unwrap();
    let switch_height = switch.height() as f64 / 1000.0;
    // 24 switches fit under a 440 um row, so one row of them
    let array_height = bare.array_um2 / bare.width_um;
    assert!((bare.height_um - array_height - switch_height).abs() < 1e-9);

    let with = dac(4, 8, &design, &Allowance { decoder_um2_per_leg: 50.0, route_pitch_um: 2.0 }).unwrap();
    let channels = 2.0 * (24.0 + 8.0) * 2.0;
    let decoder = 15.0 * 50.0 / bare.width_um;
    assert!((with.height_um - bare.height_um - channels - decoder).abs() < 1e-9);
}

#[test]
fn more_units_take_more_area() {
    let design = design();
    let four = dac(4, 8, &design, &NONE).unwrap();
    let five = dac(5, 7, &design, &NONE).unwrap();
    // 87 units against 58
    let ratio = five.width_um / four.width_um;
    assert!(ratio > 1.45 && ratio < 1.52, "{ratio}");
}
