use std::process::{Command, Output};

const CASES: &str = "tests/cases/linearity";

fn linearity(file: &str, bits: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_delrung"))
        .args(["linearity", &format!("{CASES}/{file}"), "--bits", bits])
        .output()
        .unwrap()
}

fn refused(file: &str, bits: &str) -> String {
    let output = linearity(file, bits);
    let message = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "{file} accepted:\n{}", String::from_utf8_lossy(&output.stdout));
    assert!(output.stdout.is_empty(), "{file} printed figures");
    message
}

#[test]
fn garbled_curves_fail_with_the_problem_named() {
    let cases = [
        ("missing.txt", "cannot read tests/cases/linearity/missing.txt"),
        ("empty.txt", "the file holds no codes"),
        ("non_numeric.txt", "line 6: '8.875O000000000000e-01' is not a number"),
        ("not_finite.txt", "line 6: 'nan' is not a number"),
        ("one_column.txt", "line 3 has 1 field(s)"),
        ("three_columns.txt", "line 3 has 3 field(s)"),
        ("out_of_order.txt", "line 4 holds code 4, expected 3"),
        ("missing_code.txt", "line 4 holds code 4, expected 3"),
        ("fractional_code.txt", "line 4 holds code 3.5, expected 3"),
        ("blank_line.txt", "line 5 is empty"),
        ("one_short.txt", "the file holds 7 codes, expected 8"),
        ("one_over.txt", "the file holds 9 codes, expected 8"),
    ];
    assert!(!std::path::Path::new(CASES).join("missing.txt").exists());
    for (file, problem) in cases {
        let message = refused(file, "3");
        assert!(message.contains(problem), "{file}: {message}");
    }
}

#[test]
fn bits_just_past_each_limit_fail() {
    assert!(refused("good_3bit.txt", "0").contains("--bits 0 is outside 1 to 24"));
    assert!(refused("good_3bit.txt", "25").contains("--bits 25 is outside 1 to 24"));
    // the right count for another resolution is still the wrong count
    assert!(refused("good_3bit.txt", "2").contains("the file holds 8 codes, expected 4"));
    assert!(refused("good_3bit.txt", "4").contains("the file holds 8 codes, expected 16"));
}

/// Worst figures as printed: line name, LSB, DNL, its code, INL, its code.
fn rows(file: &str) -> Vec<(String, f64, f64, usize, f64, usize)> {
    let output = linearity(file, "3");
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{file}: {}", String::from_utf8_lossy(&output.stderr));
    text.lines()
        .skip(1)
        .map(|line| {
            let f: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(f.len(), 6, "{line}");
            let code = |s: &str| usize::from_str_radix(s.trim_start_matches("0x"), 16).unwrap();
            (f[0].to_string(), f[1].parse().unwrap(), f[2].parse().unwrap(), code(f[3]), f[4].parse().unwrap(), code(f[5]))
        })
        .collect()
}

fn close(printed: f64, expected: f64, digits: i32) -> bool {
    (printed - expected).abs() <= 0.51 * 10f64.powi(-digits)
}

// Both cases run from 0.25 V in steps of 0.125 V (one LSB). good_3bit.txt holds
// 0, 1, 2, 3, 3.25, 5.1, 6, 7 LSB, so the step into code 4 is 0.25 LSB and the
// step into code 5 is 1.85 LSB. mirror_3bit.txt holds 2c minus those values,
// which flips the sign of every DNL and INL.
//
// Best-fit line of good_3bit.txt, in LSB of 0.125 V: the sum of (c - 3.5) y is
// 41.775 and the sum of (c - 3.5)^2 is 42, so the slope is 41.775 / 42 and the
// offset is 27.35 / 8 - 3.5 slope = -0.0625. The mirror has 42.225 / 42 and
// 28.65 / 8 - 3.5 slope = +0.0625.

#[test]
fn good_curve_gives_the_worked_figures() {
    let slope: f64 = 41.775 / 42.0;
    let offset = 27.35 / 8.0 - 3.5 * slope;
    assert!((offset + 0.0625).abs() < 1e-12);
    let expected = [
        // endpoint: DNL +0.85 into code 5, INL 3.25 - 4 = -0.75 at code 4
        ("endpoint", 0.125, 0.85, 5, -0.75, 4),
        ("best-fit", 0.125 * slope, 1.85 / slope - 1.0, 5, (3.25 - offset) / slope - 4.0, 4),
    ];
    check("good_3bit.txt", &expected);
}

#[test]
fn mirrored_curve_gives_the_worked_figures() {
    let slope: f64 = 42.225 / 42.0;
    let offset = 28.65 / 8.0 - 3.5 * slope;
    assert!((offset - 0.0625).abs() < 1e-12);
    let expected = [
        ("endpoint", 0.125, -0.85, 5, 0.75, 4),
        ("best-fit", 0.125 * slope, 0.15 / slope - 1.0, 5, (4.75 - offset) / slope - 4.0, 4),
    ];
    check("mirror_3bit.txt", &expected);
}

fn check(file: &str, expected: &[(&str, f64, f64, usize, f64, usize)]) {
    let printed = rows(file);
    assert_eq!(printed.len(), expected.len());
    for (row, want) in printed.iter().zip(expected) {
        println!("{file}: {row:?} against {want:?}");
        assert_eq!(row.0, want.0);
        assert!((row.1 / want.1 - 1.0).abs() < 1e-6, "{file} {}: LSB {} against {}", want.0, row.1, want.1);
        assert!(close(row.2, want.2, 4), "{file} {}: DNL {} against {}", want.0, row.2, want.2);
        assert_eq!(row.3, want.3, "{file} {}: DNL code", want.0);
        assert!(close(row.4, want.4, 4), "{file} {}: INL {} against {}", want.0, row.4, want.4);
        assert_eq!(row.5, want.5, "{file} {}: INL code", want.0);
    }
}

// Twelve-bit curves for the second computation of the linearity bench's
// figures, in volts with an ideal LSB of 1 mV, written where each test runs.

const CODES: usize = 4096;
const STEP: f64 = 1e-3;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("linearity_12bit");
    std::fs::create_dir_all(&dir).unwrap();
    dir.join(name)
}

fn write_curve(name: &str, curve: &[f64]) -> String {
    let text: String = curve.iter().enumerate().map(|(code, v)| format!("{code} {v:e}\n")).collect();
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    path.display().to_string()
}

fn write_log(name: &str, dnl: f64, dnl_code: &str, inl: f64, inl_code: &str) -> String {
    let text = format!(
        "No. of Data Rows : 4096\ncodes = 4096\ncode_error = 0\ndnl_lsb = {dnl}\ndnl_code = {dnl_code}\ninl_lsb = {inl}\ninl_code = {inl_code}\n"
    );
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    path.display().to_string()
}

fn second(curve: &str, extra: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_delrung")).arg("linearity").arg(curve).args(extra).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

/// A straight line with `extra` LSB added to every code from `code` up.
fn stepped(code: usize, extra: f64) -> Vec<f64> {
    (0..CODES).map(|c| STEP * (c as f64 + if c >= code { extra } else { 0.0 })).collect()
}

/// Extra height of one step that gives exactly `dnl` LSB against the endpoint
/// line: the LSB grows to (1 + d / 4095) of the ideal, so the step of 1 + d is
/// dnl + 1 of it when d = 4095 dnl / (4094 - dnl).
fn extra_for(dnl: f64) -> f64 {
    4095.0 * dnl / (4094.0 - dnl)
}

const LIMITS: &str = "signoff/dac12.limits.toml";

#[test]
fn worst_dnl_is_found_first_and_last() {
    // 0.6 LSB extra into code 1 and 0.3 into code 4095, then the other way round
    let mut first = stepped(1, 0.6);
    for v in first.iter_mut().skip(4095) {
        *v += 0.3 * STEP;
    }
    let mut last = stepped(4095, 0.6);
    for v in last.iter_mut().skip(1) {
        *v += 0.3 * STEP;
    }
    let lsb = 1.0 + 0.9 / 4095.0;
    for (name, curve, code) in [("first.txt", first, "0x1"), ("last.txt", last, "0xfff")] {
        let (ok, text) = second(&write_curve(name, &curve), &[]);
        assert!(ok, "{text}");
        let endpoint = text.lines().find(|l| l.starts_with("endpoint")).unwrap();
        let fields: Vec<&str> = endpoint.split_whitespace().collect();
        let dnl: f64 = fields[2].parse().unwrap();
        assert_eq!(fields[3], code, "{name}: {endpoint}");
        assert!((dnl - (1.6 / lsb - 1.0)).abs() < 1e-4, "{name}: {endpoint}");
    }
}

#[test]
fn dnl_and_inl_just_past_their_rows_fail() {
    let under = write_curve("dnl_under.txt", &stepped(2048, extra_for(0.8999)));
    let past = write_curve("dnl_past.txt", &stepped(2048, extra_for(0.9001)));
    let (ok, text) = second(&under, &["--limits", LIMITS]);
    assert!(ok && text.contains("+0.8999"), "{text}");
    let (ok, text) = second(&past, &["--limits", LIMITS]);
    assert!(!ok && text.contains("|DNL| 0.9001 LSB at 0x800 is over the dnl row's 0.9 LSB"), "{text}");

    // a half sine bow, largest at codes 2047 and 2048
    let bow = |inl: f64| -> Vec<f64> {
        let height = inl / (std::f64::consts::PI / 8190.0).cos();
        (0..CODES).map(|c| STEP * (c as f64 + height * (std::f64::consts::PI * c as f64 / 4095.0).sin())).collect()
    };
    let (ok, text) = second(&write_curve("inl_under.txt", &bow(1.4999)), &["--limits", LIMITS]);
    assert!(ok, "{text}");
    let (ok, text) = second(&write_curve("inl_past.txt", &bow(1.5001)), &["--limits", LIMITS]);
    assert!(!ok && text.contains("|INL| 1.5001 LSB at 0x7ff is over the inl row's 1.5 LSB"), "{text}");
}

#[test]
fn broken_twelve_bit_curves_fail() {
    let good = stepped(2048, 0.25);
    let truncated = write_curve("truncated.txt", &good[..4095]);
    let empty = write_curve("empty.txt", &[]);
    let mut text: String = good.iter().enumerate().map(|(code, v)| format!("{code} {v:e}\n")).collect();
    text = text.replacen("100 1e-1", "100 1e-1x", 1);
    assert!(text.contains("1e-1x"));
    std::fs::write(scratch("non_numeric.txt"), text).unwrap();
    let missing = scratch("missing.txt");
    assert!(!missing.exists());
    for (path, problem) in [
        (truncated, "the file holds 4095 codes, expected 4096".to_string()),
        (empty, "the file holds no codes".to_string()),
        (scratch("non_numeric.txt").display().to_string(), "line 101: '1e-1x' is not a number".to_string()),
        (missing.display().to_string(), format!("cannot read {}", missing.display())),
    ] {
        let (ok, text) = second(&path, &[]);
        assert!(!ok && text.contains(&problem), "{path}: {text}");
    }
}

#[test]
fn bench_figures_must_agree() {
    // DNL 0.5 LSB into 0x400; the INL is largest there too, at 3071/4095 of the step
    let extra = extra_for(0.5);
    let curve = write_curve("bench.txt", &stepped(1024, extra));
    let inl = (1024.0 + extra) / (1.0 + extra / 4095.0) - 1024.0;
    let cases = [
        ("same.log", 0.5, "1024", inl, "1024", None),
        ("within.log", 0.5009, "1024", inl, "1024", None),
        ("apart.log", 0.5011, "1024", inl, "1024", Some("worst |DNL| is 0.500000 LSB from the curve and 0.501100")),
        ("inl_apart.log", 0.5, "1024", inl - 0.0011, "1024", Some("worst |INL|")),
        ("code.log", 0.5, "1023", inl, "1024", Some("worst |DNL| is at code 0x400 from the curve and at 0x3ff")),
        ("inl_code.log", 0.5, "1024", inl, "1025", Some("worst |INL| is at code 0x400 from the curve and at 0x401")),
        ("fraction.log", 0.5, "1024.5", inl, "1024", Some("dnl_code = 1024.5 is not a code")),
        ("negative.log", -0.5, "1024", inl, "1024", Some("dnl_lsb = -0.5 is negative")),
    ];
    for (name, dnl, dnl_code, inl, inl_code, problem) in cases {
        let log = write_log(name, dnl, dnl_code, inl, inl_code);
        let (ok, text) = second(&curve, &["--against", &log]);
        match problem {
            None => assert!(ok && text.contains("bench: agrees"), "{name}: {text}"),
            Some(problem) => assert!(!ok && text.contains(problem), "{name}: {text}"),
        }
    }

    let log = scratch("garbled.log");
    std::fs::write(&log, "dnl_lsb = 0.5\ndnl_code = 1024\ninl_lsb = O.25\ninl_code = 1024\n").unwrap();
    let (ok, text) = second(&curve, &["--against", &log.display().to_string()]);
    assert!(!ok && text.contains("inl_lsb = 'O.25' is not a number"), "{text}");
    std::fs::write(&log, "dnl_lsb = 0.5\ndnl_code = 1024\ninl_lsb = 0.375\n").unwrap();
    let (ok, text) = second(&curve, &["--against", &log.display().to_string()]);
    assert!(!ok && text.contains("the bench printed no inl_code"), "{text}");
    std::fs::write(&log, "dnl_lsb = 0.5\ndnl_lsb = 0.5\ndnl_code = 1024\ninl_lsb = 0.375\ninl_code = 1024\n").unwrap();
    let (ok, text) = second(&curve, &["--against", &log.display().to_string()]);
    assert!(!ok && text.contains("dnl_lsb is printed twice"), "{text}");
    let (ok, text) = second(&curve, &["--against", "tests/cases/linearity/none.log"]);
    assert!(!ok && text.contains("cannot read bench log tests/cases/linearity/none.log"), "{text}");
}
