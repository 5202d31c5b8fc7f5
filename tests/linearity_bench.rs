mod bench;

use std::collections::HashMap;
use std::path::Path;

/// A stand-in for dac12 that is exactly linear: each code bit drives VOUT
/// through a conductance of its own weight.
const STAND_IN: &str = "
.subckt dac12 D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VREFH VREFL VOUT VDD VSS
R11 D[11] VOUT 1k
R10 D[10] VOUT 2k
R9 D[9] VOUT 4k
R8 D[8] VOUT 8k
R7 D[7] VOUT 16k
R6 D[6] VOUT 32k
R5 D[5] VOUT 64k
R4 D[4] VOUT 128k
R3 D[3] VOUT 256k
R2 D[2] VOUT 512k
R1 D[1] VOUT 1024k
R0 D[0] VOUT 2048k
.ends dac12
";

fn bench() -> String {
    std::fs::read_to_string("benches/linearity_full.sp").unwrap()
}

/// Run a copy of the bench on a stand-in and return what it printed.
fn run(deck: &str, dac: &str, name: &str) -> (bool, HashMap<String, f64>, String) {
    let run = bench::run(deck, dac, "linearity_bench", name);
    (run.ok, run.values, run.log)
}

#[test]
fn fixture_gives_back_every_code() {
    let (ok, values, log) = run(&bench(), STAND_IN, "half_integer");
    assert!(ok, "{log}");
    assert_eq!(values.get("codes"), Some(&4096.0), "{log}");
    assert_eq!(values.get("code_error"), Some(&0.0), "{log}");
    // the stand-in is linear to rounding, so DNL and INL stay near zero
    assert!(values["dnl_lsb"] < 1e-6 && values["inl_lsb"] < 1e-6, "{log}");
    let curve = std::fs::read_to_string(Path::new(env!("CARGO_TARGET_TMPDIR")).join("linearity_bench/half_integer/curve.txt")).unwrap();
    assert_eq!(curve.lines().count(), 4096);
}

#[test]
fn integer_thresholds_fail_the_code_check() {
    // review R7: with "v(step) >= 15" the literal reads one ulp high, and the
    // count skips step 15 (and 29 to 31) when the code sits on it
    let good = bench();
    let mut bad = good.clone();
    for k in 1..32 {
        let half = format!("(v(step) > {}.5 ? 1 : 0)", k - 1);
        assert!(good.contains(&half), "no threshold {half}");
        bad = bad.replace(&half, &format!("(v(step) >= {k} ? 1 : 0)"));
    }
    let (ok, values, log) = run(&bad, STAND_IN, "integer");
    assert!(ok, "{log}");
    assert_eq!(values.get("code_error"), Some(&128.0), "{log}");
}

#[test]
fn a_short_sweep_prints_no_figures() {
    let short = bench().replace("dc VCODE 0 4095 1", "dc VCODE 0 4094 1");
    let (ok, values, log) = run(&short, STAND_IN, "short");
    assert!(!ok, "{log}");
    assert!(log.contains("linearity: the sweep gave 4095 codes, not 4096"), "{log}");
    assert!(!values.contains_key("dnl_lsb") && !values.contains_key("code_error"), "{log}");
}

/// A stand-in whose output is the code in LSB of VDD/4096 plus `first` LSB
/// from code 0x100 up and `second` LSB from 0xe00 up.
fn stepped_stand_in(first: f64, second: f64) -> String {
    format!(
        "\n.subckt dac12 {}\nBC c 0 V = {}\nBOUT vout 0 V = v(vdd) / 4096 * (v(c) + {first} * (v(c) > 255.5 ? 1 : 0) + {second} * (v(c) > 3583.5 ? 1 : 0))\n.ends dac12\n",
        bench::ports(),
        bench::code()
    )
}

#[test]
fn bench_finds_the_worst_step_first_and_last() {
    // the larger step first, then last; each step's DNL is its height over
    // the endpoint LSB of (4095 + first + second) / 4095
    for (name, first, second, code) in [("first", 0.6, 0.3, 256.0), ("last", 0.3, 0.6, 3584.0)] {
        let (ok, values, log) = run(&bench(), &stepped_stand_in(first, second), name);
        assert!(ok, "{name}\n{log}");
        let value = |n: &str| -> f64 { *values.get(n).unwrap_or_else(|| panic!("{name}: no {n}\n{log}")) };
        let lsb = (4095.0 + 0.9) / 4095.0;
        assert_eq!(value("code_error"), 0.0, "{name}");
        assert_eq!(value("dnl_code"), code, "{name}\n{log}");
        assert!((value("dnl_signed") - (1.6 / lsb - 1.0)).abs() < 1e-4, "{name}\n{log}");
        assert!((value("dnl_lsb") - (1.6 / lsb - 1.0)).abs() < 1e-4, "{name}\n{log}");

        // the INL of every code from the same heights, the first of the largest kept
        let inl = |c: f64| (c + if c >= 256.0 { first } else { 0.0 } + if c >= 3584.0 { second } else { 0.0 }) / lsb - c;
        let worst = (0..4096).map(f64::from).fold(0.0, |w: f64, c| if inl(c).abs() > inl(w).abs() { c } else { w });
        assert_eq!(value("inl_code"), worst, "{name}\n{log}");
        assert!((value("inl_signed") - inl(worst)).abs() < 1e-4, "{name}\n{log}");
    }
}
