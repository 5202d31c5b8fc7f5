use delrung::ladder::{Drive, Ladder, Mode, Switch};
use delrung::linearity::{Line, Linearity};
use delrung::montecarlo::{draw, Mismatch};
use delrung::netlist::ladder_deck;
use delrung::spice;
use std::path::PathBuf;
use std::process::Command;
use std::sync::Mutex;

// one ngspice at a time from this binary, so the shared cores stay free
static NGSPICE: Mutex<()> = Mutex::new(());

const DRIVE: Drive = Drive { high: 1.2, low: 0.3 };
const SEED: u64 = 20_240_611;

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ngspice").join(name)
}

/// Units at 0.1 %, and each leg's two switch states drawn at 5 % around
/// 300 ohm high and 200 ohm low, so that legs differ and a swapped state shows.
fn drawn(msb: u32, lsb: u32, index: u64) -> Ladder {
    let nominal = Ladder::nominal(msb, lsb, 35e3, Switch { high: 300.0, low: 200.0 }, Mode::Voltage).unwrap();
    draw(&nominal, &Mismatch { unit: 0.001, switch: 0.05 }, SEED, index)
}

fn sweep(ladder: &Ladder, name: &str) -> Vec<f64> {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    spice::ladder_curve(ladder, DRIVE, &folder(name)).unwrap_or_else(|e| panic!("{e:#}"))
}

/// Largest difference in units of full scale, and its code.
fn largest_difference(a: &[f64], b: &[f64]) -> (f64, usize) {
    assert_eq!(a.len(), b.len());
    let span = DRIVE.high - DRIVE.low;
    let mut worst = (0.0, 0);
    for (code, (x, y)) in a.iter().zip(b).enumerate() {
        let difference = (x - y).abs() / span;
        if difference > worst.0 {
            worst = (difference, code);
        }
    }
    worst
}

fn swapped_states(ladder: &Ladder) -> Ladder {
    let mut swapped = ladder.clone();
    for leg in swapped.legs_mut() {
        std::mem::swap(&mut leg.switch.high, &mut leg.switch.low);
    }
    swapped
}

fn compare(ladder: &Ladder, name: &str) -> Vec<f64> {
    let curve = sweep(ladder, name);
    let model = ladder.transfer(DRIVE);
    let (difference, code) = largest_difference(&curve, &model);
    println!("{name}: largest difference {difference:.3e} of full scale at code {code:#x}");
    assert!(difference < 1e-6, "{name}: ngspice and the solve differ by {difference:e} of full scale at code {code:#x}");
    curve
}

#[test]
fn sweep_4_8_matches_the_solve() {
    let ladder = drawn(4, 8, 0);
    let highs: Vec<f64> = ladder.thermometer.iter().chain(&ladder.bits).map(|l| l.switch.high).collect();
    assert!(highs.windows(2).all(|pair| pair[0] != pair[1]), "the legs' switches were not drawn apart");
    assert!(!ladder.states_equal());
    let curve = compare(&ladder, "sweep_4_8");

    // the same comparison against a ladder with high and low swapped must fail
    let (swap, code) = largest_difference(&curve, &swapped_states(&ladder).transfer(DRIVE));
    println!("sweep_4_8: swapped switch states differ by {swap:.3e} of full scale at code {code:#x}");
    assert!(swap > 1e-4, "a swap of the switch states moves the curve by only {swap:e} of full scale");
}

#[test]
fn small_ladders_match_the_solve() {
    compare(&drawn(2, 3, 1), "sweep_2_3");
    compare(&drawn(0, 6, 2), "sweep_0_6");
    compare(&drawn(3, 1, 3), "sweep_3_1");
}

#[test]
fn ideal_switches_match_the_solve() {
    let nominal = Ladder::nominal(4, 8, 35e3, Switch::IDEAL, Mode::Voltage).unwrap();
    let ladder = draw(&nominal, &Mismatch { unit: 0.001, switch: 0.0 }, SEED, 4);
    compare(&ladder, "sweep_4_8_ideal");
}

#[test]
fn one_unit_off_shows_in_the_comparison() {
    // 0.1 % on one unit of the top thermometer leg must clear the 1e-6 tolerance
    let ladder = drawn(4, 8, 0);
    let mut moved = ladder.clone();
    moved.thermometer[14].units[1] *= 1.001;
    let (difference, code) = largest_difference(&ladder.transfer(DRIVE), &moved.transfer(DRIVE));
    println!("one unit +0.1 %: {difference:.3e} of full scale at code {code:#x}");
    assert!(difference > 1e-5, "{difference:e} at {code:#x}");
}

fn figures(line: &str) -> (String, f64, f64, usize, f64, usize) {
    let f: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(f.len(), 6, "{line}");
    let number = |s: &str| s.parse::<f64>().unwrap_or_else(|_| panic!("{s} in {line}"));
    let code = |s: &str| usize::from_str_radix(s.trim_start_matches("0x"), 16).unwrap_or_else(|_| panic!("{s} in {line}"));
    (f[0].to_string(), number(f[1]), number(f[2]), code(f[3]), number(f[4]), code(f[5]))
}

#[test]
fn linearity_command_reads_the_ngspice_curve() {
    let ladder = drawn(4, 8, 5);
    let name = "linearity_4_8";
    let curve = compare(&ladder, name);
    let output = Command::new(env!("CARGO_BIN_EXE_delrung"))
        .arg("linearity")
        .arg(folder(name).join(spice::CURVE_FILE))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{text}{}", String::from_utf8_lossy(&output.stderr));
    let rows: Vec<&str> = text.lines().skip(1).collect();
    assert_eq!(rows.len(), 2, "{text}");

    let model = ladder.transfer(DRIVE);
    for (row, line) in rows.iter().zip([Line::Endpoint, Line::BestFit]) {
        let expected = Linearity::of(&model, line).unwrap();
        let (dnl, inl) = (expected.worst_dnl(), expected.worst_inl());
        let (name, lsb, printed_dnl, dnl_code, printed_inl, inl_code) = figures(row);
        println!("{row}\n  solve: lsb {:e} dnl {:+.6} at {:#x} inl {:+.6} at {:#x}", expected.lsb, dnl.value, dnl.code, inl.value, inl.code);
        assert_eq!(name, line.name());
        assert!((lsb / expected.lsb - 1.0).abs() < 1e-6, "{row}");
        assert!((printed_dnl - dnl.value).abs() < 1e-4, "{row}");
        assert!((printed_inl - inl.value).abs() < 1e-4, "{row}");
        assert_eq!(dnl_code, dnl.code, "{row}");
        assert_eq!(inl_code, inl.code, "{row}");
        // and the library reads the same file to the same figures
        let from_file = Linearity::of(&curve, line).unwrap();
        assert_eq!(from_file.worst_dnl().code, dnl.code);
        assert_eq!(from_file.worst_inl().code, inl.code);
    }
}

fn run_deck(deck: &str, name: &str) -> anyhow::Result<String> {
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    spice::run(deck, &folder(name), "ladder check: pass")
}

#[test]
fn integer_threshold_fails_the_run() {
    // review R7: the integer literal reads one ulp high and leg 15 never turns on
    let deck = ladder_deck(&drawn(4, 8, 0), DRIVE, spice::CURVE_FILE).unwrap();
    let good = "v(code) > 3839.5 ?";
    assert!(deck.contains(good));
    for (name, bad) in [("threshold_r7", "floor(v(code) / 256) >= 15 ?"), ("threshold_late", "v(code) > 3840.5 ?")] {
        let error = format!("{:#}", run_deck(&deck.replace(good, bad), name).unwrap_err());
        assert!(error.contains("ladder check: FAIL"), "{name}: {error}");
    }
}

#[test]
fn wrong_bit_weight_fails_the_run() {
    let deck = ladder_deck(&drawn(2, 3, 1), DRIVE, spice::CURVE_FILE).unwrap();
    let good = "4 * v(d2)";
    assert!(deck.contains(good));
    let error = format!("{:#}", run_deck(&deck.replace(good, "2 * v(d2)"), "bit_weight").unwrap_err());
    assert!(error.contains("ladder check: FAIL"), "{error}");
}

#[test]
fn deck_without_pass_line_fails() {
    let deck = ladder_deck(&drawn(2, 3, 1), DRIVE, spice::CURVE_FILE).unwrap();
    let broken = deck.replace("echo \"ladder check: pass", "echo \"ladder check done");
    let error = format!("{:#}", run_deck(&broken, "no_pass_line").unwrap_err());
    assert!(error.contains("printed no"), "{error}");
}

#[test]
fn ngspice_error_fails_the_run() {
    let deck = ladder_deck(&drawn(2, 3, 1), DRIVE, spice::CURVE_FILE).unwrap();
    let broken = deck.replace("dc VCODE", "dc VNONE");
    let error = format!("{:#}", run_deck(&broken, "no_source").unwrap_err());
    assert!(error.contains("ngspice failed") && error.contains("exit status: 1"), "{error}");
    let log = std::fs::read_to_string(folder("no_source").join("ngspice.log")).unwrap();
    assert!(log.contains("ladder check: FAIL, the sweep did not give 32 codes"), "{log}");
    assert!(!log.contains("ladder check: pass"), "{log}");
}

#[test]
fn missing_simulator_fails_the_run() {
    let deck = ladder_deck(&drawn(2, 3, 1), DRIVE, spice::CURVE_FILE).unwrap();
    let error = spice::run_program("nongspice", &deck, &folder("no_simulator"), "ladder check: pass").unwrap_err();
    assert!(format!("{error:#}").contains("cannot run nongspice"), "{error:#}");
}

#[test]
fn deck_starts_with_its_title_and_keeps_every_digit() {
    let ladder = drawn(4, 8, 0);
    let deck = ladder_deck(&ladder, DRIVE, "out.txt").unwrap();
    assert!(deck.starts_with("delrung ladder 4+8"), "{}", deck.lines().next().unwrap());

    let mut units: Vec<f64> = deck
        .lines()
        .filter(|l| l.starts_with("RU") || l.starts_with("RR"))
        .map(|l| l.split_whitespace().nth(3).unwrap().parse().unwrap())
        .collect();
    let mut expected = ladder.units();
    assert_eq!(units.len(), expected.len());
    units.sort_by(f64::total_cmp);
    expected.sort_by(f64::total_cmp);
    assert_eq!(units, expected);

    assert_eq!(deck.lines().filter(|l| l.starts_with("BS")).count(), 15 + 8 + 1);
    assert!(deck.contains("wrdata out.txt v(out)"));
    assert!(deck.contains("dc VCODE 0 4095 1"));
}

#[test]
fn deck_refuses_what_it_cannot_model() {
    let ladder = drawn(2, 3, 1);
    let error = |ladder: &Ladder, drive: Drive, file: &str| format!("{:#}", ladder_deck(ladder, drive, file).unwrap_err());

    let mut current = ladder.clone();
    current.mode = Mode::Current;
    assert!(error(&current, DRIVE, "c.txt").contains("voltage mode"));

    let mut negative = ladder.clone();
    negative.bits[1].switch.low = -1.0;
    assert!(error(&negative, DRIVE, "c.txt").contains("switch resistance -1"));

    let mut open = ladder.clone();
    open.rungs[0] = f64::INFINITY;
    assert!(error(&open, DRIVE, "c.txt").contains("not positive"));

    assert!(error(&ladder, Drive { high: 1.0, low: 1.0 }, "c.txt").contains("must be finite and differ"));
    assert!(error(&ladder, DRIVE, "two words.txt").contains("not one word"));
    assert!(error(&ladder, DRIVE, "").contains("not one word"));
}
