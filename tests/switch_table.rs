//! The committed switch table against a fresh characterisation of the design point's switch.

use delrung::design::Design;
use delrung::sizing::{self, Input};
use delrung::spec::Spec;
use delrung::switches::{self, Grid, SwitchSize, Table};
use std::path::{Path, PathBuf};

const TABLE: &str = "tests/fixtures/switch_table.toml";

#[test]
fn table_covers_the_sizing_grid_at_every_corner() {
    let input = Input::load(Path::new("design/sizing.toml")).unwrap();
    let spec = Spec::load(&input.spec).unwrap();
    let table = Table::read(Path::new(TABLE)).unwrap();
    for corner in &spec.corners {
        for size in input.switch.sizes() {
            table.lookup(&corner.name, size).unwrap();
        }
    }
}

#[test]
fn design_point_switch_reproduces() {
    let input = Input::load(Path::new("design/sizing.toml")).unwrap();
    let spec = Spec::load(&input.spec).unwrap();
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let size = SwitchSize::of(&design.switch).unwrap();
    let grid = Grid {
        nfet_w_um: vec![size.nfet_w_um],
        pfet_w_um: vec![size.pfet_w_um],
        partner_w_um: vec![size.partner_w_um],
        l_um: vec![size.l_um],
        vrefh_floor_v: input.switch.vrefh_floor_v,
        cell: sizing::switch_cell(&spec, &input.driver),
    };
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("switch_table_check");
    let fresh = switches::characterise(&spec, "signoff/dac12.limits.toml", &grid, 4, &folder).unwrap();
    let table = Table::read(Path::new(TABLE)).unwrap();
    for corner in &spec.corners {
        let a = table.lookup(&corner.name, size).unwrap();
        let b = fresh.lookup(&corner.name, size).unwrap();
        let pairs = [
            ("r_high_ohm", a.r_high_ohm, b.r_high_ohm, 1e-3),
            ("r_low_ohm", a.r_low_ohm, b.r_low_ohm, 1e-3),
            ("r_high_floor_ohm", a.r_high_floor_ohm, b.r_high_floor_ohm, 1e-3),
            // leakage to ten times the runs' abstol, their resolution
            ("leak_high_a", a.leak_high_a, b.leak_high_a, 10.0 * switches::ABSTOL_A),
            ("leak_low_a", a.leak_low_a, b.leak_low_a, 10.0 * switches::ABSTOL_A),
            ("dr_high_dvth_p", a.dr_high_dvth_p, b.dr_high_dvth_p, 1e-2),
            ("dr_low_dvth_n", a.dr_low_dvth_n, b.dr_low_dvth_n, 1e-2),
        ];
        for (name, committed, now, floor) in pairs {
            assert!((committed - now).abs() <= 1e-4 * committed.abs() + floor, "{} {name}: table {committed}, now {now}", corner.name);
        }
    }
}

/// With VREFH at the floor the VREFH gate's pfet has less overdrive, so its
/// high state lies above the one at VDD in every entry; a floor equal to the
/// high state would make the partner choice trivial (review W4).
#[test]
fn floor_state_is_above_the_high_state_in_every_entry() {
    let table = Table::read(Path::new(TABLE)).unwrap();
    assert!(!table.entries.is_empty());
    for entry in &table.entries {
        let f = &entry.figures;
        assert!(f.r_high_floor_ohm > f.r_high_ohm, "{} {}: {} at the floor, {} at VDD", entry.corner, entry.size, f.r_high_floor_ohm, f.r_high_ohm);
    }
}

#[test]
fn table_reads_back_as_written() {
    let text = std::fs::read_to_string(TABLE).unwrap();
    let written = Table::read(Path::new(TABLE)).unwrap().text();
    let first = written.lines().zip(text.lines()).position(|(a, b)| a != b);
    assert!(written == text, "the table differs from its writer's text at line {first:?} ({} lines against {})", written.lines().count(), text.lines().count());
}
