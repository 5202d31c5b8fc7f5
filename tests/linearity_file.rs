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
