use delrung::design::{Design, Driver, Switch};
use delrung::layout;
use delrung::netlist::SWITCH;
use delrung::sizing::area::{dac, Allowance};
use std::path::Path;

// no decoder, no channels, and rails of no width
const NONE: Allowance = Allowance {
    decoder_gates_per_leg: 0.0,
    decoder_gate_width_um: 2.0,
    route_pitch_um: 0.0,
    shared_wire_ohm: 1e12,
    metal4_ohm_sq: 0.047,
    metal5_ohm_sq: 0.029,
};

fn design() -> Design {
    let mut design = Design::load(Path::new("design/dac12.toml")).unwrap();
    design.unit.width_um = 1.41;
    design.unit.segments = 4;
    design.unit.segment_length_um = 300.0;
    design
}

fn height_um(design: &Design) -> f64 {
    layout::switch::build(SWITCH, design).bbox().unwrap().height() as f64 / 1000.0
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
fn switch_row_channels_and_decoder_add_height() {
    let design = design();
    let bare = dac(4, 8, &design, &NONE).unwrap();
    let switch_height = height_um(&design);
    // 24 switches fit under a 440 um row, so one row of them
    let array_height = bare.array_um2 / bare.width_um;
    assert!((bare.height_um - array_height - switch_height).abs() < 1e-9);
    assert_eq!(bare.decoder_rows, 0);

    // 15 legs of 4 gates of 2 um fill one row, as tall as the switch drawn
    // with the decoder's widths
    let with = dac(4, 8, &design, &Allowance { decoder_gates_per_leg: 4.0, route_pitch_um: 2.0, ..NONE }).unwrap();
    let mut gates = design.clone();
    let g = &design.decoder;
    gates.switch = Switch { vrefh_pfet_w_um: g.pfet_w_um, vrefh_nfet_w_um: g.nfet_w_um, vrefl_nfet_w_um: g.nfet_w_um, vrefl_pfet_w_um: g.pfet_w_um, l_um: g.l_um };
    gates.driver = Driver { nfet_w_um: g.nfet_w_um, pfet_w_um: g.pfet_w_um, l_um: g.l_um };
    let row = height_um(&gates);
    assert!(row > 3.0 && row < switch_height, "gate row {row} um");
    let channels = 2.0 * (24.0 + 8.0) * 2.0;
    assert_eq!(with.decoder_rows, 1);
    assert!((with.height_um - bare.height_um - channels - row).abs() < 1e-9);

    // more gates than one row holds take a second row
    let gate_width = 1.01 * bare.width_um / 60.0;
    let two = dac(4, 8, &design, &Allowance { decoder_gates_per_leg: 4.0, decoder_gate_width_um: gate_width, ..NONE }).unwrap();
    assert_eq!(two.decoder_rows, 2);
}

#[test]
fn rails_by_hand() {
    // 2 ohm end to end along the row: 0.047 ohm/sq on metal4 over 440 um is
    // about 10 um, under the switch row, so no height is added
    let design = design();
    let bare = dac(4, 8, &design, &NONE).unwrap();
    let two = dac(4, 8, &design, &Allowance { shared_wire_ohm: 2.0, ..NONE }).unwrap();
    assert!((two.rails_um.0 - 0.047 * bare.width_um / 2.0).abs() < 1e-9, "{:?}", two.rails_um);
    assert!((two.rails_um.1 - 0.029 * bare.width_um / 2.0).abs() < 1e-9, "{:?}", two.rails_um);
    assert!((two.bus_um - 0.047 * bare.array_um2 / (bare.array_um2 / bare.width_um) / 2.0).abs() < 1e-6);
    assert!(two.rails_um.0 < height_um(&design));
    assert_eq!(two.height_um, bare.height_um);

    // a rail wider than the switch row sets the band's height, whichever rail it is
    let switch_height = height_um(&design);
    for (m4, m5) in [(0.2, 0.029), (0.029, 0.2)] {
        let wide = dac(4, 8, &design, &Allowance { shared_wire_ohm: 2.0, metal4_ohm_sq: m4, metal5_ohm_sq: m5, ..NONE }).unwrap();
        let rail = 0.2 * bare.width_um / 2.0;
        assert!(rail > switch_height);
        assert!((wide.height_um - bare.height_um - (rail - switch_height)).abs() < 1e-9, "{m4} {m5}");
    }

    // a VOUT bus just wider than the array, or a bound of no resistance, fails
    let array_height = bare.array_um2 / bare.width_um;
    let array_width = bare.array_um2 / array_height;
    let fits = 0.047 * array_width / (0.999 * array_height);
    assert!(dac(4, 8, &design, &Allowance { shared_wire_ohm: fits, ..NONE }).is_ok());
    assert!(dac(4, 8, &design, &Allowance { shared_wire_ohm: 0.047 * array_width / (1.001 * array_height), ..NONE }).is_err());
    assert!(dac(4, 8, &design, &Allowance { shared_wire_ohm: 0.0, ..NONE }).is_err());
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
