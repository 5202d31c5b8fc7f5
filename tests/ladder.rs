use delrung::ladder::{Drive, Ladder, Leak, Mode, Switch};
use delrung::linearity::{Line, Linearity};

// 1+1 ladder with unequal units, ideal switches, VREFH = 1, VREFL = 0:
// thermometer leg 1 + 2 ohm, bit leg 1 + 3 ohm, rung 2 ohm, termination 2 + 3 ohm.
fn two_bit(mode: Mode) -> Ladder {
    let mut ladder = Ladder::nominal(1, 1, 1.0, Switch::IDEAL, mode).unwrap();
    ladder.set_units(&[1.0, 2.0, 1.0, 3.0, 2.0, 2.0, 3.0]).unwrap();
    ladder
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance * b.abs().max(1e-300)
}

// Node n0:  V0 (1/4 + 1/5 + 1/2) - VOUT/2 = Vbit/4
// VOUT:    -V0/2 + VOUT (1/2 + 1/3)       = Vleg/3
// Code 1: V0 = 5/13, VOUT = 3/13; code 2: V0 = 4/13, VOUT = 38/65;
// code 3: V0 = 9/13, VOUT = 53/65. VREFH current: 0, 2/13, 9/65, 9/65.
#[test]
fn voltage_mode_matches_exact_fractions() {
    let ladder = two_bit(Mode::Voltage);
    let expected = [(0.0, 0.0, 0.0), (5.0 / 13.0, 3.0 / 13.0, 2.0 / 13.0), (4.0 / 13.0, 38.0 / 65.0, 9.0 / 65.0), (9.0 / 13.0, 53.0 / 65.0, 9.0 / 65.0)];
    let curve = ladder.transfer(Drive::UNIT);
    for (code, (node, output, current)) in expected.into_iter().enumerate() {
        let op = ladder.solve(code, Drive::UNIT).unwrap();
        assert!(close(op.nodes[0], node, 1e-14) || node == 0.0 && op.nodes[0].abs() < 1e-15, "code {code}: {op:?}");
        assert!(close(op.output, output, 1e-14) || output == 0.0 && op.output.abs() < 1e-15, "code {code}: {op:?}");
        assert!(close(op.reference_current, current, 1e-14) || current == 0.0, "code {code}: {op:?}");
        assert!((curve[code] - output).abs() < 1e-15, "code {code}: {}", curve[code]);
    }
}

// Current mode: the top node at 1, every leg end at 0.
// V0 (1/4 + 1/5 + 1/2) = 1/2, so V0 = 10/19; the bit gives V0/4 = 5/38 and
// the thermometer leg 1/3. The reference draws (1 - V0)/2 + 1/3 = 65/114.
#[test]
fn current_mode_matches_exact_fractions() {
    let ladder = two_bit(Mode::Current);
    let expected = [0.0, 5.0 / 38.0, 1.0 / 3.0, 53.0 / 114.0];
    let curve = ladder.transfer(Drive::UNIT);
    for (code, output) in expected.into_iter().enumerate() {
        let op = ladder.solve(code, Drive::UNIT).unwrap();
        assert!(close(op.nodes[0], 10.0 / 19.0, 1e-14), "code {code}: {op:?}");
        assert!((op.output - output).abs() < 1e-15 && (curve[code] - output).abs() < 1e-15, "code {code}: {op:?}");
        assert!(close(op.reference_current, 65.0 / 114.0, 1e-14), "code {code}: {op:?}");
    }
}

#[test]
fn transfer_agrees_with_full_solve_at_every_code() {
    for mode in [Mode::Voltage, Mode::Current] {
        let mut ladder = Ladder::nominal(3, 5, 1000.0, Switch { high: 30.0, low: 10.0 }, mode).unwrap();
        let units: Vec<f64> = (0..ladder.unit_count()).map(|i| 1000.0 + 7.0 * ((i * 37) % 11) as f64).collect();
        ladder.set_units(&units).unwrap();
        ladder.bits[2].switch = Switch { high: 5.0, low: 50.0 };
        let drive = Drive { high: 1.8, low: 0.2 };
        let curve = ladder.transfer(drive);
        assert_eq!(curve.len(), 256);
        for (code, value) in curve.iter().enumerate() {
            let op = ladder.solve(code, drive).unwrap();
            assert!((op.output - value).abs() < 1e-12 * drive.high, "{mode:?} code {code}");
        }
    }
}

// Review R5: the worst VREFH current is not at the middle code.
#[test]
fn worst_reference_current_of_four_plus_eight() {
    let unit = 280e3;
    let ladder = Ladder::nominal(4, 8, unit, Switch::IDEAL, Mode::Voltage).unwrap();
    let drive = Drive { high: 1.8, low: 0.0 };
    let currents = ladder.reference_currents(drive);
    let (code, worst) = currents.iter().copied().enumerate().fold((0, f64::MIN), |a, b| if b.1 > a.1 { b } else { a });
    assert_eq!(code, 0x7ab);
    assert!((worst * unit / drive.high - 2.885).abs() < 0.0005, "{}", worst * unit / drive.high);
    let middle = currents[0x800] * unit / drive.high;
    assert!((middle - 2.0).abs() < 0.01, "{middle}");
}

// Review S1: a single factorisation at the low-state resistances misses the
// bow of a 100 ohm difference by 0.18 LSB, and the exact solve does not.
#[test]
fn superposition_misses_unequal_switch_states() {
    let ladder = Ladder::nominal(4, 8, 280e3, Switch { high: 300.0, low: 200.0 }, Mode::Voltage).unwrap();
    let drive = Drive { high: 1.8, low: 0.0 };
    let exact = Linearity::of(&ladder.transfer(drive), Line::Endpoint).unwrap();
    let superposed = Linearity::of(&ladder.superposed_transfer(drive), Line::Endpoint).unwrap();
    let miss = exact.inl.iter().zip(&superposed.inl).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
    assert!((miss - 0.183).abs() < 0.002, "{miss}");

    // with equal states the two agree
    let equal = Ladder::nominal(4, 8, 280e3, Switch::equal(200.0), Mode::Voltage).unwrap();
    let a = equal.transfer(drive);
    let b = equal.superposed_transfer(drive);
    let gap = a.iter().zip(&b).map(|(x, y)| (x - y).abs()).fold(0.0, f64::max);
    assert!(gap < 1e-12, "{gap}");
}

// With ideal switches the two modes differ only in scale (reciprocity).
#[test]
fn modes_share_one_normalised_curve() {
    let mut voltage = Ladder::nominal(3, 6, 10e3, Switch::IDEAL, Mode::Voltage).unwrap();
    let units: Vec<f64> = (0..voltage.unit_count()).map(|i| 10e3 * (1.0 + 1e-3 * ((i * 13 % 7) as f64 - 3.0))).collect();
    voltage.set_units(&units).unwrap();
    let mut current = voltage.clone();
    current.mode = Mode::Current;
    let a = Linearity::of(&voltage.transfer(Drive::UNIT), Line::Endpoint).unwrap();
    let b = Linearity::of(&current.transfer(Drive::UNIT), Line::Endpoint).unwrap();
    let gap = a.inl.iter().zip(&b.inl).map(|(x, y)| (x - y).abs()).fold(0.0, f64::max);
    assert!(gap < 1e-9, "{gap}");
}

#[test]
fn an_ideal_ladder_is_linear() {
    let ladder = Ladder::nominal(4, 8, 280e3, Switch::IDEAL, Mode::Voltage).unwrap();
    let curve = ladder.transfer(Drive { high: 1.8, low: 0.0 });
    for (code, value) in curve.iter().enumerate() {
        assert!((value - 1.8 * code as f64 / 4096.0).abs() < 1e-12, "code {code}");
    }
}

#[test]
fn unit_order_and_count() {
    let mut ladder = Ladder::nominal(2, 3, 1.0, Switch::IDEAL, Mode::Voltage).unwrap();
    assert_eq!(ladder.unit_count(), 3 * 3 + (1 << 3));
    let values: Vec<f64> = (1..=ladder.unit_count()).map(|i| i as f64).collect();
    ladder.set_units(&values).unwrap();
    assert_eq!(ladder.thermometer[0].units, [1.0, 2.0]);
    assert_eq!(ladder.thermometer[2].units, [5.0, 6.0]);
    assert_eq!(ladder.bits[0].units, [7.0, 8.0]);
    assert_eq!(ladder.rungs, vec![13.0, 14.0, 15.0]);
    assert_eq!(ladder.termination.units, [16.0, 17.0]);
    assert_eq!(ladder.units(), values);
}

#[test]
fn bad_ladders_fail() {
    let err = |r: anyhow::Result<Ladder>| format!("{:#}", r.unwrap_err());
    assert!(err(Ladder::nominal(4, 0, 1.0, Switch::IDEAL, Mode::Voltage)).contains("at least one bit"));
    assert!(err(Ladder::nominal(9, 8, 1.0, Switch::IDEAL, Mode::Voltage)).contains("over 16 bits"));
    Ladder::nominal(8, 8, 1.0, Switch::IDEAL, Mode::Voltage).unwrap();
    assert!(err(Ladder::nominal(4, 8, 0.0, Switch::IDEAL, Mode::Voltage)).contains("not positive"));
    assert!(err(Ladder::nominal(4, 8, f64::NAN, Switch::IDEAL, Mode::Voltage)).contains("not positive"));
    assert!(err(Ladder::nominal(4, 8, 1.0, Switch { high: -1.0, low: 0.0 }, Mode::Voltage)).contains("switch"));

    let mut ladder = Ladder::nominal(1, 1, 1.0, Switch::IDEAL, Mode::Voltage).unwrap();
    assert!(format!("{:#}", ladder.set_units(&[1.0; 6]).unwrap_err()).contains("6 unit values"));
    assert!(format!("{:#}", ladder.set_units(&[1.0; 8]).unwrap_err()).contains("8 unit values"));
    assert!(format!("{:#}", ladder.set_units(&[1.0, 1.0, -1.0, 1.0, 1.0, 1.0, 1.0]).unwrap_err()).contains("not positive"));
    assert_eq!(ladder.units(), vec![1.0; 7]);
    assert!(ladder.solve(4, Drive::UNIT).is_err());
    ladder.solve(3, Drive::UNIT).unwrap();
}

// Leakage as a current (review E1): the 1+1 ladder with a 1 ohm switch on
// the thermometer leg and 0.1 A into its switch node in both states. The leg
// is 4 ohm to its reference + 0.1 V. VOUT (1/2 + 1/4) - V0/2 = (Vref + 0.1)/4
// with V0 = VOUT / 1.9: code 0 gives VOUT = 19/370 and V0 = 1/37, code 2
// VOUT = 209/370 and V0 = 11/37. VREFH gives the low leg's leakage, 0.1 A,
// at code 0, and at code 2 the leg's own current less the leakage that its
// switch node sends back, (1.1 - 209/370)/4 - 0.1 = 5/148 A.
#[test]
fn leakage_moves_the_leg_source_by_the_switch_drop() {
    let mut ladder = two_bit(Mode::Voltage);
    ladder.thermometer[0].switch = Switch::equal(1.0);
    ladder.thermometer[0].units = [1.0, 2.0];
    ladder.thermometer[0].leak = Leak { high: 0.1, low: 0.1 };
    let curve = ladder.transfer(Drive::UNIT);
    for (code, output, node, current) in [(0, 19.0 / 370.0, 1.0 / 37.0, 0.1), (2, 209.0 / 370.0, 11.0 / 37.0, 5.0 / 148.0)] {
        let op = ladder.solve(code, Drive::UNIT).unwrap();
        assert!(close(op.output, output, 1e-13), "code {code}: {op:?}");
        assert!(close(op.nodes[0], node, 1e-13), "code {code}: {op:?}");
        assert!(close(op.reference_current, current, 1e-13), "code {code}: {op:?}");
        assert!(close(curve[code], output, 1e-13), "code {code}: {}", curve[code]);
    }
    // the sign: leakage out of the node lowers VOUT
    ladder.thermometer[0].leak = Leak { high: -0.1, low: -0.1 };
    assert!(ladder.solve(0, Drive::UNIT).unwrap().output < 0.0);
}
