use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::rails::{At, Place, Wire, Wires};
use std::path::{Path, PathBuf};

const CASE: &str = "tests/cases/wires/rails2_bus2_end.txt";

fn case_text() -> String {
    std::fs::read_to_string(CASE).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rails");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn error_of(name: &str, text: &str) -> String {
    let path = written(name, text);
    let message = format!("{:#}", Wires::read(&path, 5, 7).unwrap_err());
    assert!(message.contains(&path.display().to_string()), "{name}: the message names no file: {message}");
    message
}

#[test]
fn committed_case_holds_every_leg_once() {
    let wires = Wires::read(Path::new(CASE), 5, 7).unwrap();
    let (h, l, v) = (wires.vrefh.as_ref().unwrap(), wires.vrefl.as_ref().unwrap(), wires.vout.as_ref().unwrap());
    assert_eq!((h.taps.len(), l.taps.len(), v.taps.len()), (39, 39, 32));
    assert_eq!(h.taps[15], At::Bit(0));
    assert_eq!(h.taps[22], At::Termination);
    assert_eq!(h.taps[23], At::Thermometer(16));
    assert_eq!(v.taps[31], At::Join);
    assert_eq!(h.pins, vec![0]);
    let total: f64 = h.segments.iter().sum();
    assert!((total - 2.0).abs() < 1e-9, "{total}");
    let total: f64 = v.segments.iter().sum();
    assert!((total - 2.0).abs() < 1e-9, "{total}");
}

#[test]
fn tap_count_that_differs_from_the_legs_fails_naming_the_file() {
    // the VREFH rail without leg 31's tap
    let text = case_text().replace("VREFH 38 t30 0.0526315789474 -\nVREFH 39 t31 - -\n", "VREFH 38 t30 - -\n");
    assert_ne!(text, case_text());
    let message = error_of("short_rail.txt", &text);
    assert!(message.contains("VREFH has 38 taps where the 5+7 DAC has 39"), "{message}");
    // and the whole file held to another split
    let message = format!("{:#}", Wires::read(Path::new(CASE), 4, 8).unwrap_err());
    assert!(message.contains(CASE) && message.contains("taps where the 4+8 DAC has"), "{message}");
}

#[test]
fn missing_report_fails_naming_the_file() {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rails/none.txt");
    let message = format!("{:#}", Wires::read(&path, 5, 7).unwrap_err());
    assert!(message.contains("cannot read the wire report") && message.contains(&path.display().to_string()), "{message}");
}

#[test]
fn garbled_reports_fail_naming_the_file() {
    let text = case_text();
    let cases = [
        ("header", text.replace("net tap at to_next_ohm pin", "net tap at ohm pin"), "not the header"),
        ("number", text.replacen("0.0526315789474", "0.05x", 1), "'0.05x' is not a resistance"),
        ("negative", text.replacen("0.0526315789474", "-0.05", 1), "'-0.05' is not a resistance"),
        ("net", text.replacen("VREFL 1 t1", "VREFM 1 t1", 1), "net VREFM is not one of"),
        ("leg", text.replacen("VREFH 2 t2", "VREFH 2 q2", 1), "'q2' names no leg or unit"),
        ("order", text.replacen("VREFH 3 t3", "VREFH 4 t3", 1), "tap 4 of VREFH, where tap 3 comes next"),
        ("pin", text.replacen("VREFH 1 t1 0.0526315789474 pin", "VREFH 1 t1 0.0526315789474 -", 1), "VREFH has no pin tap"),
        ("pin word", text.replacen("VREFH 1 t1 0.0526315789474 pin", "VREFH 1 t1 0.0526315789474 yes", 1), "pin is 'yes'"),
        ("last", text.replacen("VREFH 39 t31 - -", "VREFH 39 t31 0.05 -", 1), "'-' at its last"),
        ("fields", text.replacen("VREFH 2 t2 0.0526315789474 -", "VREFH 2 t2 0.0526315789474", 1), "has 4 fields, not 5"),
        ("twice", text.replacen("VREFH 2 t2", "VREFH 2 t1", 1), "names one leg at two taps"),
        ("bus leg", text.replacen("VOUT 32 j", "VOUT 32 e", 1), "VOUT has 32 taps where the 5+7 DAC has 32"),
        ("empty", "# nothing\n".to_string(), "holds no rows"),
        ("no taps", "net tap at to_next_ohm pin\n".to_string(), "holds no tap"),
    ];
    for (name, garbled, want) in cases {
        assert_ne!(garbled, text, "{name}: the case changes nothing");
        let message = error_of(&format!("{}.txt", name.replace(' ', "_")), &garbled);
        assert!(message.contains(want), "{name}: {message}");
    }
}

fn chain(segments: &[f64], pins: &[usize]) -> Wire {
    let taps = (1..=segments.len() + 1).map(At::Thermometer).collect();
    Wire { taps, segments: segments.to_vec(), pins: pins.to_vec(), scale: 1.0 }
}

#[test]
fn transfer_resistances_of_a_chain_by_hand() {
    // pinned at the first tap: the rise at t is the resistance the two
    // paths to the pin share
    let near = |z: Vec<Vec<f64>>, want: [[f64; 3]; 3]| {
        assert!(z.iter().flatten().zip(want.iter().flatten()).all(|(a, b)| (a - b).abs() < 1e-12), "{z:?} against {want:?}");
    };
    near(chain(&[2.0, 3.0], &[0]).resistances(), [[0.0, 0.0, 0.0], [0.0, 2.0, 2.0], [0.0, 2.0, 5.0]]);
    // pinned in the middle: the two halves do not meet
    near(chain(&[2.0, 3.0], &[1]).resistances(), [[2.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 3.0]]);
    // pinned at both ends: 2 ohm and 3 ohm in parallel at the middle tap
    let z = chain(&[2.0, 3.0], &[0, 2]).resistances();
    assert!((z[1][1] - 1.2).abs() < 1e-12, "{z:?}");
    // a zero segment joins two taps into one node
    let wire = chain(&[0.0, 3.0], &[2]);
    assert_eq!(wire.places().0, vec![Place::Inner(0), Place::Inner(0), Place::Port]);
    assert!((wire.resistances()[0][1] - 3.0).abs() < 1e-12);
}

/// 1+1 bits: leg t1 from VOUT, bit 0 and the termination from n0, the
/// joining unit from n0 to VOUT, every unit 1000 ohm and ideal switches.
fn tiny(wires: Wires) -> Ladder {
    Ladder::nominal(1, 1, 1000.0, Switch::IDEAL, Mode::Voltage).unwrap().with_wires(wires).unwrap()
}

fn rail(pin: usize) -> Wire {
    Wire { taps: vec![At::Thermometer(1), At::Bit(0), At::Termination], segments: vec![4.0, 6.0], pins: vec![pin], scale: 1.0 }
}

#[test]
fn wired_solve_against_a_hand_calculation() {
    let drive = Drive { high: 1.8, low: 0.0 };
    // code 2: t1 high, bit 0 low. VREFH reaches t1 through 10 ohm of rail,
    // and VOUT sees 2000 ohm of leg above it and 1000 + 1000 ohm below.
    let ladder = tiny(Wires { vrefh: Some(rail(2)), ..Wires::NONE });
    let op = ladder.solve(2, drive).unwrap();
    assert!((op.output - 1.8 * 2000.0 / 4010.0).abs() < 1e-12, "{}", op.output);
    assert!((op.reference_current - 1.8 / 4010.0).abs() < 1e-15, "{}", op.reference_current);
    // with the pin at t1 the rail carries nothing
    let op = tiny(Wires { vrefh: Some(rail(0)), ..Wires::NONE }).solve(2, drive).unwrap();
    assert!((op.output - 0.9).abs() < 1e-12, "{}", op.output);
    // code 1: bit 0 high, t1 low; the VREFL rail now carries t1's current
    // from VOUT over 4 ohm (pin at b0's tap) and the termination's over 6
    let low = Wire { pins: vec![1], ..rail(1) };
    let plain = tiny(Wires::NONE).solve(1, drive).unwrap();
    let wired = tiny(Wires { vrefl: Some(low), ..Wires::NONE }).solve(1, drive).unwrap();
    assert!(wired.output > plain.output, "a rail above VREFL lifts VOUT: {} against {}", wired.output, plain.output);

    // a bus of 5 ohm from t1's tap to the joining unit's, pinned at j:
    // VOUT sits below the 5 ohm
    let bus = |pin| Wire { taps: vec![At::Thermometer(1), At::Join], segments: vec![5.0], pins: vec![pin], scale: 1.0 };
    let op = tiny(Wires { vrefh: Some(rail(2)), vout: Some(bus(1)), ..Wires::NONE }).solve(2, drive).unwrap();
    assert!((op.output - 1.8 * 2000.0 / 4015.0).abs() < 1e-12, "{}", op.output);
    // pinned at t1: VOUT is read above the 5 ohm
    let op = tiny(Wires { vrefh: Some(rail(2)), vout: Some(bus(0)), ..Wires::NONE }).solve(2, drive).unwrap();
    assert!((op.output - 1.8 * 2005.0 / 4015.0).abs() < 1e-12, "{}", op.output);
    // the scale multiplies every segment
    let doubled = Wire { scale: 2.0, ..rail(2) };
    let op = tiny(Wires { vrefh: Some(doubled), ..Wires::NONE }).solve(2, drive).unwrap();
    assert!((op.output - 1.8 * 2000.0 / 4020.0).abs() < 1e-12, "{}", op.output);
}

/// Wires at a billionth of the case's, which move VOUT by under 1e-13 V.
const SCALE: f64 = 1e-9;

#[test]
fn negligible_wires_give_the_plain_solve() {
    let mut wires = Wires::read(Path::new(CASE), 5, 7).unwrap();
    for (_, w) in wires.each_mut() {
        w.scale = SCALE;
    }
    let plain = Ladder::nominal(5, 7, 200e3, Switch { high: 350.0, low: 220.0 }, Mode::Voltage).unwrap();
    let wired = plain.clone().with_wires(wires).unwrap();
    let drive = Drive { high: 1.8, low: 0.0 };
    let (a, b) = (plain.transfer(drive), wired.transfer(drive));
    let worst = a.iter().zip(&b).map(|(x, y)| (x - y).abs()).fold(0.0, f64::max);
    assert!(worst < 1e-12, "{worst}");
    for code in [0, 1, 2047, 2048, 4095] {
        let (x, y) = (plain.solve(code, drive).unwrap(), wired.solve(code, drive).unwrap());
        assert!((x.reference_current - y.reference_current).abs() < 1e-15, "{code}");
        assert!(x.nodes.iter().zip(&y.nodes).all(|(p, q)| (p - q).abs() < 1e-12), "{code}");
    }
}

#[test]
fn wires_belong_to_the_voltage_mode_and_to_its_split() {
    let wires = Wires::read(Path::new(CASE), 5, 7).unwrap();
    let current = Ladder::nominal(5, 7, 200e3, Switch::IDEAL, Mode::Current).unwrap();
    assert!(current.with_wires(wires.clone()).is_err());
    let other = Ladder::nominal(4, 8, 200e3, Switch::IDEAL, Mode::Voltage).unwrap();
    assert!(other.with_wires(wires).is_err());
}
